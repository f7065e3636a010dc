#!/bin/sh
# Runs the dc bench at the two passive crossings of the corner study: ff devices with
# worst-case resistors and capacitors at ff_hot's supply and temperature, and ss devices
# with best-case ones at ss_cold's. signoff's corners set no resistor or capacitor section,
# so this takes the deck that 'signoff sim' writes for the device corner, swaps the two
# sections and runs it and the dc post script again in a folder of its own.
set -eu
out=${1:-build/study/passive_crossings}
rm -rf "$out"
for point in "ff_hot wcs" "ss_cold bcs"; do
    set -- $point
    corner=$1 passives=$2
    signoff sim signoff/crr_sg13g2.toml dc --corner "$corner" --out "$out/$corner" > /dev/null
    run="$out/$corner/spec/dc/$corner"
    cross="$out/${corner}_$passives"
    mkdir -p "$cross"
    cp "$run/cells.spice" "$cross/"
    cp "$out/$corner/spice/.spiceinit" "$cross/"
    sed -e "s/cornerRES.lib res_typ/cornerRES.lib res_$passives/" \
        -e "s/cornerCAP.lib cap_typ/cornerCAP.lib cap_$passives/" "$run/run.sp" > "$cross/run.sp"
    grep -q "res_$passives" "$cross/run.sp"
    grep -q "cap_$passives" "$cross/run.sp"
    (cd "$cross" && ngspice -b run.sp > run.log 2>&1)
    if grep -qiE "^(error|fatal)" "$cross/run.log"; then
        echo "$cross: ngspice failed" >&2
        exit 1
    fi
    echo "== dc at $corner with res_$passives and cap_$passives"
    grep "^idd_ma" "$cross/run.log"
    SIGNOFF_DIR="$cross" python3 -m sorge.measure.dc | grep " = "
done

#!/bin/sh
# Runs the dc bench at the passive crossings of the corner study: ff devices with
# worst-case resistors and capacitors at 125 C, and ss devices with best-case ones at
# -40 C, each at both ends of the supply range, and ss devices with worst-case ones at
# -40 C and 1.08 V, where the gate clamp must stay off with either resistor corner. signoff's corners set no resistor or
# capacitor section, so this takes the deck that 'signoff sim' writes for the device corner
# and supply, swaps the two sections and runs it and the dc post script again.
set -eu
out=${1:-build/study/passive_crossings}
rm -rf "$out"
for point in "ff_hot 1.32 wcs" "ff_hot 1.08 wcs" "ss_cold 1.08 bcs" "ss_cold 1.32 bcs" "ss_cold 1.08 wcs"; do
    set -- $point
    corner=$1 vdd=$2 passives=$3
    name="${corner}_${vdd}_$passives"
    # signoff sim exits non-zero when a row misses, and it judges clamp_off_cold at every
    # corner it runs; only a run without the bench's figures line is a failure here
    mkdir -p "$out"
    if ! signoff sim signoff/crr_sg13g2.toml dc --corner "$corner" --at vdd="$vdd" \
            --out "$out/$name.device" > "$out/$name.sim.log" 2>&1; then
        grep -q "^dc $corner vdd=$vdd: idd_ma=" "$out/$name.sim.log" || { cat "$out/$name.sim.log" >&2; exit 1; }
    fi
    run=$(ls -d "$out/$name.device"/spec/dc/*)
    cross="$out/$name"
    mkdir -p "$cross"
    cp "$run/cells.spice" "$cross/"
    cp "$out/$name.device/spice/.spiceinit" "$cross/"
    sed -e "s/cornerRES.lib res_typ/cornerRES.lib res_$passives/" \
        -e "s/cornerCAP.lib cap_typ/cornerCAP.lib cap_$passives/" "$run/run.sp" > "$cross/run.sp"
    grep -q "res_$passives" "$cross/run.sp"
    grep -q "cap_$passives" "$cross/run.sp"
    grep -q "^.param vdd=$vdd" "$cross/run.sp"
    (cd "$cross" && ngspice -b run.sp > run.log 2>&1)
    if grep -qiE "^(error|fatal)" "$cross/run.log"; then
        echo "$cross: ngspice failed" >&2
        exit 1
    fi
    echo "== dc at $corner, $vdd V, with res_$passives and cap_$passives"
    grep -E "^(idd_ma|tia_loop_gain)" "$cross/run.log"
    SIGNOFF_DIR="$cross" python3 -m sorge.measure.dc | grep " = "
done

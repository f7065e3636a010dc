#!/bin/sh
# Holds the I_LS servo's output OTE on VSS through the start-up bench's ramp and releases it
# at 5 us, to see whether the servo leaves the second state that the loop probe found with
# OTE on VSS (design review, 3e finding 1). It takes the deck that 'signoff sim' writes for
# the point, adds a bench switch from OTE to VSS that is open at the operating point and
# closed from 1 ns to 5 us, and runs it and the start-up post script again. The switch is a
# bench element of this study only.
set -eu
out=${1:-build/study/servo_release}
rm -rf "$out"
for point in "tt 1.20 typ" "ss_cold 1.08 typ" "ff_hot 1.32 typ" "ff_hot 1.08 wcs"; do
    set -- $point
    corner=$1 vdd=$2 passives=$3
    name="${corner}_${vdd}_$passives"
    mkdir -p "$out"
    # signoff sim exits non-zero when a row misses; only a run without the figures line fails here
    if ! signoff sim signoff/crr_sg13g2.toml startup --corner "$corner" --at vdd="$vdd" --at tramp=1u --at ref=1 \
            --out "$out/$name.device" > "$out/$name.sim.log" 2>&1; then
        grep -q "^startup $corner .*: idd_end_ma=" "$out/$name.sim.log" || { cat "$out/$name.sim.log" >&2; exit 1; }
    fi
    run=$(ls -d "$out/$name.device"/spec/startup/*)
    held="$out/$name"
    mkdir -p "$held"
    cp "$out/$name.device/spice/.spiceinit" "$run/cells.spice" "$held/"
    sed -e "s/cornerRES.lib res_typ/cornerRES.lib res_$passives/" \
        -e "s/cornerCAP.lib cap_typ/cornerCAP.lib cap_$passives/" \
        -e "0,/^\.control/s//vhold hold 0 pwl(0 0 1n 1.2 5u 1.2 5.01u 0)\n.model swhold sw vt=0.6 vh=0.1 ron=10 roff=1e12\nshold xdut.ote 0 hold 0 swhold\n.control/" \
        "$run/run.sp" > "$held/run.sp"
    [ "$(grep -c '^shold ' "$held/run.sp")" = 1 ]
    (cd "$held" && ngspice -b run.sp > run.log 2>&1)
    if grep -qiE "^(error|fatal)" "$held/run.log"; then
        echo "$held: ngspice failed" >&2
        exit 1
    fi
    echo "== start-up at $corner, $vdd V, res_$passives and cap_$passives, OTE held on VSS until 5 us"
    SIGNOFF_DIR="$held" python3 -m sorge.measure.startup | grep -E "^(idd_|state_|settle_us|last)"
done

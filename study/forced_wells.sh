#!/bin/sh
# Runs the dc bench with the well loop's output forced to VDD, so that both well lines sit
# at their drivers' current limits and the gate clamp is held off: the worst case of the
# wells' forward current, which a start-up or a short sink would reach. It takes the deck
# that 'signoff sim' writes for the point, ties the gates of the two drivers and of the
# interlock to VDD in its copy of the block, and runs it and the dc post script again.
set -eu
out=${1:-build/study/forced_wells}
rm -rf "$out"
for point in "tt 1.20 typ" "ss_cold 1.08 typ" "ff_hot 1.32 typ" "ff_hot 1.08 typ" "ff_hot 1.08 wcs"; do
    set -- $point
    corner=$1 vdd=$2 passives=$3
    name="${corner}_${vdd}_$passives"
    mkdir -p "$out"
    # signoff sim exits non-zero when a row misses; only a run without the figures line fails here
    if ! signoff sim signoff/crr_sg13g2.toml dc --corner "$corner" --at vdd="$vdd" \
            --out "$out/$name.device" > "$out/$name.sim.log" 2>&1; then
        grep -q "^dc $corner vdd=[0-9.]*: idd_ma=" "$out/$name.sim.log" || { cat "$out/$name.sim.log" >&2; exit 1; }
    fi
    run=$(ls -d "$out/$name.device"/spec/dc/*)
    forced="$out/$name"
    mkdir -p "$forced"
    cp "$out/$name.device/spice/.spiceinit" "$forced/"
    sed -e "s/^XM_NWD NWL W /XM_NWD NWL VDD /" -e "s/^XM_PWX PWD W /XM_PWX PWD VDD /" \
        -e "s/^XM_CLX CLE W /XM_CLX CLE VDD /" "$run/cells.spice" > "$forced/cells.spice"
    [ "$(grep -c -E '^XM_(NWD|PWX|CLX) \S+ VDD ' "$forced/cells.spice")" = 3 ]
    sed -e "s/cornerRES.lib res_typ/cornerRES.lib res_$passives/" \
        -e "s/cornerCAP.lib cap_typ/cornerCAP.lib cap_$passives/" "$run/run.sp" > "$forced/run.sp"
    (cd "$forced" && ngspice -b run.sp > run.log 2>&1)
    if grep -qiE "^(error|fatal)" "$forced/run.log"; then
        echo "$forced: ngspice failed" >&2
        exit 1
    fi
    echo "== dc at $corner, $vdd V, res_$passives and cap_$passives, well loop forced on"
    grep -E "^idd_ma" "$forced/run.log"
    SIGNOFF_DIR="$forced" python3 -m sorge.measure.dc | grep -E "^(sat_margin_mv|headroom_mv|n|p)wl|^well|^pnp|^sat|^headroom_mv|^vg_drop"
done

#!/bin/sh
# Runs the dc bench on sky130A with three ways of closing the gate chain at the replica's sink:
# the adaptive well bias as built, a bench rail V_NEG under the sink's mirror with the well loop
# held off, and both together. It takes the decks that 'signoff sim' writes for
# study/crossings_sky130.toml, edits copies of the block and the deck, and runs ngspice and the
# dc post script again. A point with V_NEG is reached from the built operating point by a slow
# transient, which seeds the operating point that is measured (see rail_point).
set -eu
out=${1:-build/study/gate_chain_sky130}
config=study/crossings_sky130.toml
points="tt ss_cold ff_hot ss_cold_hv ff_hot_lv"
crossings="ff_hot_high ff_hot_lv_high ss_cold_low ss_cold_hv_low"
rails="-0.2 -0.3 -0.4"

# the mechanism run at the passive crossings
favoured=well
rm -rf "$out"
mkdir -p "$out"

# every corner of the study configuration
# signoff sim exits non-zero when a row misses; only a corner without its figures line fails here
signoff sim "$config" dc -j 4 --out "$out/device" > "$out/device.log" 2>&1 || true
for corner in $points $crossings; do
    grep -q "^dc $corner: idd_ma=" "$out/device.log" || { cat "$out/device.log" >&2; exit 1; }
done
device_run() {
    echo "$out/device/spec/dc/$1"
}

# run checks
ngspice_run() {
    (cd "$1" && ngspice -b "${2:-run.sp}" > "${3:-run.log}" 2>&1)
    if grep -qiE "^(error|fatal)" "$1/${3:-run.log}"; then
        echo "$1: ngspice failed" >&2
        exit 1
    fi
}

# Prints the block's nets that lie more than 0.1 V outside VSS (or V_NEG) and VDD; a run
# that solved to such a point has no physical operating point.
outside_rails() {
    python3 - "$1" "${2:-0}" <<'EOF'
import sys
from pathlib import Path
from sorge.measure.values import read_values

nodes = read_values(Path(sys.argv[1]) / "dc_nodes.txt")
low = min(0.0, float(sys.argv[2])) - 0.1
high = nodes["vdd"] + 0.1
for name, value in sorted(nodes.items()):
    if name.startswith("xdut.") and "#" not in name and not low <= value <= high:
        print(f"{name}={value:.4g}")
EOF
}

# one line of figures
# With V_NEG the post script reads the moved sources from a topology whose nets say so, so that
# the sink's slack and V_DSAT are taken against V_NEG and not against VSS.
figures() {
    run=$1 label=$2 level=$3 moved=${4:-}
    if ! SIGNOFF_DIR="$run" MOVED="$moved" python3 - > "$run/post.log" 2> "$run/post.err" <<'EOF'
import os
import sys
from sorge.measure import dc

moved = os.environ["MOVED"].split()
original = dc.run_topology


def rail_topology(run_dir):
    topology = original(run_dir)
    for device in topology["cell"]["crr_frontend"]["devices"]:
        if device["role"] in moved:
            drain, gate, _, body = device["nets"]
            device["nets"] = [drain, gate, "VNEG", body]
    return topology


dc.run_topology = rail_topology
sys.exit(dc.main())
EOF
    then
        echo "$label: the post script refused the run: $(cat "$run/post.err")"
        return
    fi
    idd=$(awk -F' = ' '$1 == "idd_ma" { printf "%.4g", $2; exit }' "$run/run.log")
    line=$(awk -F' = ' '
        $1 ~ /^(headroom_gate_mv|headroom_mv|sat_margin_mv|well_fwd_ua|well_rail_mv|nwl_mv|pwl_mv)$/ {
            printf " %s=%s", $1, $2 }' "$run/post.log")
    rail=$(sed -n 's/^vneg#branch = //p' "$run/dc_nodes.txt")
    [ -n "$rail" ] && line="$line rail_ua=$(awk -v current="$rail" 'BEGIN { printf "%.4g", current * 1e6 }')"
    wild=$(outside_rails "$run" "$level" | tr '\n' ' ')
    [ -n "$wild" ] && line="$line outside_rails: $wild"
    echo "$label: idd_ma=$idd$line"
}

# mechanism 1: the design as built
# The servo's TIA replica can solve to a point far outside the rails; such a run is solved
# again with the replica's two nets started where the TIA it copies sits.
well_point() {
    corner=$1
    run="$out/well/$corner"
    mkdir -p "$out/well"
    cp -r "$(device_run "$corner")" "$run"
    cp "$out/device/spice/.spiceinit" "$run/"
    if [ -n "$(outside_rails "$run")" ]; then
        echo "$corner: the deck's operating point lies outside the rails ($(outside_rails "$run" | tr '\n' ' '))"
        tia_in=$(sed -n 's/^xdut\.in_ip = //p' "$run/dc_nodes.txt")
        tia_out=$(sed -n 's/^out_ip = //p' "$run/dc_nodes.txt")
        sed -i "0,/^\.control\$/s//.nodeset v(xdut.in_r)=$tia_in v(xdut.out_r)=$tia_out\n.control/" "$run/run.sp"
        ngspice_run "$run"
        label="well bias $corner, servo replica started at the TIA's levels"
    else
        label="well bias $corner"
    fi
    figures "$run" "$label" 0
}

# mechanisms 2 and 3: V_NEG under the sink's mirror
# Every device on the mirror's gate NG moves to V_NEG, the reference's M_PREF_SINK and the
# start-up's sense M_SUD with the sink and M_NREF; their bodies stay on VSS.
mirror="M_AI_SINK M_NREF M_PREF_SINK M_SUD"
move_sources() {
    pattern=$(echo "$1" | sed 's/ /\\|/g')
    sed -e "s/^\(X\($pattern\) \S\+ NG\) VSS /\1 VNEG /"
}

# An operating point solved from zero with V_NEG in place mostly settles in a second state,
# with the sink in triode and the reference's PMOS gate VPB near V_NEG. So the point is reached
# from the built operating point by a transient that lowers V_NEG over 20 us and then, for the
# rail alone, turns the well drivers and the clamp interlock off over 20 us. The transient's
# last values seed the operating point that is measured.
rail_point() {
    mechanism=$1 corner=$2 vneg=$3
    run="$out/$mechanism/${corner}_$vneg"
    built="$out/well/$corner"
    mkdir -p "$run"
    cp "$out/device/spice/.spiceinit" "$run/"

    # block copies for the ramp and for the operating point
    move_sources "$mirror" < "$built/cells.spice" > "$run/cells.spice"
    if [ "$mechanism" = rail ]; then
        sed -i -e "s/^\(XM_\(NWD\|PWX\|CLX\) \S\+\) W /\1 WG /" "$run/cells.spice"
        sed -e "s/^\(XM_\(NWD\|PWX\|CLX\) \S\+\) WG /\1 VSS /" "$run/cells.spice" > "$run/held.spice"
        [ "$(grep -c -E '^XM_(NWD|PWX|CLX) \S+ VSS ' "$run/held.spice")" = 3 ]
        release="vk k 0 pwl(0 1 20u 1 40u 0)\nbwg xdut.wg 0 v=v(xdut.w)*v(k)\n"
    else
        cp "$run/cells.spice" "$run/held.spice"
        release=""
    fi
    [ "$(grep -c -E '^XM_(AI_SINK|NREF|PREF_SINK|SUD) \S+ NG VNEG ' "$run/held.spice")" = 4 ]

    # ramp from the built operating point
    grep -E "^xdut\.[a-z0-9_]+ = " "$built/dc_nodes.txt" | awk '{ print ".nodeset v(" $1 ")=" $3 }' > "$run/built.ns"
    sed -e "0,/^\.control\$/s//vneg xdut.vneg 0 pwl(0 0 20u $vneg)\n$release.include built.ns\n.control/" \
        -e 's/^op$/tran 50n 60u 59.9u 0.2u\nset filetype=ascii\nwrite ramp.raw\nquit/' "$built/run.sp" > "$run/ramp.sp"
    ngspice_run "$run" ramp.sp ramp.log
    python3 - "$run" <<'EOF'
import sys
from pathlib import Path

run = Path(sys.argv[1])
lines = (run / "ramp.raw").read_text().splitlines()
count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
start = lines.index("Variables:") + 1
names = [lines[start + index].split()[1] for index in range(count)]
values = " ".join(lines[lines.index("Values:") + 1:]).split()
last = [float(value) for value in values[-count:]]
with open(run / "ramp.ns", "w") as nodeset:
    for name, value in zip(names, last):
        net = name[2:-1] if name.startswith("v(") else name
        if net.startswith("xdut.") and "#" not in net and net != "xdut.wg":
            nodeset.write(f".nodeset v({net})={value:.9g}\n")
EOF

    # operating point seeded by the ramp's end
    sed -e "s/^\.include cells\.spice\$/.include held.spice/" \
        -e "0,/^\.control\$/s//vneg xdut.vneg 0 $vneg\n.include ramp.ns\n.control/" "$built/run.sp" > "$run/run.sp"
    ngspice_run "$run"
    figures "$run" "$mechanism $corner, V_NEG $vneg V" "$vneg" "$mirror"

    # the same point solved from zero, for the second state
    mkdir -p "$run/zero"
    cp "$run/.spiceinit" "$run/held.spice" "$run/zero/"
    grep -v "^\.include ramp\.ns\$" "$run/run.sp" > "$run/zero/run.sp"
    (cd "$run/zero" && ngspice -b run.sp > run.log 2>&1) || true
    if [ ! -s "$run/zero/dc_nodes.txt" ]; then
        echo "  from zero: no operating point"
        return
    fi
    awk -F' = ' -v vneg="$vneg" '
        $1 == "xdut.vaib" { vaib = $2 } $1 == "xdut.vpb" { vpb = $2 }
        END { printf "  from zero: V_AIB - V_NEG = %.1f mV, VPB = %.3f V\n", (vaib - vneg) * 1e3, vpb }' \
        "$run/zero/dc_nodes.txt"
}

# the rail with the sink and M_NREF alone on V_NEG
# This leaves M_PREF_SINK on VSS at a gate that now follows V_NEG, so the reference loop
# starves and the start-up device takes over VPB. It runs once, at ss_cold.
literal_point() {
    vneg=$1
    run="$out/rail_sink_only/ss_cold_$vneg"
    built="$out/well/ss_cold"
    mkdir -p "$run"
    cp "$out/device/spice/.spiceinit" "$run/"
    move_sources "M_AI_SINK M_NREF" < "$built/cells.spice" |
        sed -e "s/^\(XM_\(NWD\|PWX\|CLX\) \S\+\) W /\1 VSS /" > "$run/cells.spice"
    sed -e "0,/^\.control\$/s//vneg xdut.vneg 0 $vneg\n.control/" "$built/run.sp" > "$run/run.sp"
    ngspice_run "$run"
    figures "$run" "rail ss_cold, V_NEG $vneg V, M_AI_SINK and M_NREF alone" "$vneg" "M_AI_SINK M_NREF"
    awk -F' = ' '$1 ~ /^xdut\.(vaib|vpb|sug|ng)$/ { printf "  %s = %.3f V\n", substr($1, 6), $2 }' "$run/dc_nodes.txt"
}

slack() {
    sed -n 's/^headroom_gate_mv = //p' "$1/post.log"
}

echo "== 1: well bias as built"
for corner in $points $crossings; do
    well_point "$corner" > "$out/well_$corner.txt"
done
for corner in $points; do
    cat "$out/well_$corner.txt"
done

echo "== 2: rail, well loop held off"
least=""
for vneg in $rails; do
    for corner in $points; do
        rail_point rail "$corner" "$vneg"
    done
    if [ -z "$least" ] && awk -v mv="$(slack "$out/rail/ss_cold_$vneg")" 'BEGIN { exit !(mv != "" && mv + 0 >= 30) }'; then
        least=$vneg
    fi
done
echo "least V_NEG with 30 mV of sink slack at ss_cold: ${least:-none of $rails}"
literal_point -0.3

echo "== 3: well bias and rail"
if [ -n "$least" ]; then
    for corner in $points; do
        rail_point both "$corner" "$least"
    done
else
    echo "no V_NEG of the rail's gives the sink 30 mV at ss_cold"
fi

echo "== passive crossings, $favoured"
for corner in $crossings; do
    case $favoured in
        well) cat "$out/well_$corner.txt" ;;
        rail) rail_point rail "$corner" "${least:?no V_NEG for the crossings}" ;;
        both) rail_point both "$corner" "${least:?no V_NEG for the crossings}" ;;
    esac
done

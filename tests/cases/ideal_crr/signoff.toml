# The benches of crr_sg13g2 on the ideal-element stand-in, for the tests.
include = "signoff/crr_sg13g2.limits.toml"
name = "ideal_crr"

# the bench include of sorge/rig.py, which the tests write; -D bench=FOLDER takes another
[vars]
bench = "build/tests/ideal_default"

[spice]
include = ["$bench/bench.inc"]

[library]
schematic = "tests/cases/ideal_crr/crr_frontend.spice"

[[cell]]
name = "crr_frontend"
layout = ""
ports = "VDD VSS RFP RFN LO0 LO90 LO180 LO270 IBIAS OUT_IP OUT_IN OUT_QP OUT_QN"

[[bench]]
name = "twotone"
deck = "benches/twotone.sp"
post = "python3 -m sorge.measure.twotone"
minutes = 10

[[bench]]
name = "ifbw"
deck = "benches/ifbw.sp"
post = "python3 -m sorge.measure.ifbw"
minutes = 5

[[bench]]
name = "noise"
command = "python3 -m sorge.measure.noise"
cell = "crr_frontend"
minutes = 5

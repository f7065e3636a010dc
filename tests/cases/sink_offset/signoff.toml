# The dc and start-up benches of crr_sg13g2 on a copy of the block whose sink amplifier has a
# source in series with M_SA_A's gate, for tests/test_sink_offset.py.
include = "signoff/crr_sg13g2.limits.toml"
name = "sink_offset"

# the copy that the test writes; -D dut=FOLDER takes another
[vars]
dut = "build/tests/sink_offset"

[spice]
include = ["build/ihp-sg13g2/bench.inc"]

[library]
schematic = "$dut/crr_frontend.spice"

[[cell]]
name = "crr_frontend"
layout = ""
ports = "VDD VSS RFP RFN LO0 LO90 LO180 LO270 IBIAS OUT_IP OUT_IN OUT_QP OUT_QN"

[[bench]]
name = "dc"
deck = "benches/dc.sp"
post = "python3 -m sorge.measure.dc"
minutes = 2
as_printed = ["vg_drop_mv", "well_fwd_ua"]

[[bench]]
name = "startup"
deck = "benches/startup.sp"
post = "python3 -m sorge.measure.startup"
minutes = 3
as_printed = ["idd_error_pct", "fwd_ua", "state_mv"]

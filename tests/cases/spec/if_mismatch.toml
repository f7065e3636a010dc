# A specification whose IF is not its first tone less its LO; sorge must refuse it.

block = "crr"

[signal]
lo_hz = 1.3e9
rf_hz = [1.31e9, 1.311e9]
if_hz = 12e6
# differential source, and each baseband output's load
source_ohm = 50
load_pf = 0.5
ibias_ua = 10
tone_dbm = -60
grid_tone_dbm = -70

[sizing]
margin_db = 2.0
# the well bias's forward range on either line (attempt 3), an input of the headroom condition
well_forward_v = 0.5

# rows: figure, unit, and min or max
[target.conversion_gain]
min = 28
unit = "dB"

[target.if_bandwidth]
min = 20
unit = "MHz"

[target.nf_dsb]
max = 10
unit = "dB"

[target.iip3]
min = -32
unit = "dBm"

[target.supply_current]
max = 2.5
unit = "mA"

[target.area]
max = 60000
unit = "um2"

[target.sat_margin]
min = 50
unit = "mV"

[target.headroom]
min = 0
unit = "mV"

[target.peaking]
max = 1
unit = "dB"

# stretch rows
[target.flicker_corner]
max = 1
unit = "MHz"
stretch = true

[target.lo_feedthrough]
max = 10
unit = "mV"
stretch = true

[target.iq_gain_error]
max = 0.4
unit = "dB"
stretch = true

[target.nf_transient]
max = 10
unit = "dB"
stretch = true

block = "crr"
[sizing]
margin_db = 2.0
well_forward_v = 0.5
[target.conversion_gain]
min = 28
unit = "dB"

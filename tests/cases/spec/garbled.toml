block = "crr"
[signal
lo_hz = 1.3e9

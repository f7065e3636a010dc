name = "broken"
vdd = 1.2
[devices
nmos = "n"

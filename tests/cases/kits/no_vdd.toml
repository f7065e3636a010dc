name = "novdd"
[devices]
nmos = "n"
pmos = "p"
mos_pins = ["d", "g", "s", "b"]
[tables]
family = "psp"

# one cell of two devices, the least a topology holds
[size.m_one]
w_um = 10
l_um = 0.13
ng = 1

[size.r_one]
r_ohm = 1000

[cell.pair]
ports = ["A", "B", "VSS"]
devices = [
    { role = "M_ONE", kind = "nmos", size = "m_one", nets = ["A", "B", "VSS", "VSS"] },
    { role = "R_ONE", kind = "resistor", size = "r_one", nets = ["A", "B"] },
]

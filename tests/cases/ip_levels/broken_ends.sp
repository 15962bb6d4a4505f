* A subcircuit that is never closed
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos

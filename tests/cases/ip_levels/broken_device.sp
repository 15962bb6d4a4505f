* A transistor with three nodes
.subckt inv a y vdd vss
xp y a vdd sg13_lv_pmos
.ends inv

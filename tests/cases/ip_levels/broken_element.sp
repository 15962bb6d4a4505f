* An element the evaluation cannot read
.subckt inv a y vdd vss
q1 y a vss npn
.ends inv

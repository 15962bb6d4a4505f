* Small gates for the tests of the level evaluation
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends inv

.subckt nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
xna y a mid vss sg13_lv_nmos w=1u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u
.ends nand2

* two inverters in a loop hold q, and d is written through an NMOS pass gate when en is high
.subckt latch d en q vdd vss
xpass d en qb vss sg13_lv_nmos w=0.5u l=0.13u
xi1 qb q vdd vss inv
xi2 q qb vdd vss inv
.ends latch

* a chain and a gate on a switched ground, as the adder tree sits on its footer
.subckt chain a b y z s vdd vss gnd
xi a n1 vdd vss inv
xn n1 b y vdd vss nand2
xl a b z vdd vss latch
xs a s vdd gnd inv
cload y vss 1f
.ends chain

* a three-high NMOS stack, as the wordline driver's NAND3 has
.subckt nand3 a b c y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u
xnc y c s1 vss sg13_lv_nmos w=1u l=0.13u
xnb s1 b s2 vss sg13_lv_nmos w=1u l=0.13u
xna s2 a vss vss sg13_lv_nmos w=1u l=0.13u
.ends nand3

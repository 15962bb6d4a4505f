Full adder arcs, driven and loaded by full adders
.csparam vsup={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* shape real edges from the source
vin src 0 pulse(0 {vdd} 0.5n 50p 50p 2n 4n)
rin src s0 1k
xb1 s0 s1 vdd vss edge_inv
xb2 s1 s2 vdd vss edge_inv

* carry arc: driver propagates its CI onto CON, the cell under test ripples it
xdc vdd vss s2 dcs dcsn dco ci vdd vss full_adder
xuc vdd vss ci ucs ucsn uco con vdd vss full_adder
xlc vdd vss con lcs lcsn lco lcon vdd vss full_adder
cwc con vss 0.5f

* sum arc through the carry core: B = 1, CI = 0, so A moves CON and then SN
xds s2 vss vss ds a dco2 dcon2 vdd vss full_adder
xus a vdd vss us sn uco2 ucon2 vdd vss full_adder
xls sn vss vss lsum lsn lco3 lcon3 vdd vss full_adder
xlc2 vdd vss ucon2 l2s l2sn l2co l2con vdd vss full_adder
cws sn vss 2f

* sum arc straight through the stacks: B = CI = 1
xus2 a vdd vdd us2 sn2 uco4 ucon4 vdd vss full_adder
xls2 sn2 vss vss l4s l4sn l4co l4con vdd vss full_adder
cws2 sn2 vss 2f

.subckt edge_inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

.tran 10p 4.5n
.save v(ci) v(con) v(a) v(sn) v(sn2)

.control
run
rusage time
let half = vsup/2

* preset failing values
let carry_fall = 99e-9
let carry_rise = 99e-9
let sum_fall = 99e-9
let sum_rise = 99e-9
let direct_fall = 99e-9
let direct_rise = 99e-9

* carry: CI rising gives CON falling
meas tran carry_fall trig v(ci) val=$&half rise=1 targ v(con) val=$&half fall=1
meas tran carry_rise trig v(ci) val=$&half fall=1 targ v(con) val=$&half rise=1

* sum through CON: A and SN move the same way
meas tran sum_rise trig v(a) val=$&half rise=1 targ v(sn) val=$&half rise=1
meas tran sum_fall trig v(a) val=$&half fall=1 targ v(sn) val=$&half fall=1

* direct sum: A and SN move opposite ways
meas tran direct_fall trig v(a) val=$&half rise=1 targ v(sn2) val=$&half fall=1
meas tran direct_rise trig v(a) val=$&half fall=1 targ v(sn2) val=$&half rise=1

let carry_fall_ns = carry_fall * 1e9
let carry_rise_ns = carry_rise * 1e9
let sum_fall_ns = sum_fall * 1e9
let sum_rise_ns = sum_rise * 1e9
let direct_fall_ns = direct_fall * 1e9
let direct_rise_ns = direct_rise * 1e9
echo "carry_fall_ns = $&carry_fall_ns"
echo "carry_rise_ns = $&carry_rise_ns"
echo "sum_fall_ns = $&sum_fall_ns"
echo "sum_rise_ns = $&sum_rise_ns"
echo "direct_fall_ns = $&direct_fall_ns"
echo "direct_rise_ns = $&direct_rise_ns"
.endc
.end

* Bitline write driver
.subckt write_driver D WEN BL BLB VDD VSS

* invert the data
* 0.3/0.5 um x 0.2 um: DN drives one 1 um gate, and either device is off in standby
XMND DN D VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPD DN D VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pull BLB low for a 1 and BL low for a 0
* 1 um stacks, about three access devices strong at half the leakage of 2 um. One WEN device
* always sees the precharged bitline in standby, and a write still flips a cell within 0.2 ns.
XMNBD BLB D SB VSS sg13_lv_nmos w=1u l=0.13u as=0.24p ad=0.34p ps=2.48u pd=2.68u
XMNBE SB WEN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.24p ps=2.68u pd=2.48u
XMNLD BL DN SL VSS sg13_lv_nmos w=1u l=0.13u as=0.24p ad=0.34p ps=2.48u pd=2.68u
XMNLE SL WEN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.24p ps=2.68u pd=2.48u
.ends write_driver

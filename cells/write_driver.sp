* Bitline write driver
.subckt write_driver D WEN BL BLB VDD VSS

* invert the data, device-table inverter
XMND DN D VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD DN D VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull BLB low for a 1 and BL low for a 0, 2 um stacks, each about three access devices strong
XMNBD BLB D SB VSS sg13_lv_nmos w=2u l=0.13u as=0.48p ad=0.68p ps=4.48u pd=4.68u
XMNBE SB WEN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.48p ps=4.68u pd=4.48u
XMNLD BL DN SL VSS sg13_lv_nmos w=2u l=0.13u as=0.48p ad=0.68p ps=4.48u pd=4.68u
XMNLE SL WEN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.48p ps=4.68u pd=4.48u
.ends write_driver

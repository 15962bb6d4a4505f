* Bitline write driver
.subckt write_driver D WEN BL BLB VDD VSS

* invert the data
* 0.3/0.5 um x 0.2 um: DN drives one 0.75 um gate, and either device is off in standby
XMND DN D VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPD DN D VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pull BLB low for a 1 and BL low for a 0
* 0.75 um stacks, over twice as strong as an access device. One WEN device always sees the
* precharged bitline in standby, so the width is kept to what a write needs.
XMNBD BLB D SB VSS sg13_lv_nmos w=0.75u l=0.13u as=0.18p ad=0.255p ps=1.98u pd=2.18u
XMNBE SB WEN VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.18p ps=2.18u pd=1.98u
XMNLD BL DN SL VSS sg13_lv_nmos w=0.75u l=0.13u as=0.18p ad=0.255p ps=1.98u pd=2.18u
XMNLE SL WEN VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.18p ps=2.18u pd=1.98u
.ends write_driver

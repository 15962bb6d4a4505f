* Rising-edge master-slave flip-flop
.subckt dff D CLK Q VDD VSS

* make local clock phases
* CLKB 0.3/1 um and CLKI 0.5/0.5 um x 0.2 um PMOS: each drives only 2 to 3 um of gate,
* and the devices that are off while CLK is low are the narrow or long ones
XMNCB CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPCB CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNCI CLKI CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPCI CLKI CLKB VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pass D into the master while CLK is low, device-table sizes
* M2 pull-down 0.3 um: off in standby, and M2 only drives S1 and two keeper gates
XMNTM D CLKB M1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPTM D CLKI M1 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNM M2 M1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPM M2 M1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* keep the master, minimum devices so the input gate overrides them
* keeper PMOS 0.2 um long: off in standby, 4 nA/um instead of 15 at ff
XMNMK MK M2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPMK MK M2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNTMK MK CLKI M1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPTMK MK CLKB M1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pass the master to the slave while CLK is high
* PMOS 0.2 um long: off while the slave holds a 1 against D low, 4 nA/um instead of 15 at ff
XMNTS M2 CLKI S1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPTS M2 CLKB S1 VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* drive Q, device-table inverter for a fan-out of about four
* PMOS 0.2 um long: off while Q is 0, 4 nA/um instead of 15 at ff
XMNQ Q S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPQ Q S1 VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* keep the slave, minimum devices
* keeper NMOS at the 0.15 um minimum and PMOS 0.2 um long, for the leakage of either state
XMNSK SK Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPSK SK Q VDD VDD sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNTSK SK CLKB S1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPTSK SK CLKI S1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* add local wire
CM1 M1 VSS 0.2f
CS1 S1 VSS 0.2f
.ends dff

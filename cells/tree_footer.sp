* Adder tree ground switch
.subckt tree_footer SLEEP VSST VDD VSS

* drive the switch gate slowly
* The 1.2 um x 0.3 um pull-up charges the switch gate in about 1 ns at every corner,
* which bounds the current that discharges VSST on waking.
XMDP GATE SLEEP VDD VDD sg13_lv_pmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMDN GATE SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* switch VSST to VSS while SLEEP is low
* 70 um of minimum-length NMOS: 13 ohm at ss, -40 C, 0.036 ns on the mac bench's pair, and 0.48 uA
* off in sleep at ff, 125 C.
* A longer NMOS leaks more (halo implants), and 1 um fingers leak 7.1 nA/um against 13 for 10 um.
XMF VSST GATE VSS VSS sg13_lv_nmos w=70u l=0.13u ng=70 as=13.6p ad=13.3p ps=99.2u pd=96.6u

* decouple VSST against VDD
* PMOS gate capacitor, 400 um2 for about 5 pF, trims the all-ones MAC's peak bounce at ss from
* 40 to 35 mV. 15 pF gave no shorter MAC, because the tree draws its current for about 2 ns.
* It holds no voltage in sleep, where VSST rises to near VDD, and leaks 0.5 nA/um2 awake.
XMC VDD VSST VDD VDD sg13_lv_pmos w=400u l=1u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
.ends tree_footer

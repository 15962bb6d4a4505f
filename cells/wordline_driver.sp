* Wordline NAND3 and driver
.subckt wordline_driver PA PB WLEN WL VDD VSS

* gate the row with WLEN, on top of the stack because it arrives last, 1 um for a 3x series path
XMNE WB WLEN S1 VSS sg13_lv_nmos w=1u l=0.13u as=0.24p ad=0.34p ps=2.48u pd=2.68u
XMNB S1 PB S2 VSS sg13_lv_nmos w=1u l=0.13u as=0.24p ad=0.24p ps=2.48u pd=2.48u
XMNA S2 PA VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.24p ps=2.68u pd=2.48u

* pull up the NAND3 output, half width to keep the WLEN and predecoder loads low
XMPE WB WLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB WB PB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPA WB PA VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* drive the wordline
* The pull-up is off in standby in all 16 rows. 0.75 um x 0.25 um leaks 2.3 nA at ff instead
* of 30 nA for 2 um x 0.13 um, and still lifts eight access gates and the row wire (about 7 fF).
XMNW WL WB VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPW WL WB VDD VDD sg13_lv_pmos w=0.75u l=0.25u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* add local wire
CWB WB VSS 0.3f
.ends wordline_driver

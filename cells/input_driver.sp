* Row input inverter
.subckt input_driver IN INB VDD VSS

* 0.6/1.2 um: four NOR inputs (5.6 um of gate) and the row wire, about 12 fF, near FO4 at ss (device table)
XMP INB IN VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN INB IN VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends input_driver

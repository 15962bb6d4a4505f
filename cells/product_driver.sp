* Product bit inverter
.subckt product_driver P PN VDD VSS

* 0.6/1.2 um: one full adder input and its wire, about 14 fF, near FO4 at ss (device table)
XMP PN P VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN PN P VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends product_driver

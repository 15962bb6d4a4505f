* Full adder, 14T transmission gate
.subckt tg_full_adder A B CI S CO VDD VSS

* form H = A xor B and its complement HN
* 1.0/1.6 um as in the mirror cell's carry core: PMOS at 1.6x NMOS, two-high NMOS stack (device table)
* The PMOS pair passes A or B, so H low for A = B = 0 only reaches the PMOS threshold.
XMxp1 H B A VDD sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u
XMxp2 H A B VDD sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u
XMxn1 H A nx VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.24p ps=2.68u pd=2.48u
XMxn2 nx B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.24p ad=0.34p ps=2.48u pd=2.68u
* 1.0/1.6 um: HN sinks the current of S for H high and drives 3.6 um of TG gate, about 6 fF at ss (device table)
XMip HN H VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u
XMin HN H VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pass CI to S while H is low
* 1.0/1.6 um, the carry core's ratio, so both edges pass in about the same time (device table)
XMsn1 S HN CI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsp1 S H CI VDD sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u
* invert CI onto S from H and HN while H is high, same widths as the gate beside it
XMsp2 S CI H VDD sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u
XMsn2 S CI HN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pass CI to CO while H is high, A while H is low
* 1.0/1.6 um, as the S gates: the carry passes one gate in every bit (device table)
XMcn1 CO H CI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcp1 CO HN CI VDD sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u
XMcn2 CO HN A VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcp2 CO H A VDD sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.88u pd=3.88u

* load the inner wires
Ch H VSS 0.4f
Cco CO VSS 0.4f
Cs S VSS 0.4f
.ends tg_full_adder

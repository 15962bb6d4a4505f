* Full adder, 28T mirror
.subckt full_adder A B CI S SN CO CON VDD VSS

* build the carry core, CON = not(AB + CI(A + B))
* 1.0/1.6 um: a two-high NMOS stack sinks about 115 uA at ss, half of 230 uA/um (device table)
* PMOS at 1.6x NMOS rather than the 2x that balances 0.55x current per um (device table):
* every A, B and CI input is a level link or a carry, and the lighter gate load gave
* a shorter MAC route than balanced edges (design notes)
XMcp1 pc1 A VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.38p ps=3.88u pd=3.68u
XMcp2 pc1 B VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.38p ps=3.88u pd=3.68u
* put CI next to the output, because the carry arrives last
XMcp3 CON CI pc1 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.38p ad=0.54p ps=3.68u pd=3.88u
XMcp4 pc2 A VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.38p ps=3.88u pd=3.68u
XMcp5 CON B pc2 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.38p ad=0.54p ps=3.68u pd=3.88u
XMcn3 CON CI nc1 VSS sg13_lv_nmos w=1u l=0.13u as=0.24p ad=0.34p ps=2.48u pd=2.68u
XMcn1 nc1 A VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.24p ps=2.68u pd=2.48u
XMcn2 nc1 B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.24p ps=2.68u pd=2.48u
XMcn5 CON B nc2 VSS sg13_lv_nmos w=1u l=0.13u as=0.24p ad=0.34p ps=2.48u pd=2.68u
XMcn4 nc2 A VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.24p ps=2.68u pd=2.48u

* build the sum core, SN = not(ABC + CON(A + B + CI))
* 0.6/1.0 um: larger stacks load A, B and CI more than they speed SN (mac bench, 0.5 to 0.75 um tried)
* L 0.15 um on the A, B, CI pull-ups: in standby half the adders hold all three off with CON on,
* and 0.15 um leaks 8 nA/um at ff and 125 C instead of 15 (tree 3.4 to 2.8 uA, MAC 2.84 to 2.90 ns)
XMsp1 ps1 A VDD VDD sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.24p ps=2.68u pd=2.48u
XMsp2 ps1 B VDD VDD sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.24p ps=2.68u pd=2.48u
XMsp3 ps1 CI VDD VDD sg13_lv_pmos w=1u l=0.15u as=0.34p ad=0.24p ps=2.68u pd=2.48u
* put CON next to the output, because it arrives after A, B and CI
XMsp4 SN CON ps1 VDD sg13_lv_pmos w=1u l=0.13u as=0.24p ad=0.34p ps=2.48u pd=2.68u
XMsp5 ps2 A VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.24p ps=2.68u pd=2.48u
XMsp6 ps3 B ps2 VDD sg13_lv_pmos w=1u l=0.13u as=0.24p ad=0.24p ps=2.48u pd=2.48u
XMsp7 SN CI ps3 VDD sg13_lv_pmos w=1u l=0.13u as=0.24p ad=0.34p ps=2.48u pd=2.68u
XMsn4 SN CON ns1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.14p ad=0.20p ps=1.68u pd=1.88u
XMsn1 ns1 A VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.14p ps=1.88u pd=1.68u
XMsn2 ns1 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.14p ps=1.88u pd=1.68u
XMsn3 ns1 CI VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.14p ps=1.88u pd=1.68u
XMsn7 SN CI ns2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.14p ad=0.20p ps=1.68u pd=1.88u
XMsn6 ns2 B ns3 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.14p ad=0.14p ps=1.68u pd=1.68u
XMsn5 ns3 A VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.14p ps=1.88u pd=1.68u

* add the output inverters
* S at minimum: it loads SN, which is on every route, and drives only a MAC output
XMip1 S SN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMin1 S SN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
* CO at 0.2/0.4 um: it drives the next level's top operand, about 9 fF of gate, on the
* longest routes, and a minimum inverter there cost 0.5 ns at ss (design notes)
XMip2 CO CON VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u
XMin2 CO CON VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.07p ad=0.07p ps=1.08u pd=1.08u

* load the inner wires
Ccon CON VSS 0.4f
Csn SN VSS 0.4f
.ends

* Full adder, 28T mirror
.subckt full_adder A B CI S SN CO CON VDD VSS

* build the carry core, CON = not(AB + CI(A + B))
* 1.0/2.0 um: the carry ripples six times on the longest route, so it gets the width (0.22 ns at ss, arcs bench)
* two-high stacks at 2x the sum core, the most the plan allows; PMOS at 2x NMOS for about 0.55x current per um (device table)
XMcp1 pc1 A VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.48p ps=4.68u pd=4.48u
XMcp2 pc1 B VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.48p ps=4.68u pd=4.48u
* put CI next to the output, because the carry arrives last
XMcp3 CON CI pc1 VDD sg13_lv_pmos w=2.0u l=0.13u as=0.48p ad=0.68p ps=4.48u pd=4.68u
XMcp4 pc2 A VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.48p ps=4.68u pd=4.48u
XMcp5 CON B pc2 VDD sg13_lv_pmos w=2.0u l=0.13u as=0.48p ad=0.68p ps=4.48u pd=4.68u
XMcn3 CON CI nc1 VSS sg13_lv_nmos w=1.0u l=0.13u as=0.24p ad=0.34p ps=2.48u pd=2.68u
XMcn1 nc1 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.24p ps=2.68u pd=2.48u
XMcn2 nc1 B VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.24p ps=2.68u pd=2.48u
XMcn5 CON B nc2 VSS sg13_lv_nmos w=1.0u l=0.13u as=0.24p ad=0.34p ps=2.48u pd=2.68u
XMcn4 nc2 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.24p ps=2.68u pd=2.48u

* build the sum core, SN = not(ABC + CON(A + B + CI))
* 0.6/1.2 um: larger stacks load A, B and CI more than they speed SN (arcs bench, sizes 0.3 to 0.75 um tried)
XMsp1 ps1 A VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.29p ps=3.08u pd=2.88u
XMsp2 ps1 B VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.29p ps=3.08u pd=2.88u
XMsp3 ps1 CI VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.29p ps=3.08u pd=2.88u
* put CON next to the output, because it arrives after A, B and CI
XMsp4 SN CON ps1 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.29p ad=0.41p ps=2.88u pd=3.08u
XMsp5 ps2 A VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.29p ps=3.08u pd=2.88u
XMsp6 ps3 B ps2 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.29p ad=0.29p ps=2.88u pd=2.88u
XMsp7 SN CI ps3 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.29p ad=0.41p ps=2.88u pd=3.08u
XMsn4 SN CON ns1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.14p ad=0.20p ps=1.68u pd=1.88u
XMsn1 ns1 A VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.14p ps=1.88u pd=1.68u
XMsn2 ns1 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.14p ps=1.88u pd=1.68u
XMsn3 ns1 CI VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.14p ps=1.88u pd=1.68u
XMsn7 SN CI ns2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.14p ad=0.20p ps=1.68u pd=1.88u
XMsn6 ns2 B ns3 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.14p ad=0.14p ps=1.68u pd=1.68u
XMsn5 ns3 A VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.14p ps=1.88u pd=1.68u

* add the output inverters
* 0.3/0.6 um: S and CO drive one level link or an output, off the ripple path (FO4 of 70 ps at ss, device table)
XMip1 S SN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMin1 S SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMip2 CO CON VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMin2 CO CON VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* load the inner wires
Ccon CON VSS 0.4f
Csn SN VSS 0.4f
.ends

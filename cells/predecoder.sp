* Two-to-four predecoder
.subckt predecoder A0 A1 Y0 Y1 Y2 Y3 VDD VSS

* invert the address bits, device-table inverters
* PMOS 0.2 um long: off while a registered bit is 1, 4 nA/um instead of 15 at ff
XMNA0 A0N A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPA0 A0N A0 VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA1 A1N A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPA1 A1N A1 VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decode in one NAND2 per output, stacked NMOS at 2x to match the inverter pull-down
* PMOS 0.2 um long: both are off in the selected gate, 4 nA/um instead of 15 at ff
XMN0A N0 A0N S0 VSS sg13_lv_nmos w=1u l=0.13u as=0.24p ad=0.34p ps=2.48u pd=2.68u
XMN0B S0 A1N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.24p ps=2.68u pd=2.48u
XMP0A N0 A0N VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP0B N0 A1N VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XMN1A N1 A0 S1 VSS sg13_lv_nmos w=1u l=0.13u as=0.24p ad=0.34p ps=2.48u pd=2.68u
XMN1B S1 A1N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.24p ps=2.68u pd=2.48u
XMP1A N1 A0 VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1B N1 A1N VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XMN2A N2 A0N S2 VSS sg13_lv_nmos w=1u l=0.13u as=0.24p ad=0.34p ps=2.48u pd=2.68u
XMN2B S2 A1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.24p ps=2.68u pd=2.48u
XMP2A N2 A0N VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2B N2 A1 VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XMN3A N3 A0 S3 VSS sg13_lv_nmos w=1u l=0.13u as=0.24p ad=0.34p ps=2.48u pd=2.68u
XMN3B S3 A1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.24p ps=2.68u pd=2.48u
XMP3A N3 A0 VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3B N3 A1 VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drive the predecoded lines, 2x device-table inverter for four NAND3 inputs and the line (about 12 fF)
* PMOS 0.2 um long: three of the four are off in standby, 4 nA/um instead of 15 at ff
XMNY0 Y0 N0 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPY0 Y0 N0 VDD VDD sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNY1 Y1 N1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPY1 Y1 N1 VDD VDD sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNY2 Y2 N2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPY2 Y2 N2 VDD VDD sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNY3 Y3 N3 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPY3 Y3 N3 VDD VDD sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* add local wire
CN0 N0 VSS 0.3f
CN1 N1 VSS 0.3f
CN2 N2 VSS 0.3f
CN3 N3 VSS 0.3f
.ends predecoder

* Two-to-four predecoder
.subckt predecoder A0 A1 Y0 Y1 Y2 Y3 VDD VSS

* invert the address bits
* PMOS 0.75 um x 0.2 um: off while a registered bit is 1, 4 nA/um instead of 15 at ff
XMNA0 A0N A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPA0 A0N A0 VDD VDD sg13_lv_pmos w=0.75u l=0.2u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMNA1 A1N A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPA1 A1N A1 VDD VDD sg13_lv_pmos w=0.75u l=0.2u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* decode in one NAND2 per output
* 0.75 um stacked NMOS: three of the four gates idle with one or two of them off
* PMOS 0.2 um long: both are off in the selected gate, 4 nA/um instead of 15 at ff
XMN0A N0 A0N S0 VSS sg13_lv_nmos w=0.75u l=0.13u as=0.18p ad=0.255p ps=1.98u pd=2.18u
XMN0B S0 A1N VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.18p ps=2.18u pd=1.98u
XMP0A N0 A0N VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP0B N0 A1N VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XMN1A N1 A0 S1 VSS sg13_lv_nmos w=0.75u l=0.13u as=0.18p ad=0.255p ps=1.98u pd=2.18u
XMN1B S1 A1N VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.18p ps=2.18u pd=1.98u
XMP1A N1 A0 VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1B N1 A1N VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XMN2A N2 A0N S2 VSS sg13_lv_nmos w=0.75u l=0.13u as=0.18p ad=0.255p ps=1.98u pd=2.18u
XMN2B S2 A1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.18p ps=2.18u pd=1.98u
XMP2A N2 A0N VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2B N2 A1 VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XMN3A N3 A0 S3 VSS sg13_lv_nmos w=0.75u l=0.13u as=0.18p ad=0.255p ps=1.98u pd=2.18u
XMN3B S3 A1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.18p ps=2.18u pd=1.98u
XMP3A N3 A0 VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3B N3 A1 VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drive the predecoded lines, four NAND3 inputs and the line (about 12 fF)
* 0.75/1.5 um with 0.2 um long PMOS: three of the four PMOS and one NMOS are off in standby,
* and the long PMOS leak 4 nA/um instead of 15 at ff
XMNY0 Y0 N0 VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPY0 Y0 N0 VDD VDD sg13_lv_pmos w=1.5u l=0.2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNY1 Y1 N1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPY1 Y1 N1 VDD VDD sg13_lv_pmos w=1.5u l=0.2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNY2 Y2 N2 VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPY2 Y2 N2 VDD VDD sg13_lv_pmos w=1.5u l=0.2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNY3 Y3 N3 VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPY3 Y3 N3 VDD VDD sg13_lv_pmos w=1.5u l=0.2u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* add local wire
CN0 N0 VSS 0.3f
CN1 N1 VSS 0.3f
CN2 N2 VSS 0.3f
CN3 N3 VSS 0.3f
.ends predecoder

* Latch-type sense amplifier with output latch
.subckt sense_amp BL BLB SAE Q VDD VSS

* switch the tail, two 3 um devices in series
* The tail idles with T near VDD through the input pair, and one 2 um device then leaks
* 15 nA at ff. The stacked pair leaks a few nA and drives about like the single 2 um device.
XMNTA T SAE TS VSS sg13_lv_nmos w=3u l=0.13u as=0.72p ad=0.72p ps=6.48u pd=6.48u
XMNTB TS SAE VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=0.72p ps=6.68u pd=6.48u

* sense the bitlines, 2 um x 0.2 um for about 9 mV pair offset sigma against a split of over 100 mV
XMNIL XL BL T VSS sg13_lv_nmos w=2u l=0.2u as=0.48p ad=0.48p ps=4.48u pd=4.48u
XMNIR XR BLB T VSS sg13_lv_nmos w=2u l=0.2u as=0.48p ad=0.48p ps=4.48u pd=4.48u

* regenerate in the cross-coupled pair, 1 um x 0.2 um for matching
XMNCL OL OR XL VSS sg13_lv_nmos w=1u l=0.2u as=0.24p ad=0.34p ps=2.48u pd=2.68u
XMNCR OR OL XR VSS sg13_lv_nmos w=1u l=0.2u as=0.24p ad=0.34p ps=2.48u pd=2.68u
XMPCL OL OR VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPCR OR OL VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset while SAE is low, inner nodes too so no history is left
XMPRL OL SAE VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRR OR SAE VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPXL XL SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPXR XR SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold the result in a NAND set-reset latch, OL low sets and OR low resets
* 0.75 um NMOS and 0.2 um long PMOS: the latch idles with two PMOS and one NMOS stack off,
* and the long PMOS leak 4 nA/um instead of 15 at ff.
XMNSA QI OL SS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.18p ad=0.255p ps=1.98u pd=2.18u
XMNSB SS QN VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.18p ps=2.18u pd=1.98u
XMPSA QI OL VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPSB QI QN VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNRA QN OR SR VSS sg13_lv_nmos w=0.75u l=0.13u as=0.18p ad=0.255p ps=1.98u pd=2.18u
XMNRB SR QI VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.18p ps=2.18u pd=1.98u
XMPRA QN OR VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRB QN QI VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drive Q from QN
* PMOS 1.5 um x 0.2 um: off while Q holds 0, 4 nA/um instead of 15 at ff, and widened for its length
XMNQ Q QN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPQ Q QN VDD VDD sg13_lv_pmos w=1.5u l=0.2u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* add local wire
COL OL VSS 0.3f
COR OR VSS 0.3f
.ends sense_amp

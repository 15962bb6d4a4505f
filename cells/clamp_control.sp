* Clamp gate control
.subckt clamp_control SLEEP RST_N CLAMP VDD VSS

* invert SLEEP
* Minimum NMOS, since AWAKE drives two gates only. The PMOS is off in sleep with the
* whole supply across it, so it is 0.2 um long (3.3 against 12.5 nA/um off at ff, 125 C).
XMPI AWAKE SLEEP VDD VDD sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNI AWAKE SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* clamp unless awake and out of reset
* CLAMP = NAND(AWAKE, RST_N). While rst_n is low the RST_N NMOS is off, so CLAMP stays
* high through SLEEP's fall and the clamps hold until the host releases the reset.
* The 0.8 um NMOS pair pulls the 30 clamp gates and 30 fF of route from 90 to 10 % in
* 0.43 ns at ss, 1.08 V, -40 C (0.27 ns from rst_n to half supply; 0.3 um took 1.24 ns).
* In sleep at ff, 1.32 V, 125 C the cell leaks 3.1 nA with rst_n low, where the pair is
* stacked off, and 6.8 nA with rst_n high, where the AWAKE NMOS is off alone.
* The 0.3 um PMOS raise CLAMP to half supply 0.63 ns after rst_n falls at ss, -40 C.
XMPA CLAMP AWAKE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR CLAMP RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR CLAMP RST_N MID VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNA MID AWAKE VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends clamp_control

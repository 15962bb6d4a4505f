* Sequencer supply switch
.subckt sleep_header SLEEP VDD VDDS VSS

* drive the switch gate slowly
* Two minimum NMOS in series pull GATE down over several ns, so that the switch refills the
* VDDS decoupling over about 4 ns at ff, -40 C in place of following SLEEP's edge. A single
* 0.15 um x 0.3 um pull-down ramps alike but leaks 12.9 nA in sleep at ff, 125 C (halo implants),
* the stack 0.7 nA. The whole driver leaks 2.3 nA there.
* Waking peaks at 13.2 mA at ff, -40 C (31.7 mA with SLEEP on the gate) and takes 13.8 ns at ss.
XMAP AWAKE SLEEP VDD VDD sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAN AWAKE SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDP GATE AWAKE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDN GATE AWAKE STACK VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDS STACK AWAKE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* switch VDD to VDDS while SLEEP is low
* 170 um x 0.2 um PMOS: the drop of VDDS at a clock edge of the registered sequencer is worst hot
* (make header-drop). 140 um dropped 31.6 mV at fs against the 30 mV budget, 170 um 28.6 mV.
* It carries 0.54 uA in sleep at ff, 125 C (standby bench). At 0.13 um the same resistance
* would leak 2.7 times more (device table).
* Fingers of 5 um leak less per um than 1 um.
XMH VDDS GATE VDD VDD sg13_lv_pmos w=170u l=0.2u ng=34 as=34.9p ad=33.5p ps=205.3u pd=195.7u

* decouple VDDS
* PMOS gate capacitor, 3200 um2 for about 40 pF: a clock edge draws its charge from here,
* and the switch refills it within the cycle (22 ohm x 40 pF at ss, -40 C, about 1 ns).
* A PMOS leaks 0.5 nA/um2 through its gate at ff, 125 C against 5.9 for an NMOS.
XMC VDDS VSS VDDS VDDS sg13_lv_pmos w=3200u l=1u ng=320 as=611p ad=608p ps=3361u pd=3341u
.ends sleep_header

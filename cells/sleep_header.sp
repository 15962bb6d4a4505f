* Sequencer supply switch
.subckt sleep_header SLEEP VDD VDDS VSS

* switch VDD to VDDS while SLEEP is low
* 140 um x 0.2 um PMOS: 27 ohm at ss, -40 C and about 0.45 uA off at ff, 125 C (3.3 nA/um, device table).
* The registered sequencer draws 2.45 pC a cycle, 0.56 mA at 4.4 ns, and its drop at a clock edge was
* 51 mV with 70 um and 31 mV with 105 um (make header-drop). At 0.13 um the same resistance needs
* 100 um that leak 1.2 uA.
* Fingers of 5 um leak less per um than 1 um.
XMH VDDS SLEEP VDD VDD sg13_lv_pmos w=140u l=0.2u ng=28 as=29.0p ad=27.6p ps=170.8u pd=161.2u

* decouple VDDS
* PMOS gate capacitor, 3200 um2 for about 40 pF: a clock edge draws its charge from here,
* and the switch refills it within the cycle (27 ohm x 40 pF, about 1 ns).
* A PMOS leaks 0.5 nA/um2 through its gate at ff, 125 C against 5.9 for an NMOS.
XMC VDDS VSS VDDS VDDS sg13_lv_pmos w=3200u l=1u ng=320 as=611p ad=608p ps=3361u pd=3341u
.ends sleep_header

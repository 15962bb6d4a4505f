* Sequencer supply switch
.subckt sleep_header SLEEP VDD VDDS VSS

* switch VDD to VDDS while SLEEP is low
* 70 um x 0.2 um PMOS: 53 ohm at ss, -40 C and 0.23 uA off at ff, 125 C (3.3 nA/um, device table).
* At 0.13 um the same resistance needs 50 um that leak 0.6 uA. Fingers of 5 um leak less per um than 1 um.
XMH VDDS SLEEP VDD VDD sg13_lv_pmos w=70u l=0.2u ng=14 as=14.8p ad=13.3p ps=85.92u pd=75.32u

* decouple VDDS
* PMOS gate capacitor, 1600 um2 for about 20 pF: a clock edge draws its charge from here,
* and the switch refills it within the cycle (53 ohm x 20 pF, about 1 ns).
* A PMOS leaks 0.5 nA/um2 through its gate at ff, 125 C against 5.9 for an NMOS.
XMC VDDS VSS VDDS VDDS sg13_lv_pmos w=1600u l=1u ng=160 as=307p ad=304p ps=1681u pd=1661u
.ends sleep_header

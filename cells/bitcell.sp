* 6T cell with NOR product
.subckt bitcell BL BLB WL INB P VDD VSS

* storage inverters
* pull-down 0.4 um, twice the access device, for a mean read SNM of 170 mV at ff, 125 C.
* It is off on one side in standby, and 0.4 um leaks 1.6 nA less than 0.6 um at ff and 125 C.
* pull-up 0.3 um, against a 0.2 um access device that carries about twice the current per um
* pull-up L 0.2 um: one of the two is always off, and 0.2 um leaks 4 nA/um at ff and 125 C
* instead of 15, while the weaker pull-up only eases the write
XMPL Q QB VDD VDD sg13_lv_pmos w=0.30u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNL Q QB VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMPR QB Q VDD VDD sg13_lv_pmos w=0.30u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR QB Q VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* access devices
* 0.2 um sets the cell ratio of 2. Narrower devices leak more per um (narrow-width effect),
* so 0.2 um is the least leaky width, and its sigma(Vt) of 24 mV leaves an SNM sigma near 12 mV.
XMAL BL WL Q VSS sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMAR BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u

* product NOR of INB and QB
* 1.0 um PMOS stack, 0.4 um NMOS: one adder input and the P route (about 14 fF) in 0.33 ns from IN at ss
* The INB device sits next to P because INB is the input that switches during a MAC.
* NP and the NMOS side of P are shared 0.38 um diffusions between the two gates, split between the devices.
XMPNQ NP QB VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=2.38u
XMPNI P INB NP VDD sg13_lv_pmos w=1.00u l=0.13u as=0.19p ad=0.34p ps=2.38u pd=2.68u
XMNNQ P QB VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=1.18u
XMNNI P INB VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=1.18u
.ends bitcell

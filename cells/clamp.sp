* Sleep clamp
.subckt clamp CLAMP Y VSS

* 0.2 um NMOS: the least leaky width while awake with Y high (1.7 nA at ff, 125 C), and
* strong enough to hold Y against an output whose supply is switched off
XM Y CLAMP VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
.ends clamp

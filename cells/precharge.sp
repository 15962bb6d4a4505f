* Bitline precharge and equaliser
.subckt precharge BL BLB PCHB VDD

* pull both bitlines up, 1 um restores a fully written bitline well inside the low phase at ss
XMPL BL PCHB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR BLB PCHB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* equalise the pair, half width because it only trims the last difference
XMPE BL PCHB BLB VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends precharge

Mirror adder tree on the compute path, twin of the transmission-gate deck
.include $ROOT/benches/compute_fixture.sp

* probe SN of every full adder
.control
set sums = ( v(xtree.level1_0_sn0) v(xtree.level1_0_sn1) v(xtree.level1_0_sn2) v(xtree.level1_0_sn3) v(xtree.level1_1_sn0) v(xtree.level1_1_sn1) v(xtree.level1_1_sn2) v(xtree.level1_1_sn3) v(xtree.level1_2_sn0) v(xtree.level1_2_sn1) v(xtree.level1_2_sn2) v(xtree.level1_2_sn3) v(xtree.level1_3_sn0) v(xtree.level1_3_sn1) v(xtree.level1_3_sn2) v(xtree.level1_3_sn3) v(xtree.level1_4_sn0) v(xtree.level1_4_sn1) v(xtree.level1_4_sn2) v(xtree.level1_4_sn3) v(xtree.level1_5_sn0) v(xtree.level1_5_sn1) v(xtree.level1_5_sn2) v(xtree.level1_5_sn3) v(xtree.level1_6_sn0) v(xtree.level1_6_sn1) v(xtree.level1_6_sn2) v(xtree.level1_6_sn3) v(xtree.level1_7_sn0) v(xtree.level1_7_sn1) v(xtree.level1_7_sn2) v(xtree.level1_7_sn3) v(xtree.level2_0_sn0) v(xtree.level2_0_sn1) v(xtree.level2_0_sn2) v(xtree.level2_0_sn3) v(xtree.level2_0_sn4) v(xtree.level2_1_sn0) v(xtree.level2_1_sn1) v(xtree.level2_1_sn2) v(xtree.level2_1_sn3) v(xtree.level2_1_sn4) v(xtree.level2_2_sn0) v(xtree.level2_2_sn1) v(xtree.level2_2_sn2) v(xtree.level2_2_sn3) v(xtree.level2_2_sn4) v(xtree.level2_3_sn0) v(xtree.level2_3_sn1) v(xtree.level2_3_sn2) v(xtree.level2_3_sn3) v(xtree.level2_3_sn4) v(xtree.level3_0_sn0) v(xtree.level3_0_sn1) v(xtree.level3_0_sn2) v(xtree.level3_0_sn3) v(xtree.level3_0_sn4) v(xtree.level3_0_sn5) v(xtree.level3_1_sn0) v(xtree.level3_1_sn1) v(xtree.level3_1_sn2) v(xtree.level3_1_sn3) v(xtree.level3_1_sn4) v(xtree.level3_1_sn5) v(mac0) v(xtree.level4_sn1) v(mac2) v(xtree.level4_sn3) v(mac4) v(xtree.level4_sn5) v(mac6) )
.endc

.include $ROOT/sweeps/tree_runs.sp
.end

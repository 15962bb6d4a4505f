Transmission-gate adder tree on the compute path
.include $ROOT/sweeps/tg_full_adder.sp
.include $ROOT/sweeps/tg_adder_tree.sp
.include $ROOT/benches/compute_path.sp

* put the transmission-gate tree in the compute path's place
.subckt adder_tree P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3 P2_0 P2_1 P2_2 P2_3 P3_0 P3_1 P3_2 P3_3 P4_0 P4_1 P4_2 P4_3 P5_0 P5_1 P5_2 P5_3 P6_0 P6_1 P6_2 P6_3 P7_0 P7_1 P7_2 P7_3 P8_0 P8_1 P8_2 P8_3 P9_0 P9_1 P9_2 P9_3 P10_0 P10_1 P10_2 P10_3 P11_0 P11_1 P11_2 P11_3 P12_0 P12_1 P12_2 P12_3 P13_0 P13_1 P13_2 P13_3 P14_0 P14_1 P14_2 P14_3 P15_0 P15_1 P15_2 P15_3 MAC0 MAC1 MAC2 MAC3 MAC4 MAC5 MAC6 MAC7 VDD VSS VSST
xtg P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3 P2_0 P2_1 P2_2 P2_3 P3_0 P3_1 P3_2 P3_3 P4_0 P4_1 P4_2 P4_3 P5_0 P5_1 P5_2 P5_3 P6_0 P6_1 P6_2 P6_3 P7_0 P7_1 P7_2 P7_3 P8_0 P8_1 P8_2 P8_3 P9_0 P9_1 P9_2 P9_3 P10_0 P10_1 P10_2 P10_3 P11_0 P11_1 P11_2 P11_3 P12_0 P12_1 P12_2 P12_3 P13_0 P13_1 P13_2 P13_3 P14_0 P14_1 P14_2 P14_3 P15_0 P15_1 P15_2 P15_3 MAC0 MAC1 MAC2 MAC3 MAC4 MAC5 MAC6 MAC7 VDD VSS VSST tg_adder_tree
.ends adder_tree

* probe S of every full adder
.control
set sums = ( v(xtree.xtg.level1_0_s0) v(xtree.xtg.level1_0_s1) v(xtree.xtg.level1_0_s2) v(xtree.xtg.level1_0_s3) v(xtree.xtg.level1_1_s0) v(xtree.xtg.level1_1_s1) v(xtree.xtg.level1_1_s2) v(xtree.xtg.level1_1_s3) v(xtree.xtg.level1_2_s0) v(xtree.xtg.level1_2_s1) v(xtree.xtg.level1_2_s2) v(xtree.xtg.level1_2_s3) v(xtree.xtg.level1_3_s0) v(xtree.xtg.level1_3_s1) v(xtree.xtg.level1_3_s2) v(xtree.xtg.level1_3_s3) v(xtree.xtg.level1_4_s0) v(xtree.xtg.level1_4_s1) v(xtree.xtg.level1_4_s2) v(xtree.xtg.level1_4_s3) v(xtree.xtg.level1_5_s0) v(xtree.xtg.level1_5_s1) v(xtree.xtg.level1_5_s2) v(xtree.xtg.level1_5_s3) v(xtree.xtg.level1_6_s0) v(xtree.xtg.level1_6_s1) v(xtree.xtg.level1_6_s2) v(xtree.xtg.level1_6_s3) v(xtree.xtg.level1_7_s0) v(xtree.xtg.level1_7_s1) v(xtree.xtg.level1_7_s2) v(xtree.xtg.level1_7_s3) v(xtree.xtg.level2_0_s0) v(xtree.xtg.level2_0_s1) v(xtree.xtg.level2_0_s2) v(xtree.xtg.level2_0_s3) v(xtree.xtg.level2_0_s4) v(xtree.xtg.level2_1_s0) v(xtree.xtg.level2_1_s1) v(xtree.xtg.level2_1_s2) v(xtree.xtg.level2_1_s3) v(xtree.xtg.level2_1_s4) v(xtree.xtg.level2_2_s0) v(xtree.xtg.level2_2_s1) v(xtree.xtg.level2_2_s2) v(xtree.xtg.level2_2_s3) v(xtree.xtg.level2_2_s4) v(xtree.xtg.level2_3_s0) v(xtree.xtg.level2_3_s1) v(xtree.xtg.level2_3_s2) v(xtree.xtg.level2_3_s3) v(xtree.xtg.level2_3_s4) v(xtree.xtg.level3_0_s0) v(xtree.xtg.level3_0_s1) v(xtree.xtg.level3_0_s2) v(xtree.xtg.level3_0_s3) v(xtree.xtg.level3_0_s4) v(xtree.xtg.level3_0_s5) v(xtree.xtg.level3_1_s0) v(xtree.xtg.level3_1_s1) v(xtree.xtg.level3_1_s2) v(xtree.xtg.level3_1_s3) v(xtree.xtg.level3_1_s4) v(xtree.xtg.level3_1_s5) v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) )
.endc

.include $ROOT/sweeps/tree_runs.sp
.end

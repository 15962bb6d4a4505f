* CIM column with its sequencer and sleep switches
.subckt cim_ip VDD VSS SLEEP clk rst_n start x_0 x_1 x_2 x_3 x_4 x_5 x_6 x_7 x_8 x_9 x_10 x_11 x_12
+ x_13 x_14 x_15 x_16 x_17 x_18 x_19 x_20 x_21 x_22 x_23 x_24 x_25 x_26 x_27 x_28 x_29 x_30 x_31
+ x_32 x_33 x_34 x_35 x_36 x_37 x_38 x_39 x_40 x_41 x_42 x_43 x_44 x_45 x_46 x_47 x_48 x_49 x_50
+ x_51 x_52 x_53 x_54 x_55 x_56 x_57 x_58 x_59 x_60 x_61 x_62 x_63 result_0 result_1 result_2
+ result_3 result_4 result_5 result_6 result_7 result_8 result_9 result_10 result_11 busy done
+ sram_clk A0 A1 A2 A3 WE D0 D1 D2 D3 Q0 Q1 Q2 Q3

* ngspice folds case, so the SRAM clock CLK of the column is named sram_clk here to keep
* it apart from the sequencer's clk.

* column, with the footer and the clamps on IN0..IN15
xcol VDD VSS SLEEP CLAMP IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 MAC0 MAC1
+ MAC2 MAC3 MAC4 MAC5 MAC6 MAC7 sram_clk A0 A1 A2 A3 WE D0 D1 D2 D3 Q0 Q1 Q2 Q3 cim_column

* switch the sequencer's supply
xheader SLEEP VDD VDDS VSS sleep_header

* sequencer on VDDS, col_in to IN0..IN15 and col_mac from MAC0..MAC7
xseq VDDS VSS clk rst_n start x_0 x_1 x_2 x_3 x_4 x_5 x_6 x_7 x_8 x_9 x_10 x_11 x_12 x_13 x_14 x_15
+ x_16 x_17 x_18 x_19 x_20 x_21 x_22 x_23 x_24 x_25 x_26 x_27 x_28 x_29 x_30 x_31 x_32 x_33 x_34
+ x_35 x_36 x_37 x_38 x_39 x_40 x_41 x_42 x_43 x_44 x_45 x_46 x_47 x_48 x_49 x_50 x_51 x_52 x_53
+ x_54 x_55 x_56 x_57 x_58 x_59 x_60 x_61 x_62 x_63 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10
+ IN11 IN12 IN13 IN14 IN15 MAC0 MAC1 MAC2 MAC3 MAC4 MAC5 MAC6 MAC7 result_0 result_1 result_2
+ result_3 result_4 result_5 result_6 result_7 result_8 result_9 result_10 result_11 busy done
+ sequencer

* drive every clamp's gate from SLEEP and the reset
* The clamps hold until the host releases rst_n, because VDDS passes the flip-flops'
* threshold some ns after SLEEP falls, and until then their reset does not hold their outputs.
xclamp_control SLEEP rst_n CLAMP VDD VSS clamp_control

* load the clamp route
* About 150 um at 0.2 fF/um: 56 um along the column's 16 rows and the run to the
* sequencer's 14 outputs.
cwire_clamp CLAMP VSS 30f

* hold the sequencer's outputs low while CLAMP is high
xclamp_result_0 CLAMP result_0 VSS clamp
xclamp_result_1 CLAMP result_1 VSS clamp
xclamp_result_2 CLAMP result_2 VSS clamp
xclamp_result_3 CLAMP result_3 VSS clamp
xclamp_result_4 CLAMP result_4 VSS clamp
xclamp_result_5 CLAMP result_5 VSS clamp
xclamp_result_6 CLAMP result_6 VSS clamp
xclamp_result_7 CLAMP result_7 VSS clamp
xclamp_result_8 CLAMP result_8 VSS clamp
xclamp_result_9 CLAMP result_9 VSS clamp
xclamp_result_10 CLAMP result_10 VSS clamp
xclamp_result_11 CLAMP result_11 VSS clamp
xclamp_busy CLAMP busy VSS clamp
xclamp_done CLAMP done VSS clamp

* load the routes between the sequencer and the column, as the benches assume
cwire_in0 IN0 VSS 3f
cwire_in1 IN1 VSS 3f
cwire_in2 IN2 VSS 3f
cwire_in3 IN3 VSS 3f
cwire_in4 IN4 VSS 3f
cwire_in5 IN5 VSS 3f
cwire_in6 IN6 VSS 3f
cwire_in7 IN7 VSS 3f
cwire_in8 IN8 VSS 3f
cwire_in9 IN9 VSS 3f
cwire_in10 IN10 VSS 3f
cwire_in11 IN11 VSS 3f
cwire_in12 IN12 VSS 3f
cwire_in13 IN13 VSS 3f
cwire_in14 IN14 VSS 3f
cwire_in15 IN15 VSS 3f
cwire_mac0 MAC0 VSS 3f
cwire_mac1 MAC1 VSS 3f
cwire_mac2 MAC2 VSS 3f
cwire_mac3 MAC3 VSS 3f
cwire_mac4 MAC4 VSS 3f
cwire_mac5 MAC5 VSS 3f
cwire_mac6 MAC6 VSS 3f
cwire_mac7 MAC7 VSS 3f
.ends cim_ip

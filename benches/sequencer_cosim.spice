* XSPICE devices cut trtol to 1, which costs time steps everywhere
.option xtrtol=7

* the sequencer's input cells on dec_p and dec_n, which the bridge does not load
.include benches/decision_load.spice
xdecision_load dec_p dec_n vddd vss decision_load

* sequencer, cosimulated in icarus, with vddd levels; its outputs switch 1 ns after the clock.
* The bridges' levels are taken from the board's ground, the macro's vss lies a bond wire away
abridge_in [dec_n dec_p pd clk] [d_dec_n d_dec_p d_pd d_clk] to_digital
asequencer [d_dec_n d_dec_p d_pd d_clk]
+ [d_sample d_short d_trim d_comp_clk d_cal5 d_cal4 d_cal3 d_cal2 d_cal1 d_cal0
+ d_dn_p8 d_dn_p7 d_dn_p6 d_dn_p5 d_dn_p4 d_dn_p3 d_dn_p2 d_dn_p1 d_dn_p0
+ d_up_p8 d_up_p7 d_up_p6 d_up_p5 d_up_p4 d_up_p3 d_up_p2 d_up_p1 d_up_p0
+ d_dn_n8 d_dn_n7 d_dn_n6 d_dn_n5 d_dn_n4 d_dn_n3 d_dn_n2 d_dn_n1 d_dn_n0
+ d_up_n8 d_up_n7 d_up_n6 d_up_n5 d_up_n4 d_up_n3 d_up_n2 d_up_n1 d_up_n0
+ d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0
+ d_valid d_ready] sequencer
abridge_out [d_sample d_short d_trim d_comp_clk d_cal5 d_cal4 d_cal3 d_cal2 d_cal1 d_cal0
+ d_dn_p8 d_dn_p7 d_dn_p6 d_dn_p5 d_dn_p4 d_dn_p3 d_dn_p2 d_dn_p1 d_dn_p0
+ d_up_p8 d_up_p7 d_up_p6 d_up_p5 d_up_p4 d_up_p3 d_up_p2 d_up_p1 d_up_p0
+ d_dn_n8 d_dn_n7 d_dn_n6 d_dn_n5 d_dn_n4 d_dn_n3 d_dn_n2 d_dn_n1 d_dn_n0
+ d_up_n8 d_up_n7 d_up_n6 d_up_n5 d_up_n4 d_up_n3 d_up_n2 d_up_n1 d_up_n0
+ d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0
+ d_valid d_ready]
+ [sample short trim comp_clk cal5 cal4 cal3 cal2 cal1 cal0
+ dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0
+ up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0
+ dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0
+ up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ valid ready] to_analog
.model to_digital adc_bridge(in_low={vddd_level/2} in_high={vddd_level/2} rise_delay=20p fall_delay=20p)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_cosim.vvp"]
.model to_analog dac_bridge(out_low=0 out_high={vddd_level} t_rise=0.3n t_fall=0.3n)

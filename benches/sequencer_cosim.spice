* XSPICE devices cut trtol to 1, which costs time steps everywhere
.option xtrtol=7

* the sequencer's input cells on dec_p and dec_n, which the bridge does not load
.include benches/decision_load.spice
xdecision_load dec_p dec_n vddd vss decision_load

* sequencer, cosimulated in icarus, with vddd levels; its outputs switch 1 ns after the clock.
* The sequencer's cells sit between vddd and the macro's vss, a bond wire from the board's
* ground, so each bridge's levels are taken from vss: its thresholds read every input, and
* its outputs drive every line, against vss, and the lines' charge returns through vss
abridge_in %vd [dec_n vss dec_p vss pd vss clk vss] [d_dec_n d_dec_p d_pd d_clk] to_digital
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
+ %vd [sample vss short vss trim vss comp_clk vss cal5 vss cal4 vss cal3 vss cal2 vss cal1 vss cal0 vss
+ dn_p8 vss dn_p7 vss dn_p6 vss dn_p5 vss dn_p4 vss dn_p3 vss dn_p2 vss dn_p1 vss dn_p0 vss
+ up_p8 vss up_p7 vss up_p6 vss up_p5 vss up_p4 vss up_p3 vss up_p2 vss up_p1 vss up_p0 vss
+ dn_n8 vss dn_n7 vss dn_n6 vss dn_n5 vss dn_n4 vss dn_n3 vss dn_n2 vss dn_n1 vss dn_n0 vss
+ up_n8 vss up_n7 vss up_n6 vss up_n5 vss up_n4 vss up_n3 vss up_n2 vss up_n1 vss up_n0 vss
+ data9 vss data8 vss data7 vss data6 vss data5 vss data4 vss data3 vss data2 vss data1 vss data0 vss
+ valid vss ready vss] to_analog
.model to_digital adc_bridge(in_low={vddd_level/2} in_high={vddd_level/2} rise_delay=20p fall_delay=20p)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_cosim.vvp"]
.model to_analog dac_bridge(out_low=0 out_high={vddd_level} t_rise=0.3n t_fall=0.3n)

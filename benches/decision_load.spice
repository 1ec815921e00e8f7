* dec_p and dec_n as the sequencer loads them: its own input cells behind about 200 um of route
.include build/sequencer/sky130_fd_sc_hd_junctions.spice

.subckt decision_load dec_p dec_n vddd vss

* route, 200 um of met2 a line at about 0.12 fF and 0.9 ohm an um, as a pi
rroute_p dec_p far_p 180
croute_p_near dec_p vss 12f
croute_p_far far_p vss 12f
rroute_n dec_n far_n 180
croute_n_near dec_n vss 12f
croute_n_far far_n vss 12f

* the synthesised sequencer's cells on the two lines, their other inputs held low
xvote far_p vss vss vss vddd vddd vote_out sky130_fd_sc_hd__nor2_1
xhold far_p vss far_n vss vss vddd vddd hold_out sky130_fd_sc_hd__a21boi_0

.ends decision_load

.subckt bootstrap_switch vin vout sample vdda vss

* order of events. Sampling starts with the gate at vdda, unboosted, and the bottom plate still
* grounded, so the top plate follows the input before the boost: a boosted gate over a top plate
* still at the last sample put 2.19 V from gate to top plate at ff_hot. About 17 ns later
* (23 ns at ss_cold) the bottom plate is released and the weak follower boosts the gate slowly. Sampling
* ends with the gate discharge and the bottom-plate pull-down together, one gate after sample.

* clock levels
xinvert_n sample_bar sample vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the buffer's two gates promptly
xinvert_p sample_bar sample vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel: a short pfet leaks 0.2 uA/um at ff 125 C
xbuffer_n sample_late sample_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load: kick, release and four logic gates
xbuffer_p sample_late sample_bar vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel against idle leakage

* nand: drop falls after the kick has tied the gate to the boost capacitor, so the gate never
* floats, and rises one gate after sample, with hold_late
xdrop_n drop sample_late dropped vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the unit, two in series
xdrop_m dropped sample vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the unit, two in series; off first at the end, so the middle node charges high
xdrop_p drop sample vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ prompt rise: a slower discharge let the held error vary 0.27 mV over the input at ff_hot
xdrop_q drop sample_late vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel against idle leakage

* bottom-plate release, late by about 17 ns at ff_hot, 23 ns at ss_cold
xslow_n hold_slow sample_late starve vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch of the starved pull-down, least size
xstarve starve vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak fall sets the delay; gate on vdda so no edge couples in
xslow_p hold_slow sample_late vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ prompt rise at the end of sampling
xdelay vss hold_slow vss vss sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 180 fF of gate, the delay's capacitor; at half the length (9 ns) the gate led the top plate by 2.03 V at ff_hot_high_passives
xsharp_n release hold_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ squares the slow ramp; two gate loads
xsharp_p release hold_slow vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel against idle leakage
* nand: hold_late falls after the delay but rises one gate after sample, with drop
xlate_n hold_late release late vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the unit, two in series
xlate_m late sample vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the unit, two in series; off first at the end, so the middle node charges high
xlate_p hold_late sample vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ prompt rise, so the bottom plate is grounded as the gate falls; long channel against idle leakage
xlate_q hold_late release vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel against idle leakage

* bootstrap capacitor, bottom metal on the driven plate
xboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF, over ten times the 15 fF gate node, so vgs stays within 7% of vdda

* recharge in hold
xcharge vdda gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills the capacitor within the long hold; long channel so the boosted plate does not leak to vdda; well rides on boost_top
xsteady boost_bottom vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF: slows the boost edge and steadies the bottom plate at turn-off; without it the gate led the top plate by 1.995 V at ff_hot
xbottom boost_bottom hold_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the bottom plate in hold and in the unboosted start; holds it against the weak follower

* gate discharge with protection
xprotect gate vdda discharge vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the lower device below vdda; low threshold and about five times the pull-down's width, so the gate follows the discharge node down: as a w=1 nfet_01v8 over a w=1 pull-down its drain-source took 2.16 V at ss_cold
xceiling discharge drop vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the discharge node at vdda while sampling: the low-threshold protect nfet leaked it to 2.02 V at ff_hot; at l=2 the boost edge lifted it to 2.36 V, at w=1 it fought the discharge and the held error varied 0.25 mV over the input
xdischarge discharge drop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, so the protect device keeps up; the bottom-plate pull-down takes the gate down by vin meanwhile

* boost path in sample
xconnect gate connect_gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the gate within the 17 ns unboosted start; long channel stops the idle path vdda to gate; shares the boost_top well
xfollow vin gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lifts the bottom plate to vin; weak, so the boost edge is slow and the current it draws from vin against the held bottom plate is small; at l=0.5 the gate led the top plate by 1.975 V at ff_hot_high_passives
xkick connect_gate sample_late boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starts the boost from the grounded bottom plate
xtie connect_gate gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the pfet gate at vin so its oxide sees vdda only
xrelease connect_gate sample_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the connect pfet off in hold; long channel so it does not leak into vin while sampling

* sampling switch
xswitch vin gate vout vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 450 ohm beside the 1 kohm source; small width keeps injection spread and top-plate load low

.ends bootstrap_switch

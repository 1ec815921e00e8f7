.subckt bootstrap_switch vin vout sample vdda vss

* clock levels
xinvert_n sample_bar sample vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the two hold pull-downs
xinvert_p sample_bar sample vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel: a short pfet leaks 0.2 uA/um at ff 125 C
xbuffer_n sample_late sample_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load, kick and pull-up gates only
xbuffer_p sample_late sample_bar vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel against idle leakage
* grounding the bottom plate together with the discharge pulled vin down through the
* still-on follower and switch, a signal-dependent 1 mV at ff; hold_late waits for the gate
xlate_n hold_late sample_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom-plate pull-down only
xlate_p hold_late sample_late vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel against idle leakage

* bootstrap capacitor, bottom metal on the driven plate
xboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF, over ten times the 15 fF gate node, so vgs stays within 7% of vdda

* recharge in hold
xcharge vdda gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills the capacitor within the long hold; long channel so the boosted plate does not leak to vdda; well rides on boost_top
xbottom boost_bottom hold_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the bottom plate in hold

* gate discharge with protection
xprotect gate vdda discharge vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the lower device below vdda when the gate is boosted
xdischarge discharge sample_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with the bottom-plate pull-down, drops the gate in under half a nanosecond

* boost path in sample
xconnect gate connect_gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ charges the switch gate in a few ns; long channel stops the idle path vdda to gate; shares the boost_top well
xfollow vin gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the bottom plate to vin, source-side vgs stays vdda
xkick connect_gate sample_late boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starts the boost from the grounded bottom plate
xtie connect_gate gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the pfet gate at vin so its oxide sees vdda only
xrelease connect_gate sample_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the connect pfet off in hold; long channel so it does not leak into vin while sampling

* sampling switch
xswitch vin gate vout vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 450 ohm beside the 1 kohm source; small width keeps injection spread and top-plate load low

.ends bootstrap_switch

.include spice/bhasar.spice

* each supply from its own source, both at the corner's vdd unless a row sets them apart
* (at = {vddd_level = 1.62, vdda_level = 1.98}); the datasheet lets each lie anywhere in
* 1.62 to 1.98 V. Supplies rise with pd already high, the required power-up sequence
.param vdda_level = {vdd}
.param vddd_level = {vdd}
vdda_source supply_a 0 pwl(0 0 200n {vdda_level})
vddd_source supply_d 0 pwl(0 0 200n {vddd_level})
rdda supply_a vdda 1
rddd supply_d vddd 1
* the logic level, for the decks' thresholds on the sequencer's pins
vlevel level 0 {vddd_level}
vpd pd_source 0 pwl(0 {vddd_level} {release} {vddd_level} {release+1n} 0)
rpd pd_source pd 50
cpd pd 0 10f

* reference: package decoupling, bond wire
vref vref_source 0 1.2
rref vref_source vref_package 10
cref vref_package 0 100n
lref vref_package vref_bond 1n
rbond vref_bond vref 1

* ground: a bond wire as the reference's, 1 nH and 1 ohm, from the board's ground (node 0,
* where every source returns) to the macro's vss, which the analog top level and the
* sequencer share
lvss 0 vss_bond 1n
rvss vss_bond vss 1

* clock, 16 MHz
vclk clk_source 0 pulse(0 {vddd_level} 10n 1n 1n 30.25n 62.5n)
rclk clk_source clk 50
cclk clk 0 10f

* macro, inputs through 1 kohm from the deck
xbhasar inp inn vref vdda vss sample short trim comp_clk cal0 cal1 cal2 cal3 cal4 cal5
+ dn_p0 dn_p1 dn_p2 dn_p3 dn_p4 dn_p5 dn_p6 dn_p7 dn_p8
+ up_p0 up_p1 up_p2 up_p3 up_p4 up_p5 up_p6 up_p7 up_p8
+ dn_n0 dn_n1 dn_n2 dn_n3 dn_n4 dn_n5 dn_n6 dn_n7 dn_n8
+ up_n0 up_n1 up_n2 up_n3 up_n4 up_n5 up_n6 up_n7 up_n8
+ dec_p dec_n bhasar

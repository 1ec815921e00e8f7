* bhasar analog top level with estimated wire loads

.subckt bhasar inp inn vref vdda vss sample short trim comp_clk
+ cal0 cal1 cal2 cal3 cal4 cal5
+ dn_p0 dn_p1 dn_p2 dn_p3 dn_p4 dn_p5 dn_p6 dn_p7 dn_p8
+ up_p0 up_p1 up_p2 up_p3 up_p4 up_p5 up_p6 up_p7 up_p8
+ dn_n0 dn_n1 dn_n2 dn_n3 dn_n4 dn_n5 dn_n6 dn_n7 dn_n8
+ up_n0 up_n1 up_n2 up_n3 up_n4 up_n5 up_n6 up_n7 up_n8
+ dec_p dec_n

* sampling switches
xswitch_p inp top_p sample vdda vss bootstrap_switch
xswitch_n inn top_n sample vdda vss bootstrap_switch

* arrays
xdac_p top_p vref_spine vss vdda dn_p0 dn_p1 dn_p2 dn_p3 dn_p4 dn_p5 dn_p6 dn_p7 dn_p8
+ up_p0 up_p1 up_p2 up_p3 up_p4 up_p5 up_p6 up_p7 up_p8 cdac
xdac_n top_n vref_spine vss vdda dn_n0 dn_n1 dn_n2 dn_n3 dn_n4 dn_n5 dn_n6 dn_n7 dn_n8
+ up_n0 up_n1 up_n2 up_n3 up_n4 up_n5 up_n6 up_n7 up_n8 cdac

* comparator
xcomparator top_p top_n comp_clk short trim dec_p dec_n cal0 cal1 cal2 cal3 cal4 cal5 vdda vss comparator

* wire loads
* top-plate routes over the array edge to the comparator: 0.8% of the 4.4 pF low-corner array
cwire_top_p top_p vss 35f
cwire_top_n top_n vss 35f
* input pins to the switches, and the reference spine along both arrays
cwire_inp inp vss 20f
cwire_inn inn vss 20f
rwire_vref vref vref_spine 2
cwire_vref vref_spine vss 200f

.ends bhasar

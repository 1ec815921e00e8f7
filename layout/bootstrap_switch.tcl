cellname rename (UNNAMED) bootstrap_switch
snap internal
drc off

proc on_grid {v} {expr {round($v * 200) / 200.0}}
proc um {v} {format %.3fum [on_grid $v]}
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# m1 shapes with their nets, checked for shorts at the end
set metal1_shapes {}
proc metal1 {net x0 y0 x1 y1} {
    lappend ::metal1_shapes [list $net [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]]
    rect metal1 $x0 $y0 $x1 $y1
}

# stack cursor and channels
set cursor 0.0
set tracks [dict create]
set hooks {}
set straps {}
proc channel {name nets} {
    set y [expr {$::cursor + 0.45}]
    foreach net $nets {
        if {$net ne "-"} {dict set ::tracks $name $net $y}
        set y [expr {$y + 0.6}]
    }
    set ::cursor [expr {$y - 0.15}]
}
# stub from a terminal edge at y0 to the track of net in channel ch
proc hook {net ch x0 x1 y0} {
    lappend ::hooks [list $net $ch $x0 $x1 $y0]
}
# a track reaches x, for a port at the edge
set reach {}
proc reach {ch net x} {
    lappend ::reach [list $ch $net $x]
}
proc strap {net x {chans {}}} {
    lappend ::straps [list $net $x $chans]
}

# contact from a tap to a stub at xc; up: the stub leaves the top edge
proc tap_contact {net ch xc y0 up} {
    set y1 [expr {$y0 + 0.17}]
    rect viali [expr {$xc - 0.085}] $y0 [expr {$xc + 0.085}] $y1
    metal1 $net [expr {$xc - 0.145}] [expr {$y0 - 0.06}] [expr {$xc + 0.145}] [expr {$y1 + 0.06}]
    hook $net $ch [expr {$xc - 0.115}] [expr {$xc + 0.115}] [expr {$up ? $y1 : $y0}]
}

# tap strip: tap diffusion, contact and li
proc tap_strip {kind x0 x1 y0} {
    set d [dict get {n psubdiff p nsubdiff} $kind]
    set c [dict get {n psubdiffcont p nsubdiffcont} $kind]
    set y1 [expr {$y0 + 0.17}]
    rect $d $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect $c [expr {$x0 + 0.12}] $y0 [expr {$x1 - 0.12}] $y1
}

# one device, nf 1, no guard; yb is the diffusion edge on the source/drain side
# dir up: gate contact on top, source and drain stubs go down; dir down: the mirror
# a and b are the nets of the left and right diffusion
proc device {name kind w l x yb dir g a b sdch gch {tie {}}} {
    set type [dict get {n nfet_01v8 lvt nfet_01v8_lvt p pfet_01v8} $kind]
    if {$kind eq "p"} {
        set side 0.47; set foot 0.31; set head 0.5; set p0 0.205
    } else {
        set side 0.29; set foot 0.13; set head 0.44; set p0 0.16
    }
    set llx [expr {$x - $l / 2 - $side}]
    if {$dir eq "up"} {
        set lly [expr {$yb - $foot}]
        set d0 $yb; set d1 [expr {$yb + $w}]
        set q0 [expr {$d1 + $p0}]; set q1 [expr {$q0 + 0.23}]
        set gy $q1; set sy $d0
        set topc 1; set botc 0
    } else {
        set lly [expr {$yb - $w - $head}]
        set d0 [expr {$yb - $w}]; set d1 $yb
        set q1 [expr {$d0 - $p0}]; set q0 [expr {$q1 - 0.23}]
        set gy $q0; set sy $d1
        set topc 0; set botc 1
    }
    box [um $llx] [um $lly] [um $llx] [um $lly]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 0 topc $topc botc $botc
    set gh [expr {max(0.085, $l / 2 - 0.08) + 0.06}]
    set ax0 [expr {$x - $l / 2 - 0.26}]; set ax1 [expr {$x - $l / 2 - 0.03}]
    set bx0 [expr {$x + $l / 2 + 0.03}]; set bx1 [expr {$x + $l / 2 + 0.26}]
    lappend ::metal1_shapes [list $a [on_grid $ax0] [on_grid $d0] [on_grid $ax1] [on_grid $d1]]
    lappend ::metal1_shapes [list $b [on_grid $bx0] [on_grid $d0] [on_grid $bx1] [on_grid $d1]]
    lappend ::metal1_shapes [list $g [on_grid [expr {$x - $gh}]] [on_grid $q0] [on_grid [expr {$x + $gh}]] [on_grid $q1]]
    if {$g eq $a && $g eq $b} {
        # shorted dummy: one plate of m1 over gate and both diffusions
        metal1 $g $ax0 [expr {min($d0, $q0)}] $bx1 [expr {max($d1, $q1)}]
        if {$tie eq ""} {hook $a $sdch $ax0 $bx1 $sy}
        return
    }
    if {$a eq $b} {
        hook $a $sdch $ax0 $bx1 $sy
    } else {
        hook $a $sdch $ax0 $ax1 $sy
        hook $b $sdch $bx0 $bx1 $sy
    }
    hook $g $gch [expr {$x - 0.115}] [expr {$x + 0.115}] $gy
}

# a row of devices of one kind; each item: name w l g a b x, then tie and a kind of its own
# tap: draw a tap strip on the source/drain side, hooked at xtap to rail (default vdda or vss)
proc row {kind dir sdch gch items {tap {}} {rail {}}} {
    set wmax 0
    set lk [expr {$kind eq "lvt" ? "n" : $kind}]
    foreach it $items {set wmax [expr {max($wmax, [lindex $it 1])}]}
    set pad [expr {$lk eq "p" ? 0.435 : 0.39}]
    set ts [expr {$tap eq "" ? 0.3 : 0.6}]
    if {$dir eq "up"} {
        set yb [expr {$::cursor + $ts}]
        set tapy [expr {$::cursor + 0.1}]
        set top [expr {$yb + $wmax + $pad}]
        set bot $::cursor
        set ::cursor [expr {$top + 0.15}]
    } else {
        set yb [expr {$::cursor + 0.15 + $wmax + $pad}]
        set tapy [expr {$yb + 0.33}]
        set top [expr {$yb + $ts}]
        set bot $::cursor
        set ::cursor $top
    }
    set xs {}
    foreach it $items {
        lassign $it name w l gn an bn x tie k
        if {$k eq ""} {set k $kind}
        device $name $k $w $l $x $yb $dir $gn $an $bn $sdch $gch $tie
        lappend xs [expr {$x - $l / 2 - 0.29}] [expr {$x + $l / 2 + 0.29}]
    }
    set xl [tcl::mathfunc::min {*}$xs]
    set xr [tcl::mathfunc::max {*}$xs]
    if {$tap ne ""} {
        if {$rail eq ""} {set rail [expr {$lk eq "p" ? "vdda" : "vss"}]}
        set xl [expr {min($xl, $tap - 0.4)}]
        set xr [expr {max($xr, $tap + 0.4)}]
        tap_strip $lk $xl $xr $tapy
        tap_contact $rail $sdch $tap $tapy [expr {$dir eq "down"}]
    }
    if {$lk eq "p"} {
        rect nwell [expr {$xl - 0.5}] [expr {$bot - 0.1}] [expr {$xr + 0.5}] [expr {$top + 0.2}]
    }
    return [list $xl $bot $xr $top]
}

# draw stubs, vias, tracks and straps
proc finish {} {
    set span [dict create]
    foreach h $::hooks {
        lassign $h net ch x0 x1 y0
        if {![dict exists $::tracks $ch $net]} {error "no track $net in $ch"}
        set ty [dict get $::tracks $ch $net]
        set xc [expr {($x0 + $x1) / 2}]
        set hw [expr {max(0.16, ($x1 - $x0) / 2)}]
        if {$ty < $y0} {
            metal1 $net $x0 [expr {$ty - 0.16}] $x1 [expr {$y0 + 0.05}]
        } else {
            metal1 $net $x0 [expr {$y0 - 0.05}] $x1 [expr {$ty + 0.16}]
        }
        metal1 $net [expr {$xc - $hw}] [expr {$ty - 0.16}] [expr {$xc + $hw}] [expr {$ty + 0.16}]
        rect via1 [expr {$xc - 0.13}] [expr {$ty - 0.13}] [expr {$xc + 0.13}] [expr {$ty + 0.13}]
        dict lappend span $ch,$net [expr {$xc - $hw}] [expr {$xc + $hw}]
    }
    set metal3_straps {}
    foreach s $::straps {
        lassign $s net x chans
        set w [expr {$net eq "vss" || $net eq "vdda" ? 0.5 : 0.2}]
        set ys {}
        dict for {ch nets} $::tracks {
            if {[llength $chans] && [lsearch $chans $ch] < 0} continue
            if {![dict exists $nets $net]} continue
            set ty [dict get $nets $net]
            lappend ys $ty
            rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
            dict lappend span $ch,$net [expr {$x - $w - 0.05}] [expr {$x + $w + 0.05}]
        }
        if {![llength $ys]} {error "strap $net finds no track"}
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        rect metal3 [expr {$x - $w}] $y0 [expr {$x + $w}] $y1
        foreach o $metal3_straps {
            lassign $o onet ox0 oy0 ox1 oy1
            if {$x - $w < $ox1 + 0.3 && $x + $w > $ox0 - 0.3 && $y0 < $oy1 + 0.3 && $y1 > $oy0 - 0.3} {
                error "metal3_straps straps $net and $onet collide"
            }
        }
        lappend metal3_straps [list $net [expr {$x - $w}] $y0 [expr {$x + $w}] $y1]
    }
    foreach r $::reach {
        lassign $r ch net x
        dict lappend span $ch,$net [expr {$x - 0.2}] [expr {$x + 0.2}]
    }
    dict for {key xs} $span {
        lassign [split $key ,] ch net
        set ty [dict get $::tracks $ch $net]
        rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$ty - 0.16}] [tcl::mathfunc::max {*}$xs] [expr {$ty + 0.16}]
    }
    dict for {ch nets} $::tracks {
        dict for {net ty} $nets {
            if {![dict exists $span $ch,$net]} {error "track $net in $ch is not used"}
        }
    }
}

# m1 shorts and spacing between different nets
proc check_metal1 {} {
    set n [llength $::metal1_shapes]
    set bad 0
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $::metal1_shapes $i] na ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $::metal1_shapes $j] nb bx0 by0 bx1 by1
            if {$na eq $nb} continue
            if {$ax0 < $bx1 + 0.14 && $ax1 > $bx0 - 0.14 && $ay0 < $by1 + 0.14 && $ay1 > $by0 - 0.14} {
                puts "m1 clash: $na \[$ax0 $ay0 $ax1 $ay1\] $nb \[$bx0 $by0 $bx1 $by1\]"
                incr bad
            }
        }
    }
    if {$bad} {error "$bad m1 clashes"}
}

# port label on a strap or track
set port_number 0
proc pin {net layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make [incr ::port_number]
}

# from the bottom edge: input and top-plate tracks, sampling device and follower, boost devices,
# timing logic; the boost capacitor beside the boost devices, the steadying capacitor above it.
# the gate and boost nets stay above the switch row, and vin and vout in the bottom channel
set xedge -7.8
set xvss -6.5
set xvdd 7.3

# sampling device and follower: their gates meet in the channel above, their diffusions below;
# a vss track lies between vin and the follower's boost_bottom track; vout nearest the switch,
# so that its stub runs beside the vin stub for the least length
channel c0 {vin vss boost_bottom vout}
row n up c0 g1 {
    {xfollow 0.42 1.0 gate boost_bottom vin -1.8}
    {xswitch 2 0.15 gate vin vout 0}
} -4.5
reach c0 vin $xedge
reach c0 vss -2.0
reach c0 vout 7.8
# gate lowest, next to the switch's own gate contact; timing tracks above it
channel g1 {gate vdda drop sample_late hold_late}

# boost n devices: the gate's pull-down through the protect device, the bottom plate's
# pull-down, kick and tie
row n down c2 g1 {
    {xbottom 1 0.15 hold_late vss boost_bottom -4.6}
    {xkick 0.42 0.15 sample_late boost_bottom connect_gate -3.2}
    {xtie 0.42 0.15 gate connect_gate boost_bottom -1.8}
    {xprotect 2 0.15 vdda gate discharge 0.2 {} lvt}
    {xdischarge 0.42 0.15 drop discharge vss 1.8}
} -5.6
channel c2 {vss boost_bottom connect_gate discharge gate boost_top vdda}

# boost p devices: charge and connect in a well on boost_top, release and ceiling in a vdda well
set base $cursor
row p up c2 c3 {
    {xconnect 1 0.35 connect_gate gate boost_top -2.4}
    {xcharge 1 0.35 gate boost_top vdda -1.0}
} -3.6 boost_top
set top $cursor
set cursor $base
row p up c2 c3 {
    {xrelease 0.42 0.35 sample_late connect_gate vdda 2.6}
    {xceiling 0.42 0.35 drop discharge vdda 4.0}
} 5.2
set cursor [expr {max($cursor, $top)}]
channel c3 {gate connect_gate sample_late drop sample_bar dropped hold_slow late hold_late starve release vss}

# timing logic: n devices below, p devices above, sharing the gate channel
set ncol {}
set pcol {}
foreach {x n p} {
    -5.6 {xinvert_n 0.84 0.15 sample vss sample_bar} {xinvert_p 2 0.35 sample vdda sample_bar}
    -4.2 {xbuffer_n 0.42 0.15 sample_bar vss sample_late} {xbuffer_p 1 0.35 sample_bar vdda sample_late}
    -2.8 {xdrop_m 0.84 0.15 sample vss dropped} {xdrop_p 2 0.35 sample vdda drop}
    -1.4 {xdrop_n 0.84 0.15 sample_late dropped drop} {xdrop_q 1 0.35 sample_late drop vdda}
    0.0 {xslow_n 0.42 0.15 sample_late starve hold_slow} {xslow_p 1 0.35 sample_late vdda hold_slow}
    1.4 {xsharp_n 0.42 0.15 hold_slow vss release} {xsharp_p 1 0.35 hold_slow vdda release}
    2.8 {xlate_n 0.84 0.15 release hold_late late} {xlate_q 1 0.35 release hold_late vdda}
    4.2 {xlate_m 0.84 0.15 sample late vss} {xlate_p 2 0.35 sample vdda hold_late}
} {
    lappend ncol [concat $n $x]
    lappend pcol [concat $p $x]
}
row n up c3 l1 $ncol -6.4
channel l1 {sample_bar sample_late hold_slow sample release}
row p down l2 l1 $pcol -6.4
channel l2 {sample_bar drop hold_late hold_slow sample_late vdda release}

# the bottom-plate release's delay: starved pull-down and its gate capacitor, gates on a channel
# of their own, clear of the logic's stubs
channel l2g {hold_slow vdda}
row n down l3 l2g {
    {xstarve 0.42 4 vdda vss starve -3.5}
    {xdelay 4 6 hold_slow vss vss 3.5}
} -6.4
channel l3 {vss starve}

# straps
strap vss $xvss
strap vdda $xvdd
strap boost_bottom -3.9
strap gate -0.6
strap connect_gate -1.6
# the vss strap parts sample_late and hold_late, whose opposite edges lifted each other above
# vdda; side by side they coupled 3.5 fF
strap sample_late -7.5
strap hold_late -5.5
strap drop 6.0
strap sample_bar -4.8
strap hold_slow 0.7
strap release 2.1
strap starve -2.1
reach l1 sample $xedge

# boost capacitor beside the boost devices: bottom plate (metal3) to boost_bottom, top plate
# (metal4) to boost_top, each on a tab from the plate's left edge
set xc 10.0
set t $tracks
set ybb [dict get $t c2 boost_bottom]
set ybt [dict get $t c2 boost_top]
set yc [expr {$ybb - 1.0}]
box [um $xc] [um $yc] [um $xc] [um $yc]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xboost w 10 l 10
set xv 8.45
reach c2 boost_bottom $xv
reach c2 boost_top $xv
rect via2 [expr {$xv - 0.14}] [expr {$ybb - 0.14}] [expr {$xv + 0.14}] [expr {$ybb + 0.14}]
rect metal3 [expr {$xv - 0.25}] [expr {$ybb - 0.2}] [expr {$xc + 0.1}] [expr {$ybb + 0.2}]
rect via2 [expr {$xv - 0.14}] [expr {$ybt - 0.14}] [expr {$xv + 0.14}] [expr {$ybt + 0.14}]
rect metal3 [expr {$xv - 0.25}] [expr {$ybt - 0.25}] [expr {$xv + 0.25}] [expr {$ybt + 0.25}]
rect via3 [expr {$xv - 0.16}] [expr {$ybt - 0.16}] [expr {$xv + 0.16}] [expr {$ybt + 0.16}]
rect metal4 [expr {$xv - 0.3}] [expr {$ybt - 0.3}] [expr {$xc + 0.6}] [expr {$ybt + 0.3}]

# steadying capacitor above: top plate (metal4) to the boost capacitor's bottom-plate strip on
# its right edge, bottom plate (metal3) to the vss track of c3 on a tab
set ys [expr {$yc + 10.4 + 1.2}]
box [um $xc] [um $ys] [um $xc] [um $ys]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xsteady w 5 l 5
rect metal4 [expr {$xc + 11.36}] [expr {$yc + 10.2}] [expr {$xc + 11.84}] [expr {$yc + 10.9}]
rect metal4 [expr {$xc + 4.5}] [expr {$yc + 10.5}] [expr {$xc + 11.84}] [expr {$yc + 10.9}]
rect metal4 [expr {$xc + 4.5}] [expr {$yc + 10.5}] [expr {$xc + 5.0}] [expr {$ys + 0.6}]
set yvs [dict get $t c3 vss]
if {$yvs < $ys + 0.5 || $yvs > $ys + 4.9} {error "c3 vss track misses the steadying capacitor"}
reach c3 vss $xv
rect via2 [expr {$xv - 0.14}] [expr {$yvs - 0.14}] [expr {$xv + 0.14}] [expr {$yvs + 0.14}]
rect metal3 [expr {$xv - 0.25}] [expr {$yvs - 0.2}] [expr {$xc + 0.1}] [expr {$yvs + 0.2}]

puts "tracks: $tracks"
finish
check_metal1

# ports
set t $tracks
pin vin metal2 $xedge [dict get $t c0 vin]
pin vout metal2 7.8 [dict get $t c0 vout]
pin sample metal2 $xedge [dict get $t l1 sample]
pin vdda metal3 $xvdd [dict get $t c2 vdda]
pin vss metal3 $xvss [dict get $t c0 vss]

select top cell
set bb [box values]
puts "bootstrap_switch: [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] um by [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}] um"
file mkdir build/layout
gds write build/layout/bootstrap_switch.gds
quit -noprompt

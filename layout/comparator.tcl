cellname rename (UNNAMED) comparator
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

# contact from a tap ring up to a track crossing it
proc ring_via {net ch x} {
    set y [dict get $::tracks $ch $net]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    metal1 $net [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    reach $ch $net $x
}

# guard ring of tap, 0.17 wide, li all round
proc ring {kind x0 y0 x1 y1} {
    set d [dict get {n psubdiff p nsubdiff} $kind]
    set c [dict get {n psubdiffcont p nsubdiffcont} $kind]
    set w 0.17
    foreach {a b cc dd} [list $x0 $y0 $x1 [expr {$y0 + $w}] $x0 [expr {$y1 - $w}] $x1 $y1 \
            $x0 $y0 [expr {$x0 + $w}] $y1 [expr {$x1 - $w}] $y0 $x1 $y1] {
        rect $d $a $b $cc $dd
        rect locali $a $b $cc $dd
    }
    rect $c [expr {$x0 + 0.3}] $y0 [expr {$x1 - 0.3}] [expr {$y0 + $w}]
    rect $c [expr {$x0 + 0.3}] [expr {$y1 - $w}] [expr {$x1 - 0.3}] $y1
    rect $c $x0 [expr {$y0 + 0.3}] [expr {$x0 + $w}] [expr {$y1 - 0.3}]
    rect $c [expr {$x1 - $w}] [expr {$y0 + 0.3}] $x1 [expr {$y1 - 0.3}]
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

# a row of devices of one kind; each item: name w l g a b x
# tap: draw a tap strip on the source/drain side, hooked at xtap
proc row {kind dir sdch gch items {tap {}}} {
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
        lassign $it name w l gn an bn x tie
        device $name $kind $w $l $x $yb $dir $gn $an $bn $sdch $gch $tie
        lappend xs [expr {$x - $l / 2 - 0.29}] [expr {$x + $l / 2 + 0.29}]
    }
    set xl [tcl::mathfunc::min {*}$xs]
    set xr [tcl::mathfunc::max {*}$xs]
    if {$tap ne ""} {
        set rail [expr {$lk eq "p" ? "vdda" : "vss"}]
        set xl [expr {min($xl, $tap - 0.4)}]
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

# columns of logic: n device below, p device above, sharing the gate channel
# each column: x nitem pitem, item: name w l g a b
proc logic {columns nch gch pch ntap ptap} {
    set ns {}; set ps {}
    foreach c $columns {
        lassign $c x ni pi
        if {[llength $ni]} {lappend ns [concat $ni $x]}
        if {[llength $pi]} {lappend ps [concat $pi $x]}
    }
    set nb [row n up $nch $gch $ns $ntap]
    channel $gch $::gate_nets
    set pb [row p down $pch $gch $ps $ptap]
    return [list $nb $pb]
}

# output logic
# short switch at the left edge beside the input straps, set-reset latch and buffers, clock driver
set xvss -11.6
set xvdd 11.6
set columns {}
set output_columns {
    {{xsh3 2 0.15 short inp inn}             {xsh4 2 0.15 shortb inp inn}}
    {{xsh1 0.42 0.15 short vss shortb}       {xsh2 0.84 0.35 short vdda shortb}}
    {{}                                      {}}
    {{xob1 0.84 0.15 qb vss dec_p}           {xob2 2.2 0.18 qb vdda dec_p}}
    {{xsr2n2 0.42 0.15 q vss qb}             {xsr2p2 1.64 0.18 q mid2 qb}}
    {{xsr2n1 0.42 0.15 outp vss qb}          {xsr2p1 1.26 0.15 outp vdda mid2}}
    {{xsr1n1 0.42 0.15 outn q vss}           {xsr1p1 1.26 0.15 outn mid1 vdda}}
    {{xsr1n2 0.42 0.15 qb q vss}             {xsr1p2 1.64 0.18 qb q mid1}}
    {{xob3 0.84 0.15 q dec_n vss}            {xob4 2.2 0.18 q dec_n vdda}}
    {{xck1 1.33 0.15 comp_clk vss clkb}      {xck2 2 0.35 comp_clk vdda clkb}}
    {{xck3 3 0.15 clkb vss clk}              {xck4a 4 0.18 clkb vdda clk}}
    {{}                                      {xck4b 4 0.18 clkb clk vdda}}
}
set i 0
foreach c $output_columns {
    lappend columns [list [expr {($i - 5.5) * 1.4}] {*}$c]
    incr i
}
channel cl0 {vss inp inn shortb dec_p qb q dec_n clkb clk}
set gate_nets {short shortb qb q outp outn comp_clk clkb}
logic $columns cl0 cl1 cl2 -9.2 -9.2
# the inputs on top, under the pair's gates, between vdda and vss
channel cl2 {shortb dec_p qb mid2 mid1 q dec_n clkb clk vdda inp inn vss}

# pre-amplifier
# pair: ABBA row of w=8 halves, drains of a and b facing, shorted lvt dummies at the ends,
# in a p-tap ring
# (w=4 quarters fall in another model bin and integrate 1 ns slower at ss_cold)
set cursor [expr {$cursor + 0.6}]
set pitch 1.38
set pair {}
set order {d a b b a d}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {($k - 2.5) * $pitch}]
    set s [lindex $order $k]
    set left [expr {$x < 0}]
    switch $s {
        d {lappend pair [list xpd$k 8 0.5 vss vss vss $x]}
        a {lappend pair [list xpa1_$k 8 0.5 inp {*}[expr {$left ? {srcp outp_int} : {outp_int srcp}}] $x]}
        b {lappend pair [list xpb1_$k 8 0.5 inn {*}[expr {$left ? {outn_int srcn} : {srcn outn_int}}] $x]}
    }
}
set ry0 [expr {$cursor + 0.1}]
set cursor [expr {$cursor + 0.45}]
lassign [row lvt down c2a cl2 $pair] px0 py0 px1 py1
set ry1 [expr {$py1 + 0.17}]
ring n [expr {$px0 - 0.6}] $ry0 [expr {$px1 + 0.6}] $ry1
tap_contact vss c2a [expr {$px1 + 0.3}] [expr {$ry1 - 0.17}] 1
set cursor [expr {$ry1 + 0.1}]
channel c2a {outp_int srcp vss srcn outn_int}

# tail switches, loads, latch n side and reset devices: mirror-symmetric
channel c2b {outp srcp vss srcn outn}
set n1 {
    {xpa2a 4 0.15 clk vss srcp -7.6}
    {xpa2b 4 0.15 clk srcp vss -6.4}
    {xla6 4 0.15 outp_int vss outp -4.2}
    {xla3 2 0.15 outn vss outp -1.6}
    {xla5 2 0.15 outp outn vss 1.6}
    {xla7 4 0.15 outn_int outn vss 4.2}
    {xpb2b 4 0.15 clk vss srcn 6.4}
    {xpb2a 4 0.15 clk srcn vss 7.6}
}
row n up c2b c3a $n1 -11.2
channel c3a {outp outp_int clk outn_int outn}

# precharge and latch p side: mirror-symmetric, the tail switch split in two
channel c3b {clkb - outp clk outn}
set p1 {
    {xpa3 1 0.15 clk vdda outp_int -5.2}
    {xla1a 3 0.18 clkb vdda tail -3.4}
    {xla2 4 0.15 outn outp tail -1.4}
    {xla4 4 0.15 outp tail outn 1.4}
    {xla1b 3 0.18 clkb tail vdda 3.4}
    {xpb3 1 0.15 clk outn_int vdda 5.2}
}
row p down c4 c3b $p1 -7.0
channel c4 {vdda - outp_int outp tail outn outn_int}

# calibration banks
# 5 rows of 13 p/n unit pairs, bit map point-symmetric about the centre;
# a pair's two units sit in two sub-rows, half a pitch apart, around a shared gate channel
set bits {
    {5 5 5 5 5 5 5 5 5 5 5 5 5}
    {5 4 4 3 4 4 5 4 4 3 4 4 5}
    {3 2 1 3 2 d 0 t 2 3 1 2 3}
    {5 4 4 3 4 4 5 4 4 3 4 4 5}
    {5 5 5 5 5 5 5 5 5 5 5 5 5}
}
set gnets {
    {calb5 calc5}
    {calb5 calc5 calb4 calc4 calb3 calc3}
    {calb0 calc0 calb1 calc1 calb2 calc2 calb3 calc3 vdda vss trimb}
    {calb5 calc5 calb4 calc4 calb3 calc3}
    {calb5 calc5}
}
# the p unit is below its n partner left of the centre column and above it to the right in even
# rows, the other way round in odd rows: both banks share every centroid, facing sub-rows of two
# rows carry the same output, and every channel carries both outputs over half the width each,
# so that outp_int and outn_int see the same wiring
set pup {- - - - -}
set shared {
    {outp_int - outn_int}
    {outn_int - outp_int}
    {outp_int - outn_int}
    {outn_int - outp_int}
    {outp_int - outn_int}
    {outn_int - outp_int}
}
set bank_edge 8.2
# unit width, as in the schematic's comparator_bank
set unit_w 0.6
set cursor [expr {$cursor + 0.5}]
set by0 $cursor
set cursor [expr {$cursor + 0.2}]
set dummies {}
for {set r 0} {$r < 5} {incr r} {
    set low {}
    set up {}
    for {set c -1} {$c < 14} {incr c} {
        set x [expr {$c - 6.0}]
        if {$c < 0 || $c > 12} {
            # edge dummies, tied to the ring
            lappend low [list xbe${r}l$c $unit_w 0.15 vdda vdda vdda [expr {$x - 0.25}] -]
            lappend up [list xbe${r}u$c $unit_w 0.15 vdda vdda vdda [expr {$x + 0.25}] -]
            lappend dummies [expr {$x - 0.25}] $r low [expr {$x + 0.25}] $r up
            continue
        }
        set bit [lindex $bits $r $c]
        switch $bit {
            d {set gp vdda; set gn vss}
            t {set gp vdda; set gn trimb}
            default {set gp calb$bit; set gn calc$bit}
        }
        set pu [list xbp${r}_$c $unit_w 0.15 $gp outp_int outp_int]
        set nu [list xbn${r}_$c $unit_w 0.15 $gn outn_int outn_int]
        set pl [lindex $pup $r]
        if {$pl eq "-"} {set pl [expr {($c > 6) ^ ($r % 2)}]}
        if {$pl} {
            lappend low [concat $nu [expr {$x - 0.25}]]
            lappend up [concat $pu [expr {$x + 0.25}]]
        } else {
            lappend low [concat $pu [expr {$x - 0.25}]]
            lappend up [concat $nu [expr {$x + 0.25}]]
        }
    }
    channel bs$r [lindex $shared $r]
    set yl($r) [lindex [row p up bs$r bg$r $low] 1]
    channel bg$r [lindex $gnets $r]
    set yu($r) [lindex [row p down bs[expr {$r + 1}] bg$r $up] 3]
}
channel bs5 [lindex $shared 5]
set by1 [expr {$cursor + 0.2}]
ring p -$bank_edge $by0 $bank_edge $by1
rect nwell [expr {-$bank_edge - 0.2}] [expr {$by0 - 0.2}] [expr {$bank_edge + 0.2}] [expr {$by1 + 0.2}]
# dummies to the ring: m1 bar and mcon on its side
foreach {x r side} $dummies {
    set yc [expr {$side eq "low" ? $yl($r) + 0.3 + $unit_w / 2 : $yu($r) - 0.3 - $unit_w / 2}]
    set xr [expr {$x < 0 ? -$bank_edge + 0.085 : $bank_edge - 0.085}]
    rect viali [expr {$xr - 0.085}] [expr {$yc - 0.085}] [expr {$xr + 0.085}] [expr {$yc + 0.085}]
    set xd [expr {$x < 0 ? $x - 0.335 : $x + 0.335}]
    metal1 vdda [expr {min($xr - 0.145, $xd)}] [expr {$yc - 0.145}] [expr {max($xr + 0.145, $xd)}] [expr {$yc + 0.145}]
}
# bank ring to the vdda track
ring_via vdda bg2 [expr {$bank_edge - 0.085}]
set cursor [expr {$by1 + 0.5}]

# bank control
# calb follows cal inverted, calc is calb inverted; trimb is trim inverted
set columns {}
set i 0
foreach {name gin out} {
    xcb0 cal0 calb0 xcc0 calb0 calc0 xcb1 cal1 calb1 xcc1 calb1 calc1
    xcb2 cal2 calb2 xcc2 calb2 calc2 xtb trim trimb xcb3 cal3 calb3 xcc3 calb3 calc3
    xcb4 cal4 calb4 xcc4 calb4 calc4 xcb5 cal5 calb5 xcc5 calb5 calc5
} {
    set x [expr {($i - 6) * 1.4}]
    lappend columns [list $x [list ${name}n 0.42 0.15 $gin vss $out] [list ${name}p 0.84 0.35 $gin vdda $out]]
    incr i
}
channel ct0 {vss calb0 calc0 calb1 calc1 calb2 calc2 trimb calb3 calc3 calb4 calc4 calb5 calc5}
set gate_nets {cal0 calb0 cal1 calb1 cal2 calb2 trim cal3 calb3 cal4 calb4 cal5 calb5}
logic $columns ct0 ct1 ct2 -9.2 -9.2
channel ct2 {vdda calb0 calc0 calb1 calc1 calb2 calc2 trimb calb3 calc3 calb4 calc4 calb5 calc5}

# straps
strap vss $xvss
strap vdda $xvdd
# pre-amplifier outputs through the core and the banks, either side of the axis
strap outp_int -1.1
strap outn_int 1.1
strap srcp -0.4
strap srcn 0.4
strap outp -2.0
strap outn 2.0
strap clk -3.6
strap clkb 3.6
# inputs: side by side at the left edge, between the vss strap and a vss shield;
# inn and the vss track above it reach as far as inp: a strap crossing inp crosses all three
strap inp -10.4
strap inn -9.6
strap vss -8.5 {cl0 cl2}
reach cl2 inn 2.07
reach cl2 vss 2.07
# output logic
strap shortb -6.8 {cl0 cl1 cl2}
strap qb -5.2 {cl0 cl1 cl2}
strap q 5.2 {cl0 cl1 cl2}
strap dec_p -6.0 {cl0 cl2}
strap dec_n 6.0 {cl0 cl2}
# bank control lines, down from their inverters
foreach net {calb0 calc0 calb1 calc1 calb2 calc2 trimb calb3 calc3 calb4 calc4 calb5 calc5} \
        x {-5.1 -4.3 -3.5 -2.7 -1.9 0.0 1.9 2.7 3.5 4.3 5.1 5.9 6.7} {
    strap $net $x
}

# control inputs reach the left edge
set xedge -12.0
foreach {ch net} {cl1 comp_clk cl1 short ct1 trim ct1 cal0 ct1 cal1 ct1 cal2 ct1 cal3 ct1 cal4 ct1 cal5} {
    reach $ch $net $xedge
}

finish
check_metal1

# ports
set t $tracks
pin inp metal3 -10.4 [dict get $t cl2 inp]
pin inn metal3 -9.6 [dict get $t cl2 inn]
pin comp_clk metal2 $xedge [dict get $t cl1 comp_clk]
pin short metal2 $xedge [dict get $t cl1 short]
pin trim metal2 $xedge [dict get $t ct1 trim]
pin dec_p metal3 -6.0 [dict get $t cl0 dec_p]
pin dec_n metal3 6.0 [dict get $t cl0 dec_n]
foreach k {0 1 2 3 4 5} {
    pin cal$k metal2 $xedge [dict get $t ct1 cal$k]
}
pin vdda metal3 $xvdd [dict get $t c4 vdda]
pin vss metal3 $xvss [dict get $t c2b vss]

select top cell
set bb [box values]
puts "comparator: [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] um by [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}] um"
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt

# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ad_p.tcl

set out build/layout
file mkdir $out
cellname rename (UNNAMED) ad_p
load ad_p
snap internal

proc micron {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }
proc rect {type x1 y1 x2 y2} {
    if {$::dry} return
    box values [micron $x1] [micron $y1] [micron $x2] [micron $y2]
    paint $type
}
proc pin {channel net x y {side top}} { lappend ::pins [list $channel $net $x $y $side] }

# mos: upright fingers, gate contacts on top, stripes alternate source and drain
proc mos {kind w l nf drain gate source} {
    set x $::cursor
    set y $::base
    set pitch [expr {$l + 0.38}]
    set first [expr {$x + 0.75}]
    set last [expr {$first + $nf * $pitch}]
    set top [expr {$y + $w}]
    rect hv${kind}diff [expr {$first - 0.15}] $y [expr {$last + 0.15}] $top
    for {set i 0} {$i < $nf} {incr i} {
        set left [expr {$first + 0.19 + $i * $pitch}]
        set right [expr {$left + $l}]
        rect hv${kind}mos $left $y $right $top
        rect poly $left [expr {$y - 0.18}] $right $y
        rect poly $left $top $right [expr {$top + 0.37}]
        rect pc [expr {$left + 0.07}] [expr {$top + 0.14}] [expr {$right - 0.07}] [expr {$top + 0.30}]
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set c [expr {$first + $i * $pitch}]
        rect hv${kind}dc [expr {$c - 0.08}] [expr {$y + 0.07}] [expr {$c + 0.08}] [expr {$top - 0.07}]
        rect m1 [expr {$c - 0.15}] [expr {$y + 0.07}] [expr {$c + 0.15}] [expr {$top - 0.07}]
        rect m2 [expr {$c - 0.1}] [expr {$y + 0.03}] [expr {$c + 0.1}] [expr {$top - 0.03}]
        rect via1 [expr {$c - 0.1}] [expr {$y + 0.075}] [expr {$c + 0.1}] [expr {$top - 0.075}]
        pin $::channel [expr {$i % 2 ? $drain : $source}] $c [expr {$y + 0.1}]
    }
    set stub [expr {$x + 0.15}]
    rect m1 [expr {$stub - 0.15}] [expr {$top + 0.14}] $right [expr {$top + 0.40}]
    rect m2 [expr {$stub - 0.1}] [expr {$top + 0.125}] [expr {$stub + 0.1}] [expr {$top + 0.415}]
    rect via1 [expr {$stub - 0.1}] [expr {$top + 0.17}] [expr {$stub + 0.1}] [expr {$top + 0.37}]
    pin $::channel $gate $stub [expr {$top + 0.17}]
    set ::cursor [expr {$last + 0.75}]
    set ::height [expr {max($::height, $w)}]
}

# group: devices on one body net, over their tap strip, in their own well for pmos
proc group {kind net devices} {
    set x0 $::cursor
    set ::cursor [expr {$x0 + 1.0}]
    foreach device [split [string trim $devices] \n] {
        if {[string trim $device] ne ""} { mos $kind {*}$device }
    }
    set x1 [expr {$::cursor - 0.6}]
    set y $::base
    set diff [expr {$kind eq "p" ? "hvnsd" : "hvpsd"}]
    set cont [expr {$kind eq "p" ? "hvnsc" : "hvpsc"}]
    rect $diff $x0 [expr {$y - 2.0}] $x1 [expr {$y - 1.0}]
    rect $cont [expr {$x0 + 0.15}] [expr {$y - 1.58}] [expr {$x1 - 0.15}] [expr {$y - 1.42}]
    rect m1 [expr {$x0 + 0.1}] [expr {$y - 1.65}] [expr {$x1 - 0.1}] [expr {$y - 1.35}]
    rect m2 [expr {$x0 + 0.2}] [expr {$y - 1.645}] [expr {$x0 + 0.4}] [expr {$y - 1.355}]
    rect via1 [expr {$x0 + 0.2}] [expr {$y - 1.6}] [expr {$x0 + 0.4}] [expr {$y - 1.4}]
    pin $::channel $net [expr {$x0 + 0.3}] [expr {$y - 1.6}]
    if {$kind eq "p"} {
        rect nwell [expr {$x0 - 0.65}] [expr {$y - 2.65}] [expr {$x1 + 0.65}] [expr {$y + $::height + 0.65}]
    }
    set ::cursor [expr {$::cursor + 3.5}]
}

# rhigh string: unit segments side by side, joined alternately at the bottom and top heads
proc resistor_string {net0 pieces} {
    set node 0
    set x [expr {$::cursor + 1.0}]
    set nets [list $net0]
    set lengths {}
    foreach {count length net} $pieces {
        for {set k 1} {$k < $count} {incr k} { lappend nets "" }
        lappend nets $net
        lappend lengths {*}[lrepeat $count $length]
    }
    foreach length $lengths {
        segment [expr {$x + 1.0}] $length
        set x [expr {$x + 2.0}]
    }
    set x [expr {$::cursor + 1.0}]
    for {set k 0} {$k < [llength $nets]} {incr k} {
        set y [expr {$::base - 0.385}]
        set high [expr {$y + 0.29}]
        if {$k % 2} {
            set pair [lrange $lengths [expr {$k - 1}] $k]
            set y [expr {$::base + [tcl::mathfunc::min {*}$pair] + 0.095}]
            set high [expr {$::base + [tcl::mathfunc::max {*}$pair] + 0.385}]
        }
        set left [expr {$k > 0 ? $x - 1.48 : $x - 0.15}]
        set right [expr {$k < [llength $lengths] ? $x + 1.48 : $x + 0.15}]
        rect m1 $left $y $right $high
        if {[lindex $nets $k] ne ""} {
            rect m2 [expr {$x - 0.1}] [expr {$y + 0.0}] [expr {$x + 0.1}] [expr {$y + 0.29}]
            rect via1 [expr {$x - 0.1}] [expr {$y + 0.045}] [expr {$x + 0.1}] [expr {$y + 0.245}]
            pin $::channel [lindex $nets $k] $x [expr {$y + 0.045}]
        }
        set x [expr {$x + 2.0}]
    }
    set ::cursor [expr {$x + 1.0}]
}
proc segment {x length} {
    set y $::base
    rect xpolyres [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$y + $length}]
    foreach {bottom top} [list [expr {$y - 0.43}] $y [expr {$y + $length}] [expr {$y + $length + 0.43}]] {
        rect poly [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] $top
    }
    rect pc [expr {$x - 0.43}] [expr {$y - 0.36}] [expr {$x + 0.43}] [expr {$y - 0.2}]
    rect pc [expr {$x - 0.43}] [expr {$y + $length + 0.2}] [expr {$x + 0.43}] [expr {$y + $length + 0.36}]
    rect m1 [expr {$x - 0.48}] [expr {$y - 0.385}] [expr {$x + 0.48}] [expr {$y - 0.095}]
    rect m1 [expr {$x - 0.48}] [expr {$y + $length + 0.095}] [expr {$x + 0.48}] [expr {$y + $length + 0.385}]
    set ::height [expr {max($::height, $length)}]
}

# dummy segment: both heads on VSS, so the extracted netlist drops it
proc dummy_segment {length} {
    set x [expr {$::cursor + 1.0}]
    segment $x $length
    rect m1 [expr {$x - 0.48}] [expr {$::base - 0.385}] [expr {$x - 0.2}] [expr {$::base + $length + 0.385}]
    rect m2 [expr {$x - 0.1}] [expr {$::base - 0.385}] [expr {$x + 0.1}] [expr {$::base - 0.095}]
    rect via1 [expr {$x - 0.1}] [expr {$::base - 0.34}] [expr {$x + 0.1}] [expr {$::base - 0.14}]
    pin $::channel VSS $x [expr {$::base - 0.34}]
    set ::cursor [expr {$x + 1.0}]
}

# mim cap: metal5 plate on VSS, top plate raised on metal6 and dropped to a metal4 stub
proc cap {size net} {
    set x [expr {$::cursor + 0.6}]
    set y $::base
    set side [expr {$size + 1.2}]
    rect m5 $x [expr {$y - $side}] [expr {$x + $side}] $y
    rect mimcap [expr {$x + 0.6}] [expr {$y - $side + 0.6}] [expr {$x + $side - 0.6}] [expr {$y - 0.6}]
    rect mimcc [expr {$x + 0.8}] [expr {$y - $side + 0.8}] [expr {$x + $side - 0.8}] [expr {$y - 0.8}]
    rect m6 [expr {$x + 0.8}] [expr {$y - $side + 0.8}] [expr {$x + $side - 0.8}] [expr {$y - 0.8}]
    set mid [expr {$x + $side / 2}]
    rect m6 [expr {$mid - 1.0}] [expr {$y - 2.0}] [expr {$mid + 1.0}] [expr {$y + 3.2}]
    rect m5 [expr {$mid - 0.6}] [expr {$y + 1.4}] [expr {$mid + 0.6}] [expr {$y + 2.6}]
    rect via5 [expr {$mid - 0.4}] [expr {$y + 1.6}] [expr {$mid + 0.4}] [expr {$y + 2.4}]
    rect via4 [expr {$mid - 0.1}] [expr {$y + 1.9}] [expr {$mid + 0.1}] [expr {$y + 2.1}]
    rect m4 [expr {$mid - 0.1}] [expr {$y + 1.855}] [expr {$mid + 0.1}] [expr {$y + 2.145}]
    pin $::channel $net $mid [expr {$y + 2.145}] bottom
    rect m5 [expr {$x - 1.2}] [expr {$y - $side}] $x [expr {$y - 1.0}]
    if {$net eq "g2"} {
        rect via4 [expr {$x + 0.2}] [expr {$y - 0.5}] [expr {$x + 0.4}] [expr {$y - 0.3}]
        rect m4 [expr {$x + 0.2}] [expr {$y - 0.545}] [expr {$x + 0.4}] [expr {$y - 0.255}]
        pin $::channel VSS [expr {$x + 0.3}] [expr {$y - 0.255}] bottom
    }
    set ::cursor [expr {$x + $side + 0.6}]
}

# every terminal drops on metal2 (caps rise on metal4) into the channel below its row, where each net has
# one metal3 trunk; nets that meet in more than one channel are joined by metal4 risers
proc route {tops} {
    set nets {}
    foreach p $::pins {
        lassign $p channel net x
        dict lappend spans $channel,$net $x
        dict lappend channels $net $channel
    }
    # risers on a 0.8 um grid of metal4 columns, each as near the middle of its net as is free
    set risers {}
    set used {}
    foreach p $::pins {
        lassign $p channel net x y side
        if {$side eq "bottom"} { lappend used {*}[lmap d {-1 0 1} {expr {round(($x - 0.4) / 0.8) + $d}}] }
    }
    dict for {net list} $channels {
        if {[llength [lsort -unique $list]] < 2} continue
        set xs [lsort -real [lmap p $::pins {expr {[lindex $p 1] eq $net ? [lindex $p 2] : [continue]}}]]
        set home [expr {round(([lindex $xs [expr {[llength $xs] / 2}]] - 0.4) / 0.8)}]
        for {set d 0} {[lsearch $used [expr {$home + $d}]] >= 0} {set d [expr {$d > 0 ? -$d : 1 - $d}]} {}
        lappend used [expr {$home + $d}]
        dict set risers $net [expr {0.4 + 0.8 * ($home + $d)}]
    }
    set tracks {}
    set riser_ys {}
    foreach channel [lsort -unique [lmap p $::pins {lindex $p 0}]] {
        set intervals {}
        dict for {key xs} $spans {
            lassign [split $key ,] c net
            if {$c ne $channel} continue
            if {[dict exists $risers $net]} { lappend xs [dict get $risers $net] }
            set x1 [tcl::mathfunc::min {*}$xs]
            lappend intervals [list $x1 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.6)}] $net]
        }
        set ends {}
        foreach interval [lsort -real -index 0 $intervals] {
            lassign $interval x1 x2 net
            set t 0
            while {$t < [llength $ends] && [lindex $ends $t] > $x1 - 1.0} { incr t }
            if {$t == [llength $ends]} { lappend ends $x2 } else { lset ends $t $x2 }
            dict set tracks $channel,$net [list $t $x1 $x2]
        }
        dict set ::count $channel [llength $ends]
    }
    if {$::dry} return
    dict for {key track} $tracks {
        lassign [split $key ,] channel net
        lassign $track t x1 x2
        set y [expr {[dict get $tops $channel] - 0.6 * $t}]
        rect m3 [expr {$x1 - 0.145}] [expr {$y - 0.1}] [expr {$x2 + 0.145}] [expr {$y + 0.1}]
        if {[lsearch $::ports $net] >= 0 && ![info exists labelled($net)]} {
            box [micron $x1] [micron [expr {$y - 0.1}]] [micron [expr {$x1 + 0.2}]] [micron [expr {$y + 0.1}]]
            label $net c metal3
            port make
            set labelled($net) 1
        }
        if {[dict exists $risers $net]} {
            set x [dict get $risers $net]
            rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            dict lappend riser_ys $net $y
        }
    }
    # a port with no device in this cell still gets its own labelled pad
    set x [expr {$::right + 2.0}]
    foreach net $::ports {
        if {[info exists labelled($net)]} continue
        rect m3 $x 0 [expr {$x + 0.6}] 0.6
        box [micron $x] 0 [micron [expr {$x + 0.6}]] [micron 0.6]
        label $net c metal3
        port make
        set x [expr {$x + 1.2}]
    }
    dict for {net ys} $riser_ys {
        set x [dict get $risers $net]
        rect m4 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.145}] [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
    }
    foreach p $::pins {
        lassign $p channel net x y side
        set yt [expr {[dict get $tops $channel] - 0.6 * [lindex [dict get $tracks $channel,$net] 0]}]
        if {$side eq "top"} {
            rect m2 [expr {$x - 0.1}] [expr {$yt - 0.145}] [expr {$x + 0.1}] $y
            rect via2 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
        } else {
            rect m4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$yt + 0.145}]
            rect via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
        }
    }
}

set ports {AC VO2 VSS VDDA VDRV VLP VLN VBN VBP EN BLK FULL FAST TON3 TON2 TON1 TON0 TOFF3 TOFF2 TOFF1 TOFF0 DRV ON}

proc draw {tops bases} {
    set ::pins {}
    set ::right 0

    # pmos row
    set ::channel pmos
    set ::base [dict get $bases pmos]
    set ::cursor 0
    set ::height 0
    # input pair and cascodes: 1D common centroid with dummies, one m2 finger between two m1 pairs
    group p VO2 {
        4 0.5 1 VO2 VO2 VO2
        4 0.5 2 m1d g1 AC
        4 0.5 1 m2d t2 VO2
        4 0.5 2 m1d g1 AC
        4 0.5 1 VO2 VO2 VO2
        4 0.5 1 VO2 VO2 VO2
        4 0.5 2 w g2 m1d
        4 0.5 1 g2 g2 m2d
        4 0.5 2 w g2 m1d
        4 0.5 1 VO2 VO2 VO2
        10 0.5 4 armraw AC VO2
    }
    set ::height 0
    group p VDDA {
        8 0.5 1 y VLP VDDA
        4 4 1 t2 VLP VDDA
        10 0.45 4 VSS g2 f
    }
    set ::height 0
    set ::logic $::cursor
    group p VDRV {
        2 0.45 1 cmp y VDRV
        1 0.45 1 armdetb armraw VDRV
        1 0.45 1 armdet armdetb VDRV
        4 0.45 1 armed ON mna_s0
        4 0.45 1 mna_s0 armedb VDRV
        4 0.45 1 armedb armdet mnb_s0
        4 0.45 1 mnb_s0 armed VDRV
        1 0.45 1 blkb BLK VDRV
        1 0.45 1 permb armed VDRV
        1 0.45 1 permb blkb VDRV
        1 0.45 1 hold permb VDRV
        1 0.45 1 hold onb VDRV
        1 0.45 1 enb EN VDRV
        1 0.45 1 enb hold VDRV
        2 0.45 1 enh enb VDRV
        2 0.45 1 fastoffb FULL VDRV
        2 0.45 1 fastoffb FAST VDRV
        3 0.45 1 onb cmp VDRV
        3 0.45 1 onb fastoffb VDRV
        3 0.45 1 onb enh VDRV
        2 0.45 1 ON onb VDRV
        1 0.45 1 fullb FULL VDRV
        1 0.45 1 seloffb ON VDRV
        1 0.45 1 seloffb fullb VDRV
        1 0.45 1 selstopb ON VDRV
        1 0.45 1 selstopb FULL VDRV
        3 0.45 1 d1 onb VDRV
        10 0.45 1 d2 d1 VDRV
        11.335 0.45 3 d3 d2 VDRV
        10 0.45 11 d4 d3 VDRV
        10 0.45 24 DRV d4 VDRV
    }
    set ::height 0
    group p VDDA {
        4 0.45 1 g1 selstopb tstop
        4 0.45 1 g1 ON ton
        4 0.45 1 g1 seloffb toff
        4 4 1 tstop VLP VDDA
        4 4 1 ton VLP VDDA
        10 0.45 2 on_r0 TON0 ton
        10 0.45 2 on_r1 TON1 on_r0
        10 0.45 2 on_r2 TON2 on_r1
        10 0.45 2 on_r3 TON3 on_r2
        4 4 1 toff VLP VDDA
        10 0.45 2 off_r0 TOFF0 toff
        10 0.45 2 off_r1 TOFF1 off_r0
        10 0.45 2 off_r2 TOFF2 off_r1
        10 0.45 2 off_r3 TOFF3 off_r2
    }
    set ::right [expr {max($::right, $::cursor)}]

    # nmos row
    set ::channel nmos
    set ::base [dict get $bases nmos]
    set ::cursor 0
    set ::height 0
    group n VSS {
        2 4 1 g2 VLN VSS
        4 0.5 1 w VDDA x
        1 0.45 1 x x VSS
        4 0.45 1 y x VSS
        1 2 1 armraw VBN VSS
    }
    set ::cursor [expr {max($::cursor, $::logic)}]
    group n VSS {
        2 0.45 1 cmp y VSS
        0.5 0.45 1 armdetb armraw VSS
        0.5 0.45 1 armdet armdetb VSS
        0.5 0.45 1 armed ON VSS
        0.5 0.45 1 armed armedb VSS
        0.5 0.45 1 armedb armdet VSS
        0.5 0.45 1 armedb armed VSS
        0.5 0.45 1 blkb BLK VSS
        2 0.45 1 permb armed mp1_s0
        2 0.45 1 mp1_s0 blkb VSS
        2 0.45 1 hold permb mq1_s0
        2 0.45 1 mq1_s0 onb VSS
        2 0.45 1 enb EN mk1_s0
        2 0.45 1 mk1_s0 hold VSS
        1 0.45 1 enh enb VSS
        4 0.45 1 fastoffb FULL mf1_s0
        4 0.45 1 mf1_s0 FAST VSS
        9 0.45 1 onb cmp mon_s0
        9 0.45 1 mon_s0 fastoffb mon_s1
        9 0.45 1 mon_s1 enh VSS
        1 0.45 1 ON onb VSS
        0.5 0.45 1 fullb FULL VSS
        2 0.45 1 seloffb ON msf_s0
        2 0.45 1 msf_s0 fullb VSS
        2 0.45 1 selstopb ON mss_s0
        2 0.45 1 mss_s0 FULL VSS
        1.5 0.45 1 d1 onb VSS
        5 0.45 1 d2 d1 VSS
        8.5 0.45 2 d3 d2 VSS
        9.165 0.45 6 d4 d3 VSS
        10 0.45 12 DRV d4 VSS
    }
    set ::right [expr {max($::right, $::cursor)}]

    # rhigh strings, each in its own unit segments, dummies at both ends
    set ::channel rhigh
    set ::base [dict get $bases rhigh]
    set ::cursor 0
    set ::height 0
    dummy_segment 2.55
    resistor_string t2 {12 2.47 f}
    resistor_string tstop {27 2.525 f}
    resistor_string ton {1 2.55 on_r0 2 2.55 on_r1 4 2.55 on_r2 8 2.55 on_r3 8 2.385 f}
    resistor_string toff {1 2.55 off_r0 2 2.55 off_r1 4 2.55 off_r2 8 2.55 off_r3 1 2.255 f}
    dummy_segment 2.55
    set ::right [expr {max($::right, $::cursor)}]

    # mim caps under the strings, rising into their channel
    set ::base [dict get $bases cap]
    set ::cursor 0
    cap 12 g2
    cap 20 t2
    cap 20 ton
    cap 20 toff
    cap 20 tstop
    set ::right [expr {max($::right, $::cursor)}]

    route $tops
}

# dry pass for the track counts, then the rows stacked from the top
set dry 1
draw {} {pmos 0 nmos 0 rhigh 0 cap 0}
set y 0.0
set bases [dict create pmos $y]
dict set tops pmos [expr {$y - 2.95}]
set y [expr {$y - 2.95 - 0.6 * [dict get $count pmos] - 1.5 - 10.5}]
dict set bases nmos $y
dict set tops nmos [expr {$y - 2.95}]
set y [expr {$y - 2.95 - 0.6 * [dict get $count nmos] - 1.5 - 3.5}]
dict set bases rhigh $y
dict set tops rhigh [expr {$y - 1.2}]
set y [expr {$y - 1.2 - 0.6 * [dict get $count rhigh] - 4.0}]
dict set bases cap $y
set dry 0
draw $tops $bases

select top cell
puts "ad_p: [box values] tracks $count"
cd $out
gds write ad_p_magic.gds
save ad_p.mag
quit -noprompt

namespace path {::tcl::mathop ::tcl::mathfunc}
drc off
crashbackups stop
cellname create coquad_int1
load coquad_int1
tech unlock *

proc netlist {name} {
    set handle [open [file join [file dirname [file normalize [info script]]] .. cells $name.spice]]
    set text [read $handle]
    close $handle
    return $text
}

# port order from the schematic, and the sizes of the input pairs and the compensation
regexp -line {^\.subckt\s+coquad_int1\s+(.*)$} [netlist coquad_int1] -> ports
set fdccii [netlist coquad_fdccii]
regexp -line {^xiap1 .* w=(\S+) l=(\S+)} $fdccii -> pair_w pair_l
regexp -line {^xcomp_p .* w=(\S+) l=\S+} $fdccii -> comp_w
regexp -line {^xrcomp_p .* w=(\S+) l=(\S+)} $fdccii -> zero_w zero_l

# frame, in um from the lower left corner
set width 240.0
set center [/ $width 2.0]
set vss_edge {1.0 239.0}
set vdd_edge {2.5 237.5}

array set pin {}
array set drops {}
set jogs {}
set failures 0

proc fail {message} {
    global failures
    puts stderr "coquad_int1: $message"
    incr failures
}

# Magic's grid is 5 nm, and a float that misses it by a rounding error moves a shape by one step
proc grid {v} {format %.3f [* [round [* $v 200.0]] 0.005]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc wire {layer x1 y1 x2 y2 {width 0.36}} {
    set h [/ $width 2.0]
    if {$y1 == $y2} {
        rect $layer [- [min $x1 $x2] $h] [- $y1 $h] [+ [max $x1 $x2] $h] [+ $y1 $h]
    } else {
        rect $layer [- $x1 $h] [- [min $y1 $y2] $h] [+ $x1 $h] [+ [max $y1 $y2] $h]
    }
}

# via stack between two of li m1 m2 m3 m4 m5, at least the minimum cut and as large as sx by sy
proc via {from to x y {sx 0} {sy 0}} {
    set levels {li m1 m2 m3 m4 m5}
    set cut {0.17 0.26 0.28 0.32 1.18}
    set draw {mcon_draw via1_draw via2_draw via3_draw via4_draw}
    for {set i [lsearch $levels $from]} {$i < [lsearch $levels $to]} {incr i} {
        set a [/ [max [lindex $cut $i] $sx] 2.0]
        set b [/ [max [lindex $cut $i] $sy] 2.0]
        if {$i == 4} {
            rect m4 [- $x $a 0.19] [- $y $b 0.19] [+ $x $a 0.19] [+ $y $b 0.19]
        }
        box values [grid [- $x $a]]um [grid [- $y $b]]um [grid [+ $x $a]]um [grid [+ $y $b]]um
        sky130::[lindex $draw $i]
    }
}

proc device {name model x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    select cell $name
    set b [lmap v [box values] {magic::i2u $v}]
    move [grid [- $x [/ [+ [lindex $b 0] [lindex $b 2]] 2.0]]]um [grid [- $y [/ [+ [lindex $b 1] [lindex $b 3]] 2.0]]]um
    select clear
}

# drain (left) and source (right) of a one-finger unit, and its gate pads
proc sd {l} {/ [+ $l 0.29] 2.0}
proc gate {w} {+ [/ $w 2.0] 0.275}

# a vertical m3 trunk of a net is drawn at the end through every point that was dropped on it
proc drop {net x y} {
    global drops
    lappend drops($net,[grid $x]) $y
}

# m4 between trunks of one net
proc jog {net y xs {width 0.4}} {
    global jogs
    wire m4 [min {*}$xs] $y [max {*}$xs] $y $width
    foreach x $xs {
        via m3 m4 $x $y
        drop $net $x $y
    }
    lappend jogs [list $net $y [min {*}$xs] [max {*}$xs] $width]
}

# tap ring on the centre line of a box, nwell filled for ntap
proc ring {kind x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    if {$kind eq "ptap"} {sky130::subconn_guard_draw} else {sky130::nwell_draw}
    wire m1 $x1 $y1 $x2 $y1 0.3
    wire m1 $x1 $y2 $x2 $y2 0.3
    wire m1 $x1 $y1 $x1 $y2 0.3
    wire m1 $x2 $y1 $x2 $y2 0.3
    rect mcon [+ $x1 0.3] [- $y1 0.085] [- $x2 0.3] [+ $y1 0.085]
    rect mcon [+ $x1 0.3] [- $y2 0.085] [- $x2 0.3] [+ $y2 0.085]
    rect mcon [- $x1 0.085] [+ $y1 0.3] [+ $x1 0.085] [- $y2 0.3]
    rect mcon [- $x2 0.085] [+ $y1 0.3] [+ $x2 0.085] [- $y2 0.3]
}

proc rail {kind x1 x2 y} {
    box values [grid $x1]um [grid [- $y 0.085]]um [grid $x2]um [grid [+ $y 0.085]]um
    if {$kind eq "ptap"} {
        sky130::subconn_draw
    } else {
        paint nsc
        box grow e 0.08um
        box grow w 0.08um
        paint li
        box grow e 0.04um
        box grow w 0.04um
        paint nsd
        rect nwell [- $x1 0.3] [- $y 0.5] [+ $x2 0.3] [+ $y 0.5]
    }
    rect mcon [+ $x1 0.3] [- $y 0.085] [- $x2 0.3] [+ $y 0.085]
    wire m1 $x1 $y $x2 $y 0.8
}

# a port is labelled on metal drawn in this cell, because over a device's own metal Magic drops the label to space
proc pin {name layer x y} {
    global pin
    set pin($name) [list $layer $x $y]
}

# units of one size in rows, one a letter, drain on the left, the bottom row centred on (x, y). Each net
# of a row gets its own m2 track, inside the diffusion for drains and sources and over the pads for gates,
# out to the trunks that routes gives it. D is a dummy, tied on m1 to the dummy net.
proc bank {name model w l pitch x y rows units routes args} {
    set opt [dict merge {dummy VSS order {} orders {} gates {} tap ptap ring {} height 0 well 0} $args]
    set height [dict get $opt height]
    if {$height == 0} {set height [+ $w 2.4]}
    set s [sd $l]
    set g [gate $w]
    set dummy [dict get $opt dummy]
    set ringnet [dict get $opt ring]
    set columns [max {*}[lmap p $rows {string length $p}]]
    set left [- $x [* [- $columns 1] 0.5 $pitch] [/ $l 2.0] 0.29]
    set right [+ $x [* [- $columns 1] 0.5 $pitch] [/ $l 2.0] 0.29]
    set bottom [- $y [/ $height 2.0]]
    set top [+ $y [* [- [llength $rows] 0.5] $height]]
    if {$ringnet ne ""} {
        set edges [list [- $left 1.0] [+ $right 1.0]]
        ring ntap [lindex $edges 0] [- $y [/ $w 2.0] 1.2] [lindex $edges 1] [+ $y [/ $w 2.0] 1.2]
    }

    for {set r 0} {$r < [llength $rows]} {incr r} {
        set pattern [lindex $rows $r]
        set ry [+ $y [* $r $height]]
        set n [string length $pattern]

        # nets of the row, tracks in the given order first
        set found {}
        set gates {}
        foreach letter [split $pattern ""] {
            if {$letter eq "D"} {
                lappend found $dummy
                continue
            }
            lassign [dict get $units $letter] drain gate source
            lappend found $drain $source
            if {$gate ni $gates} {lappend gates $gate}
        }
        set order [dict get $opt order]
        if {[llength [dict get $opt orders]] > 0} {
            set order [lindex [dict get $opt orders] [expr {$r % [llength [dict get $opt orders]]}]]
        }
        set nets {}
        foreach net [concat $order $found] {
            if {$net in $found && $net ni $nets} {lappend nets $net}
        }
        set count [llength $nets]
        set step [expr {$count > 1 ? min(1.2, floor(($w - 0.7) / ($count - 1) * 100.0) / 100.0) : 0.0}]
        if {$count > 1 && $step < 0.6} {fail "$name row $r: $count tracks do not fit in w=$w"}
        set track {}
        set k 0
        foreach net $nets {
            dict set track $net [grid [+ $ry [* [- $k [/ [- $count 1] 2.0]] $step]]]
            incr k
        }
        set side {}
        foreach net $gates {
            if {[dict exists $opt gates $net]} {
                dict set side $net [dict get $opt gates $net]
            } elseif {[dict size $side] == 0} {
                dict set side $net top
            } else {
                dict set side $net [expr {"top" in [dict values $side] ? "bottom" : "top"}]
            }
        }
        foreach net $gates {
            set ty [expr {[dict get $side $net] eq "top" ? $ry + $g : $ry - $g}]
            if {[dict exists $track $net]} {
                dict set track "$net gate" [grid $ty]
            } else {
                dict set track $net [grid $ty]
            }
        }

        # units and their vias
        set reach {}
        for {set i 0} {$i < $n} {incr i} {
            set letter [string index $pattern $i]
            set ux [+ $x [* [- $i [/ [- $n 1] 2.0]] $pitch]]
            device ${name}_${r}_$i $model $ux $ry w $w l $l nf 1 guard 0
            if {$letter eq "D"} {
                rect m1 [- $ux $s 0.25] [- $ry [/ $w 2.0] 0.4] [+ $ux $s 0.25] [+ $ry [/ $w 2.0] 0.4]
                via m1 m2 [- $ux $s] [dict get $track $dummy]
                dict lappend reach $dummy [- $ux $s]
                continue
            }
            lassign [dict get $units $letter] drain gate source
            via m1 m2 [- $ux $s] [dict get $track $drain]
            via m1 m2 [+ $ux $s] [dict get $track $source]
            dict lappend reach $drain [- $ux $s]
            dict lappend reach $source [+ $ux $s]
            set key [expr {[dict exists $track "$gate gate"] ? "$gate gate" : $gate}]
            set gy [expr {[dict get $side $gate] eq "top" ? $ry + $g : $ry - $g}]
            via m1 m2 $ux $gy
            dict lappend reach $key $ux
        }

        # tracks out to their trunks
        dict for {key ty} $track {
            set net [lindex $key 0]
            set xs [dict get $reach $key]
            if {$net eq $ringnet} {
                lappend xs {*}$edges
                foreach ex $edges {via m1 m2 $ex $ty}
            }
            if {[dict exists $routes $net]} {
                foreach tx [dict get $routes $net] {
                    lappend xs $tx
                    via m2 m3 $tx $ty
                    drop $net $tx $ty
                }
            } elseif {$net ne $ringnet} {
                fail "$name: net $net has no route"
            }
            wire m2 [min {*}$xs] $ty [max {*}$xs] $ty
        }
    }

    # taps between and around the rows
    if {$ringnet eq "" && [dict get $opt tap] ne "none"} {
        set kind [dict get $opt tap]
        set supply [expr {$kind eq "ntap" ? "VDD" : "VSS"}]
        set xs [list [- $left 0.6] [+ $right 0.6]]
        if {[dict exists $routes $supply]} {lappend xs {*}[dict get $routes $supply]}
        for {set r 0} {$r <= [llength $rows]} {incr r} {
            set ty [+ $bottom [* $r $height]]
            rail $kind [min {*}$xs] [max {*}$xs] $ty
            if {[dict exists $routes $supply]} {
                foreach tx [dict get $routes $supply] {
                    via m1 m3 $tx $ty 0.4 0.4
                    drop $supply $tx $ty
                }
            }
        }
    }
    if {[dict get $opt well]} {
        rect nwell [- $left 1.0] [- $bottom 0.8] [+ $right 1.0] [+ $top 0.8]
    }
}

# input pairs as two fingers a unit, four wells in a row
set finger [/ $pair_w 2.0]
set pair_pitch [+ $pair_l 1.4]
set pair {DABBAABBAABBAD}
set well_half [+ [* 6.5 $pair_pitch] [/ $pair_l 2.0] 1.29]
set well_pitch [/ [ceil [* [+ [* 2.0 $well_half] 2.2] 10.0]] 10.0]
set wells [lmap k {-1.5 -0.5 0.5 1.5} {+ $center [* $k $well_pitch]}]
if {4 * $well_pitch > $width - 6.0} {fail "input pairs of l=$pair_l do not fit in the width"}

# row centres, bottom to top
set cm_n 72.0
set cm_p 86.4
set r1_y 97.5
set sinks_y 105.2
set follow_y 125.3
set copies_y 133.7
set sources_y 160.75
set loads_y 214.625
set comp_y [+ $loads_y 6.2]
set cm_y 238.4
set casc_y 255.7
set fold_y 263.6
set in_y [/ [ceil [* [+ $fold_y 9.3 [/ $finger 2.0] 1.47] 10.0]] 10.0]
set tail_y [/ [ceil [* [+ $in_y [/ $finger 2.0] 10.5] 10.0]] 10.0]
set bias_y [+ $tail_y 68.3]
set ref_y [+ $bias_y 11.1]

# c1 units share one m3 plate at VSS. Each top plate reaches its m5 bus through an m4 tab, in the channel
# below the first row or above the second, so that no bus passes over a unit of the other side.
set cap_pattern {PNNP NPPN}
set cap_pitch 27.5
set cap_rows {19.0 45.0}
set zp_x 62.0
set zn_x [- $width $zp_x]
set count [string length [lindex $cap_pattern 0]]
set cap_left [- $center [* [- $count 1] 0.5 $cap_pitch]]
set cap_right [+ $center [* [- $count 1] 0.5 $cap_pitch]]
set bus_p {}
set bus_n {}
foreach cy $cap_rows pattern $cap_pattern side {-1 1} {
    set near [+ $cy [* $side 13.4]]
    set far [+ $cy [* $side 17.2]]
    set bus(P) [expr {$side < 0 ? $near : $far}]
    set bus(N) [expr {$side < 0 ? $far : $near}]
    set reach(P) $zp_x
    set reach(N) $zn_x
    for {set k 0} {$k < $count} {incr k} {
        set cx [+ $cap_left [* $k $cap_pitch]]
        set letter [string index $pattern $k]
        set tab [- $cx 0.73]
        device c[expr {$side < 0 ? 0 : 1}]$k cap_mim_m3_1 $cx $cy w 24.85 l 24.85
        wire m4 $tab [+ $cy [* $side 12.0]] $tab $bus($letter) 2.0
        via m4 m5 $tab $bus($letter)
        set reach($letter) [expr {$letter eq "P" ? max($reach(P), $tab) : min($reach(N), $tab)}]
    }
    wire m5 $zp_x $bus(P) $reach(P) $bus(P) 2.0
    wire m5 $reach(N) $bus(N) $zn_x $bus(N) 2.0
    lappend bus_p $bus(P)
    lappend bus_n $bus(N)
}
rect m3 [- $cap_left 13.355] 0.8 [+ $cap_right 13.355] 65.6
foreach x [list $zp_x $zn_x] net {ZP ZN} ys [list $bus_p $bus_n] {
    wire m5 $x [min {*}$ys] $x [max {*}$ys] 2.0
    via m3 m5 $x [max {*}$ys]
    drop $net $x [max {*}$ys]
}
jog VSS 65.0 $vss_edge 1.0
foreach x {70.0 120.0 170.0} {
    via m3 m4 $x 65.0
}
pin ZP m3 $zp_x 100.0
pin ZN m3 $zn_x 100.0

# z common-mode pairs beside c1, each in a well on its tail
set cm_pair {DABBAABBAD}
bank zta pfet_01v8_lvt 12 2 3.4 30.0 32.0 [list $cm_pair] {A {xcz_cmd ZP xcz_ta} B {CMO VCM xcz_ta}} \
    [list ZP $zp_x xcz_ta 30.0 xcz_cmd 23.2 CMO 36.8 VCM 40.2] dummy xcz_ta ring xcz_ta order {xcz_cmd xcz_ta CMO}
bank ztb pfet_01v8_lvt 12 2 3.4 210.0 32.0 [list $cm_pair] {A {xcz_cmd ZN xcz_tb} B {CMO VCM xcz_tb}} \
    [list ZN $zn_x xcz_tb 210.0 xcz_cmd 216.8 CMO 203.2 VCM 199.8] dummy xcz_tb ring xcz_tb order {xcz_cmd xcz_tb CMO}

# common-mode nmos, z loop on the left and x loop on the right
bank zde nfet_01v8 2 4 5.4 60.0 $cm_n {DdeeddeedD} {d {xcz_nd CMO VSS} e {xcz_ne xcz_cmd VSS}} \
    [list VSS 1.0 xcz_nd 88.4 xcz_ne 76.2 CMO 36.8 xcz_cmd 23.2] order {xcz_nd VSS xcz_ne} height 10.4
bank zk nfet_01v8_lvt 8 2 3.4 100.0 $cm_n {DkeekD} {k {CMO CMO xcz_nd} e {xcz_cmd xcz_cmd xcz_ne}} \
    [list VSS 111.0 CMO 93.2 xcz_nd 88.4 xcz_ne 96.6 xcz_cmd 100.0] order {CMO xcz_nd VSS xcz_ne xcz_cmd}
bank xk nfet_01v8_lvt 8 2 3.4 140.0 $cm_n {DkeekD} {k {XCMO XCMO xcx_nd} e {xcx_cmd xcx_cmd xcx_ne}} \
    [list VSS 129.0 XCMO 146.8 xcx_nd 151.6 xcx_ne 143.4 xcx_cmd 140.0] order {XCMO xcx_nd VSS xcx_ne xcx_cmd}
bank xde nfet_01v8 2 4 5.4 180.0 $cm_n {DdeeddeedD} {d {xcx_nd XCMO VSS} e {xcx_ne xcx_cmd VSS}} \
    [list VSS 239.0 xcx_nd 151.6 xcx_ne 163.8 XCMO 201.5 xcx_cmd 218.5] order {xcx_nd VSS xcx_ne} height 10.4
foreach x {111.0 129.0} {
    drop VSS $x 65.2
}
jog xcz_cmd 68.0 {23.2 100.0 216.8}
jog CMO 69.0 {36.8 93.2 203.2}
jog xcz_ne 70.0 {76.2 96.6}
jog xcx_ne 74.0 {143.4 163.8}
jog xcx_cmd 75.0 {21.5 140.0 218.5}
jog XCMO 76.0 {38.5 146.8 201.5}
jog VCM 78.7 {40.2 41.9 198.1 199.8}
pin CMO m3 93.2 73.0
pin XCMO m3 146.8 73.0
pin VCM m4 60.0 78.7

# tails of both common-mode loops, in their own vdd well
bank cmp pfet_01v8_lvt 10 10 11.6 $center $cm_p {DACACIJEBEBD} {
    A {xcx_ta IBX VDD} C {xcz_ta IBC VDD} I {IBX IBX VDD} J {IBC IBC VDD} E {xcz_tb IBC VDD} B {xcx_tb IBX VDD}
} [list VDD $vdd_edge xcx_ta 33.4 xcz_ta 30.0 xcz_tb 210.0 xcx_tb 206.6 IBX 108.4 IBC 131.6] \
    dummy VDD tap ntap well 1 order {xcx_ta xcz_ta IBX VDD IBC xcz_tb xcx_tb} gates {IBX top IBC bottom}
pin IBX m3 108.4 [+ $cm_p 1.6]
pin IBC m3 131.6 [- $cm_p 2.4]

# r1, one two-finger device so that XP and XN are the outer diffusions and mid is shared
set sd3 [sd 3]
set outer [* 2 $sd3]
set dummy [+ [* 3 $sd3] 0.87]
set ring_x [+ $dummy $sd3 1.15]
set ring_y 2.4
device xr nfet_01v8_lvt $center $r1_y w 2 l 2.73 nf 2 guard 0
device xrdl nfet_01v8_lvt [- $center $dummy] $r1_y w 2 l 2.73 nf 1 guard 0
device xrdr nfet_01v8_lvt [+ $center $dummy] $r1_y w 2 l 2.73 nf 1 guard 0
ring ptap [- $center $ring_x] [- $r1_y $ring_y] [+ $center $ring_x] [+ $r1_y $ring_y]
rect m1 [- $center $ring_x] [- $r1_y 1.5] [- $center [- $dummy $sd3 0.2]] [+ $r1_y 1.5]
rect m1 [+ $center [- $dummy $sd3 0.2]] [- $r1_y 1.5] [+ $center $ring_x] [+ $r1_y 1.5]
rect m1 [- $center [- $outer 0.165]] [+ $r1_y 1.16] [+ $center [- $outer 0.165]] [+ $r1_y 1.39]
rect m1 [- $center 0.4] [+ $r1_y $ring_y] [+ $center 0.4] [- $sinks_y 3.7]
foreach side {-1 1} net {XP XN} trunk {110.0 130.0} {
    via m1 m2 [+ $center [* $side $outer]] $r1_y
    wire m2 [+ $center [* $side $outer]] $r1_y $trunk $r1_y
    via m2 m3 $trunk $r1_y
    drop $net $trunk $r1_y
}
via m1 m3 $center [+ $r1_y [gate 2]]
drop VG $center [+ $r1_y [gate 2]]
drop VG $center 79.5
pin VG m3 $center 79.5

# x sinks, the second row with its tracks swapped so that XP and XN take turns beside the gate
set x_vss {51.8 188.2}
bank xs nfet_01v8 4.63 20 21.4 $center $sinks_y {DABBAABD DBAABBAD} {A {XP vbn VSS} B {XN vbn VSS}} \
    [list VSS $x_vss XP {50.2 110.0} XN {189.8 130.0} vbn 119.0] orders {{XP VSS XN} {XN VSS XP}}
jog VSS 103.0 [list {*}$vss_edge {*}$x_vss]
pin XP m3 50.2 110.0
pin XN m3 189.8 110.0

# followers, two units a side
bank xf nfet_01v8_lvt 10 1 2.4 $center $follow_y {DPNNPD} {P {sp op XP} N {sn on XN}} \
    [list VSS $x_vss XP 110.0 XN 130.0 sp 102.0 sn 138.0 op 112.0 on 128.0] order {sp XP VSS XN sn}

# x common-mode pairs beside the followers
bank xta pfet_01v8_lvt 12 2 3.4 30.0 $follow_y [list $cm_pair] {A {xcx_cmd XP xcx_ta} B {XCMO VCM xcx_ta}} \
    [list XP 50.2 xcx_ta 33.4 xcx_cmd 21.5 XCMO 38.5 VCM 41.9] dummy xcx_ta ring xcx_ta order {xcx_cmd xcx_ta XCMO}
bank xtb pfet_01v8_lvt 12 2 3.4 210.0 $follow_y [list $cm_pair] {A {xcx_cmd XN xcx_tb} B {XCMO VCM xcx_tb}} \
    [list XN 189.8 xcx_tb 206.6 xcx_cmd 218.5 XCMO 201.5 VCM 198.1] dummy xcx_tb ring xcx_tb order {xcx_cmd xcx_tb XCMO}

# copy mirrors, a and c the diodes, b and d the copies onto ZP and ZN. Each diode shares its rows with its
# own copy, one outside and one inside, so the four groups have one centroid.
bank cp nfet_01v8 2 8 9.2 $center $copies_y {DabbaD DcddcD DdccdD DbaabD} {
    a {sp sp VSS} b {ZP sp VSS} c {sn sn VSS} d {ZN sn VSS}
} [list VSS $x_vss sp 102.0 sn 138.0 ZP $zp_x ZN $zn_x] order {sp ZP VSS sn ZN} gates {sp top sn bottom}

# follower and z sources. The top row is the bottom one with every pair swapped, and the middle row is
# symmetric, so s and t share one centroid and z and y another, both at the centre of the bank.
set row {DstszytstD}
set swap {s t t s z y y z sp sn sn sp ZP ZN ZN ZP}
set order {sp ZP ZN sn VDD}
set rows [list $row DzstyytszD [string map $swap $row]]
set orders [list $order {ZP sp VDD sn ZN} [string map $swap $order]]
bank ps pfet_01v8 16.67 20 21.4 $center $sources_y $rows {
    s {sp vbp VDD} t {sn vbp VDD} z {ZP vbp VDD} y {ZN vbp VDD}
} [list VDD $vdd_edge sp 102.0 sn 138.0 ZP $zp_x ZN $zn_x vbp 125.5] dummy VDD tap ntap well 1 orders $orders

# loads and the pmos reference, the top row swapping a and b
set row {DabqqbaD}
set swap {a b b a op on on op}
set order {pref op on VDD}
bank pl pfet_01v8 10 12 13.4 $center $loads_y [list $row [string map $swap $row]] {
    a {on vbp VDD} b {op vbp VDD} q {pref vbp VDD}
} [list VDD $vdd_edge op {45.0 112.0} on {195.0 128.0} pref 126.5 vbp 125.5] \
    dummy VDD tap ntap well 1 orders [list $order [string map $swap $order]]

# compensation beside the loads, mirrored so that both top plates face the centre and clear their trunks by the capm rule
foreach net {op on} side {1 -1} edge $vss_edge trunk {45.0 195.0} {
    set x [- $trunk [* $side [+ 2.4 [/ $comp_w 2.0]]]]
    device xcomp_$net cap_mim_m3_1 $x $comp_y w $comp_w l $comp_w
    if {$side > 0} {
        select cell xcomp_$net
        sideways
        select clear
    }
    wire m4 [- $x [* $side [+ [/ $comp_w 2.0] 0.67]]] $comp_y $edge $comp_y 1.0
    via m3 m4 $edge $comp_y
    drop VSS $edge $comp_y
}

# zero resistors, lying in the free band under the sources. The op end stays next to its trunk
# because any wiring on op sits behind the resistor and adds a pole; the long way round to the
# top plate is on the capacitor side, where it only adds to the capacitor.
set zero_y 141.8
set zero_jog 156.8
foreach net {op on} side {1 -1} edge $vss_edge trunk {45.0 195.0} {
    set plate [- $trunk [* $side [+ 2.4 [/ $comp_w 2.0] -6.0]]]
    set span [+ [/ $zero_l 2.0] 1.0]
    set x [- $plate [* $side $span]]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 xrcomp_$net w $zero_w l $zero_l guard 1
    select cell xrcomp_$net
    clockwise 90
    set b [lmap v [box values] {magic::i2u $v}]
    move [grid [- $x [/ [+ [lindex $b 0] [lindex $b 2]] 2.0]]]um [grid [- $zero_y [/ [+ [lindex $b 1] [lindex $b 3]] 2.0]]]um
    select clear
    set outer [- $x [* $side $span]]
    set tap [- $x [* $side [+ $span 1.645]]]
    via m1 m2 $plate $zero_y
    wire m2 $plate $zero_y $trunk $zero_y
    via m2 m3 $trunk $zero_y
    drop $net $trunk $zero_y
    via m1 m4 $outer $zero_y 0.5 0.5
    wire m4 $outer $zero_y $outer $zero_jog 1.0
    wire m4 $outer $zero_jog $plate $zero_jog 1.0
    wire m4 $plate $zero_jog $plate $comp_y 1.0
    via li m1 $tap $zero_y
    wire m1 $tap $zero_y $edge $zero_y 0.4
    via m1 m3 $edge $zero_y 0.4 0.4
    drop VSS $edge $zero_y
}

# x and z common-mode sinks, under their cascodes
bank cmx nfet_01v8 2 4 5.4 $center $cm_y {DbaabD} {b {gb XCMC VSS} a {ga XCMC VSS}} \
    [list VSS $vss_edge gb 102.3 ga 137.7 XCMC {99.0 141.0}] order {gb VSS ga}
bank cmz nfet_01v8 5 12 13.4 $center [+ $cm_y 6.9] {DnppnD} {n {mn CMC VSS} p {mp CMC VSS}} \
    [list VSS $vss_edge mp 105.7 mn 134.3 CMC {98.0 142.0}] order {mp VSS mn}
bank kl nfet_01v8_lvt 8 2 3.4 104.0 $casc_y {Dgz} {g {fb XCMC gb} z {ZP CMC mp}} \
    [list VSS 100.6 fb 97.0 gb 102.3 mp 105.7 ZP $zp_x XCMC 99.0 CMC 98.0] order {fb gb VSS mp ZP} gates {XCMC top CMC bottom}
bank kr nfet_01v8_lvt 8 2 3.4 136.0 $casc_y {yhD} {y {ZN CMC mn} h {fa XCMC ga}} \
    [list VSS 139.4 fa 143.0 ga 137.7 mn 134.3 ZN $zn_x XCMC 141.0 CMC 142.0] order {fa ga VSS mn ZN} gates {XCMC top CMC bottom}
pin XCMC m3 99.0 [+ $cm_y 2.0]
pin CMC m3 98.0 [- $casc_y 5.0]

# fold cascodes
bank kf nfet_01v8_lvt 8 1 2.4 $center $casc_y {DbaD} {b {op vbc fb} a {on vbc fa}} \
    [list VSS 120.0 op 112.0 on 128.0 fb 117.6 fa 122.4 vbc 114.5] order {fb op VSS on fa}

# fold sinks, reaching each input pair's drains on its own pair of trunks
set fa_x [concat [lmap x $wells {- $x 3.0}] {122.4 143.0}]
set fb_x [concat [lmap x $wells {+ $x 3.0}] {117.6 97.0}]
bank fs nfet_01v8 3 12 13.4 $center $fold_y {DABBAABBAABD DBAABBAABBAD} {A {fa vbn VSS} B {fb vbn VSS}} \
    [list VSS $vss_edge fa $fa_x fb $fb_x vbn {119.0 187.0}] orders {{fb VSS fa} {fa VSS fb}}

# input pairs, each in a well on its tail
foreach name {icp iap ian icn} x $wells tail {tcp tap tan tcn} units {
    {A {fa YCP tcp} B {fb YBP tcp}}
    {A {fa YAP tap} B {fb XSP tap}}
    {A {fb YAN tan} B {fa XSN tan}}
    {A {fb YCN tcn} B {fa YBN tcn}}
} {
    set top [lindex [dict get $units A] 1]
    set bottom [lindex [dict get $units B] 1]
    set left [expr {$x < $center ? $top : $bottom}]
    set right [expr {$x < $center ? $bottom : $top}]
    set routes [list $tail $x fa [- $x 3.0] fb [+ $x 3.0] $left [- $x 6.0] $right [+ $x 6.0]]
    bank $name pfet_01v8_lvt $finger $pair_l $pair_pitch $x $in_y [list $pair] $units $routes \
        dummy $tail ring $tail order [list fa $tail fb]
    foreach net [list $left $right] px [list [- $x 6.0] [+ $x 6.0]] {
        drop $net $px [+ $in_y [/ $finger 2.0] 2.0]
        pin $net m3 $px [+ $in_y [/ $finger 2.0] 2.0]
    }
}

# tails in the vdd well around the reference row. Each tail has two units in each of the other rows, at a
# different distance from the middle in each, so all four tails and the reference have one centroid.
bank tail pfet_01v8 11.4 20 21.4 $center $tail_y {DANCMMCNAD DCMANNAMCD DUUUUUUUUD DNAMCCMAND DMCNAANCMD} {
    A {tap vbt VDD} N {tan vbt VDD} C {tcp vbt VDD} M {tcn vbt VDD} U {uref vbt VDD}
} [list VDD $vdd_edge tcp [lindex $wells 0] tap [lindex $wells 1] tan [lindex $wells 2] tcn [lindex $wells 3] \
    uref 122.0 vbt 113.5] dummy VDD tap ntap well 1 order {tap tcp uref VDD tan tcn}
pin VDD m3 [lindex $vdd_edge 0] 250.0
pin VSS m3 [lindex $vss_edge 0] 250.0

# bias, pmos: mirror of IBF and the two pmos cascodes
bank bpc pfet_01v8_lvt 2 4 5.4 100.0 $bias_y {DCD} {C {vbc IBF VDD}} [list VDD 91.0 vbc 114.5 IBF 109.5] \
    dummy VDD tap ntap well 1 order {vbc VDD} height 12.4
bank bkp pfet_01v8_lvt 8 0.5 2.4 $center $bias_y {DKUD} {K {vbp nref pref} U {vbt nref uref}} \
    [list VDD 117.6 vbp 125.5 pref 126.5 vbt 113.5 uref 122.0 nref 119.3] dummy VDD tap ntap well 1 \
    order {vbp pref VDD vbt uref} height 12.4
bank bpn pfet_01v8_lvt 10 10 11.6 160.0 $bias_y {DNPND} {N {vbn IBF VDD} P {IBF IBF VDD}} \
    [list VDD 189.5 vbn 187.0 IBF 130.0] dummy VDD tap ntap well 1 order {vbn VDD IBF}
jog IBF [+ $bias_y 7.4] {109.5 130.0}
drop IBF 130.0 [+ $ref_y 9.4]
pin IBF m3 130.0 [+ $ref_y 9.4]

# bias, nmos: references, their cascodes and the cascode bias
set y [+ $ref_y 2.7]
bank bnr nfet_01v8 3 12 13.4 60.0 $ref_y {DnmttmnD DtmnnmtD} {n {nref vbn VSS} m {mref vbn VSS} t {tref vbn VSS}} \
    [list VSS 1.0 nref 102.0 mref 103.5 tref 105.0 vbn 106.5] order {nref mref VSS tref}
bank bnk nfet_01v8_lvt 8 1 2.4 120.5 $y {DnmtD} {n {vbn vbc nref} m {vbp vbc mref} t {vbt vbc tref}} \
    [list VSS 127.0 vbn 121.7 nref 119.3 vbp 125.5 mref 116.9 vbt 113.5 tref 124.1 vbc 114.5] \
    order {vbn nref vbp mref VSS vbt tref} height 10.8
bank bnc nfet_01v8 2 16 18.0 150.0 $y {c} {c {vbc vbc VSS}} [list VSS 239.0 vbc 140.0] order {vbc VSS} height 10.8
jog nref [- $ref_y 1.5] {102.0 119.3}
jog mref [- $ref_y 0.5] {103.5 116.9}
jog tref [+ $ref_y 5.9] {105.0 124.1}
jog vbn [+ $ref_y 6.9] {106.5 121.7 187.0}
jog vbc [+ $ref_y 9.2] {114.5 140.0}


# trunks, no two nets on one column
set columns {}
foreach key [array names drops] {
    lassign [split $key ,] net x
    set ys $drops($key)
    if {[llength [lsort -unique -real $ys]] < 2} {
        puts stderr "coquad_int1: note: trunk of $net at $x has one point"
    }
    lappend columns [list $net $x [min {*}$ys] [max {*}$ys]]
}
set columns [lsort -real -index 1 $columns]
for {set i 0} {$i < [llength $columns]} {incr i} {
    lassign [lindex $columns $i] net x y1 y2
    for {set j [+ $i 1]} {$j < [llength $columns]} {incr j} {
        lassign [lindex $columns $j] other ox oy1 oy2
        if {$ox - $x >= 0.9} break
        if {$other ne $net && $oy1 < $y2 + 0.8 && $y1 < $oy2 + 0.8} {
            fail "trunks of $net and $other meet at x $x, y $y1 to $y2 and $oy1 to $oy2"
        }
    }
    wire m3 $x $y1 $x $y2 0.4
}
for {set i 0} {$i < [llength $jogs]} {incr i} {
    lassign [lindex $jogs $i] net y x1 x2 w
    for {set j [+ $i 1]} {$j < [llength $jogs]} {incr j} {
        lassign [lindex $jogs $j] other oy ox1 ox2 ow
        if {$other ne $net && abs($oy - $y) < ($w + $ow) / 2.0 + 0.3 && $ox1 < $x2 + 0.3 && $x1 < $ox2 + 0.3} {
            fail "m4 of $net and $other meet at y $y"
        }
    }
}

# ports in the schematic's order
foreach name $ports {
    if {![info exists pin($name)]} {
        fail "port $name is not drawn"
        continue
    }
    lassign $pin($name) layer x y
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# no GDS after a failure, so that make stops
if {$failures > 0} {
    puts stderr "coquad_int1: $failures failures, no GDS written"
} else {
    gds write coquad_int1
}
quit -noprompt

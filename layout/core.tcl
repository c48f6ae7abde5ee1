units microns
drc off
# load would read an old core.mag back instead of starting an empty cell
if {[file exists core.mag]} { file delete core.mag }
load core
box values 0 0 0 0

# geometry helpers

set M1 m1,mcon,via1
set M3 m3,via2,via3
set M4 m4,via3,mimcc

proc snapped {v} { expr {round($v / 0.005) * 0.005} }

proc setbox {x0 y0 x1 y1} {
    box values [snapped [expr {min($x0, $x1)}]] [snapped [expr {min($y0, $y1)}]] \
        [snapped [expr {max($x0, $x1)}]] [snapped [expr {max($y0, $y1)}]]
}

proc rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

# the kit's procedures read the box in internal units
proc kit {script} {
    set saved [units]
    units internal
    set result [uplevel 1 $script]
    units [lindex $saved 0]
    return $result
}

proc cx {r} { expr {([lindex $r 0] + [lindex $r 2]) / 2.0} }
proc cy {r} { expr {([lindex $r 1] + [lindex $r 3]) / 2.0} }

# the kit's via procedures paint the cut type and the metal enclosures around the box
proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    set x [snapped $x]
    set y [snapped $y]
    setbox [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    kit { sky130::${kind}_draw }
}

proc hwire {layer y xa xb {width 0.3}} {
    set y [snapped $y]
    set h [expr {$width / 2.0}]
    rect $layer $xa [expr {$y - $h}] $xb [expr {$y + $h}]
}

proc vwire {layer x ya yb {width 0.3}} {
    set x [snapped $x]
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $ya [expr {$x + $h}] $yb
}

# extend a pin rectangle in its own width up or down to y
proc stretch_pin {layer r y} {
    lassign $r x0 y0 x1 y1
    rect $layer $x0 [expr {min($y0, $y)}] $x1 [expr {max($y1, $y)}]
}

# intervals of a layer along a thin band, read back 50 nm at a time
proc spans {layer dir lo hi c0 c1} {
    set step 0.05
    set out {}
    set cur {}
    for {set a $lo} {$a < $hi - 1e-6} {set a [expr {$a + $step}]} {
        set e [expr {min($a + $step, $hi)}]
        select clear
        if {$dir eq "x"} { box values $a $c0 $e $c1 } else { box values $c0 $a $c1 $e }
        select area $layer
        if {[lindex [what -list] 0] eq {}} {
            if {$cur ne {}} { lappend out $cur; set cur {} }
            continue
        }
        lassign [select bbox] l b r t
        if {$dir ne "x"} { set l $b; set r $t }
        if {$cur ne {} && $l > $a + 0.001} { lappend out $cur; set cur {} }
        if {$cur eq {}} { set cur [list $l $r] } else { lset cur 1 $r }
        if {$r < $e - 0.001} { lappend out $cur; set cur {} }
    }
    if {$cur ne {}} { lappend out $cur }
    select clear
    return $out
}

proc bbox {inst} {
    select cell $inst
    set b [select bbox]
    select clear
    return $b
}

# pins of a placed MOS: source/drain strips left to right and the top and
# bottom gate pads of every finger, all on metal 1
proc mos_pins {inst} {
    global M1
    lassign [bbox $inst] x0 y0 x1 y1
    box values $x0 $y0 $x1 $y1
    select area allfets
    lassign [select bbox] gx0 gy0 gx1 gy1
    select clear
    set ym [snapped [expr {($gy0 + $gy1) / 2.0}]]
    set yb [expr {$ym + 0.005}]

    set sd {}
    foreach s [spans $M1 x $x0 $x1 $ym $yb] {
        lassign $s a b
        set xc [snapped [expr {($a + $b) / 2.0}]]
        foreach v [spans $M1 y $y0 $y1 $xc [expr {$xc + 0.005}]] {
            lassign $v c d
            if {$c <= $ym && $d >= $ym} { lappend sd [list $a $c $b $d] }
        }
    }

    set top {}
    set bottom {}
    foreach g [spans allfets x $x0 $x1 $ym $yb] {
        set xc [snapped [expr {([lindex $g 0] + [lindex $g 1]) / 2.0}]]
        set up {}
        set down {}
        foreach v [spans $M1 y $y0 $y1 $xc [expr {$xc + 0.005}]] {
            lassign $v c d
            if {$c >= $gy1 && $up eq {}} { set up $v }
            if {$d <= $gy0} { set down $v }
        }
        foreach side {up down} {
            set v [set $side]
            if {$v eq {}} { continue }
            set yc [snapped [expr {([lindex $v 0] + [lindex $v 1]) / 2.0}]]
            foreach h [spans $M1 x $x0 $x1 $yc [expr {$yc + 0.005}]] {
                if {[lindex $h 0] <= $xc && [lindex $h 1] >= $xc} {
                    set $side [list [lindex $h 0] [lindex $v 0] [lindex $h 1] [lindex $v 1]]
                }
            }
        }
        lappend top $up
        lappend bottom $down
    }
    return [dict create bbox [list $x0 $y0 $x1 $y1] gate [list $gx0 $gy0 $gx1 $gy1] \
        sd $sd top $top bottom $bottom]
}

# pins of a MIM capacitor: top plate and bottom contact on metal 4, bottom plate on metal 3
proc cap_pins {inst} {
    global M3 M4
    lassign [bbox $inst] x0 y0 x1 y1
    set ym [snapped [expr {($y0 + $y1) / 2.0}]]
    set found {}
    foreach s [spans $M4 x $x0 $x1 $ym [expr {$ym + 0.005}]] {
        lassign $s a b
        set xc [snapped [expr {($a + $b) / 2.0}]]
        foreach v [spans $M4 y $y0 $y1 $xc [expr {$xc + 0.005}]] {
            lappend found [list $a [lindex $v 0] $b [lindex $v 1]]
        }
    }
    box values $x0 $y0 $x1 $y1
    select area $M3
    set plate [select bbox]
    select clear
    return [dict create bbox [list $x0 $y0 $x1 $y1] top [lindex $found 0] \
        bottom [lindex $found end] plate $plate]
}

proc device {name type x y args} {
    box values [snapped $x] [snapped $y] [snapped $x] [snapped $y]
    kit { magic::gencell sky130::$type $name {*}$args }
    return [bbox $name]
}

proc shift {inst dx dy} {
    select cell $inst
    if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [snapped [expr {abs($dx)}]] }
    if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [snapped [expr {abs($dy)}]] }
    select clear
}

# tie every terminal of a dummy together with one metal 1 plate
proc dummy_plate {pins} {
    set rects [dict get $pins sd]
    foreach r [concat [dict get $pins top] [dict get $pins bottom]] {
        if {$r ne {}} { lappend rects $r }
    }
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    rect m1 $x0 $y0 $x1 $y1
    return [list $x0 $y0 $x1 $y1]
}

# guard ring on the contact centre line x0 y0 x1 y1, metal 1 on all four sides;
# x0 y0 must be the lower left corner, as the kit draws no sides for a negative height
proc guard {kind x0 y0 x1 y1} {
    if {$kind eq "ntap"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    # side contacts stop short of the corners, where the kit's full rows would overlap
    set side [expr {floor(100.0 * ($y1 - $y0 - 0.6) / ($y1 - $y0 - 0.17))}]
    set params [dict merge $sky130::ruleset $types \
        [list full_metal 1 viagl $side viagr $side viagt 100 viagb 100]]
    box values [snapped [expr {($x0 + $x1) / 2.0}]] [snapped [expr {($y0 + $y1) / 2.0}]] \
        [snapped [expr {($x0 + $x1) / 2.0}]] [snapped [expr {($y0 + $y1) / 2.0}]]
    tech unlock *
    kit { sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $params }
    tech revert
    set h 0.115
    rect m1 [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y0 + $h}]
    rect m1 [expr {$x0 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    rect m1 [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x0 + $h}] [expr {$y1 + $h}]
    rect m1 [expr {$x1 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    return [list [list [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]] \
        [list [expr {$x0 + $h}] [expr {$y0 + $h}] [expr {$x1 - $h}] [expr {$y1 - $h}]]]
}

# supply ring of stacked metal 1 and metal 2 joined by via1 every 1.2 um
proc supply_ring {x0 y0 x1 y1 width} {
    foreach layer {m1 m2} {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $width}]
        rect $layer $x0 [expr {$y1 - $width}] $x1 $y1
        rect $layer $x0 $y0 [expr {$x0 + $width}] $y1
        rect $layer [expr {$x1 - $width}] $y0 $x1 $y1
    }
    set h [expr {$width / 2.0}]
    for {set x [expr {$x0 + $h}]} {$x < $x1 - $h + 0.01} {set x [expr {$x + 1.2}]} {
        via via1 $x [expr {$y0 + $h}]
        via via1 $x [expr {$y1 - $h}]
    }
    for {set y [expr {$y0 + $h + 1.2}]} {$y < $y1 - $h - 0.6} {set y [expr {$y + 1.2}]} {
        via via1 [expr {$x0 + $h}] $y
        via via1 [expr {$x1 - $h}] $y
    }
}

proc port_label {name layer x y index} {
    box values [snapped [expr {$x - 0.07}]] [snapped [expr {$y - 0.07}]] \
        [snapped [expr {$x + 0.07}]] [snapped [expr {$y + 0.07}]]
    label $name c $layer
    port make $index
}

# place a device and read its pins before any wire reaches its box; top puts
# the top of its box at y
proc put {name type x y align args} {
    global pins
    set b [device $name $type $x $y {*}$args]
    if {$align eq "top"} {
        shift $name 0 [expr {$y - [lindex $b 3]}]
    }
    set pins($name) [mos_pins $name]
    return [dict get $pins($name) bbox]
}

proc left {name} { lindex [dict get $::pins($name) sd] 0 }
proc right {name} { lindex [dict get $::pins($name) sd] end }
proc pad {name} {
    set p [lindex [dict get $::pins($name) top] 0]
    if {$p eq {}} { set p [lindex [dict get $::pins($name) bottom] 0] }
    return $p
}
proc box_of {name} { dict get $::pins($name) bbox }

# strip to a metal 2 track at y
proc tap {r y} {
    stretch_pin m1 $r $y
    via via1 [cx $r] $y
}

# gate pad joined to one of its own strips
proc diode {name side} {
    lassign [$side $name] sx0 sy0 sx1 sy1
    lassign [pad $name] px0 py0 px1 py1
    if {$py0 > $sy1} {
        rect m1 $sx0 [expr {$sy1 - 0.1}] $sx1 $py1
    } else {
        rect m1 $sx0 $py0 $sx1 [expr {$sy0 + 0.1}]
    }
    if {$side eq "right"} {
        rect m1 [expr {$px1 - 0.1}] $py0 $sx1 $py1
    } else {
        rect m1 $sx0 $py0 [expr {$px0 + 0.1}] $py1
    }
}

# one metal 1 bar over the gate pads, first to last
proc bar {names} {
    lassign [pad [lindex $names 0]] x0 y0
    lassign [pad [lindex $names end]] - - x1 y1
    rect m1 $x0 $y0 $x1 $y1
    return [list $x0 $y0 $x1 $y1]
}

# vias from metal lo up to metal hi, stacked
proc stack {x y lo hi} {
    foreach kind [lrange {via1 via2 via3} [expr {$lo - 1}] [expr {$hi - 2}]] { via $kind $x $y }
    if {$lo < 3 && $hi > 3} {
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# metal 3 from one metal 2 track to another, vias at both ends
proc jog {x ya yb} {
    vwire m3 $x $ya $yb
    via via2 $x $ya
    via via2 $x $yb
}

# substrate tap under a metal 1 rail
proc tap_rail {y xa xb} {
    rect psd [expr {$xa - 0.2}] [expr {$y - 0.085}] [expr {$xb + 0.2}] [expr {$y + 0.085}]
    set xc [snapped [expr {($xa + $xb) / 2.0}]]
    set y [snapped $y]
    box values $xc $y $xc $y
    kit { sky130::draw_contact [expr {$xb - $xa}] 0 0 0.08 0.17 psd psc li horz }
    setbox $xa [expr {$y - 0.085}] $xb [expr {$y + 0.085}]
    kit { sky130::mcon_draw horz }
}

# metal 2 track from x to the filter's metal 3 bus of a net
proc to_bus {net y x} {
    global bus_y
    set bus [set ::x_$net]
    hwire m2 $y $x $bus
    via via2 $bus $y
    lappend bus_y($net) $y
}

# port on a metal 2 stub above a gate bar, for the phases the core leaves open
proc stub {name bar index} {
    set x [cx $bar]
    set y [expr {[lindex $bar 3] + 0.4}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    port_label $name m2 $x $y $index
}

# placement
# every device is placed before any wire, so pin read-back sees only its own cell

set hvt sky130_fd_pr__pfet_01v8_hvt
set pch sky130_fd_pr__pfet_01v8
set nch sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt
set mim sky130_fd_pr__cap_mim_m3_1

# copier: each cascode sits under the drain strip of its mirror device
set x 0
foreach {mirror cascode} {xcd1 xcd1c xcout1 xccas1 xcin xccasin xcout2 xccas2 xcd2 xcd2c} {
    set b [put $mirror $hvt $x 0 bottom w 1.5 l 5.3 nf 1 guard 0 topc 1 botc 0]
    put $cascode $hvt $x -2.2 top w 2 l 1 nf 1 guard 0 topc 0 botc 1
    set x [expr {[lindex $b 2] + 0.5}]
}

# log stage mirrors in the same well; the imin copies carry a 20 pA floor and
# go without dummies, so xmsub's drain can sit close to the copier's sub output
foreach {name w} {xmsub 1 xmmin 1 xmmbl 1 - 0 xbd1 4 xbin 4 xbout 4 xbd2 4} {
    if {$name eq "-"} { set x [expr {$x + 0.5}]; continue }
    set b [put $name $pch $x 0 bottom w $w l 4 nf 1 guard 0 topc 1 botc 0]
    set x [expr {[lindex $b 2] + 0.5}]
}
set p_right [expr {$x - 0.5}]

# steering, dump and reset switches
set x 0
foreach {name type l} {xsan hvt 0.15 xsbp hvt 0.15 - - 0 xsap hvt 0.15 xsbn hvt 0.15 - - 0 \
        xsad hvt 0.15 xsbd hvt 0.15 - - 0 - - 0 xrp hvt 1 xrn hvt 1} {
    if {$name eq "-"} { set x [expr {$x + 0.4}]; continue }
    set b [put $name [set $type] $x -8.4 top w 0.42 l $l nf 1 guard 0 topc 1 botc 0]
    set x [expr {[lindex $b 2] + 0.5}]
}
set sw_right [expr {$x - 0.5}]

# log and integrator pairs in common centroid, xlog and xbl on one diagonal, xma
# and xmb on the other; xlog's gate lies under the copier's sub output
set qx 19.0
set quad {{xqd1 xlog xma xqd2} {xqd3 xmb xbl xqd4}}
set quad_top {-8.4 -13.6}
foreach names $quad top $quad_top {
    set x $qx
    foreach name $names {
        set b [put $name $lvt $x $top top w 2 l 1 nf 1 guard 0 topc 1 botc 0]
        set x [expr {[lindex $b 2] + 0.5}]
    }
}
put xlift $nch $qx -18.8 top w 1 l 8 nf 1 guard 0 topc 1 botc 0
put xdump $lvt [expr {$qx + 9.2}] -18.8 top w 1 l 1 nf 1 guard 0 topc 1 botc 0

# filter cascodes, tops level for one gate bar; xsubc's drain lies under xmsub's
set yc -8.4
set x [expr {[cx [left xmsub]] - 1.435}]
foreach {name w} {xsubc 3 xndc 4 xblsc 1} {
    set b [put $name $lvt $x $yc top w $w l 1 nf 1 guard 0 topc 1 botc 0]
    set x [expr {[lindex $b 2] + 0.5}]
}

# filter diode units (nd) on the corners, the baseline sink (bls) in the middle,
# the sub sinks on three sides and dummies at the row ends
set ax 32.6
set rows {
    {xdn1 xnd1 xsub1 xnd2 xdn2}
    {xdn3 xsub2 xbls xsub3 xdn4}
    {xdn5 xnd3 xdn6 xnd4 xdn7}
}
set tops {}
set top [expr {$yc - 7.44}]
foreach names $rows {
    lappend tops $top
    set x $ax
    foreach name $names {
        set b [put $name $nch $x $top top w 2 l 8 nf 1 guard 0 topc 1 botc 0]
        set x [expr {[lindex $b 2] + 0.6}]
    }
    set top [expr {$top - 4.6}]
}
set ax_right [expr {$x - 0.6}]

# preset switches, pseudo-resistors and their bias, right-aligned under the array
set yf [expr {[lindex $tops 2] - 3.9}]
set x [expr {$ax_right - 17.6}]
foreach {name w l} {xs2 0.42 0.15 xs1 0.42 0.15 xr2 6 1 xr1 6 1 xq 1 1} {
    set b [put $name $nch $x $yf top w $w l $l nf 1 guard 0 topc 1 botc 0]
    set x [expr {[lindex $b 2] + 0.6}]
}

# integrating capacitors as 11.18 um units, out_p (xc3) and out_n (xc2) in a
# checkerboard inside a ring of dummy units; c1 over c0 and the baseline capacitor
# to their right. instance names must be new: gencell given a name already in
# the cell redraws that instance as the new device
set cap_top -41.0
set units {
    {xud1 xud2 xud3 xud4 xud5 xud6}
    {xud7 xc3a xc2a xc3b xc2b xud8}
    {xud9 xc2c xc3c xc2d xc3d xud10}
    {xud11 xud12 xud13 xud14 xud15 xud16}
}
set y $cap_top
foreach names $units {
    set x 0
    foreach name $names {
        set b [device $name $mim $x [expr {$y - 11.58}] w 11.18 l 11.18]
        set x [expr {[lindex $b 2] + 1.6}]
    }
    set y [expr {$y - 12.78}]
}
set cap_right [expr {$x - 1.6}]
set cap_bottom [expr {$y + 1.2}]
set cx0 [expr {$cap_right + 1.3}]
device xc1 $mim $cx0 -30.8 w 22.4 l 22.4
device xc0 $mim $cx0 -54.8 w 22.4 l 22.4
device xcbl $mim [expr {$cx0 + 0.5}] -5.0 w 6.2 l 6.2
foreach name [concat {xc0 xc1 xcbl} {*}$units] { set cpins($name) [cap_pins $name] }

# copier

set t_vdd -0.5
set t_vn -1.1
set t_sub -2.5
set t_blsink -3.7
set t_vbl -4.3
foreach mirror {xcout1 xcin xcout2} cascode {xccas1 xccasin xccas2} {
    rect m1 {*}[lrange [left $mirror] 0 1] [lindex [left $mirror] 2] [lindex [left $cascode] 3]
    tap [right $mirror] $t_vdd
}
foreach name {xcd1 xcd1c xcd2 xcd2c} { tap [dummy_plate $pins($name)] $t_vdd }
set pd_bar [bar {xcout1 xcin xcout2}]
rect m1 {*}[lrange [right xccasin] 0 2] [lindex $pd_bar 1]
set vcp_bar [bar {xccas1 xccasin xccas2}]

# log stage mirrors
foreach name {xmsub xmmin xmmbl xbin xbout} { tap [right $name] $t_vdd }
foreach name {xbd1 xbd2} { tap [dummy_plate $pins($name)] $t_vdd }
set imin_bar [bar {xmsub xmmin xmmbl}]
bar {xbin xbout}
diode xmmin left
diode xbin left
tap [left xmsub] $t_sub
tap [left xmmbl] $t_vbl
tap [left xbout] $t_vbl
tap [left xbin] $t_blsink

# n-tap ring around copier and mirrors
set p_box [list -0.6 [expr {[lindex [box_of xccas1] 1] - 0.6}] [expr {$p_right + 0.6}] \
    [expr {[lindex [box_of xbin] 3] + 0.6}]]
guard ntap {*}$p_box
hwire m2 $t_vdd [lindex $p_box 0] [lindex $p_box 2]
via via1 [lindex $p_box 0] $t_vdd
via via1 [lindex $p_box 2] $t_vdd

# pairs
# tracks under the top row: vls, tail, da; under the bottom row: tail, db, vls

set x_vls [expr {$qx + 0.8}]
set x_tail [expr {$qx + 7.0}]
set nets {{xlog vls xma tail xma da} {xmb tail xmb db xbl vls}}
set q_box [list [expr {$qx - 0.6}] 0 [expr {$qx + 11.4}] -7.6]
foreach names $quad top $quad_top row_nets $nets {
    set y [expr {$top - 2.89}]
    foreach {name net} $row_nets {
        tap [expr {$net in {da db} ? [right $name] : [left $name]}] $y
        set qt($net,$top) $y
        set y [expr {$y - 0.6}]
    }
    hwire m1 $y [lindex $q_box 0] [lindex $q_box 2]
    tap_rail $y [expr {$qx + 0.3}] [expr {$qx + 7.5}]
    foreach name [list [lindex $names 0] [lindex $names 3]] {
        stretch_pin m1 [dummy_plate $pins($name)] $y
    }
}
lassign $quad_top top1 top2
diode xlog right
diode xbl right
set sub_bar [bar {xlog xma}]
set vbl_bar [bar {xmb xbl}]
hwire m2 $qt(vls,$top1) $x_vls [cx [left xlog]]
hwire m2 $qt(vls,$top2) $x_vls [cx [left xbl]]
hwire m2 $qt(tail,$top1) [cx [left xma]] $x_tail
hwire m2 $qt(tail,$top2) [cx [left xmb]] $x_tail
jog $x_tail $qt(tail,$top1) $qt(tail,$top2)

# lift diode and dump diode
set y [expr {[lindex [left xlift] 1] - 0.45}]
tap [right xlift] $y
hwire m2 $y $x_vls [cx [right xlift]]
jog $x_vls $y $qt(vls,$top2)
jog $x_vls $qt(vls,$top2) $qt(vls,$top1)
diode xlift right
diode xdump right
set t_dump [expr {$y - 0.6}]
set t_nvdd [expr {$y - 1.2}]
tap [left xdump] $t_dump
tap [right xdump] $t_nvdd
set y [expr {$y - 1.8}]
hwire m1 $y [lindex $q_box 0] [lindex $q_box 2]
tap_rail $y [expr {$qx + 0.3}] [expr {$qx + 8.3}]
stretch_pin m1 [left xlift] $y
lset q_box 1 [expr {$y - 0.7}]
guard ptap {*}$q_box

# sub from the copier along the channel to xmsub, and straight down onto the pair;
# every fF here costs about 0.8% of settling at 1 nA
set x [cx [right xccas2]]
tap [right xccas2] $t_sub
hwire m2 $t_sub $x [cx [left xmsub]]
vwire m3 $x [cy $sub_bar] $t_sub
via via2 $x $t_sub
stack $x [cy $sub_bar] 1 3

# vbl from the mirrors down beside the pair onto its gate bar, and out to the
# baseline capacitor, clear of sub
set x_land [expr {$cx0 - 1.5}]
set x [expr {[lindex $q_box 2] - 2.9}]
hwire m2 $t_vbl $x $x_land
vwire m3 $x [cy $vbl_bar] $t_vbl
via via2 $x $t_vbl
via via2 $x [cy $vbl_bar]
set x_bar [expr {[lindex $vbl_bar 2] - 0.45}]
hwire m2 [cy $vbl_bar] $x_bar $x
via via1 $x_bar [cy $vbl_bar]
stack $x_land $t_vbl 2 4
hwire m4 $t_vbl $x_land [expr {[lindex [dict get $cpins(xcbl) top] 0] + 1.0}] 0.8

# switches

set sw_nets {xsan {da out_n} xsbp {db out_p} xsap {da out_p} xsbn {db out_n} xsad {da dump} \
    xsbd {db dump} xrp {vdd out_p} xrn {vdd out_n}}
set y [expr {[lindex [left xsan] 1] - 0.45}]
foreach net {da db out_p out_n dump vdd} {
    set st($net) $y
    set sx($net) {}
    set y [expr {$y - 0.6}]
}
foreach {name nets} $sw_nets {
    lassign $nets net_left net_right
    tap [left $name] $st($net_left)
    tap [right $name] $st($net_right)
    lappend sx($net_left) [cx [left $name]]
    lappend sx($net_right) [cx [right $name]]
}
set mpb_bar [bar {xsan xsbp}]
set mnb_bar [bar {xsap xsbn}]
set gpb_bar [bar {xsad xsbd}]
set rsb_bar [bar {xrp xrn}]
set s_box [list -0.6 [expr {$st(vdd) - 0.7}] [expr {$sw_right + 0.6}] -7.6]
guard ntap {*}$s_box

# the dump diode's vdd, dump, db and da across from the pairs
set x [expr {$sw_right + 1.2}]
foreach {net y from} [list vdd $t_nvdd [cx [right xdump]] dump $t_dump [cx [left xdump]] \
        db $qt(db,$top2) [cx [right xmb]] da $qt(da,$top1) [cx [right xma]]] {
    hwire m2 $y $x $from
    hwire m2 $st($net) [tcl::mathfunc::min {*}$sx($net)] $x
    jog $x $y $st($net)
    set x [expr {$x + 0.7}]
}
via via1 [lindex $s_box 0] $st(vdd)
via via1 [lindex $s_box 2] $st(vdd)

# filter

set x_f2 [expr {$ax_right + 0.8}]
set x_vnd [expr {$ax_right + 1.6}]

# vn from the copier over the switches onto the cascode gates
set y_vn -6.6
set x [cx [right xccas1]]
set x_nd [cx [pad xndc]]
set cas_bar [bar {xsubc xndc xblsc}]
tap [right xccas1] $t_vn
jog $x $t_vn $y_vn
hwire m2 $y_vn $x $x_nd
vwire m3 $x_nd [cy $cas_bar] $y_vn
via via2 $x_nd $y_vn
stack $x_nd [cy $cas_bar] 1 3
diode xndc right

# cascode drains: xsubc's from the top of its strip up to sub, xblsc's over to
# the baseline mirror
set x [cx [right xsubc]]
set y [expr {[lindex [right xsubc] 3] - 0.13}]
stack $x $y 1 3
vwire m3 $x $y $t_sub
via via2 $x $t_sub
set y_xb [expr {[lindex [left xblsc] 1] - 0.2}]
set y_blsink [expr {$y_xb - 1.2}]
tap [right xblsc] $y_blsink
hwire m2 $y_blsink [cx [right xblsc]] [cx [left xbin]]
jog [cx [left xbin]] $y_blsink $t_blsink

# array rows: drains on metal 2 tracks, sources down to a metal 1 rail. the rails
# are tapped, because the side rings alone leave the middle units more than
# 15 um from a p-tap (LU.2). the cascode sources drop straight onto the tracks,
# since every fF on xs costs about 0.25% of settling at 1 nA
set n_box [list [expr {$ax - 0.6}] 0 [expr {$x_vnd + 0.8}] -7.6]
foreach names $rows top $tops tracks {{vnd xs} {xs xb} vnd} {
    set y [expr {$top - 2.89}]
    foreach net $tracks {
        set at($net,$top) $y
        set y [expr {$y - 0.6}]
    }
    hwire m1 $y [lindex $n_box 0] [lindex $n_box 2]
    tap_rail $y [expr {$ax + 0.3}] [expr {$ax_right - 0.3}]
    foreach name $names {
        if {[string match xdn* $name]} {
            stretch_pin m1 [dummy_plate $pins($name)] $y
            continue
        }
        set net [dict get {xnd vnd xsub xs xbls xb} [string trimright $name 0123456789]]
        tap [right $name] $at($net,$top)
        stretch_pin m1 [left $name] $y
        if {$net eq "vnd"} { diode $name right }
        lappend ends($net,$top) [cx [right $name]]
    }
}
lassign $tops row1 row2 row3
to_bus vnd $at(vnd,$row1) [cx [left xndc]]
to_bus vnd $at(vnd,$row3) [tcl::mathfunc::min {*}$ends(vnd,$row3)]
set x [cx [left xndc]]
set y [expr {[lindex [left xndc] 1] - 0.2}]
stretch_pin m1 [left xndc] $y
stack $x $y 1 3
vwire m3 $x $y $at(vnd,$row1)
via via2 $x $at(vnd,$row1)

set x [cx [left xsubc]]
set y [expr {[lindex [left xsubc] 1] - 0.2}]
stretch_pin m1 [left xsubc] $y
stack $x $y 1 3
set x_end [tcl::mathfunc::max {*}$ends(xs,$row2)]
hwire m2 $at(xs,$row2) $x $x_end
vwire m3 $x $y $at(xs,$row2)
via via2 $x $at(xs,$row2)
set x [expr {[cx [right xsub1]] - 1.0}]
hwire m2 $at(xs,$row1) $x [cx [right xsub1]]
jog $x $at(xs,$row1) $at(xs,$row2)

set x [expr {[cx [right xbls]] + 1.0}]
stretch_pin m1 [left xblsc] $y_xb
stack [cx [left xblsc]] $y_xb 1 2
hwire m2 $y_xb [cx [left xblsc]] $x
hwire m2 $at(xb,$row2) [cx [right xbls]] $x
jog $x $y_xb $at(xb,$row2)

# sink gates to f2; the bottom row's gate track goes on to c1
set pad1 [pad xsub1]
set x [expr {[lindex $pad1 2] - 0.5}]
via via1 $x [cy $pad1]
to_bus f2 [cy $pad1] $x
set sink_bar [bar {xsub2 xbls xsub3}]
set x [expr {[lindex $sink_bar 2] - 0.5}]
via via1 $x [cy $sink_bar]
to_bus f2 [cy $sink_bar] $x
hwire m2 [cy $sink_bar] $x_f2 $x_land
stack $x_land [cy $sink_bar] 2 4
hwire m4 [cy $sink_bar] $x_land [expr {[lindex [dict get $cpins(xc1) top] 0] + 1.0}] 0.8

# pseudo-resistors and preset switches; f1 goes on to c0
set vq_bar [bar {xr2 xr1 xq}]
set pr_bar [bar {xs2 xs1}]
diode xq left
set t_fvnd [expr {[lindex [left xr1] 1] - 0.45}]
set t_f1 [expr {$t_fvnd - 0.6}]
set t_f2 [expr {$t_fvnd - 1.2}]
foreach r [list [right xq] [right xr1] [right xs1]] { tap $r $t_fvnd }
foreach r [list [left xr1] [right xr2] [left xs1] [right xs2]] { tap $r $t_f1 }
foreach r [list [left xr2] [left xs2]] { tap $r $t_f2 }
to_bus vnd $t_fvnd [cx [right xs1]]
to_bus f2 $t_f2 [cx [left xs2]]
hwire m2 $t_f1 [cx [right xs2]] $x_land
stack $x_land $t_f1 2 4
hwire m4 $t_f1 $x_land [expr {[lindex [dict get $cpins(xc0) top] 0] + 1.0}] 0.8

foreach net {vnd f2} {
    vwire m3 [set x_$net] [tcl::mathfunc::min {*}$bus_y($net)] [tcl::mathfunc::max {*}$bus_y($net)]
}
lset n_box 1 [expr {$t_f2 - 0.7}]
guard ptap {*}$n_box

# capacitors

# one metal 3 bottom plate under the unit array, and one under c1 and c0; other
# metal 3 keeps 1.34 um from every capm (capm.11), so signals land on metal 4
# 1.5 um out
rect m3 0 $cap_bottom $cap_right $cap_top
set c0_plate [dict get $cpins(xc0) plate]
set c1_plate [dict get $cpins(xc1) plate]
rect m3 [lindex $c0_plate 0] [lindex $c0_plate 3] [lindex $c1_plate 2] [lindex $c1_plate 1]

# dummy top plates onto their own bottom contacts
foreach name [concat {*}$units] {
    if {![string match xud* $name]} { continue }
    set top [dict get $cpins($name) top]
    set bottom [dict get $cpins($name) bottom]
    rect m4 [expr {[lindex $top 2] - 0.2}] [expr {[cy $top] - 1.0}] [lindex $bottom 2] [expr {[cy $top] + 1.0}]
}

# two metal 4 tracks in the column gap left of every active unit, the nearer one
# from the upper active row and the farther one from the lower, both up past the
# dummy row; each output then has two short and two long tracks
set exit(out_p) [expr {$cap_top + 1.7}]
set exit(out_n) [expr {$cap_top + 2.3}]
foreach row {1 2} {
    set names [lindex $units $row]
    foreach left_unit [lrange $names 0 3] name [lrange $names 1 4] {
        set net [expr {[string match xc3* $name] ? "out_p" : "out_n"}]
        set top [dict get $cpins($name) top]
        if {$row == 1} {
            set x [expr {[lindex $top 0] - 0.6}]
        } else {
            set x [expr {[lindex [dict get $cpins($left_unit) bottom] 2] + 0.5}]
        }
        vwire m4 $x [expr {[cy $top] - 0.2}] $exit($net) 0.4
        hwire m4 [cy $top] $x [expr {[lindex $top 0] + 0.5}] 0.4
        stack $x $exit($net) 2 4
        lappend exits($net) $x
    }
}

# outputs left of the switches and up to them
set x_on -1.4
set x_op -2.1
foreach {net x} [list out_p $x_op out_n $x_on] {
    hwire m2 $exit($net) $x [tcl::mathfunc::max {*}$exits($net)]
    jog $x $exit($net) $st($net)
    hwire m2 $st($net) $x [tcl::mathfunc::max {*}$sx($net)]
}

# supply rings around everything drawn so far

select top cell
lassign [select bbox] ux0 uy0 ux1 uy1
select clear
set ring_w 1.0
set h [expr {$ring_w / 2.0}]
set vx0 [expr {$ux0 - 1.0 - $ring_w}]
set vy0 [expr {$uy0 - 1.0 - $ring_w}]
set vx1 [expr {$ux1 + 1.0 + $ring_w}]
set vy1 [expr {$uy1 + 1.0 + $ring_w}]
set sx0 [expr {$vx0 - 0.6 - $ring_w}]
set sy0 [expr {$vy0 - 0.6 - $ring_w}]
set sx1 [expr {$vx1 + 0.6 + $ring_w}]
set sy1 [expr {$vy1 + 0.6 + $ring_w}]
supply_ring $vx0 $vy0 $vx1 $vy1 $ring_w
supply_ring $sx0 $sy0 $sx1 $sy1 $ring_w

# n-tap rings to vdd on metal 2
hwire m2 $t_vdd [expr {$vx0 + $h}] [lindex $p_box 0]
hwire m2 $st(vdd) [expr {$vx0 + $h}] [lindex $s_box 0]

# p-tap rings to vss: the pair's ring to the filter's on metal 1, the filter's
# down to the capacitor plate, every plate over the vdd ring on metal 3
hwire m1 [expr {$top1 - 1.6}] [lindex $q_box 2] [lindex $n_box 0] 0.6
set y [lindex $n_box 1]
for {set x [expr {$ax_right - 10.0}]} {$x < $ax_right - 4.9} {set x [expr {$x + 1.0}]} {
    stack $x $y 1 3
}
rect m3 [expr {$ax_right - 10.4}] $cap_top [expr {$ax_right - 4.6}] [expr {$y + 0.25}]
rect m3 2.0 [expr {$sy0 + 0.2}] [expr {$cap_right - 2.0}] $cap_bottom
for {set x 2.5} {$x < $cap_right - 2.4} {set x [expr {$x + 1.0}]} {
    via via2 $x [expr {$sy0 + $h}]
}
set y0 [expr {[lindex $c0_plate 1] + 2.0}]
set y1 [expr {[lindex $c1_plate 3] - 2.0}]
rect m3 [lindex $c1_plate 2] $y0 [expr {$sx1 - 0.2}] $y1
for {set y [expr {$y0 + 0.5}]} {$y < $y1 - 0.4} {set y [expr {$y + 1.0}]} {
    via via2 [expr {$sx1 - $h}] $y
}
set plate [dict get $cpins(xcbl) plate]
rect m3 [expr {[lindex $plate 0] + 1.0}] [lindex $plate 3] [expr {[lindex $plate 2] - 1.0}] [expr {$sy1 - 0.2}]
for {set x [expr {[lindex $plate 0] + 1.5}]} {$x < [lindex $plate 2] - 1.4} {set x [expr {$x + 1.0}]} {
    via via2 $x [expr {$sy1 - $h}]
}

# ports, in the schematic's order
port_label vdd m2 [expr {($vx0 + $vx1) / 2.0}] [expr {$vy1 - $h}] 1
port_label vss m2 [expr {($sx0 + $sx1) / 2.0}] [expr {$sy0 + $h}] 2
port_label pd m1 [cx $pd_bar] [cy $pd_bar] 3
port_label vcp m1 [cx $vcp_bar] [cy $vcp_bar] 4
port_label iq m1 [cx $vq_bar] [cy $vq_bar] 5
port_label imin m1 [cx $imin_bar] [cy $imin_bar] 6
port_label itail m3 $x_tail [expr {($qt(tail,$top1) + $qt(tail,$top2)) / 2.0}] 7
stub mp $mpb_bar 8
port_label mpb m1 [cx $mpb_bar] [cy $mpb_bar] 9
stub mn $mnb_bar 10
port_label mnb m1 [cx $mnb_bar] [cy $mnb_bar] 11
stub gp $gpb_bar 12
port_label gpb m1 [cx $gpb_bar] [cy $gpb_bar] 13
stub rs $rsb_bar 14
port_label rsb m1 [cx $rsb_bar] [cy $rsb_bar] 15
port_label pr m1 [cx $pr_bar] [cy $pr_bar] 16
stub prb $pr_bar 17
port_label out_p m3 $x_op [expr {$st(out_p) - 2.0}] 18
port_label out_n m3 $x_on [expr {$st(out_p) - 2.0}] 19

select top cell
lassign [select bbox] x0 y0 x1 y1
select clear
puts [format "core: %.2f x %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
    [expr {($x1 - $x0) * ($y1 - $y0)}]]
save core
gds write core.gds
quit -noprompt

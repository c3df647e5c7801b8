tech load $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
snap internal
drc off

# Coordinates are in um; Magic's internal grid is 5 nm.
proc at {x} { return [expr {round($x * 200)}] }

# In a dry pass the rows only register their terminals, to size the channels.
set dry 0
proc rect {type x1 y1 x2 y2} {
    global dry
    if {$dry} { return }
    box values [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $type
}

proc label_at {name layer x1 y1 x2 y2} {
    box values [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    label $name c $layer
}

# GRID
# A source or drain column sits 0.405 um from its gate columns, so that the 0.26 um metal1
# pads of two stubs side by side keep 0.145 um apart.
set sd_width 0.66
set track_pitch 0.48
set rail_height 0.48
set internal {p1 n1 p3 n3 pp5 np5 pp6 np6 pn5 nn5 pn6 nn6}

# Device kinds: diffusion, contact, gate type painted over the channel
array set diff_of {n ndiff p pdiff plvt pdiff nnvt mvndiff}
array set contact_of {n ndiffc p pdiffc plvt pdiffc nnvt mvndiffc}
array set gate_of {n "" p "" plvt pfetlvt nnvt nnfet}

# VIAS
proc via1_at {x y} {
    global dry
    if {$dry} { return }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3_at {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal1 point up to a metal3 vertical
proc stack13 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    via1_at $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2_at $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# STRIPS
# A strip is one diffusion with its gates: nets holds the source and drain nets from left to right,
# gates holds {net L W kind} for each gate. Returns its columns as {kind x net width}.
proc strip_columns {x0 nets gates} {
    global sd_width
    set columns {}
    set x $x0
    for {set i 0} {$i < [llength $nets]} {incr i} {
        set w $sd_width
        lappend columns [list sd [expr {$x + $w / 2}] [lindex $nets $i] $w]
        set x [expr {$x + $w}]
        if {$i < [llength $gates]} {
            lassign [lindex $gates $i] net length
            lappend columns [list gate [expr {$x + $length / 2}] $net $length]
            set x [expr {$x + $length}]
        }
    }
    return $columns
}

proc strip_width {nets gates} {
    set columns [strip_columns 0 $nets $gates]
    set last [lindex $columns end]
    return [expr {[lindex $last 1] + [lindex $last 3] / 2}]
}

# A row holds strips at one baseline. dir is +1 when the channel lies above the row.
# Terminals on the row's rail net run to the rail on local interconnect; the others
# register a metal1 stub into the channel.
proc draw_row {row} {
    global diff_of contact_of gate_of internal terminals
    lassign $row channel dir base rail strips railgap ties
    if {$railgap eq ""} { set railgap 0.23 }
    set wmax 0
    foreach s $strips {
        foreach g [lindex $s 2] { set wmax [expr {max($wmax, [lindex $g 2])}] }
    }
    set gate_y [expr {$base + $dir * ($wmax + 0.33)}]
    set rail_gate_y [expr {$base - $dir * 0.40}]
    set rail_y [expr {$base - $dir * ($railgap + 0.2)}]
    foreach s $strips {
        lassign $s x0 nets gates
        set columns [strip_columns $x0 $nets $gates]
        set n [llength $gates]
        set tied 0
        foreach net $nets { if {$net in $ties} { set tied 1 } }
        if {$tied} {
            set w0 [lindex [lindex $gates 0] 2]
            set x1 [expr {[lindex [lindex $columns 0] 1] - [lindex [lindex $columns 0] 3] / 2}]
            set x2 [expr {[lindex [lindex $columns end] 1] + [lindex [lindex $columns end] 3] / 2}]
            rect nsubdiff $x1 [expr {$base + $dir * ($w0 + 0.27)}] $x2 [expr {$base + $dir * ($w0 + 0.68)}]
        }
        # diffusion, one piece for each gate from the middle of one source or drain to the next
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $gates $i] net length w kind
            set left [lindex $columns [expr {2 * $i}]]
            set right [lindex $columns [expr {2 * $i + 2}]]
            set xl [lindex $left 1]
            set xr [lindex $right 1]
            if {$i == 0} { set xl [expr {$xl - [lindex $left 3] / 2}] }
            if {$i == $n - 1} { set xr [expr {$xr + [lindex $right 3] / 2}] }
            rect $diff_of($kind) $xl $base $xr [expr {$base + $dir * $w}]
        }
        # gates
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $gates $i] net length w kind
            set xg [lindex [lindex $columns [expr {2 * $i + 1}]] 1]
            set x1 [expr {$xg - $length / 2}]
            set x2 [expr {$xg + $length / 2}]
            if {$net eq $rail} {
                set yc $rail_gate_y
                rect poly $x1 [expr {$base + $dir * ($w + 0.13)}] $x2 $yc
            } else {
                set yc $gate_y
                rect poly $x1 [expr {$base - $dir * 0.13}] $x2 $yc
            }
            if {$gate_of($kind) ne ""} {
                rect $gate_of($kind) $x1 $base $x2 [expr {$base + $dir * $w}]
            }
            rect poly [expr {$xg - max(0.165, $length / 2)}] [expr {$yc - 0.135}] [expr {$xg + max(0.165, $length / 2)}] [expr {$yc + 0.135}]
            rect polycont [expr {$xg - 0.085}] [expr {$yc - 0.085}] [expr {$xg + 0.085}] [expr {$yc + 0.085}]
            rect li [expr {$xg - 0.085}] [expr {$yc - 0.165}] [expr {$xg + 0.085}] [expr {$yc + 0.165}]
            if {$net eq $rail} {
                rect li [expr {$xg - 0.085}] $yc [expr {$xg + 0.085}] $rail_y
            } else {
                rect mcon [expr {$xg - 0.085}] [expr {$yc - 0.085}] [expr {$xg + 0.085}] [expr {$yc + 0.085}]
                lappend terminals($channel) [list $dir $net $xg $yc]
            }
        }
        # source and drain contacts
        for {set i 0} {$i <= $n} {incr i} {
            lassign [lindex $columns [expr {2 * $i}]] kind x net
            if {$net in $internal} { continue }
            set w 10
            if {$i > 0} { set w [lindex [lindex $gates [expr {$i - 1}]] 2] }
            if {$i < $n} { set w [expr {min($w, [lindex [lindex $gates $i] 2])}] }
            set dkind [lindex [lindex $gates [expr {min($i, $n - 1)}]] 3]
            set y1 [expr {$base + $dir * 0.06}]
            set y2 [expr {$base + $dir * ($w - 0.06)}]
            rect $contact_of($dkind) [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
            rect li [expr {$x - 0.085}] [expr {$y1 - $dir * 0.08}] [expr {$x + 0.085}] [expr {$y2 + $dir * 0.08}]
            if {$net in $ties} {
                # well tie on the channel side, under the source that shares its net
                set yt [expr {$base + $dir * ($w + 0.475)}]
                rect nsubdiffcont [expr {$x - 0.085}] [expr {$yt - 0.085}] [expr {$x + 0.085}] [expr {$yt + 0.085}]
                rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] [expr {$yt + $dir * 0.165}]
            }
            if {$net eq $rail} {
                rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $rail_y
            } else {
                set ym [expr {$y2 - $dir * 0.085}]
                rect mcon [expr {$x - 0.085}] [expr {$ym - 0.085}] [expr {$x + 0.085}] [expr {$ym + 0.085}]
                lappend terminals($channel) [list $dir $net $x $ym]
            }
        }
    }
}

# Rail along the whole cell at y1..y1+rail_height: tap, local interconnect and metal1
proc draw_rail {tap y1 x1 x2} {
    global rail_height
    set y2 [expr {$y1 + $rail_height}]
    set t1 [expr {$x1 + 0.3}]
    set t2 [expr {$x2 - 0.3}]
    rect $tap $t1 [expr {$y1 + 0.07}] $t2 [expr {$y2 - 0.07}]
    rect [expr {$tap eq "psubdiff" ? "psubdiffcont" : "nsubdiffcont"}] [expr {$t1 + 0.2}] [expr {$y1 + 0.155}] [expr {$t2 - 0.2}] [expr {$y2 - 0.155}]
    rect li $t1 [expr {$y1 + 0.07}] $t2 [expr {$y2 - 0.07}]
    rect mcon [expr {$t1 + 0.2}] [expr {$y1 + 0.155}] [expr {$t2 - 0.2}] [expr {$y2 - 0.155}]
    rect m1 $x1 $y1 $x2 $y2
}

# Stubs are drawn at minimum width, with pads only at contacts and vias, to keep the
# coupling between neighbouring stubs low.
proc wire1 {x y1 y2} {
    rect m1 [expr {$x - 0.07}] [expr {min($y1, $y2)}] [expr {$x + 0.07}] [expr {max($y1, $y2)}]
}
proc pad1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# CHANNELS
# Each net takes one track. Where a stub from the row above meets a stub from the row below in
# one column, the upper net's track must lie higher; a column where both rows reach the same
# net is one straight stub. A net in splits gets a track for each row and a link, which breaks
# the cycle that crossed clock gates make. Two nets of a pair share one track, left and right.
proc channel_key {net dir splits} {
    if {$net in $splits} { return [expr {$dir > 0 ? "$net@lower" : "$net@upper"}] }
    return $net
}

proc plan_channel {channel splits pairs bottom top} {
    global terminals exports
    array set group {}
    foreach pair $pairs {
        foreach net $pair { set group($net) [join $pair +] }
    }
    set keys {}
    foreach t $terminals($channel) {
        lassign $t dir net x
        set key [channel_key $net $dir $splits]
        if {$key ni $keys} { lappend keys $key }
    }
    if {[info exists exports($channel)]} {
        foreach e $exports($channel) {
            set key [channel_key [lindex $e 0] 1 $splits]
            if {$key ni $keys} { lappend keys $key }
        }
    }
    set nodes {}
    foreach key $keys {
        if {![info exists group($key)]} { set group($key) $key }
        if {$group($key) ni $nodes} { lappend nodes $group($key) }
    }
    array set below {}
    foreach node $nodes { set below($node) {} }
    foreach lower $terminals($channel) {
        lassign $lower dl nl xl
        if {$dl < 0} { continue }
        foreach upper $terminals($channel) {
            lassign $upper du nu xu
            if {$du > 0 || abs($xu - $xl) >= 0.40} { continue }
            if {$nu eq $nl && $nu ni $splits} { continue }
            set a $group([channel_key $nu -1 $splits])
            set b $group([channel_key $nl 1 $splits])
            if {$a eq $b} { error "$channel: $nu over $nl at $xl shares a track" }
            if {$b ni $below($a)} { lappend below($a) $b }
        }
    }
    # bottom-up, preferring the caller's bottom nets first and its top nets last
    set order {}
    set left $nodes
    while {[llength $left]} {
        set ready {}
        foreach node $left {
            set ok 1
            foreach b $below($node) { if {$b ni $order} { set ok 0 } }
            if {$ok} { lappend ready $node }
        }
        if {![llength $ready]} { error "$channel: cyclic tracks among $left" }
        set pick ""
        foreach node $bottom { if {$node in $ready} { set pick $node; break } }
        if {$pick eq ""} {
            foreach node $ready { if {$node ni $top} { set pick $node; break } }
        }
        if {$pick eq ""} {
            foreach node $top { if {$node in $ready} { set pick $node; break } }
        }
        lappend order $pick
        set left [lsearch -all -inline -not -exact $left $pick]
    }
    return [list $order [array get group]]
}

proc channel_height {channel splits pairs bottom top} {
    global track_pitch
    lassign [plan_channel $channel $splits $pairs $bottom $top] order
    return [expr {[llength $order] * $track_pitch + 0.6}]
}

proc route_channel {channel y0 splits pairs bottom top} {
    global terminals exports track_pitch track_y track_x1
    lassign [plan_channel $channel $splits $pairs $bottom $top] order group_list
    array set group $group_list
    array set y_of {}
    set y [expr {$y0 + 0.3 + $track_pitch / 2}]
    foreach node $order {
        set y_of($node) $y
        set y [expr {$y + $track_pitch}]
    }
    array set span {}
    set xs {}
    foreach t $terminals($channel) { lappend xs [lindex $t 2] }
    set done {}
    foreach t $terminals($channel) {
        lassign $t dir net x ys
        set key [channel_key $net $dir $splits]
        set yt $y_of($group($key))
        lappend span($key) $x
        # a column that both rows reach on one net is drawn once, from row to row
        set through ""
        if {$net ni $splits} {
            foreach u $terminals($channel) {
                lassign $u du nu xu yu
                if {$du != $dir && $nu eq $net && abs($xu - $x) < 0.01} { set through $yu }
            }
        }
        if {$through ne ""} {
            if {"$net,$x" in $done} { continue }
            lappend done "$net,$x"
            wire1 $x $ys $through
            pad1 $x $through
        } else {
            wire1 $x $ys $yt
        }
        pad1 $x $ys
        pad1 $x $yt
        via1_at $x $yt
    }
    # links of split nets, in a column that no stub uses
    set links {}
    foreach net $splits {
        if {![info exists span($net@lower)] || ![info exists span($net@upper)]} { continue }
        set all [concat $span($net@lower) $span($net@upper)]
        set centre [expr {([tcl::mathfunc::min {*}$all] + [tcl::mathfunc::max {*}$all]) / 2}]
        set best ""
        for {set k 0} {$k < 4000 && $best eq ""} {incr k} {
            foreach sign {1 -1} {
                set x [expr {$centre + $sign * $k * 0.005}]
                set free 1
                foreach other [concat $xs $links] {
                    if {abs($other - $x) < 0.40} { set free 0; break }
                }
                if {$free} { set best $x; break }
            }
        }
        lappend links $best
        set y1 $y_of($group($net@lower))
        set y2 $y_of($group($net@upper))
        wire1 $best $y1 $y2
        foreach y [list $y1 $y2] key [list $net@lower $net@upper] {
            pad1 $best $y
            via1_at $best $y
        }
        lappend span($net@lower) $best
        lappend span($net@upper) $best
    }
    if {[info exists exports($channel)]} {
        foreach e $exports($channel) {
            lassign $e net x
            set key [channel_key $net 1 $splits]
            lappend span($key) $x
            if {[llength $e] < 3} { via2_at $x $y_of($group($key)) }
        }
    }
    foreach key [array names span] {
        set yt $y_of($group($key))
        set x1 [expr {[tcl::mathfunc::min {*}$span($key)] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$span($key)] + 0.2}]
        rect m2 $x1 [expr {$yt - 0.14}] $x2 [expr {$yt + 0.14}]
        set net [lindex [split $key @] 0]
        if {![info exists track_y($channel,$net)]} {
            set track_y($channel,$net) $yt
            set track_x1($channel,$net) $x1
        }
    }
    puts "$channel: [llength $order] tracks, bottom to top: $order"
    return $y
}

# CELL
# One procedure draws every variant. The cell is symmetric about x = 0: the two slaves, the
# drivers, the gate wires, the switches and the output wires mirror each other.
proc latch_cell {name switch_width test_width test_fingers driver_width enable_width cross_width followers rail_cap} {
    global terminals exports track_y track_x1 rail_height
    array unset track_x1
    array unset terminals
    array unset exports
    array unset track_y
    # start from an empty cell, never from an earlier run's copy on disk
    file delete -force $name.mag
    load $name -silent
    box values 0 0 0 0

    set half 12.0

    # metal3 columns beside the capacitors, 1.34 um clear of the widest one (capm.11)
    set x_tsel -8.6
    set x_rref -9.3
    set x_vss -11.4
    set x_rail 8.6
    set x_tselb 9.3
    set x_rbias 10.0
    set x_vdd 11.4
    set x_gp -1.2
    set x_gn 1.2
    # output columns 0.4 um in from the edge, so that neighbours in a row keep metal4 apart
    set x_out 11.6

    # DIGITAL ROWS
    # the master and the two inverters in the middle, the slaves mirrored on either side
    set n 0.42
    set p 0.84
    set slave_width [strip_width {q vss np6 sb np5 vss} {{sb 0.15 1} {q 0.15 1} {ckb 0.15 1} {ck 0.15 1} {m 0.15 1}}]
    set master_width [strip_width {m vss n3 mb n1 vss ckb} {{a 0.15} {a 0.15} {a 0.15} {a 0.15} {a 0.15} {a 0.15}}]
    set inverter_width [strip_width {vss tselb} {{a 0.15}}]
    set gap 0.6
    set middle [expr {$master_width + $gap + $inverter_width}]
    set x_master [expr {-$middle / 2}]
    set x_inverter [expr {$x_master + $master_width + $gap}]
    set x_slave_p [expr {$x_master - $gap - $slave_width}]
    set x_slave_n [expr {$middle / 2 + $gap}]

    set n_strips [list \
        [list $x_slave_p {q vss np6 sb np5 vss} [list "sb 0.15 $n n" "q 0.15 $n n" "ckb 0.15 $n n" "ck 0.15 $n n" "m 0.15 $n n"]] \
        [list $x_master {m vss n3 mb n1 vss ckb} [list "mb 0.15 $n n" "m 0.15 $n n" "ck 0.15 $n n" "ckb 0.15 $n n" "d 0.15 $n n" "ck 0.15 $n n"]] \
        [list $x_inverter {vss tselb} [list "tsel 0.15 $n n"]] \
        [list $x_slave_n {vss nn5 s nn6 vss qb} [list "mb 0.15 $n n" "ck 0.15 $n n" "ckb 0.15 $n n" "qb 0.15 $n n" "s 0.15 $n n"]]]
    set p_strips [list \
        [list $x_slave_p {q vdd pp6 sb pp5 vdd} [list "sb 0.15 $p p" "q 0.15 $n p" "ck 0.15 $n p" "ckb 0.15 $p p" "m 0.15 $p p"]] \
        [list $x_master {m vdd p3 mb p1 vdd ckb} [list "mb 0.15 $p p" "m 0.15 $n p" "ckb 0.15 $n p" "ck 0.15 $p p" "d 0.15 $p p" "ck 0.15 $p p"]] \
        [list $x_inverter {vdd tselb} [list "tsel 0.15 $n p"]] \
        [list $x_slave_n {vdd pn5 s pn6 vdd qb} [list "mb 0.15 $p p" "ckb 0.15 $p p" "ck 0.15 $n p" "qb 0.15 $n p" "s 0.15 $p p"]]]

    # DRIVER ROWS
    # tselb pull-ups outside, the cross pair sharing the rail in the middle
    set driver_nets {vdd gp rail gn vdd}
    set driver_gates [list "tselb 0.15 0.42 p" "gn 0.35 $cross_width plvt" "gp 0.35 $cross_width plvt" "tselb 0.15 0.42 p"]
    set x_driver [expr {-[strip_width $driver_nets $driver_gates] / 2}]
    set pull_strips [list [list $x_driver $driver_nets $driver_gates]]

    # The enable device is drawn as two fingers, one beside each data device, to keep the pair mirrored.
    set finger [expr {$enable_width / 2.0}]
    set left_nets {vss x gp}
    set left_gates [list "tselb 0.15 $finger n" "q 0.15 $driver_width n"]
    set right_nets {gn x vss}
    set right_gates [list "qb 0.15 $driver_width n" "tselb 0.15 $finger n"]
    set driver_strip_width [strip_width $left_nets $left_gates]
    set follower_nets {vdd}
    set follower_gates {}
    for {set k 0} {$k < $followers} {incr k} {
        lappend follower_gates "rbias 0.5 1 nnvt"
        lappend follower_nets [expr {$k % 2 == 0 ? "rail" : "vdd"}]
    }
    set reference_nets {rref rbias}
    set reference_gates {"rbias 0.5 1 nnvt"}
    # Both sit outside the pull-up strip, so that no column of the channel is shared between rows.
    set pulldown_strips [list \
        [list [expr {-1.57 - $driver_strip_width}] $left_nets $left_gates] \
        [list 1.57 $right_nets $right_gates] \
        [list 4.85 $follower_nets $follower_gates] \
        [list [expr {-4.85 - [strip_width $reference_nets $reference_gates]}] $reference_nets $reference_gates]]

    # REPLICA ROWS
    set bias_strips [list [list [expr {-[strip_width {vdd rbias} {{vss 12}}] / 2}] {vdd rbias} {"vss 12 0.42 p"}]]
    set load_nets {vss}
    set load_gates {}
    for {set k 0} {$k < $followers} {incr k} {
        lappend load_gates "vss 2 0.42 plvt"
        lappend load_nets [expr {$k % 2 == 0 ? "rail" : "vss"}]
    }
    set load_width [strip_width $load_nets $load_gates]
    set x_load -9.0
    set x_reference_load [expr {$x_load + $load_width + 1.8}]
    set load_strips [list \
        [list $x_load $load_nets $load_gates] \
        [list $x_reference_load {vss rref} {"vss 2 0.42 plvt"}]]

    # EXPORTS
    # q and qb leave the digital channel upwards on metal2, from its top track to the bottom
    # track of the driver channel; the others leave on metal3 columns beside the capacitors.
    set x_escape 3.2
    set exports(c3) [list [list vss $x_vss] [list rbias $x_rbias] [list rail $x_rail] [list rref $x_rref]]
    # The inputs reach the left edge, and ck both edges, on their own tracks.
    set exports(c1) [list [list q -$x_escape m2] [list qb $x_escape m2] [list tselb $x_tselb] [list tsel $x_tsel] \
        [list d -11.8 m2] [list tsel -11.8 m2] [list ck -11.8 m2] [list ck 11.8 m2]]
    set exports(c2) [list [list q -$x_escape m2] [list qb $x_escape m2] [list tselb $x_tselb] [list rail $x_rail] \
        [list rbias $x_rbias] [list rref $x_rref] [list vdd $x_vdd] [list gp $x_gp] [list gn $x_gn]]
    set plan(c3) [list {} {} {} {}]
    set plan(c1) [list {ck} {{q qb} {sb s}} {} {q+qb}]
    # gp and gn lie between x and tselb, two quiet nets, so that both gates see alike neighbours.
    set plan(c2) [list {} {{q qb}} {q+qb x gp gn tselb} {}]

    # dry pass
    global dry
    set dry 1
    foreach channel {c1 c2 c3} { set terminals($channel) {} }
    draw_row [list c3 1 0 vdd $bias_strips]
    draw_row [list c3 -1 0 vss $load_strips 0.8 {rail rref}]
    draw_row [list c1 1 0 vss $n_strips]
    draw_row [list c1 -1 0 vdd $p_strips]
    draw_row [list c2 1 0 vdd $pull_strips]
    draw_row [list c2 -1 0 vss $pulldown_strips]
    set dry 0
    set height_c3 [channel_height c3 {*}$plan(c3)]
    set height_c1 [channel_height c1 {*}$plan(c1)]
    set height_c2 [channel_height c2 {*}$plan(c2)]
    foreach channel {c1 c2 c3} { set terminals($channel) {} }

    # VERTICAL PLAN
    set y_outn 0.3
    set y_outp 1.0
    set y_ra 1.6
    set base_a [expr {$y_ra + $rail_height + 0.23}]
    set c3_bottom [expr {$base_a + 0.42 + 0.33 + 0.2}]
    set c3_top [expr {$c3_bottom + $height_c3}]
    set base_b [expr {$c3_top + 0.2 + 0.33 + 0.42 + 0.3}]
    # room for the gate contacts and well taps between the loads and the vss rail
    set y_rb [expr {$base_b + 0.8}]
    set base_n [expr {$y_rb + $rail_height + 0.23}]
    set c1_bottom [expr {$base_n + 0.42 + 0.33 + 0.2}]
    set c1_top [expr {$c1_bottom + $height_c1}]
    set base_p [expr {$c1_top + 0.2 + 0.33 + 0.84}]
    set y_rc [expr {$base_p + 0.23}]
    set base_pull [expr {$y_rc + $rail_height + 0.23}]
    # rows are sized for the largest variant, so the rails sit alike in all four
    set pull_max 2.0
    set c2_bottom [expr {$base_pull + $pull_max + 0.33 + 0.2}]
    set c2_top [expr {$c2_bottom + $height_c2}]
    set pulldown_max [expr {max(1.0, $driver_width, $finger)}]
    set base_pulldown [expr {$c2_top + 0.2 + 0.33 + $pulldown_max}]
    # The native followers' diffusion carries hvi 0.185 um past its edge, and the kit's rules keep
    # any diff or tap outside hvi 0.18 um from it (hvdifftap.23), so this rail's tap, 0.07 um
    # inside the rail, starts 0.37 um above that row: 0.3 um to the rail.
    set y_rd [expr {$base_pulldown + 0.3}]

    # RAILS
    draw_rail nsubdiff $y_ra -$half $half
    draw_rail psubdiff $y_rb -$half $half
    draw_rail nsubdiff $y_rc -$half $half
    draw_rail psubdiff $y_rd -$half $half
    foreach y [list $y_ra $y_rb $y_rc $y_rd] {
        rect m1 -$half $y $half [expr {$y + $rail_height}]
    }

    # ROWS
    draw_row [list c3 1 $base_a vdd $bias_strips]
    draw_row [list c3 -1 $base_b vss $load_strips 0.8 {rail rref}]
    draw_row [list c1 1 $base_n vss $n_strips]
    draw_row [list c1 -1 $base_p vdd $p_strips]
    draw_row [list c2 1 $base_pull vdd $pull_strips]
    draw_row [list c2 -1 $base_pulldown vss $pulldown_strips]
    # gates of the replica loads reach the vss rail above them

    # CHANNELS
    foreach channel {c3 c1 c2} bottom [list $c3_bottom $c1_bottom $c2_bottom] {
        route_channel $channel $bottom {*}$plan($channel)
    }
    foreach x [list -$x_escape $x_escape] net {q qb} {
        rect m2 [expr {$x - 0.07}] $track_y(c1,$net) [expr {$x + 0.07}] $track_y(c2,$net)
    }

    # WELLS
    # The supply wells run to the cell edges, where the neighbours' wells merge with them in a row.
    rect nwell -$half [expr {$y_ra - 0.11}] $half [expr {$base_a + 0.42 + 0.18}]
    rect nwell -$half [expr {$base_p - 0.84 - 0.18}] $half [expr {$base_pull + $pull_max + 0.18}]
    foreach s $load_strips {
        set x0 [lindex $s 0]
        set x1 [expr {$x0 + [strip_width [lindex $s 1] [lindex $s 2]]}]
        rect nwell [expr {$x0 - 0.18}] [expr {$base_b - 0.42 - 0.68 - 0.18}] [expr {$x1 + 0.18}] [expr {$base_b + 0.18}]
    }

    # SWITCH TIER
    # The test switch shares its tail diffusion between two fingers, and one poly bar joins its gates
    # so that no contact crowds the tail. The tail runs straight up on metal1 to the switch pair.
    # The tier is built down from the top edge, which the largest variant sets for all four,
    # so the tail stays short in every variant.
    set y_rd_top [expr {$y_rd + $rail_height}]
    set y_top [expr {$y_rd_top + 0.23 + 2.0 + 0.23 + 0.7 + 0.3 + 0.18 + 0.41 + 0.27 + 5.0 + 0.33 + 0.6}]
    set y_g [expr {$y_top - 0.6}]
    set top_s [expr {$y_g - 0.33}]
    set base_s [expr {$top_s - $switch_width}]
    set y_mid [expr {$base_s + $switch_width / 2}]
    set tap_top [expr {$base_s - 0.27}]
    set tap_bottom [expr {$tap_top - 0.41}]
    set well_bottom [expr {$tap_bottom - 0.18}]
    set y_osc [expr {$well_bottom - 0.3}]
    set y_bar [expr {$y_osc - 0.7}]
    set top_t [expr {$y_bar - 0.23}]
    set base_t [expr {$top_t - $test_width}]
    if {$test_fingers == 2} {
        rect ndiff -0.955 $base_t 0.955 $top_t
        set osc_columns {-0.625 0.625}
        set test_gates {-0.22 0.22}
    } else {
        rect ndiff -0.955 $base_t 0.145 $top_t
        set osc_columns {-0.625}
        set test_gates {-0.22}
    }
    foreach xg $test_gates {
        rect poly [expr {$xg - 0.075}] [expr {$base_t - 0.13}] [expr {$xg + 0.075}] [expr {$y_bar + 0.1}]
    }
    rect poly -1.865 [expr {$y_bar - 0.1}] [expr {[lindex $test_gates end] + 0.075}] [expr {$y_bar + 0.1}]
    set x_bar -1.7
    rect poly [expr {$x_bar - 0.165}] [expr {$y_bar - 0.135}] [expr {$x_bar + 0.165}] [expr {$y_bar + 0.135}]
    rect polycont [expr {$x_bar - 0.085}] [expr {$y_bar - 0.085}] [expr {$x_bar + 0.085}] [expr {$y_bar + 0.085}]
    rect li [expr {$x_bar - 0.085}] [expr {$y_bar - 0.165}] [expr {$x_bar + 0.085}] [expr {$y_bar + 0.165}]
    rect mcon [expr {$x_bar - 0.085}] [expr {$y_bar - 0.085}] [expr {$x_bar + 0.085}] [expr {$y_bar + 0.085}]
    rect m1 [expr {$x_bar - 0.13}] [expr {$y_bar - 0.16}] [expr {$x_bar + 0.13}] [expr {$y_bar + 0.16}]
    via1_at $x_bar $y_bar
    rect m2 [expr {$x_tsel - 0.2}] [expr {$y_bar - 0.14}] [expr {$x_bar + 0.2}] [expr {$y_bar + 0.14}]
    via2_at $x_tsel $y_bar
    rect m2 -$half [expr {$y_osc - 0.14}] $half [expr {$y_osc + 0.14}]
    foreach x [concat $osc_columns 0] {
        rect ndiffc [expr {$x - 0.085}] [expr {$base_t + 0.06}] [expr {$x + 0.085}] [expr {$top_t - 0.06}]
        rect li [expr {$x - 0.085}] [expr {$base_t - 0.02}] [expr {$x + 0.085}] [expr {$top_t + 0.02}]
        set ym [expr {$top_t - 0.145}]
        rect mcon [expr {$x - 0.085}] [expr {$ym - 0.085}] [expr {$x + 0.085}] [expr {$ym + 0.085}]
    }
    foreach x $osc_columns {
        rect m1 [expr {$x - 0.13}] [expr {$top_t - 0.29}] [expr {$x + 0.13}] [expr {$y_osc + 0.16}]
        via1_at $x $y_osc
    }

    # well of the switch pair, tied to the tail under the shared source
    rect nsubdiff -0.145 $tap_bottom 0.145 $tap_top
    rect nsubdiffcont -0.085 [expr {$tap_bottom + 0.12}] 0.085 [expr {$tap_top - 0.12}]
    rect nwell -1.335 $well_bottom 1.335 [expr {$top_s + 0.18}]
    rect pdiff -1.155 $base_s 1.155 $top_s
    foreach xg {-0.32 0.32} {
        rect poly [expr {$xg - 0.175}] [expr {$base_s - 0.13}] [expr {$xg + 0.175}] [expr {$y_g + 0.135}]
        rect pfetlvt [expr {$xg - 0.175}] $base_s [expr {$xg + 0.175}] $top_s
        rect polycont [expr {$xg - 0.085}] [expr {$y_g - 0.085}] [expr {$xg + 0.085}] [expr {$y_g + 0.085}]
        rect li [expr {$xg - 0.085}] [expr {$y_g - 0.165}] [expr {$xg + 0.085}] [expr {$y_g + 0.165}]
        rect mcon [expr {$xg - 0.085}] [expr {$y_g - 0.085}] [expr {$xg + 0.085}] [expr {$y_g + 0.085}]
    }
    foreach x {-0.825 0 0.825} {
        rect pdiffc [expr {$x - 0.085}] [expr {$base_s + 0.06}] [expr {$x + 0.085}] [expr {$top_s - 0.06}]
        rect li [expr {$x - 0.085}] [expr {$base_s - 0.02}] [expr {$x + 0.085}] [expr {$top_s + 0.02}]
        rect mcon [expr {$x - 0.085}] [expr {$y_mid - 0.085}] [expr {$x + 0.085}] [expr {$y_mid + 0.085}]
    }
    # tail: tap, test switch and pin
    rect li -0.085 [expr {$top_t - 0.2}] 0.085 $base_s
    rect m1 -0.13 [expr {$top_t - 0.29}] 0.13 [expr {$y_mid + 0.16}]
    stack13 0 $y_mid
    rect m3 -0.2 $y_mid 0.2 $y_top
    # gates out to their metal3 wires
    foreach xg {-0.32 0.32} xw [list $x_gp $x_gn] {
        rect m1 [expr {min($xg, $xw) - 0.13}] [expr {$y_g - 0.16}] [expr {max($xg, $xw) + 0.13}] [expr {$y_g + 0.16}]
        stack13 $xw $y_g
        rect m3 [expr {$xw - 0.2}] [expr {$track_y(c2,[expr {$xw < 0 ? "gp" : "gn"}]) - 0.2}] [expr {$xw + 0.2}] $y_g
    }
    # drains out to the output wires at the cell edges
    foreach xd {-0.825 0.825} side {-1 1} {
        set xe [expr {$side * $x_out}]
        rect m1 [expr {$xd - 0.13}] [expr {$y_mid - 0.16}] [expr {$xd + 0.13}] [expr {$y_mid + 0.16}]
        via1_at $xd $y_mid
        rect m2 [expr {min($xd, $xe) - 0.2}] [expr {$y_mid - 0.14}] [expr {max($xd, $xe) + 0.2}] [expr {$y_mid + 0.14}]
        via2_at $xe $y_mid
        rect m3 [expr {$xe - 0.2}] [expr {$y_mid - 0.3}] [expr {$xe + 0.2}] [expr {$y_mid + 0.3}]
        via3_at $xe $y_mid
        rect m4 [expr {$xe - 0.2}] 0.05 [expr {$xe + 0.2}] [expr {$y_mid + 0.2}]
        set yb [expr {$side < 0 ? $y_outp : $y_outn}]
        via3_at $xe $yb
    }

    # OUTPUT WIRES
    rect m3 -$half [expr {$y_outn - 0.2}] $half [expr {$y_outn + 0.2}]
    rect m3 -$half [expr {$y_outp - 0.2}] $half [expr {$y_outp + 0.2}]

    # METAL3 COLUMNS
    rect m3 [expr {$x_tsel - 0.2}] [expr {$track_y(c1,tsel) - 0.2}] [expr {$x_tsel + 0.2}] [expr {$y_bar + 0.2}]
    foreach {net x} [list tselb $x_tselb] {
        rect m3 [expr {$x - 0.2}] [expr {$track_y(c1,$net) - 0.2}] [expr {$x + 0.2}] [expr {$track_y(c2,$net) + 0.2}]
    }
    set y_cbias [expr {$y_rd + $rail_height + 4.0}]
    rect m3 [expr {$x_rbias - 0.2}] [expr {$track_y(c3,rbias) - 0.2}] [expr {$x_rbias + 0.2}] [expr {$y_cbias + 0.3}]
    foreach {net x} [list rail $x_rail rref $x_rref] {
        rect m3 [expr {$x - 0.2}] [expr {$track_y(c3,$net) - 0.2}] [expr {$x + 0.2}] [expr {$track_y(c2,$net) + 0.2}]
    }
    # supply straps
    set y_bridge [expr {$base_a + 0.2}]
    rect m3 [expr {$x_vss - 0.2}] [expr {$y_bridge - 0.2}] [expr {$x_vss + 0.2}] [expr {$y_rd + 0.44}]
    foreach y [list $y_rb $y_rd] { stack13 $x_vss [expr {$y + 0.24}] }
    rect m3 [expr {$x_vdd - 0.2}] [expr {$y_ra + 0.04}] [expr {$x_vdd + 0.2}] [expr {$track_y(c2,vdd) + 0.2}]
    foreach y [list $y_ra $y_rc] { stack13 $x_vdd [expr {$y + 0.24}] }

    # CAPACITORS
    # Crail sits on a vss plate of metal3 over the replica and digital rows, where no metal3
    # crosses; the plate reaches the vss strap along the bottom. Cbias sits beside the switch
    # tier on a plate of its own, tied down to the top vss rail.
    set plate_top [expr {$c2_bottom - 0.4}]
    rect m3 -7.2 2.4 7.2 $plate_top
    rect m3 $x_vss [expr {$y_bridge - 0.2}] -7.2 [expr {$y_bridge + 0.2}]
    set rail_bottom 2.6
    set rail_box [list [expr {-$rail_cap / 2.0}] $rail_bottom [expr {$rail_cap / 2.0}] [expr {$rail_bottom + $rail_cap}]]
    set cbias_box [list 3.0 [expr {$y_cbias - 2.5}] 8.0 [expr {$y_cbias + 2.5}]]
    rect m3 2.8 [expr {$y_rd + 0.04}] 8.2 [expr {$y_cbias + 2.7}]
    stack13 5.5 [expr {$y_rd + 0.24}]
    foreach capbox [list $cbias_box $rail_box] {
        lassign $capbox x1 y1 x2 y2
        rect mimcap $x1 $y1 $x2 $y2
        rect mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
        rect m4 [expr {$x1 + 0.195}] [expr {$y1 + 0.195}] [expr {$x2 - 0.195}] [expr {$y2 - 0.195}]
    }
    set y_crail [expr {$rail_bottom + $rail_cap / 2.0}]
    rect m4 [expr {$rail_cap / 2.0 - 0.5}] [expr {$y_crail - 0.3}] [expr {$x_rail + 0.2}] [expr {$y_crail + 0.3}]
    via3_at $x_rail $y_crail
    rect m4 7.5 [expr {$y_cbias - 0.3}] [expr {$x_rbias + 0.2}] [expr {$y_cbias + 0.3}]
    via3_at $x_rbias $y_cbias

    # PORTS
    label_at vdd metal1 -8.0 $y_rc -7.0 [expr {$y_rc + $rail_height}]
    label_at vss metal1 -8.0 $y_rb -7.0 [expr {$y_rb + $rail_height}]
    foreach net {ck d tsel} {
        set x [expr {$track_x1(c1,$net) + 0.05}]
        label_at $net metal2 $x [expr {$track_y(c1,$net) - 0.14}] [expr {$x + 0.3}] [expr {$track_y(c1,$net) + 0.14}]
    }
    label_at tail metal3 -0.2 [expr {$y_top - 0.4}] 0.2 $y_top
    label_at outp metal3 -10.0 [expr {$y_outp - 0.2}] -9.0 [expr {$y_outp + 0.2}]
    label_at outn metal3 9.0 [expr {$y_outn - 0.2}] 10.0 [expr {$y_outn + 0.2}]
    label_at osc metal2 -10.0 [expr {$y_osc - 0.14}] -9.0 [expr {$y_osc + 0.14}]
    set index 1
    foreach port {vdd vss ck d tsel tail outp outn osc} {
        select clear
        findlabel $port
        port make $index
        incr index
    }
    puts "$name: width [expr {2 * $half}] height $y_top rails $y_ra $y_rb $y_rc $y_rd"
    return [list $half $y_top]
}

foreach {name switch test fingers driver enable cross followers rail_cap} {
    ronsel_latch      5    2   2 1    2    2    4 14
    ronsel_latch_lsb1 0.63 0.5 1 0.42 0.84 0.42 1 7
    ronsel_latch_lsb2 1.25 0.5 1 0.42 0.84 0.5  1 7
    ronsel_latch_lsb4 2.5  0.5 1 0.5  1    1    2 10
} {
    latch_cell $name $switch $test $fingers $driver $enable $cross $followers $rail_cap
    select top cell
    drc on
    drc check
    drc catchup
    puts "$name DRC [drc count total]"
    set why [drc listall why]
    foreach {message boxes} $why {
        puts "  [llength $boxes] x $message : [lrange $boxes 0 2]"
    }
    save $name
    gds write $name.gds
}
quit -noprompt

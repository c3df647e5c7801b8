tech load $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
snap internal
drc off
cellname rename (UNNAMED) ronsel_array
edit

# Coordinates are in um; Magic's internal grid is 5 nm.
proc at {x} { return [expr {round($x * 200)}] }

proc rect {type x1 y1 x2 y2} {
    box values [at $x1] [at $y1] [at $x2] [at $y2]
    paint $type
}

# PITCHES
# A column leaves room for six drain tracks on metal2 at 0.4 um, a row for its tap and gate rail.
set column_pitch 2.8
set row_pitch 2.6
set places 18
set width [expr {$places * $column_pitch}]
set top [expr {($places - 1) * $row_pitch + 1.40}]
set left_rail -4.5
set right_rail [expr {$width + 4.5}]
set bus_top -2.0
set bus_pitch 0.7
set cascode_pitch 14.0
set cascode_top [expr {$bus_top - 33 * $bus_pitch - 13.3}]
set slot_width [expr {$width / 6}]
set bottom [expr {$cascode_top - 5 * $cascode_pitch - 1.85}]

# PLACEMENT
# The 16 by 16 matrix is four mirrored quadrants. A half-unit takes two places in one
# column of the upper right quadrant and their three mirror images, so every half-unit
# and binary cell has its centroid at the centre of the matrix. The pairs are visited
# in steps of seven, a fixed walk after the Q2 random walk of Ni, Geng and Shi, "A 12-bit
# 300 MHz Current-Steering CMOS D/A Converter", section 3, so that half-units next in the
# switching order sit apart.
set pairs {}
foreach u {0 1 2 3 4 5 6 7} {
    if {$u < 2} {
        set column_pairs {{2 7} {3 6} {4 5}}
    } else {
        set column_pairs {{0 7} {1 6} {2 5} {3 4}}
    }
    foreach pair $column_pairs {
        lappend pairs [list $u [lindex $pair 0] [lindex $pair 1]]
    }
}

proc mirror {u v} {
    return [list [list [expr {8 + $u}] [expr {8 + $v}]] [list [expr {7 - $u}] [expr {8 + $v}]] \
                [list [expr {8 + $u}] [expr {7 - $v}]] [list [expr {7 - $u}] [expr {7 - $v}]]]
}

array set owner {}
for {set h 0} {$h < 30} {incr h} {
    lassign [lindex $pairs [expr {(7 * $h) % 30}]] u v1 v2
    foreach v [list $v1 $v2] {
        foreach place [mirror $u $v] {
            set owner([join $place ,]) $h
        }
    }
}

# binary cells at the centre, nets 30 to 33 are b[0] to b[3]
foreach place [concat [mirror 0 0] [mirror 0 1]] { set owner([join $place ,]) 33 }
foreach place [mirror 1 0] { set owner([join $place ,]) 32 }
set owner(9,9) 31
set owner(6,6) 31
set owner(6,9) 30
set owner(9,6) dummy

proc net_name {n} {
    if {$n < 30} { return "t\[$n\]" }
    return "b\[[expr {$n - 30}]\]"
}

proc bus_y {n} {
    global bus_top bus_pitch
    return [expr {$bus_top - $n * $bus_pitch}]
}

# DRAIN TRACKS
# One metal2 track for each net in a column, in order of first use from the bottom.
array set track {}
array set track_top {}
for {set x 0} {$x < 16} {incr x} {
    set slot 0
    for {set y 0} {$y < 16} {incr y} {
        set n $owner($x,$y)
        if {$n eq "dummy" || [info exists track($x,$n)]} { continue }
        set track($x,$n) [expr {($x + 1) * $column_pitch + 0.2 + 0.4 * $slot}]
        incr slot
    }
}

# WELL
rect nwell [expr {$left_rail - 0.5}] [expr {$bottom + 0.4}] [expr {$right_rail + 0.5}] [expr {$top + 0.6}]

# SOURCE ATOMS
proc atom {x0 y0 track_x} {
    set xd [expr {$x0 + 0.69}]
    rect pdiff $xd $y0 [expr {$xd + 1.42}] [expr {$y0 + 0.84}]
    rect poly [expr {$xd + 0.29}] [expr {$y0 - 0.13}] [expr {$xd + 1.13}] [expr {$y0 + 1.34}]
    rect pdiffc [expr {$xd + 0.06}] [expr {$y0 + 0.06}] [expr {$xd + 0.23}] [expr {$y0 + 0.78}]
    rect pdiffc [expr {$xd + 1.19}] [expr {$y0 + 0.06}] [expr {$xd + 1.36}] [expr {$y0 + 0.78}]
    rect polycont [expr {$xd + 0.625}] [expr {$y0 + 1.09}] [expr {$xd + 0.795}] [expr {$y0 + 1.26}]
    rect li [expr {$xd - 0.02}] [expr {$y0 - 0.95}] [expr {$xd + 0.31}] [expr {$y0 + 0.78}]
    rect li [expr {$xd + 1.11}] [expr {$y0 + 0.06}] [expr {$xd + 1.44}] [expr {$y0 + 0.78}]
    rect mcon [expr {$xd + 1.19}] [expr {$y0 + 0.34}] [expr {$xd + 1.36}] [expr {$y0 + 0.51}]
    if {$track_x eq ""} {
        # dummy: drain strapped down to the vdd rail
        rect m1 [expr {$xd + 1.13}] [expr {$y0 - 0.5}] [expr {$xd + 1.42}] [expr {$y0 + 0.60}]
        return
    }
    set x1 [expr {min($xd + 1.13, $track_x - 0.25)}]
    set x2 [expr {max($xd + 1.42, $track_x + 0.25)}]
    rect m1 $x1 [expr {$y0 + 0.25}] $x2 [expr {$y0 + 0.60}]
    rect m2 [expr {$track_x - 0.13}] [expr {$y0 + 0.255}] [expr {$track_x + 0.13}] [expr {$y0 + 0.595}]
    rect via1 [expr {$track_x - 0.13}] [expr {$y0 + 0.295}] [expr {$track_x + 0.13}] [expr {$y0 + 0.555}]
}

for {set row 0} {$row < $places} {incr row} {
    set y0 [expr {$row * $row_pitch}]

    # tap, vdd rail and gate rail along the row
    rect nsubdiff -0.3 [expr {$y0 - 0.95}] [expr {$width + 0.3}] [expr {$y0 - 0.55}]
    rect nsubdiffcont 0 [expr {$y0 - 0.835}] $width [expr {$y0 - 0.665}]
    rect li -0.3 [expr {$y0 - 0.95}] [expr {$width + 0.3}] [expr {$y0 - 0.55}]
    rect mcon 0 [expr {$y0 - 0.835}] $width [expr {$y0 - 0.665}]
    rect m1 $left_rail [expr {$y0 - 1.05}] $right_rail [expr {$y0 - 0.45}]
    rect li -1.42 [expr {$y0 + 1.05}] [expr {$width + 0.3}] [expr {$y0 + 1.40}]
    rect mcon -1.26 [expr {$y0 + 1.14}] -1.09 [expr {$y0 + 1.31}]
    rect m1 -1.42 [expr {$y0 + 1.05}] -0.92 [expr {$y0 + 1.40}]
    rect via1 -1.30 [expr {$y0 + 1.095}] -1.04 [expr {$y0 + 1.355}]

    for {set column 0} {$column < $places} {incr column} {
        set x0 [expr {$column * $column_pitch}]
        set x [expr {$column - 1}]
        set y [expr {$row - 1}]
        if {$x < 0 || $x > 15 || $y < 0 || $y > 15 || $owner($x,$y) eq "dummy"} {
            atom $x0 $y0 ""
            continue
        }
        set n $owner($x,$y)
        set track_x $track($x,$n)
        atom $x0 $y0 $track_x
        if {![info exists track_top($x,$n)] || $y0 > $track_top($x,$n)} {
            set track_top($x,$n) $y0
        }
    }
}

foreach key [array names track] {
    lassign [split $key ,] x n
    set track_x $track($key)
    set yb [bus_y $n]
    rect m2 [expr {$track_x - 0.07}] [expr {$yb - 0.2}] [expr {$track_x + 0.07}] [expr {$track_top($key) + 0.64}]
    rect m2 [expr {$track_x - 0.14}] [expr {$yb - 0.19}] [expr {$track_x + 0.14}] [expr {$yb + 0.19}]
    rect via2 [expr {$track_x - 0.14}] [expr {$yb - 0.14}] [expr {$track_x + 0.14}] [expr {$yb + 0.14}]
}

# vbp spine
rect m2 -1.42 -0.2 -0.92 $top

# CASCODES
# One lvt cascode for each half-unit and binary cell, in fingers 12 um wide (6 um for b[0]).
# Each sits in a slot with one lane of its own, where its source rises on metal4 to the bus
# and its tail drops on metal3 to the bottom edge.
proc cascode {n slot_x y0 lane_x fingers finger_width} {
    global bottom
    set yd [expr {$y0 + 12.0 - $finger_width}]
    set x0 [expr {$slot_x + 0.5}]
    set gate_pitch 1.78
    set xe [expr {$x0 + 0.30 + $fingers * $gate_pitch}]
    rect pdiff $x0 $yd $xe [expr {$yd + $finger_width}]
    for {set k 0} {$k < $fingers} {incr k} {
        set g [expr {$x0 + 0.29 + $k * $gate_pitch}]
        rect poly $g [expr {$yd - 0.13}] [expr {$g + 1.5}] [expr {$y0 + 12.52}]
        rect pmoslvt $g $yd [expr {$g + 1.5}] [expr {$yd + $finger_width}]
        rect polycont [expr {$g + 0.665}] [expr {$y0 + 12.25}] [expr {$g + 0.835}] [expr {$y0 + 12.42}]
        rect mcon [expr {$g + 0.665}] [expr {$y0 + 12.25}] [expr {$g + 0.835}] [expr {$y0 + 12.42}]
    }
    set g_last [expr {$x0 + 0.29 + ($fingers - 1) * $gate_pitch + 1.5}]
    rect poly [expr {$x0 + 0.29}] [expr {$y0 + 12.15}] $g_last [expr {$y0 + 12.52}]
    rect li [expr {$x0 + 0.29}] [expr {$y0 + 12.17}] $g_last [expr {$y0 + 12.50}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set cl [expr {$x0 + 0.065 + $k * $gate_pitch}]
        rect pdiffc $cl [expr {$yd + 0.06}] [expr {$cl + 0.17}] [expr {$yd + $finger_width - 0.06}]
        rect li [expr {$cl - 0.08}] [expr {$yd + 0.06}] [expr {$cl + 0.25}] [expr {$yd + $finger_width - 0.06}]
        if {$k % 2 == 0} {
            rect mcon $cl [expr {$y0 + 11.34}] [expr {$cl + 0.17}] [expr {$y0 + 11.51}]
        } else {
            rect mcon $cl [expr {$yd + 0.49}] [expr {$cl + 0.17}] [expr {$yd + 0.66}]
        }
    }

    # source bar and its riser
    set bar_x1 [expr {$slot_x + 0.3}]
    set bar_x2 [expr {$slot_x + 8.1}]
    set ys [expr {$y0 + 11.425}]
    rect m1 $bar_x1 [expr {$y0 + 11.25}] $bar_x2 [expr {$y0 + 11.60}]
    rect via1 [expr {$lane_x - 0.13}] [expr {$ys - 0.13}] [expr {$lane_x + 0.13}] [expr {$ys + 0.13}]
    rect m2 [expr {$lane_x - 0.2}] [expr {$ys - 0.2}] [expr {$lane_x + 0.2}] [expr {$ys + 0.65}]
    rect via2 [expr {$lane_x - 0.14}] [expr {$ys + 0.31}] [expr {$lane_x + 0.14}] [expr {$ys + 0.59}]
    rect m3 [expr {$lane_x - 0.2}] [expr {$ys + 0.25}] [expr {$lane_x + 0.2}] [expr {$ys + 1.1}]
    rect via3 [expr {$lane_x - 0.16}] [expr {$ys + 0.74}] [expr {$lane_x + 0.16}] [expr {$ys + 1.06}]
    set yb [bus_y $n]
    rect m4 [expr {$lane_x - 0.2}] [expr {$ys + 0.7}] [expr {$lane_x + 0.2}] [expr {$yb + 0.2}]
    rect via3 [expr {$lane_x - 0.16}] [expr {$yb - 0.16}] [expr {$lane_x + 0.16}] [expr {$yb + 0.16}]

    # drain bar and its tail
    set ydd [expr {$yd + 0.575}]
    rect m1 $bar_x1 [expr {$yd + 0.40}] $bar_x2 [expr {$yd + 0.75}]
    rect via1 [expr {$lane_x - 0.13}] [expr {$ydd - 0.13}] [expr {$lane_x + 0.13}] [expr {$ydd + 0.13}]
    rect m2 [expr {$lane_x - 0.2}] [expr {$ydd - 0.65}] [expr {$lane_x + 0.2}] [expr {$ydd + 0.2}]
    rect via2 [expr {$lane_x - 0.14}] [expr {$ydd - 0.59}] [expr {$lane_x + 0.14}] [expr {$ydd - 0.31}]
    rect m3 [expr {$lane_x - 0.2}] $bottom [expr {$lane_x + 0.2}] [expr {$ydd - 0.25}]
    box values [at [expr {$lane_x - 0.2}]] [at $bottom] [at [expr {$lane_x + 0.2}]] [at [expr {$bottom + 0.4}]]
    label [net_name $n] c metal3
}

# bus extent of each net, from its column tracks and its riser
for {set n 0} {$n < 34} {incr n} {
    set bus_left($n) 1e9
    set bus_right($n) -1e9
}
foreach key [array names track] {
    lassign [split $key ,] x n
    set bus_left($n) [expr {min($bus_left($n), $track($key))}]
    set bus_right($n) [expr {max($bus_right($n), $track($key))}]
}

for {set row 0} {$row < 6} {incr row} {
    set y0 [expr {$cascode_top - $row * $cascode_pitch}]
    rect nsubdiff -0.3 [expr {$y0 - 0.95}] [expr {$width + 0.3}] [expr {$y0 - 0.55}]
    rect nsubdiffcont 0 [expr {$y0 - 0.835}] $width [expr {$y0 - 0.665}]
    rect li -0.3 [expr {$y0 - 0.95}] [expr {$width + 0.3}] [expr {$y0 - 0.55}]
    rect mcon 0 [expr {$y0 - 0.835}] $width [expr {$y0 - 0.665}]
    rect m1 $left_rail [expr {$y0 - 1.05}] $right_rail [expr {$y0 - 0.45}]
    rect m1 0.3 [expr {$y0 + 12.15}] [expr {$width + 1.5}] [expr {$y0 + 12.52}]
    rect via1 [expr {$width + 1.02}] [expr {$y0 + 12.205}] [expr {$width + 1.28}] [expr {$y0 + 12.465}]
    for {set slot 0} {$slot < 6} {incr slot} {
        set n [expr {$row * 6 + $slot}]
        if {$n > 33} { continue }
        set slot_x [expr {$slot * $slot_width}]
        set lane_x [expr {$slot_x + 0.9 + 1.3 * $row}]
        if {$n < 30} {
            cascode $n $slot_x $y0 $lane_x 4 12
        } else {
            set fingers [lindex {1 1 2 4} [expr {$n - 30}]]
            set finger_width [lindex {6 12 12 12} [expr {$n - 30}]]
            cascode $n $slot_x $y0 $lane_x $fingers $finger_width
        }
        set bus_left($n) [expr {min($bus_left($n), $lane_x)}]
        set bus_right($n) [expr {max($bus_right($n), $lane_x)}]
    }
}

# vbc spine
rect m2 [expr {$width + 0.9}] [expr {$cascode_top - 5 * $cascode_pitch + 12.0}] [expr {$width + 1.4}] [expr {$cascode_top + 12.6}]

# BUS
for {set n 0} {$n < 34} {incr n} {
    set yb [bus_y $n]
    rect m3 [expr {$bus_left($n) - 0.3}] [expr {$yb - 0.17}] [expr {$bus_right($n) + 0.3}] [expr {$yb + 0.17}]
}

# VDD SPINES
rect m1 $left_rail $bottom [expr {$left_rail + 2.0}] $top
rect m1 [expr {$right_rail - 2.0}] $bottom $right_rail $top

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box values [at $x1] [at $y1] [at $x2] [at $y2]
    label $name c $layer
}
port_label vdd metal1 $left_rail [expr {$top - 2.0}] [expr {$left_rail + 2.0}] $top
port_label vbp metal2 -1.42 [expr {$top - 1.0}] -0.92 $top
port_label vbc metal2 [expr {$width + 0.9}] [expr {$cascode_top + 11.6}] [expr {$width + 1.4}] [expr {$cascode_top + 12.6}]

set index 1
foreach name [concat {vdd vbp vbc} [lmap n {29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0} {net_name $n}] [lmap n {33 32 31 30} {net_name $n}]] {
    select clear
    findlabel $name
    port make $index
    incr index
}

select top cell
drc on
drc check
drc catchup
drc count total
save ronsel_array
gds write ronsel_array.gds
quit -noprompt

tech load $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
snap internal
drc off
cellname rename (UNNAMED) ronsel_bias
edit

# Coordinates are in um; Magic's internal grid is 5 nm.
proc at {x} { return [expr {round($x * 200)}] }

proc rect {type x1 y1 x2 y2} {
    box values [at $x1] [at $y1] [at $x2] [at $y2]
    paint $type
}

# PITCHES
# The atom places keep the array's pitches, so that every reference atom sees the same
# tap row, gate rail and neighbours as an atom of the array.
set column_pitch 2.8
set row_pitch 2.6
set columns 6
set rows 5
set width [expr {$columns * $column_pitch}]
set top [expr {($rows - 1) * $row_pitch + 1.40}]
set left_rail -4.5
set row_y -14.2
set right_spine 24.2
set ncopy_y 12.8
set vbp_x -1.17
set vbc_x 20.8

# WELL
rect nwell [expr {$left_rail - 0.5}] [expr {$row_y - 1.45}] [expr {$right_spine + 1.5}] [expr {$top + 0.6}]

# ATOMS
# The same atom as the array's, source to the tap row below, gate to the rail above.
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

proc tap_row {y0 x1 x2} {
    global left_rail
    rect nsubdiff [expr {$x1 - 0.3}] [expr {$y0 - 0.95}] [expr {$x2 + 0.3}] [expr {$y0 - 0.55}]
    rect nsubdiffcont $x1 [expr {$y0 - 0.835}] $x2 [expr {$y0 - 0.665}]
    rect li [expr {$x1 - 0.3}] [expr {$y0 - 0.95}] [expr {$x2 + 0.3}] [expr {$y0 - 0.55}]
    rect mcon $x1 [expr {$y0 - 0.835}] $x2 [expr {$y0 - 0.665}]
    rect m1 $left_rail [expr {$y0 - 1.05}] [expr {$x2 + 0.3}] [expr {$y0 - 0.45}]
}

# Rows 1 and 2 hold the eight reference atoms in columns 1 to 4, row 4 the four copies.
# Every other place is a dummy, so the reference has a full ring around it.
proc role {column row} {
    if {$column < 1 || $column > 4} { return dummy }
    if {$row == 1 || $row == 2} { return refmid }
    if {$row == 4} { return ncopy }
    return dummy
}

for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {$row * $row_pitch}]
    tap_row $y0 0 $width
    rect li -1.42 [expr {$y0 + 1.05}] [expr {$width + 0.3}] [expr {$y0 + 1.40}]
    rect mcon -1.26 [expr {$y0 + 1.14}] -1.09 [expr {$y0 + 1.31}]
    rect m1 -1.42 [expr {$y0 + 1.05}] -0.92 [expr {$y0 + 1.40}]
    rect via1 -1.30 [expr {$y0 + 1.095}] -1.04 [expr {$y0 + 1.355}]
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [expr {$column * $column_pitch}]
        if {[role $column $row] eq "dummy"} {
            atom $x0 $y0 ""
        } else {
            atom $x0 $y0 [expr {$x0 + 0.2}]
        }
    }
}

# vbp spine, from the reference cascode's drain up to the capacitor's top plate
rect m2 -1.42 [expr {$row_y + 0.30}] -0.92 18.53

# CASCODE ROW
# Fingers as the array's cascodes: 1.5 um gates at a 1.78 um pitch, sources on the upper
# bar, drains on the lower one and gates on a rail along the top.
proc fingers {slot_x y0 count finger_width} {
    set yd [expr {$y0 + 12.0 - $finger_width}]
    set x0 [expr {$slot_x + 0.5}]
    set gate_pitch 1.78
    set xe [expr {$x0 + 0.30 + $count * $gate_pitch}]
    rect pdiff $x0 $yd $xe [expr {$yd + $finger_width}]
    for {set k 0} {$k < $count} {incr k} {
        set g [expr {$x0 + 0.29 + $k * $gate_pitch}]
        rect poly $g [expr {$yd - 0.13}] [expr {$g + 1.5}] [expr {$y0 + 12.52}]
        rect pmoslvt $g $yd [expr {$g + 1.5}] [expr {$yd + $finger_width}]
        rect polycont [expr {$g + 0.665}] [expr {$y0 + 12.25}] [expr {$g + 0.835}] [expr {$y0 + 12.42}]
        rect mcon [expr {$g + 0.665}] [expr {$y0 + 12.25}] [expr {$g + 0.835}] [expr {$y0 + 12.42}]
    }
    set g_last [expr {$x0 + 0.29 + ($count - 1) * $gate_pitch + 1.5}]
    rect poly [expr {$x0 + 0.29}] [expr {$y0 + 12.15}] $g_last [expr {$y0 + 12.52}]
    rect li [expr {$x0 + 0.29}] [expr {$y0 + 12.17}] $g_last [expr {$y0 + 12.50}]
    for {set k 0} {$k <= $count} {incr k} {
        set cl [expr {$x0 + 0.065 + $k * $gate_pitch}]
        rect pdiffc $cl [expr {$yd + 0.06}] [expr {$cl + 0.17}] [expr {$yd + $finger_width - 0.06}]
        rect li [expr {$cl - 0.08}] [expr {$yd + 0.06}] [expr {$cl + 0.25}] [expr {$yd + $finger_width - 0.06}]
        if {$k % 2 == 0} {
            rect mcon $cl [expr {$y0 + 11.34}] [expr {$cl + 0.17}] [expr {$y0 + 11.51}]
        } else {
            rect mcon $cl [expr {$yd + 0.49}] [expr {$cl + 0.17}] [expr {$yd + 0.66}]
        }
    }
    rect m1 [expr {$slot_x + 0.3}] [expr {$y0 + 11.25}] [expr {$slot_x + 8.1}] [expr {$y0 + 11.60}]
    rect m1 [expr {$slot_x + 0.3}] [expr {$yd + 0.40}] [expr {$slot_x + 8.1}] [expr {$yd + 0.75}]
}

tap_row $row_y 0 [expr {$right_spine + 0.7}]

# MCREF: source refmid, drain vbp, the array's four 12 um fingers
fingers 2.9 $row_y 4 12
rect m1 2.7 [expr {$row_y + 11.25}] 11.7 [expr {$row_y + 11.60}]
rect m1 -1.45 [expr {$row_y + 0.40}] 3.2 [expr {$row_y + 0.75}]
rect via1 [expr {$vbp_x - 0.13}] [expr {$row_y + 0.445}] [expr {$vbp_x + 0.13}] [expr {$row_y + 0.705}]

# MDIODE[3:0]: source nstack, drain vbc, one finger each
fingers 12.3 $row_y 4 6

# gate rail shared by MCREF, MDIODE and MTOP
rect m1 3.2 [expr {$row_y + 12.15}] 23.3 [expr {$row_y + 12.52}]

# MTOP: drain nstack on the left, source vdd on the right
set xd 22.0
set yd [expr {$row_y + 10.4}]
rect pdiff $xd $yd [expr {$xd + 1.58}] [expr {$yd + 1.0}]
rect poly [expr {$xd + 0.29}] [expr {$yd - 0.13}] [expr {$xd + 1.29}] [expr {$row_y + 12.52}]
rect pmoslvt [expr {$xd + 0.29}] $yd [expr {$xd + 1.29}] [expr {$yd + 1.0}]
rect pdiffc [expr {$xd + 0.06}] [expr {$yd + 0.06}] [expr {$xd + 0.23}] [expr {$yd + 0.94}]
rect pdiffc [expr {$xd + 1.35}] [expr {$yd + 0.06}] [expr {$xd + 1.52}] [expr {$yd + 0.94}]
rect li [expr {$xd - 0.02}] [expr {$yd + 0.06}] [expr {$xd + 0.31}] [expr {$yd + 0.94}]
rect li [expr {$xd + 1.27}] [expr {$yd + 0.06}] [expr {$xd + 1.60}] [expr {$yd + 0.94}]
rect mcon [expr {$xd + 0.06}] [expr {$yd + 0.66}] [expr {$xd + 0.23}] [expr {$yd + 0.83}]
rect mcon [expr {$xd + 1.35}] [expr {$yd + 0.16}] [expr {$xd + 1.52}] [expr {$yd + 0.33}]
rect polycont [expr {$xd + 0.705}] [expr {$row_y + 12.25}] [expr {$xd + 0.875}] [expr {$row_y + 12.42}]
rect li [expr {$xd + 0.29}] [expr {$row_y + 12.17}] [expr {$xd + 1.29}] [expr {$row_y + 12.50}]
rect mcon [expr {$xd + 0.705}] [expr {$row_y + 12.25}] [expr {$xd + 0.875}] [expr {$row_y + 12.42}]
rect m1 20.3 [expr {$yd + 0.57}] [expr {$xd + 0.32}] [expr {$row_y + 11.60}]
rect m1 [expr {$xd + 1.26}] [expr {$yd + 0.07}] [expr {$right_spine + 1.0}] [expr {$yd + 0.42}]
rect m1 $right_spine [expr {$row_y - 1.05}] [expr {$right_spine + 1.0}] [expr {$yd + 0.42}]

# vbc spine: MDIODE's drain, the gate rail, MN2's drain and the capacitor's top plate
set vbc_bottom [expr {$row_y + 6.35}]
rect m1 20.3 [expr {$row_y + 6.40}] [expr {$vbc_x + 0.2}] [expr {$row_y + 6.75}]
rect via1 [expr {$vbc_x - 0.13}] [expr {$row_y + 6.445}] [expr {$vbc_x + 0.13}] [expr {$row_y + 6.705}]
rect via1 [expr {$vbc_x - 0.13}] [expr {$row_y + 12.205}] [expr {$vbc_x + 0.13}] [expr {$row_y + 12.465}]
rect m2 [expr {$vbc_x - 0.2}] $vbc_bottom [expr {$vbc_x + 0.2}] 18.53

# REFMID AND NCOPY TRACKS
for {set column 1} {$column <= 4} {incr column} {
    set track_x [expr {$column * $column_pitch + 0.2}]
    set ys [expr {$row_y + 11.425}]
    rect m2 [expr {$track_x - 0.13}] [expr {$ys - 0.17}] [expr {$track_x + 0.13}] [expr {$ys + 0.17}]
    rect via1 [expr {$track_x - 0.13}] [expr {$ys - 0.13}] [expr {$track_x + 0.13}] [expr {$ys + 0.13}]
    rect m2 [expr {$track_x - 0.07}] [expr {$ys - 0.17}] [expr {$track_x + 0.07}] [expr {2 * $row_pitch + 0.64}]
    rect m2 [expr {$track_x - 0.07}] [expr {4 * $row_pitch + 0.26}] [expr {$track_x + 0.07}] [expr {$ncopy_y + 0.17}]
    rect m2 [expr {$track_x - 0.13}] [expr {$ncopy_y - 0.17}] [expr {$track_x + 0.13}] [expr {$ncopy_y + 0.17}]
    rect via1 [expr {$track_x - 0.13}] [expr {$ncopy_y - 0.13}] [expr {$track_x + 0.13}] [expr {$ncopy_y + 0.13}]
}
rect m1 2.7 [expr {$ncopy_y - 0.2}] 29.2 [expr {$ncopy_y + 0.2}]

# NMOS PAIR
# MN1 and MN2 share their source column, with the drains at the two ends.
set xn 28.5
set yn 2.0
rect ndiff $xn $yn [expr {$xn + 2.86}] [expr {$yn + 8.0}]
foreach k {0 1} {
    set g [expr {$xn + 0.29 + $k * 1.28}]
    rect poly $g [expr {$yn - 0.13}] [expr {$g + 1.0}] [expr {$yn + 8.52}]
    rect polycont [expr {$g + 0.415}] [expr {$yn + 8.25}] [expr {$g + 0.585}] [expr {$yn + 8.42}]
    rect mcon [expr {$g + 0.415}] [expr {$yn + 8.25}] [expr {$g + 0.585}] [expr {$yn + 8.42}]
}
rect poly [expr {$xn + 0.29}] [expr {$yn + 8.15}] [expr {$xn + 2.57}] [expr {$yn + 8.52}]
rect li [expr {$xn + 0.29}] [expr {$yn + 8.17}] [expr {$xn + 2.57}] [expr {$yn + 8.50}]
foreach k {0 1 2} {
    set cl [expr {$xn + 0.065 + $k * 1.28}]
    rect ndiffc $cl [expr {$yn + 0.06}] [expr {$cl + 0.17}] [expr {$yn + 7.94}]
    rect li [expr {$cl - 0.08}] [expr {$yn + 0.06}] [expr {$cl + 0.25}] [expr {$yn + 7.94}]
}

# MN1 drain joins the gates in li
rect li [expr {$xn - 0.015}] [expr {$yn + 7.9}] [expr {$xn + 0.315}] [expr {$yn + 8.50}]
rect m1 [expr {$xn + 0.29}] [expr {$yn + 8.15}] [expr {$xn + 2.57}] [expr {$yn + 8.52}]
rect m1 [expr {$xn + 0.29}] [expr {$yn + 8.15}] [expr {$xn + 0.7}] [expr {$ncopy_y + 0.2}]

# MN2 drain to the vbc spine
set cl [expr {$xn + 0.065 + 2 * 1.28}]
rect mcon $cl [expr {$yn + 0.49}] [expr {$cl + 0.17}] [expr {$yn + 0.66}]
rect m1 [expr {$cl - 0.08}] [expr {$yn + 0.40}] [expr {$cl + 0.70}] [expr {$yn + 0.75}]
rect via1 [expr {$cl + 0.30}] [expr {$yn + 0.445}] [expr {$cl + 0.56}] [expr {$yn + 0.705}]
rect m2 [expr {$vbc_x - 0.2}] [expr {$yn + 0.375}] [expr {$cl + 0.60}] [expr {$yn + 0.775}]

# substrate tap below the shared source
set yt [expr {$yn - 1.1}]
rect psubdiff [expr {$xn - 0.3}] $yt [expr {$xn + 3.16}] [expr {$yt + 0.4}]
rect psubdiffcont $xn [expr {$yt + 0.115}] [expr {$xn + 2.86}] [expr {$yt + 0.285}]
rect li [expr {$xn - 0.3}] $yt [expr {$xn + 3.16}] [expr {$yt + 0.4}]
rect mcon $xn [expr {$yt + 0.115}] [expr {$xn + 2.86}] [expr {$yt + 0.285}]
set cl [expr {$xn + 0.065 + 1.28}]
rect li [expr {$cl - 0.08}] $yt [expr {$cl + 0.25}] [expr {$yn + 0.06}]
rect m1 [expr {$xn - 0.3}] [expr {$yt - 0.1}] [expr {$xn + 4.5}] [expr {$yt + 0.5}]

# RLINK
set yr 13.5
rect m1 $left_rail [expr {$yr - 0.5}] -3.0 [expr {$yr + 0.5}]
rect rm1 -3.0 [expr {$yr - 0.5}] -2.0 [expr {$yr + 0.5}]
rect m1 -2.0 [expr {$yr - 0.5}] -0.85 [expr {$yr + 0.5}]
rect via1 [expr {$vbp_x - 0.13}] [expr {$yr - 0.13}] [expr {$vbp_x + 0.13}] [expr {$yr + 0.13}]

# VDD SPINE
rect m1 $left_rail [expr {$row_y - 1.05}] [expr {$left_rail + 2.0}] $top

# DECOUPLING
# CBP and CBC share one metal3 bottom plate at vdd, which covers every device below.
# No via2 may sit under a MIM, so the plate meets vdd along its lower margin. Each top
# plate leaves on metal4 for an island of metal3 above the plate, 1.4 um from the MIM,
# because other metal3 must keep 1.34 um from a MIM.
set cap_bottom -14.3
set cap_top [expr {$cap_bottom + 31.0}]
set cap_left -4.3
set cap_right [expr {$cap_left + 31.0 + 1.5 + 31.0}]
rect m3 [expr {$cap_left - 0.2}] [expr {$cap_bottom - 1.1}] [expr {$cap_right + 0.2}] [expr {$cap_top + 0.2}]
foreach x1 [list $cap_left [expr {$cap_left + 32.5}]] {
    rect mimcap $x1 $cap_bottom [expr {$x1 + 31.0}] $cap_top
    rect mimcc [expr {$x1 + 0.2}] [expr {$cap_bottom + 0.2}] [expr {$x1 + 30.8}] [expr {$cap_top - 0.2}]
    rect m4 [expr {$x1 + 0.195}] [expr {$cap_bottom + 0.195}] [expr {$x1 + 30.805}] [expr {$cap_top - 0.195}]
}

set y1 [expr {$row_y - 1.05}]
set y2 [expr {$row_y - 0.45}]
set ym [expr {$row_y - 0.75}]
rect m2 $left_rail $y1 [expr {$right_spine + 1.0}] $y2
for {set x [expr {$left_rail + 0.5}]} {$x < $right_spine} {set x [expr {$x + 2.0}]} {
    rect via1 [expr {$x - 0.13}] [expr {$ym - 0.13}] [expr {$x + 0.13}] [expr {$ym + 0.13}]
    rect via2 [expr {$x + 0.86}] [expr {$ym - 0.14}] [expr {$x + 1.14}] [expr {$ym + 0.14}]
}

proc island {x} {
    global cap_top
    set yi [expr {$cap_top + 1.4}]
    rect m3 [expr {$x - 0.2}] $yi [expr {$x + 0.2}] [expr {$yi + 1.2}]
    rect m2 [expr {$x - 0.2}] [expr {$yi + 0.05}] [expr {$x + 0.2}] [expr {$yi + 0.43}]
    rect via2 [expr {$x - 0.14}] [expr {$yi + 0.1}] [expr {$x + 0.14}] [expr {$yi + 0.38}]
    rect via3 [expr {$x - 0.16}] [expr {$yi + 0.75}] [expr {$x + 0.16}] [expr {$yi + 1.07}]
    rect m4 [expr {$x - 0.2}] [expr {$yi + 0.71}] [expr {$x + 0.2}] [expr {$yi + 1.11}]
}
island $vbp_x
rect m4 [expr {$vbp_x - 0.2}] [expr {$cap_top - 0.3}] [expr {$vbp_x + 0.2}] [expr {$cap_top + 2.51}]
island $vbc_x
set tab_x [expr {$cap_left + 33.5}]
rect m4 [expr {$tab_x - 0.2}] [expr {$cap_top - 0.3}] [expr {$tab_x + 0.2}] [expr {$cap_top + 2.51}]
rect m4 [expr {$vbc_x - 0.2}] [expr {$cap_top + 2.11}] [expr {$tab_x + 0.2}] [expr {$cap_top + 2.51}]

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box values [at $x1] [at $y1] [at $x2] [at $y2]
    label $name c $layer
}
port_label vdd metal1 $left_rail [expr {$top - 2.0}] [expr {$left_rail + 2.0}] $top
port_label vss metal1 [expr {$xn + 3.5}] [expr {$yt - 0.1}] [expr {$xn + 4.5}] [expr {$yt + 0.5}]
port_label iref metal1 $left_rail [expr {$yr - 0.5}] [expr {$left_rail + 1.0}] [expr {$yr + 0.5}]
port_label vbp metal2 -1.42 [expr {$top - 1.0}] -0.92 $top
port_label vbc metal2 [expr {$vbc_x - 0.2}] 14.0 [expr {$vbc_x + 0.2}] 15.0

set index 1
foreach name {vdd vss iref vbp vbc} {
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
save ronsel_bias
gds write ronsel_bias.gds
quit -noprompt

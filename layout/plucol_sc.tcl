source [file join [file dirname [info script]] common.tcl]

start plucol_sc

# a kit device, flattened into the cell. Alone, its gate pad is under the
# metal1 minimum area, and Magic would count that in the subcell even where
# a wire of this cell covers it.
proc device {args} {
    set name [place {*}$args]
    select cell $name
    flatten -doinplace $name
    select clear
}

# the same, turned a quarter clockwise about its origin
proc device_turned {device name x y args} {
    set definition [magic::gencell_makecell sky130::$device {*}$args]
    load $::top
    box 0 0 0 0
    getcell $definition 90 child 0 0 parent [um $x] [um $y]
    identify $name
    select cell $name
    flatten -doinplace $name
    select clear
}

# one MIM unit with its capm corner at x y. A tab of the bottom plate reaches
# into the gap at that corner and carries the plate's via, clear of the capm.
# The metal3 margin is 0.35 because a 0.2 margin fails met3.1 where the tab joins.
proc mim {x y size {tab 0}} {
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + $size + 0.35}] [expr {$y + $size + 0.35}]
    if {$tab > 0} {
        rect metal3 [expr {$x - $tab}] [expr {$y - $tab}] $x $y
    }
    rect metal4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $size - 0.195}] [expr {$y + $size - 0.195}]
    rect mimcap $x $y [expr {$x + $size}] [expr {$y + $size}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $size - 0.2}] [expr {$y + $size - 0.2}]
}

# outline
set width 100.4
set height 77.5
set vdd_line {10.675 11.2}

# supply rails and west straps
rect metal1 0 [expr {$height - 1.5}] $width $height
rect metal1 0 0 $width 1.5
rect metal1 0 [lindex $vdd_line 0] 77.0 [lindex $vdd_line 1]
rect metal1 0 [lindex $vdd_line 0] 0.8 $height

# clock channel, one metal3 line a net
set channel {p1e_b 11.7 p1e_buf 12.5 p1_b 13.3 p1_buf 14.1 p2_b 14.9 p2_buf 15.7}
array set track $channel
proc tap_channel {net x} {
    set y $::track($net)
    via metal2 metal3 $x $y 0.3
    return $y
}

# clock inverters, nfet below and pfet above sharing one column
set nfet_y 2.35
set pfet_y 9.135
set input_y 5.0
proc inverter {name x} {
    device sky130_fd_pr__nfet_01v8 ${name}n $x $::nfet_y w 1 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100
    device sky130_fd_pr__pfet_01v8 ${name}p $x $::pfet_y w 2 l 0.15 nf 1 m 1 guard 1 topc 0 botc 1 viagt 100
    # sources to the rings
    rect metal1 [expr {$x - 0.335}] 1.3 [expr {$x - 0.105}] 1.75
    rect metal1 [expr {$x - 0.335}] 10.2 [expr {$x - 0.105}] 10.7
    # gate and drain
    rect metal1 [expr {$x - 0.145}] 2.855 [expr {$x + 0.145}] 8.0
    rect metal1 [expr {$x + 0.29}] 1.8 [expr {$x + 0.57}] 8.8
    via metal1 metal2 [expr {$x - 0.32}] $::input_y 0.26
    via metal1 metal2 [expr {$x + 0.53}] [expr {$::pfet_y + 0.18}] 0.26
}

set long_x 10.5
set long_y 9.925
set column {18.33 20.6 23.0 25.4 27.8 30.2}

# p1e first stage, a long slow pull-up over its nfet
device sky130_fd_pr__pfet_01v8 Mp1e1p $long_x $long_y w 0.42 l 16 nf 1 m 1 guard 1 topc 0 botc 1 viagt 100
set x [lindex $column 0]
device sky130_fd_pr__nfet_01v8 Mp1e1n $x $nfet_y w 1 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100
rect metal1 [expr {$x - 0.335}] 1.3 [expr {$x - 0.105}] 1.75
rect metal1 [expr {$long_x - 8.26}] 10.2 [expr {$long_x - 8.03}] 10.7
rect metal1 [expr {$x - 0.145}] 2.855 [expr {$x + 0.145}] 9.6
rect metal1 [expr {$x + 0.29}] 1.8 [expr {$x + 0.57}] 10.3
via metal1 metal2 [expr {$x - 0.32}] $input_y 0.26
via metal1 metal2 [expr {$x + 0.57}] 10.105 0.26

foreach {name index} {Mp1e2 1 Mp11 2 Mp12 3 Mp21 4 Mp22 5} {
    inverter $name [lindex $column $index]
}

# wells of the inverter row
rect nwell 1.52 8.795 31.255 11.055
rect nwell 19.545 7.215 31.255 11.055
rect pwell 17.275 0.955 31.255 3.745

# inverter inputs, outputs and the channel
set x0 [lindex $column 0]
rect metal2 [expr {$x0 - 0.57}] 0 [expr {$x0 - 0.07}] $input_y
foreach index {2 4} {
    set x [lindex $column $index]
    rect metal2 [expr {$x - 0.57}] 0 [expr {$x - 0.07}] $input_y
}
foreach {net index out_x out_y} [list \
        p1e_b 0 [expr {$x0 + 0.57}] 10.105 \
        p1e_buf 1 [expr {[lindex $column 1] + 0.53}] [expr {$pfet_y + 0.18}] \
        p1_b 2 [expr {[lindex $column 2] + 0.53}] [expr {$pfet_y + 0.18}] \
        p1_buf 3 [expr {[lindex $column 3] + 0.53}] [expr {$pfet_y + 0.18}] \
        p2_b 4 [expr {[lindex $column 4] + 0.53}] [expr {$pfet_y + 0.18}] \
        p2_buf 5 [expr {[lindex $column 5] + 0.53}] [expr {$pfet_y + 0.18}]] {
    set y [tap_channel $net $out_x]
    rect metal2 [expr {$out_x - 0.15}] $out_y [expr {$out_x + 0.15}] $y
    set ::track_start($net) $out_x
    if {$index % 2 == 0} {
        set next_x [expr {[lindex $column [expr {$index + 1}]] - 0.32}]
        rect metal2 [expr {$out_x - 0.15}] 5.85 [expr {$out_x + 0.15}] $out_y
        rect metal2 [expr {$out_x - 0.15}] 5.85 [expr {$next_x + 0.15}] 6.15
        rect metal2 [expr {$next_x - 0.15}] $input_y [expr {$next_x + 0.15}] 6.15
    }
}

# clock line from its inverter to the last gate it drives
proc channel_line {net x_end} {
    set y $::track($net)
    rect metal3 $::track_start($net) [expr {$y - 0.2}] $x_end [expr {$y + 0.2}]
}

# gate drop from the channel down to a via at x y
proc gate_drop {net x y} {
    tap_channel $net $x
    via metal1 metal2 $x $y 0.26
    rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $::track($net)
}

# reset-phase switch, turned so that its 16 um width lies along the row
set msx_x 44.0
set msx_y 10.0
device_turned sky130_fd_pr__pfet_01v8 Msx $msx_x $msx_y w 16 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagl 100
rect nwell 35.08 8.945 52.92 11.055
gate_drop p1_b [expr {$msx_x + 8.3}] $msx_y
rect metal1 [expr {$msx_x + 8.0}] [expr {$msx_y - 0.145}] [expr {$msx_x + 8.3}] [expr {$msx_y + 0.145}]
via metal1 metal2 50.0 10.29 0.26
via metal1 metal3 40.0 9.635 0.32

# Cf plate switches, each nfet below its pfet with the two risers between them
set pair_a 69.72
set pair_b 74.12
device sky130_fd_pr__nfet_01v8 Mrefn $pair_a 2.5 w 1 l 0.15 nf 1 m 1 guard 1 topc 0 botc 1 viagb 100
device sky130_fd_pr__pfet_01v8 Mrefp $pair_a 8.135 w 4 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagt 100
device sky130_fd_pr__nfet_01v8_lvt Moutn $pair_b 3.0 w 2 l 0.15 nf 1 m 1 guard 1 topc 0 botc 1 viagb 100
device sky130_fd_pr__pfet_01v8_lvt Moutp $pair_b 8.135 w 4 l 0.35 nf 1 m 1 guard 1 topc 1 botc 0 viagt 100
foreach x [list $pair_a $pair_b] {
    rect metal1 [expr {$x - 0.335}] 2.3 [expr {$x - 0.105}] 9.9
    rect metal1 [expr {$x + 0.105}] 2.3 [expr {$x + 0.335}] 9.9
}
rect metal1 [expr {$pair_b - 0.435}] 2.3 [expr {$pair_b - 0.105}] 9.9
rect metal1 [expr {$pair_b + 0.105}] 2.3 [expr {$pair_b + 0.435}] 9.9

# switch gates: nfets leave below, pfets above, each to its own side
rect metal1 [expr {$pair_a - 1.3}] 1.765 $pair_a 1.995
gate_drop p1_buf [expr {$pair_a - 1.3}] 1.88
rect metal1 $pair_a 10.16 [expr {$pair_a + 1.3}] 10.39
gate_drop p1_b [expr {$pair_a + 1.3}] 10.25
rect metal1 $pair_b 1.765 [expr {$pair_b + 1.3}] 1.995
gate_drop p2_buf [expr {$pair_b + 1.3}] 1.88
rect metal1 [expr {$pair_b - 1.3}] 10.16 $pair_b 10.39
gate_drop p2_b [expr {$pair_b - 1.3}] 10.25

# plate between the pairs, vref to its port
rect metal1 [expr {$pair_a + 0.105}] 4.2 [expr {$pair_b - 0.105}] 4.5
via metal1 metal2 71.92 4.35 0.26
via metal1 metal2 [expr {$pair_a - 0.45}] 4.35 0.26
rect metal2 [expr {$pair_a - 0.7}] 0 [expr {$pair_a - 0.2}] 4.35

# out along the row on metal3, from Msx past Moutp to the east column
via metal1 metal3 [expr {$pair_b + 0.55}] 9.635 0.32
rect metal3 39.74 9.435 97.92 9.835

# S1 and its out-side dummy at the east edge
set s1_x 96.62
set s1_y 30.98
set dummy_x 98.82
set sum_y 34.58
set out_y [expr {$sum_y - 8.0}]
device sky130_fd_pr__pfet_01v8 Ms1 $s1_x $s1_y w 4 l 0.15 nf 1 m 1 guard 1 topc 0 botc 1
device sky130_fd_pr__pfet_01v8 Ms1out $dummy_x $s1_y w 2 l 0.15 nf 1 m 1 guard 1 topc 0 botc 1 viagr 100
rect nwell 95.565 28.06 99.875 33.9
rect locali 97.4 31.3 98.05 31.8
rect metal1 99.5 29.3 100.0 [expr {$height - 1.0}]

# sum leaves the drain upwards, out downwards
rect metal1 [expr {$s1_x - 0.335}] 33.0 [expr {$s1_x - 0.105}] $sum_y
via metal1 metal4 [expr {$s1_x - 0.22}] $sum_y 0.5
rect metal2 [expr {$s1_x - 0.57}] [expr {$sum_y - 0.25}] $width [expr {$sum_y + 0.25}]
rect metal1 [expr {$s1_x + 0.29}] [expr {$out_y - 0.23}] [expr {$s1_x + 0.57}] 29.4
via metal1 metal2 [expr {$s1_x + 0.7}] $out_y 0.26
rect metal2 [expr {$s1_x + 0.47}] [expr {$out_y - 0.25}] $width [expr {$out_y + 0.25}]
rect metal1 [expr {$s1_x + 0.105}] 30.35 [expr {$dummy_x - 0.105}] 30.65
rect metal1 [expr {$dummy_x - 0.335}] 32.1 [expr {$dummy_x + 0.335}] 32.4
via metal2 metal3 97.72 9.635 0.3
rect metal2 97.52 9.635 97.92 $out_y

# S1 gates come up the east column from the channel
rect metal1 [expr {$s1_x - 0.145}] 25.4 [expr {$s1_x + 0.145}] 28.8
gate_drop p1e_b $s1_x 25.6
rect metal1 [expr {$dummy_x - 0.145}] 25.3 [expr {$dummy_x + 0.145}] 29.8
gate_drop p1e_buf $dummy_x 25.5

foreach {net x_end} {p1e_b 96.62 p1e_buf 98.82 p1_b 71.02 p1_buf 68.42 p2_b 72.82 p2_buf 75.42} {
    channel_line $net [expr {$x_end + 0.25}]
}

# 3 x 3 unit array: Cf in the centre, Cin on the sides, dummies at the corners
set unit 6.92
set pitch 10.92
set gap [expr {$pitch - $unit}]
set array_x 63.0
set array_y 20.2
set span [expr {2 * $pitch + $unit}]
for {set column_index 0} {$column_index < 3} {incr column_index} {
    for {set row_index 0} {$row_index < 3} {incr row_index} {
        mim [expr {$array_x + $column_index * $pitch}] [expr {$array_y + $row_index * $pitch}] $unit 2.4
    }
}
proc gap_x {index} { return [expr {$::array_x + $index * $::pitch - $::gap / 2.0}] }
proc gap_y {index} { return [expr {$::array_y + $index * $::pitch - $::gap / 2.0}] }

# sum on the top plates, one metal4 cross out to S1
set centre_x [expr {$array_x + $pitch + $unit / 2.0}]
rect metal4 [expr {$centre_x - 0.5}] [expr {$array_y + 3.0}] [expr {$centre_x + 0.5}] [expr {$array_y + 2 * $pitch + 3.9}]
rect metal4 [expr {$array_x + 3.0}] [expr {$sum_y - 0.5}] [expr {$s1_x + 0.13}] [expr {$sum_y + 0.5}]

# every active unit gets the same four metal4 arms over its plate edges, so
# that Cf and each Cin see the same strap-to-bottom-plate fringe
foreach {column_index row_index} {1 1 1 0 0 1 2 1 1 2} {
    set middle_x [expr {$array_x + $column_index * $pitch + $unit / 2.0}]
    set middle_y [expr {$array_y + $row_index * $pitch + $unit / 2.0}]
    set reach [expr {$unit / 2.0 + 1.5}]
    rect metal4 [expr {$middle_x - 0.5}] [expr {$middle_y - $reach}] [expr {$middle_x + 0.5}] [expr {$middle_y + $reach}]
    rect metal4 [expr {$middle_x - $reach}] [expr {$middle_y - 0.5}] [expr {$middle_x + $reach}] [expr {$middle_y + 0.5}]
}

# vss ring around the array, joined to the Cx plate on the west
set ring_west [expr {$array_x - 3.8}]
set ring_east [expr {$array_x + $span + 3.8}]
set ring_south [expr {$array_y - 3.8}]
set ring_north [expr {$array_y + $span + 3.8}]
rect metal3 $ring_west $ring_south [expr {$ring_west + 0.8}] $ring_north
rect metal3 [expr {$ring_east - 0.8}] $ring_south $ring_east $ring_north
rect metal3 $ring_west $ring_south $ring_east [expr {$ring_south + 0.8}]
rect metal3 $ring_west [expr {$ring_north - 0.8}] $ring_east $ring_north

# dummies: top plate to bottom plate on the tab, tab to the ring
foreach {column_index row_index} {0 0 2 0 0 2 2 2} {
    set x [expr {$array_x + $column_index * $pitch}]
    set y [expr {$array_y + $row_index * $pitch}]
    via metal3 metal4 [expr {$x - 1.2}] [expr {$y - 1.2}] 0.5
    rect metal4 [expr {$x - 1.55}] [expr {$y - 1.55}] [expr {$x + 1.0}] [expr {$y - 0.85}]
    rect metal4 [expr {$x + 0.3}] [expr {$y - 1.55}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}
rect metal3 [expr {$array_x - 3.2}] [expr {$array_y - 2.4}] [expr {$array_x - 2.2}] [expr {$array_y - 1.6}]
rect metal3 [expr {$array_x - 3.2}] [expr {[gap_y 2] - 0.4}] [expr {$array_x - 2.2}] [expr {[gap_y 2] + 0.4}]
rect metal3 [expr {[gap_x 2] - 0.4}] [expr {$array_y - 3.2}] [expr {[gap_x 2] + 0.4}] [expr {$array_y - 2.2}]
rect metal3 [gap_x 2] [expr {[gap_y 2] - 0.4}] [expr {$ring_east - 0.6}] [expr {[gap_y 2] + 0.4}]

# col: the four Cin tabs to one metal2 tree under the array, down to its port
foreach {column_index row_index} {0 1 1 0 2 1 1 2} {
    via metal2 metal3 [gap_x $column_index] [gap_y $row_index] 0.5
}
set col_x [gap_x 0]
set trunk_y [expr {[gap_y 1] + 1.0}]
rect metal2 [expr {$col_x - 0.25}] 0 [expr {$col_x + 0.25}] [expr {$trunk_y + 0.25}]
rect metal2 $col_x [expr {[gap_y 0] - 0.25}] [gap_x 1] [expr {[gap_y 0] + 0.25}]
rect metal2 [expr {$col_x - 0.25}] [expr {$trunk_y - 0.25}] [expr {[gap_x 2] + 0.25}] [expr {$trunk_y + 0.25}]
rect metal2 [expr {[gap_x 2] - 0.25}] [gap_y 1] [expr {[gap_x 2] + 0.25}] $trunk_y
rect metal2 [expr {[gap_x 1] - 0.25}] $trunk_y [expr {[gap_x 1] + 0.25}] [gap_y 2]

# plate: Cf tab down on metal1 under the array, metal2 into the switch pairs
set plate_x [gap_x 1]
via metal1 metal3 $plate_x [gap_y 1] 0.5
rect metal1 [expr {$plate_x - 0.15}] 11.6 [expr {$plate_x + 0.15}] [gap_y 1]
via metal1 metal2 $plate_x 11.6 0.26
rect metal2 [expr {$plate_x - 0.15}] 4.35 [expr {$plate_x + 0.15}] 11.6

# reset-phase load: four large units on one vss metal3 plate
set load_x 2.0
set load_y 18.4
set load_unit 27.24
set load_pitch 29.24
rect metal3 [expr {$load_x - 1.0}] [expr {$load_y - 1.0}] [expr {$load_x + $load_pitch + $load_unit + 1.0}] [expr {$load_y + $load_pitch + $load_unit + 1.0}]
for {set column_index 0} {$column_index < 2} {incr column_index} {
    for {set row_index 0} {$row_index < 2} {incr row_index} {
        mim [expr {$load_x + $column_index * $load_pitch}] [expr {$load_y + $row_index * $load_pitch}] $load_unit
    }
}
foreach row_index {0 1} {
    set y [expr {$load_y + $row_index * $load_pitch + 10.0}]
    rect metal4 [expr {$load_x + $load_unit - 0.5}] $y [expr {$load_x + $load_pitch + 0.5}] [expr {$y + 7.0}]
}
foreach column_index {0 1} {
    set x [expr {$load_x + $column_index * $load_pitch + 10.0}]
    rect metal4 $x [expr {$load_y + $load_unit - 0.5}] [expr {$x + 7.0}] [expr {$load_y + $load_pitch + 0.5}]
}
rect metal4 49.65 16.2 50.35 [expr {$load_y + 1.0}]
via metal2 metal4 50.0 16.55 0.5
rect metal2 49.85 10.29 50.15 16.55

# vss up the west edge to the load plate
via metal1 metal2 1.15 0.75 0.26
rect metal2 0.9 0.5 1.4 18.0
via metal2 metal3 1.15 17.75 0.3

# ports in the schematic's order
pin vdd metal1 0 [expr {$height - 1.5}] $width $height
pin vss metal1 0 0 $width 1.5
pin col metal2 [expr {$col_x - 0.25}] 0 [expr {$col_x + 0.25}] 2.0
pin sum metal2 [expr {$width - 1.5}] [expr {$sum_y - 0.25}] $width [expr {$sum_y + 0.25}]
pin out metal2 [expr {$width - 1.5}] [expr {$out_y - 0.25}] $width [expr {$out_y + 0.25}]
pin vref metal2 [expr {$pair_a - 0.7}] 0 [expr {$pair_a - 0.2}] 2.0
set x [lindex $column 0]
pin p1e metal2 [expr {$x - 0.57}] 0 [expr {$x - 0.07}] 2.0
set x [lindex $column 2]
pin p1 metal2 [expr {$x - 0.57}] 0 [expr {$x - 0.07}] 2.0
set x [lindex $column 4]
pin p2 metal2 [expr {$x - 0.57}] 0 [expr {$x - 0.07}] 2.0

finish
quit -noprompt

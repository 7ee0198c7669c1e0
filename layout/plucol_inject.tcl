source [file join [file dirname [info script]] common.tcl]

start plucol_inject

# a kit device flattened into the cell, so that its gate pad is judged
# together with the wire that covers it
proc device {args} {
    set name [place {*}$args]
    select cell $name
    flatten -doinplace $name
    select clear
}

# minimum inverter, nfet in the bottom row and pfet in the top row; side is
# +1 for the output line east of the gate line, -1 for west
proc inverter {name x side} {
    set n $::nfet_y
    set p $::pfet_y
    device sky130_fd_pr__nfet_01v8 ${name}n $x $n w 0.42 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100
    device sky130_fd_pr__pfet_01v8 ${name}p $x $p w 0.84 l 0.15 nf 1 m 1 guard 1 topc 0 botc 1 viagt 100
    set source [expr {$x - $side * 0.22}]
    rect metal1 [expr {$source - 0.115}] [expr {$n - 0.8}] [expr {$source + 0.115}] [expr {$n - 0.3}]
    rect metal1 [expr {$source - 0.115}] [expr {$p + 0.5}] [expr {$source + 0.115}] [expr {$p + 1.0}]
    rect metal1 [expr {$x - 0.145}] [expr {$n + 0.215}] [expr {$x + 0.145}] [expr {$p - 0.445}]
    set output [expr {$x + $side * 0.43}]
    rect metal1 [expr {$output - 0.14}] [expr {$n - 0.365}] [expr {$output + 0.14}] [expr {$p + 0.6}]
}

# a metal5 line across the cell, with its drop to metal2 at x
proc line_drop {x y} {
    rect metal5 0 [expr {$y - 0.8}] 20 [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    via metal2 metal4 $x $y 0.32
}

# a supply line on metal5 tied to its strap
proc supply_line {x y} {
    rect metal5 0 [expr {$y - 0.8}] 20 [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

set width 20.0
set height 19.4
set nfet_y 2.21
set pfet_y 17.08
set switch_y 4.0
set pass_y 13.5

# straps and the column track
rect metal4 0.4 0 1.6 $height
rect metal4 18.4 0 19.6 $height
rect metal4 9.7 0 10.3 $height

# supply buses on the tap rings
rect metal1 0.84 1.255 18.9 1.485
via metal1 metal4 1.1 1.37 0.32
rect metal1 1.4 18.04 19.16 18.27
via metal1 metal4 18.9 18.155 0.32
supply_line 1.0 1.6
supply_line 19.0 17.6

# one half per level, mirrored about the column track: inverters outside,
# the nfet switch in the bottom row and the pfet switch in the top row
proc at {x} {
    return [expr {10.0 - $::side * (10.0 - $x)}]
}
array set control_y {lo 8.0 hi 11.2}
foreach {level side} {lo 1 hi -1} {
    inverter M${level}1 [at 2.2] $side
    inverter M${level}2 [at 4.3] $side
    device sky130_fd_pr__nfet_01v8_lvt M${level}n [at 6.4] $switch_y w 4 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100
    device sky130_fd_pr__pfet_01v8_lvt M${level}p [at 8.3] $pass_y w 8 l 0.35 nf 1 m 1 guard 1 topc 0 botc 1 viagt 100

    # second inverter to the nfet gate
    set x1 [at 4.59]
    set x2 [at 6.545]
    rect metal1 [expr {min($x1, $x2)}] 6.005 [expr {max($x1, $x2)}] 6.235

    # first inverter to the second and, on metal2, to the pfet gate
    set x1 [at 2.49]
    set x2 [at 4.445]
    rect metal1 [expr {min($x1, $x2)}] 8.885 [expr {max($x1, $x2)}] 9.115
    via metal1 metal2 [at 3.4] 9.0 0.26
    set x1 [at 8.07]
    set x2 [at 8.53]
    rect metal1 [expr {min($x1, $x2)}] 8.8 [expr {max($x1, $x2)}] 9.475
    via metal1 metal2 [at 8.3] 9.0 0.26
    set x1 [at 3.4]
    set x2 [at 8.3]
    rect metal2 [expr {min($x1, $x2)}] 8.85 [expr {max($x1, $x2)}] 9.15

    # column side of both switches
    via metal1 metal2 [at 6.93] 3.0 0.26
    via metal1 metal2 [at 8.95] 15.0 0.26
    set x1 [at 6.93]
    rect metal2 [expr {min($x1, 10.0)}] 2.85 [expr {max($x1, 10.0)}] 3.15
    set x1 [at 8.95]
    rect metal2 [expr {min($x1, 10.0)}] 14.85 [expr {max($x1, 10.0)}] 15.15

    # level side of both switches, on metal3
    via metal1 metal3 [at 5.87] 4.8 0.32
    via metal1 metal3 [at 7.65] 12.0 0.32

    # control input beside the first inverter's gate line
    set x1 [at 1.6]
    set x2 [at 2.2]
    via metal1 metal2 $x1 $::control_y($level) 0.26
    rect metal1 [expr {min($x1, $x2)}] [expr {$::control_y($level) - 0.115}] [expr {max($x1, $x2)}] [expr {$::control_y($level) + 0.115}]
    set x2 [at 3.0]
    rect metal2 [expr {min($x1, $x2)}] [expr {$::control_y($level) - 0.15}] [expr {max($x1, $x2)}] [expr {$::control_y($level) + 0.15}]
    line_drop $x2 $::control_y($level)
}

# vtlo: both switches to a drop on its line
rect metal3 5.67 4.6 7.85 5.0
rect metal3 7.45 4.6 7.85 12.0
line_drop 6.8 4.8

# vthi: both switches up to a drop on its line
rect metal3 13.93 4.8 14.33 14.6
rect metal3 12.15 12.0 12.55 14.6
rect metal3 12.15 14.2 14.33 14.6
line_drop 13.2 14.4

# col from the switches onto the track
via metal2 metal4 10.0 3.0 0.32
via metal2 metal4 10.0 15.0 0.32

# wells of the top row
rect nwell 1.145 8.58 18.855 18.42

# ports in the schematic's order
pin vdd metal4 18.4 0 19.6 $height
pin vss metal4 0.4 0 1.6 $height
pin col metal4 9.7 0 10.3 $height
pin vtlo metal5 0 4.0 $width 5.6
pin vthi metal5 0 13.6 $width 15.2
pin tlo metal5 0 7.2 $width 8.8
pin thi metal5 0 10.4 $width 12.0

finish
quit -noprompt

source [file join [file dirname [info script]] common.tcl]

start plucol_colload

# a kit device flattened into the cell, so that its gate pad is judged
# together with the wire that covers it
proc device {args} {
    set name [place {*}$args]
    select cell $name
    flatten -doinplace $name
    select clear
}

# minimum inverter, nfet below and pfet above, input on the gate line
proc inverter {name x nfet_y pfet_y} {
    device sky130_fd_pr__nfet_01v8 ${name}n $x $nfet_y w 0.42 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100
    device sky130_fd_pr__pfet_01v8 ${name}p $x $pfet_y w 0.84 l 0.15 nf 1 m 1 guard 1 topc 0 botc 1 viagt 100
    rect metal1 [expr {$x - 0.335}] [expr {$nfet_y - 0.8}] [expr {$x - 0.105}] [expr {$nfet_y - 0.3}]
    rect metal1 [expr {$x - 0.335}] [expr {$pfet_y + 0.5}] [expr {$x - 0.105}] [expr {$pfet_y + 1.0}]
    rect metal1 [expr {$x - 0.145}] [expr {$nfet_y + 0.215}] [expr {$x + 0.145}] [expr {$pfet_y - 0.445}]
    rect metal1 [expr {$x + 0.29}] [expr {$nfet_y - 0.365}] [expr {$x + 0.57}] [expr {$pfet_y + 0.6}]
}

# a supply line on metal5 tied to its strap
proc supply_line {x y} {
    rect metal5 0 [expr {$y - 0.8}] 20 [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

set width 20.0
set height 140.1
set pad_y 138.5

# straps and the column track
rect metal4 0.4 0 1.6 $height
rect metal4 18.4 0 19.6 $height
rect metal4 9.7 0 10.3 $height

# band limit: three strips on one vss plate, col on the track above them
set cap_width 16.6
set cap_length 44.57
set cap_gap 0.84
set cap_x 1.7
rect metal3 0.86 0.86 18.6 [expr {1.0 + 3 * $cap_length + 2 * $cap_gap + 0.14}]
for {set index 0} {$index < 3} {incr index} {
    set y [expr {1.0 + $index * ($cap_length + $cap_gap)}]
    rect mimcap $cap_x $y [expr {$cap_x + $cap_width}] [expr {$y + $cap_length}]
    rect mimcc 9.84 [expr {$y + 0.2}] 10.16 [expr {$y + $cap_length - 0.2}]
}
foreach y {10.0 50.0 100.0} {
    via metal3 metal4 1.1 $y 0.32
}

# row of small devices under the top strip
set nfet_y 130.0
set pfet_y 133.0
inverter Minv1 5.4 $nfet_y $pfet_y
inverter Minv2 7.6 $nfet_y $pfet_y
rect nwell 4.345 [expr {$pfet_y - 1.34}] 8.655 [expr {$pfet_y + 1.34}]
device sky130_fd_pr__nfet_01v8 Mswitch 9.8 130.29 w 1 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100

# inverter chain into the switch gate
rect metal1 5.69 131.2 7.745 131.5
rect metal1 7.89 130.795 9.945 131.025

# sink and cascode
set sink_y 117.0
set cascode_y 119.6
device sky130_fd_pr__nfet_01v8 Msink 6.5 $sink_y w 5.35 l 8 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100
device sky130_fd_pr__nfet_01v8 Mcasc 14.0 $cascode_y w 16 l 0.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 100
rect metal1 2.24 [expr {$sink_y - 3.3}] 2.47 [expr {$sink_y - 2.7}]
rect metal1 10.53 [expr {$sink_y - 0.15}] 13.72 [expr {$sink_y + 0.15}]

# vss: ring metal1 to the plate at the west edge
rect metal1 0.85 129.045 14.8 129.275
rect metal1 14.5 128.1 14.8 129.275
via metal1 metal3 1.1 129.16 0.3
rect metal1 0.85 [expr {$sink_y - 3.42}] 1.85 [expr {$sink_y - 3.19}]
via metal1 metal3 1.1 [expr {$sink_y - 3.305}] 0.3

# vdd: pad at the east end of the band, metal1 bar over the pfet rings
via metal2 metal4 18.8 $pad_y 0.32
rect metal2 18.65 134.08 18.95 $pad_y
via metal1 metal2 18.8 134.08 0.26
rect metal1 4.635 133.93 18.95 134.23

# col: track down to the switch drain
via metal2 metal4 10.0 $pad_y 0.32
rect metal2 9.85 129.87 10.15 $pad_y
via metal1 metal2 10.33 130.1 0.26
rect metal2 9.85 129.97 10.46 130.23

# drain: switch source to the cascode drain
via metal1 metal2 9.27 130.1 0.26
rect metal2 9.12 127.25 9.42 130.1
rect metal2 9.12 127.25 14.72 127.55
via metal1 metal2 14.72 127.4 0.26

# vbn to the sink gate
via metal2 metal4 2.5 $pad_y 0.32
rect metal2 2.35 119.8 2.65 $pad_y
rect metal2 2.35 119.565 3.13 120.025
via metal1 metal2 2.9 119.795 0.26

# vbnc to the cascode gate from below
via metal2 metal4 3.7 $pad_y 0.32
rect metal2 3.55 110.95 3.85 $pad_y
rect metal2 3.55 110.95 14.0 111.25
via metal1 metal2 14.0 111.1 0.26
rect metal1 13.77 110.9 14.23 111.595

# load: metal5 line down to the first inverter's gate line
supply_line 5.4 $pad_y
via metal2 metal4 5.4 $pad_y 0.32
rect metal2 4.55 138.25 5.65 138.75
rect metal2 4.55 131.4 4.85 $pad_y
via metal1 metal2 4.7 131.5 0.26
rect metal1 4.7 131.37 5.4 131.63

# shared supply lines
supply_line 1.0 132.1
supply_line 19.0 135.3

# ports in the schematic's order
pin vdd metal4 18.4 0 19.6 $height
pin vss metal4 0.4 0 1.6 $height
pin col metal4 9.7 0 10.3 $height
pin vbn metal4 2.2 [expr {$pad_y - 0.25}] 2.8 $height
pin vbnc metal4 3.4 [expr {$pad_y - 0.25}] 4.0 $height
pin load metal5 0 [expr {$pad_y - 0.8}] $width [expr {$pad_y + 0.8}]

finish
quit -noprompt

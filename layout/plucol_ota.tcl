source [file join [file dirname [info script]] common.tcl]

start plucol_ota

set transistors {}
set width 66.2
set height 40.0

# kit transistors without their own tap ring; each group gets one ring below
proc mos {model name x y args} {
    place sky130_fd_pr__$model $name $x $y guard 0 m 1 {*}$args
    lappend ::transistors $name
}

# tap rings on the given centre lines, local interconnect only
proc substrate_ring {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::subconn_guard_draw
}

# one straight side of a substrate tap, contacts held back by inset at each end
proc tap_side {x1 y1 x2 y2 {inset 0.3}} {
    set half 0.085
    rect psd [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    rect li [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    if {$y1 == $y2} {
        rect psc [expr {$x1 + $inset}] [expr {$y1 - $half}] [expr {$x2 - $inset}] [expr {$y2 + $half}]
    } else {
        rect psc [expr {$x1 - $half}] [expr {$y1 + $inset}] [expr {$x2 + $half}] [expr {$y2 - $inset}]
    }
}

proc well_ring {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::nwell_draw
}

# from a source or drain strip up to a metal2 bus
proc strip_via {x y} {
    via metal1 metal2 $x $y 0.26
}

# horizontal and vertical wires of a given width around a centre line
proc hwire {layer x1 x2 y {wide 0.4}} {
    set half [expr {$wide / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {wide 0.4}} {
    set half [expr {$wide / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# a metal3 line from y down to a metal2 port on the bottom edge
proc drop {name x y} {
    via metal2 metal3 $x 1.2 0.28
    vwire metal3 $x 1.2 $y
    pin $name metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1.6
}

# supply rails
rect metal1 0 0 $width 1.5
rect metal1 0 [expr {$height - 1.5}] $width $height

# mirror row: cascodes at the ends, mirror pair with dummies between
set row_y 6.0
mos nfet_01v8 Mcasn_right 4.6 $row_y w 4 l 1 nf 2 topc 1 botc 0
mos nfet_01v8 Dmirror_west 8.4 $row_y w 6 l 3 nf 1 topc 1 botc 0
mos nfet_01v8 Mmirror_right 14.2 $row_y w 6 l 3 nf 2 topc 1 botc 0
mos nfet_01v8 Mmirror_left 21.6 $row_y w 6 l 3 nf 2 topc 1 botc 0
mos nfet_01v8 Dmirror_east 27.4 $row_y w 6 l 3 nf 1 topc 1 botc 0
mos nfet_01v8 Mcasn_left 31.2 $row_y w 4 l 1 nf 2 topc 1 botc 0

substrate_ring 2.5 2.2 39.9 9.9
rect metal1 2.4 0 40.0 2.35
rect mcon 2.7 2.115 39.7 2.285

# mirror sources and dummies to the ring
foreach x {6.755 10.045 10.91 17.49 18.31 24.89 25.755 29.045} {
    rect metal1 [expr {$x - 0.115}] 2.1 [expr {$x + 0.115}] 2.9
}
foreach x {8.4 27.4} {
    rect metal1 [expr {$x - 1.76}] 8.745 [expr {$x + 1.76}] 9.235
}

# mirror gates, then the cascode gates
rect metal1 11.075 9.005 24.725 9.235
rect metal1 3.475 8.005 5.725 8.235
rect metal1 29.475 8.005 32.925 8.235

# mirror_right and mirror_left at equal length, out and mirror above them
foreach x {3.31 5.89 14.2 21.6 29.91 32.49} {
    strip_via $x 4.5
}
hwire metal2 3.08 14.43 4.5
hwire metal2 21.37 32.72 4.5

strip_via 4.6 5.9
hwire metal2 0 43.44 5.9 0.5

strip_via 31.2 7.3
via metal1 metal2 23.9 9.23 0.26
vwire metal2 23.9 7.3 9.46
hwire metal2 23.67 46.34 7.3

# cascode gates to vbnc
foreach x {4.6 31.2} {
    via metal1 metal2 $x 8.23 0.26
    vwire metal2 $x 8.23 10.8
}
hwire metal2 4.37 37.1 10.6

# input pair: A B B A B A A B with a dummy at each end
# the inn fingers take their gate contact below, so they sit 0.31 um lower to line up the channels
set pair_y 16.5
set pair_low [expr {$pair_y - 0.31}]
set pair_x {3.7 5.2 6.7 8.2 9.7 11.2 12.7 14.2 15.7 17.2}
set pair_role {D A B B A B A A B D}
set inp_index 0
set inn_index 0
foreach x $pair_x role $pair_role {
    switch $role {
        A {
            incr inp_index
            mos nfet_01v8_lvt Minp$inp_index $x $pair_y w 4 l 0.5 nf 1 topc 1 botc 0
        }
        B {
            incr inn_index
            mos nfet_01v8_lvt Minn$inn_index $x $pair_low w 4 l 0.5 nf 1 topc 0 botc 1
            via metal1 metal2 $x 13.9 0.26
        }
        D {
            mos nfet_01v8_lvt Dpair_[expr {$x < 10 ? "west" : "east"}] $x $pair_low w 4 l 0.5 nf 1 topc 0 botc 1
            rect metal1 [expr {$x - 0.51}] 12.9 [expr {$x + 0.51}] 14.45
        }
    }
}

substrate_ring 2.5 13.0 18.4 19.4
# ring metal only at the dummies, to keep vss away from inn
rect metal1 2.4 12.84 4.3 13.16
rect mcon 2.7 12.915 4.2 13.085
rect metal1 16.6 12.84 18.5 13.16
rect mcon 16.7 12.915 18.2 13.085
rect metal1 2.4 2.05 2.6 13.1

# sources on the left in the west half and on the right in the east half, so the sides mirror
foreach x {4.805 6.305 7.805 9.305 11.595 13.095 14.595 16.095} {
    strip_via $x 15.2
}
foreach x {5.595 10.095 12.305 13.805} {
    strip_via $x 16.4
}
foreach x {7.095 8.595 10.805 15.305} {
    strip_via $x 17.6
}
hwire metal2 4.575 34.735 15.2
hwire metal2 5.365 14.035 16.4
hwire metal2 6.865 15.535 17.6

# inn stays on metal2 from the west edge to its four gates
hwire metal2 1.0 15.93 13.9 0.3

# inp gates
rect metal1 4.97 18.505 19.73 18.735

# tail: four cascoded units with a dummy column at each end
set tail_x {22.5 25.6 28.7 31.8 34.9 38.0}
set unit 0
foreach x $tail_x {
    if {$x == 22.5 || $x == 38.0} {
        mos nfet_01v8 Dtail_[expr {$x < 30 ? "west" : "east"}] $x 11.7 w 2 l 2 nf 1 topc 1 botc 0
        mos nfet_01v8 Dtail_cas_[expr {$x < 30 ? "west" : "east"}] $x 15.0 w 2 l 0.5 nf 1 topc 1 botc 0
        rect metal1 [expr {$x - 1.26}] 12.445 [expr {$x + 1.26}] 12.935
        rect metal1 [expr {$x - 0.51}] 12.4 [expr {$x + 0.51}] 16.235
        rect metal1 [expr {$x - 1.26}] 9.8 [expr {$x - 1.03}] 10.6
        rect metal1 [expr {$x + 1.03}] 9.8 [expr {$x + 1.26}] 10.6
        continue
    }
    incr unit
    mos nfet_01v8 Mtail$unit $x 11.7 w 2 l 2 nf 1 topc 1 botc 0
    mos nfet_01v8 Mtail_cas$unit $x 15.0 w 2 l 0.5 nf 1 topc 1 botc 0
    rect metal1 [expr {$x - 1.26}] 9.8 [expr {$x - 1.03}] 10.6
    strip_via [expr {$x + 1.145}] 12.0
    strip_via [expr {$x + 0.395}] 14.1
    rect metal2 [expr {$x + 0.945}] 11.77 [expr {$x + 1.345}] 14.3
    rect metal2 [expr {$x + 0.165}] 13.9 [expr {$x + 1.345}] 14.3
    strip_via [expr {$x - 0.395}] 15.2
}

# the tail ring stands on the top side of the mirror ring; its west contacts stop short of that side
tap_side 20.6 16.8 39.9 16.8
tap_side 20.6 9.9 20.6 16.8 0.45
tap_side 39.9 9.9 39.9 16.8
rect metal1 20.5 9.74 40.0 10.06
rect mcon 20.7 9.815 39.8 9.985

# tail gates on vbn, tail cascode gates on vbnc
rect metal1 24.62 12.705 35.88 12.935
rect metal1 25.37 16.005 37.13 16.235
via metal1 metal2 36.9 16.12 0.26
vwire metal2 36.9 10.4 16.35

# fold sources alternate right and left between two dummies, cascodes at the east end
set fold_y 29.7
mos pfet_01v8 Dfold_west 4.4 $fold_y w 16 l 2 nf 1 topc 0 botc 1
set fold_x {8.7 14.1 19.5 24.9 30.3 35.7}
set fold_side {right left right left right left}
set right_index 0
set left_index 0
foreach x $fold_x side $fold_side {
    if {$side eq "right"} {
        incr right_index
        mos pfet_01v8 Mfold_right$right_index $x $fold_y w 16 l 2 nf 2 topc 0 botc 1
        strip_via $x 25.2
    } else {
        incr left_index
        mos pfet_01v8 Mfold_left$left_index $x $fold_y w 16 l 2 nf 2 topc 0 botc 1
        strip_via $x 24.0
    }
    foreach offset {-2.29 2.29} {
        set strip [expr {$x + $offset}]
        rect metal1 [expr {$strip - 0.115}] 37.8 [expr {$strip + 0.115}] 38.6
    }
}
mos pfet_01v8 Dfold_east 40.0 $fold_y w 16 l 2 nf 1 topc 0 botc 1
foreach x {4.4 40.0} {
    rect metal1 [expr {$x - 1.26}] 21.445 [expr {$x + 1.26}] 21.98
    rect metal1 [expr {$x - 1.26}] 37.8 [expr {$x - 1.03}] 38.6
    rect metal1 [expr {$x + 1.03}] 37.8 [expr {$x + 1.26}] 38.6
}

mos pfet_01v8 Mcasp_right 43.2 27.7 w 12 l 0.75 nf 2 topc 0 botc 1
mos pfet_01v8 Mcasp_left 46.1 27.7 w 12 l 0.75 nf 2 topc 0 botc 1
foreach x {42.16 44.24} {
    strip_via $x 25.2
}
foreach x {45.06 47.14} {
    strip_via $x 24.0
}

rect nwell 2.2 20.5 48.2 39.0
well_ring 2.5 20.8 47.9 38.7
rect mcon 2.7 38.615 47.7 38.785

# fold_left starts west of its first drain so both folding nodes carry the same length of bus
hwire metal2 8.47 44.47 25.2
hwire metal2 11.37 47.37 24.0

# fold gates on vbp, cascode gates on vbpc
rect metal1 6.575 21.445 37.825 21.675
rect metal1 42.325 21.445 47.6 21.675

# folding nodes down to the pair on metal3, equal lengths
via metal2 metal3 12.0 24.0 0.28
via metal2 metal3 12.0 16.4 0.28
vwire metal3 12.0 16.4 24.0
via metal2 metal3 11.2 25.2 0.28
via metal2 metal3 11.2 17.6 0.28
vwire metal3 11.2 17.6 25.2

# cascode drains: out and mirror rise east of the tail
via metal2 metal3 43.2 5.9 0.28
via metal1 metal4 43.2 23.0 0.32
vwire metal3 43.2 5.9 23.0
via metal2 metal3 46.1 7.3 0.28
via metal1 metal3 46.1 23.0 0.32
vwire metal3 46.1 7.3 23.0

# load capacitor, top plate on out through metal4, bottom plate strapped down to vss
place sky130_fd_pr__cap_mim_m3_1 XCout 57.4 31.2 w 15.66 l 15.66
rect metal4 42.94 22.74 49.6 24.2
rect metal3 62.0 0.3 65.5 23.4
via metal1 metal3 63.75 0.8 1.0

# bias and input drops to the bottom edge
via metal1 metal3 19.5 18.62 0.28
via metal1 metal3 34.3 12.82 0.28
via metal2 metal3 36.9 10.6 0.28
via metal1 metal2 37.3 21.5 0.26
hwire metal2 37.3 39.5 21.5
via metal2 metal3 39.5 21.5 0.28
via metal1 metal3 47.4 21.45 0.28

# the transistor subcells have no taps of their own, so Magic would count latch-up
# and well-tap errors inside each one; they are flattened into the cell instead
foreach name $transistors {
    select cell $name
    flatten -doinplace
}
select clear

# ports in schematic order
pin vdd metal1 0 [expr {$height - 1.5}] $width $height
pin vss metal1 0 0 $width 1.5
drop inp 19.5 18.62
pin inn metal2 0 13.65 1.5 14.15
pin out metal2 0 5.65 1.5 6.15
drop vbn 34.3 12.82
drop vbnc 36.9 10.6
drop vbp 39.5 21.5
drop vbpc 47.4 21.45

finish
quit -noprompt

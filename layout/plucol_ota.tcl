source [file join [file dirname [info script]] common.tcl]

start plucol_ota

set devices {}
set width 20.0
set height 81.4

proc hwire {layer x1 x2 y {wide 0.4}} {
    set half [expr {$wide / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {wide 0.4}} {
    set half [expr {$wide / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# supply straps and tracks
set vss_x 1.08
set vdd_x 18.92
set track_x {vbn 2.5 vbnc 3.7 vbp 4.9 vbpc 6.1 inp 7.3 inn 11.8 out 13.6}
array set track $track_x

# input pair: A B B A B A A B with a dummy at each end
# the inn fingers take their gate contact below, so they sit 0.31 um lower to line up the channels
set pair_y 4.5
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
            via metal1 metal2 $x 1.9 0.26
        }
        D {
            mos nfet_01v8_lvt Dpair_[expr {$x < 10 ? "west" : "east"}] $x $pair_low w 4 l 0.5 nf 1 topc 0 botc 1
            rect metal1 [expr {$x - 0.51}] 0.9 [expr {$x + 0.51}] 2.45
        }
    }
}

substrate_ring 2.5 1.02 18.4 7.4
# ring metal only at the dummies, to keep vss away from inn
rect metal1 0.82 0.86 4.3 1.18
rect mcon 2.7 0.935 4.2 1.105
rect metal1 16.6 0.86 18.5 1.18
rect mcon 16.7 0.935 18.2 1.105
stack metal1 $vss_x 1.1

# sources on the left in the west half and on the right in the east half, so the sides mirror
foreach x {4.805 6.305 7.805 9.305 11.595 13.095 14.595 16.095} {
    strip_via $x 3.2
}
foreach x {5.595 10.095 12.305 13.805} {
    strip_via $x 4.4
}
foreach x {7.095 8.595 10.805 15.305} {
    strip_via $x 5.6
}
hwire metal2 4.575 16.325 3.2
hwire metal2 5.365 14.035 4.4
hwire metal2 6.865 15.535 5.6

# inn: one short metal2 bus under its four gates, straight down to the sum track
hwire metal2 6.47 15.93 1.9 0.3
rect metal2 10.97 1.29 12.06 2.16
stack metal2 $track(inn) 1.55

# vss shields between out and inn, metal3 under the out track and metal4 between the tracks.
# Without them the metal4 sidewalls couple 0.1 fF from out into inn, which adds to Cf and
# costs 0.1 % of gain.
rect metal3 12.4 0.85 17.45 2.8
via metal1 metal3 17.2 1.6 0.28
rect metal4 12.4 0.85 13.0 3.2
via metal3 metal4 12.7 2.4 0.32

# inp gates up to the vref track
rect metal1 4.97 6.505 14.43 6.735
stack metal1 $track(inp) 6.95

# tail: four cascoded units with a dummy column at each end
set tail_y 10.0
set tail_cas_y 13.3
set tail_x {2.75 5.65 8.55 11.45 14.35 17.25}
set unit 0
foreach x $tail_x {
    if {$x == [lindex $tail_x 0] || $x == [lindex $tail_x end]} {
        set side [expr {$x < 10 ? "west" : "east"}]
        mos nfet_01v8 Dtail_$side $x $tail_y w 2 l 2 nf 1 topc 1 botc 0
        mos nfet_01v8 Dtail_cas_$side $x $tail_cas_y w 2 l 0.5 nf 1 topc 1 botc 0
        rect metal1 [expr {$x - 1.26}] 10.745 [expr {$x + 1.26}] 11.235
        rect metal1 [expr {$x - 0.51}] 10.7 [expr {$x + 0.51}] 14.535
        rect metal1 [expr {$x - 1.26}] 8.1 [expr {$x - 1.03}] 8.9
        rect metal1 [expr {$x + 1.03}] 8.1 [expr {$x + 1.26}] 8.9
        continue
    }
    incr unit
    mos nfet_01v8 Mtail$unit $x $tail_y w 2 l 2 nf 1 topc 1 botc 0
    mos nfet_01v8 Mtail_cas$unit $x $tail_cas_y w 2 l 0.5 nf 1 topc 1 botc 0
    rect metal1 [expr {$x - 1.26}] 8.1 [expr {$x - 1.03}] 8.9
    strip_via [expr {$x + 1.145}] 10.3
    strip_via [expr {$x + 0.395}] 12.4
    rect metal2 [expr {$x + 0.945}] 10.07 [expr {$x + 1.345}] 12.6
    rect metal2 [expr {$x + 0.165}] 12.2 [expr {$x + 1.345}] 12.6
    strip_via [expr {$x - 0.395}] 13.5
}

substrate_ring 1.02 8.2 18.98 15.1
rect metal1 0.82 8.04 19.1 8.36
rect mcon 1.3 8.115 18.7 8.285
stack metal1 $vss_x 8.2

# tail gates on vbn, tail cascode gates on vbnc
rect metal1 4.67 11.005 15.33 11.235
via metal1 metal2 5.65 11.12 0.26
hwire metal2 $track(vbn) 5.65 11.12 0.3
stack metal2 $track(vbn) 11.12
rect metal1 4.27 14.305 14.58 14.535
via metal1 metal2 4.5 14.42 0.26
hwire metal2 $track(vbnc) 4.5 14.42 0.3
stack metal2 $track(vbnc) 14.42

# tail node down to the pair sources
hwire metal2 5.025 14.185 13.5
via metal2 metal3 9.0 13.5 0.28
via metal2 metal3 9.0 3.2 0.28
vwire metal3 9.0 3.2 13.5

# folding nodes: metal3 past the tail, metal2 under the load capacitor, equal lengths
set fold_right_x 11.2
set fold_left_x 12.0
set fold_turn_y 16.4
via metal2 metal3 $fold_left_x 4.4 0.28
via metal2 metal3 $fold_left_x $fold_turn_y 0.28
vwire metal3 $fold_left_x 4.4 $fold_turn_y
via metal2 metal3 $fold_right_x 5.6 0.28
via metal2 metal3 $fold_right_x $fold_turn_y 0.28
vwire metal3 $fold_right_x 5.6 $fold_turn_y

# fold sources, turned, alternating right and left between two dummies, cascodes on top
set fold_x 9.8
set fold_gate_x [expr {$fold_x - 8.2}]
set fold_east [expr {$fold_x + 8.18}]
set fold_y {21.6 26.8 32.0 37.2 42.4 47.6}
set fold_side {right left right left right left}
set fold_dummy_y {17.6 51.6}
set casp_x 11.8
set casp_right_y 54.45
set casp_left_y 57.2
set vdd_edge 18.6

foreach y $fold_dummy_y name {Dfold_south Dfold_north} {
    mos_turned pfet_01v8 $name $fold_x $y w 16 l 2 nf 1 topc 0 botc 1
    rect metal1 [expr {$fold_x - 8.255}] [expr {$y + 0.6}] [expr {$fold_x - 7.5}] [expr {$y + 1.26}]
    foreach offset {-1.145 1.145} {
        strip [expr {$fold_east - 0.1}] $vdd_edge [expr {$y + $offset}]
    }
}

set right_index 0
set left_index 0
foreach y $fold_y side $fold_side {
    if {$side eq "right"} {
        set name Mfold_right[incr right_index]
        strip_via $fold_right_x $y
    } else {
        set name Mfold_left[incr left_index]
        strip_via $fold_left_x $y
    }
    mos_turned pfet_01v8 $name $fold_x $y w 16 l 2 nf 2 topc 0 botc 1
    foreach offset {-2.29 2.29} {
        strip [expr {$fold_east - 0.1}] $vdd_edge [expr {$y + $offset}]
    }
    foreach offset {-1.145 1.145} {
        via metal1 metal2 $fold_gate_x [expr {$y + $offset}] 0.26
    }
}

mos_turned pfet_01v8 Mcasp_right $casp_x $casp_right_y w 12 l 0.75 nf 2 topc 0 botc 1
mos_turned pfet_01v8 Mcasp_left $casp_x $casp_left_y w 12 l 0.75 nf 2 topc 0 botc 1
foreach offset {-1.04 1.04} {
    strip_via $fold_right_x [expr {$casp_right_y + $offset}]
    strip_via $fold_left_x [expr {$casp_left_y + $offset}]
}
set casp_gate_x [expr {$casp_x - 6.2}]
foreach y [list $casp_right_y $casp_left_y] {
    foreach offset {-0.52 0.52} {
        via metal1 metal2 $casp_gate_x [expr {$y + $offset}] 0.26
    }
}

well_ring 1.15 15.9 18.7 58.8
rect metal1 18.54 16.2 18.86 58.5
rect mcon 18.615 16.3 18.785 58.4
foreach y {40.0 45.0 50.0 56.0} {
    stack metal1 $vdd_x $y
}

# fold buses from the turn up to the cascode sources
vwire metal2 $fold_right_x $fold_turn_y [expr {$casp_right_y + 1.04}]
vwire metal2 $fold_left_x $fold_turn_y [expr {$casp_left_y + 1.04}]

# fold gates on vbp, taken out above the load capacitor
set vbp_y 39.8
vwire metal2 $fold_gate_x [expr {[lindex $fold_y 0] - 1.145}] [expr {[lindex $fold_y end] + 1.145}]
hwire metal2 $fold_gate_x $track(vbp) $vbp_y
stack metal2 $track(vbp) $vbp_y

# cascode gates on vbpc
vwire metal2 $casp_gate_x [expr {$casp_right_y - 0.52}] [expr {$casp_left_y + 0.52}]
hwire metal2 $casp_gate_x $track(vbpc) $casp_left_y
rect metal2 [expr {$casp_gate_x - 0.23}] [expr {$casp_left_y - 0.8}] [expr {$track(vbpc) + 0.26}] [expr {$casp_left_y + 0.75}]
stack metal2 $track(vbpc) $casp_left_y

# cascode drains: out on its track, mirror up to the nmos block
stack metal1 $track(out) $casp_right_y
set mirror_x 15.5
strip_via $mirror_x $casp_left_y

# nmos block: output cascodes, then the mirror pair between two dummies, all turned
set nmos_x 11.8
set casn_x 13.8
set casn_right_y 60.9
set casn_left_y 62.9
set mirror_dummy_y {65.9 77.9}
set mirror_right_y 69.9
set mirror_left_y 73.9
set vss_edge 18.6
set nmos_east [expr {$nmos_x + 6.155}]

mos_turned nfet_01v8 Mcasn_right $casn_x $casn_right_y w 8 l 1 nf 1 topc 0 botc 1
mos_turned nfet_01v8 Mcasn_left $casn_x $casn_left_y w 8 l 1 nf 1 topc 0 botc 1
mos_turned nfet_01v8 Mmirror_right $nmos_x $mirror_right_y w 12 l 3 nf 1 topc 0 botc 1
mos_turned nfet_01v8 Mmirror_left $nmos_x $mirror_left_y w 12 l 3 nf 1 topc 0 botc 1
foreach y $mirror_dummy_y name {Dmirror_south Dmirror_north} {
    mos_turned nfet_01v8 $name $nmos_x $y w 12 l 3 nf 1 topc 0 botc 1
    rect metal1 [expr {$nmos_x - 6.235}] [expr {$y + 1.2}] [expr {$nmos_x - 5.5}] [expr {$y + 1.76}]
    foreach offset {-1.645 1.645} {
        strip [expr {$nmos_east - 0.1}] $vss_edge [expr {$y + $offset}]
    }
}

# mirror sources face each other
strip [expr {$nmos_east - 0.1}] $vss_edge [expr {$mirror_right_y + 1.645}]
strip [expr {$nmos_east - 0.1}] $vss_edge [expr {$mirror_left_y - 1.645}]

substrate_ring 1.02 59.6 18.7 80.2
rect metal1 0.82 80.04 18.86 80.36
rect mcon 1.3 80.115 18.4 80.285
rect metal1 18.54 59.9 18.86 80.36
rect mcon 18.615 60.0 18.785 79.9
stack metal1 $vss_x 80.2

# out on the lower strip of the right cascode
stack metal1 $track(out) [expr {$casn_right_y - 0.645}]

# mirror_right and mirror_left each on their own metal2 line
set mirror_right_x 16.5
set mirror_left_x 17.3
strip_via $mirror_right_x [expr {$casn_right_y + 0.645}]
strip_via $mirror_right_x [expr {$mirror_right_y - 1.645}]
vwire metal2 $mirror_right_x [expr {$casn_right_y + 0.645}] [expr {$mirror_right_y - 1.645}]
strip_via $mirror_left_x [expr {$casn_left_y + 0.645}]
strip_via $mirror_left_x [expr {$mirror_left_y + 1.645}]
vwire metal2 $mirror_left_x [expr {$casn_left_y + 0.645}] [expr {$mirror_left_y + 1.645}]

# mirror node: cascode drains and the mirror gates
set mirror_gate_x [expr {$nmos_x - 6.35}]
set mirror_gate_y [expr {($mirror_right_y + $mirror_left_y) / 2.0}]
strip_via $mirror_x [expr {$casn_left_y - 0.645}]
vwire metal2 $mirror_x $casp_left_y $mirror_gate_y
rect metal1 [expr {$nmos_x - 6.235}] [expr {$mirror_right_y - 1.48}] [expr {$nmos_x - 6.005}] [expr {$mirror_left_y + 1.48}]
via metal1 metal2 $mirror_gate_x $mirror_gate_y 0.26
hwire metal2 $mirror_gate_x $mirror_x $mirror_gate_y

# output cascode gates on vbnc
set casn_gate_x [expr {$casn_x - 4.35}]
foreach y [list $casn_right_y $casn_left_y] {
    via metal1 metal2 $casn_gate_x $y 0.26
}
vwire metal2 $casn_gate_x $casn_right_y $casn_left_y
set vbnc_y [expr {($casn_right_y + $casn_left_y) / 2.0}]
hwire metal2 $track(vbnc) $casn_gate_x $vbnc_y
stack metal2 $track(vbnc) $vbnc_y

# load capacitor over the fold sources, top plate on the out track
# 13.6 x 18.03 um has the area, and within 0.1 % the capacitance, of a 15.66 um square
set cap_x 4.5
set cap_y 18.1
set cap_w 13.6
set cap_l 18.03
set cap_x2 [expr {$cap_x + $cap_w}]
set cap_y2 [expr {$cap_y + $cap_l}]
rect metal3 [expr {$cap_x - 0.35}] [expr {$cap_y - 0.35}] [expr {$cap_x2 + 0.35}] [expr {$cap_y2 + 0.35}]
rect metal4 [expr {$cap_x + 0.195}] [expr {$cap_y + 0.195}] [expr {$cap_x2 - 0.195}] [expr {$cap_y2 - 0.195}]
rect mimcap $cap_x $cap_y $cap_x2 $cap_y2
rect mimcc [expr {$cap_x + 0.2}] [expr {$cap_y + 0.2}] [expr {$cap_x2 - 0.2}] [expr {$cap_y2 - 0.2}]
rect metal3 0.82 20.0 $cap_x 21.0
via metal3 metal4 $vss_x 20.5 0.32

# the transistor subcells have no taps of their own, so Magic would count latch-up
# and well-tap errors inside each one; they are flattened into the cell instead
foreach name $devices {
    select cell $name
    flatten -doinplace
}
select clear

# shared supply lines on metal5
proc supply_line {x y} {
    rect metal5 0 [expr {$y - 0.8}] $::width [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}
supply_line 1.0 9.8
supply_line 19.0 44.8

# ports in schematic order, all on metal4
proc track_pin {name y1 y2} {
    set x $::track($name)
    pin $name metal4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}
pin vdd metal4 18.4 0 19.6 $height
pin vss metal4 0.4 0 1.6 $height
track_pin inp 0 7.21
track_pin inn 0 1.81
track_pin out 0 $height
track_pin vbn 0 $height
track_pin vbnc 0 $height
track_pin vbp [expr {$vbp_y - 0.26}] $height
track_pin vbpc [expr {$casp_left_y - 0.26}] $height

finish
quit -noprompt

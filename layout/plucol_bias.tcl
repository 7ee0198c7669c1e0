source [file join [file dirname [info script]] common.tcl]

start plucol_bias

set devices {}
set width 20.0
set height 41.6

proc hwire {layer x1 x2 y {wide 0.3}} {
    set half [expr {$wide / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {wide 0.3}} {
    set half [expr {$wide / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# a horizontal poly resistor in segments of length each, stacked 0.83 um apart;
# returns the segment centre lines from the bottom up and the x of both ends
proc resistor {name x y length segments} {
    mos_turned res_high_po_0p35 $name $x $y w 0.35 l $length nx $segments
    set half [expr {($length - 0.16) / 2.0 + 2.16}]
    set rows {}
    for {set index 0} {$index < $segments} {incr index} {
        lappend rows [expr {$y + ($index - ($segments - 1) / 2.0) * 0.83}]
    }
    return [list $rows [expr {$x - $half}] [expr {$x + $half}]]
}

# metal1 joining the heads of two neighbouring segments at one end
proc jumper {end side y1 y2} {
    set inner [expr {$end - $side * 1.0}]
    set outer [expr {$end - $side * 0.03}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$y1 - 0.125}] [expr {max($inner, $outer)}] [expr {$y2 + 0.125}]
}

# segments in series, alternating ends, starting at the west end
proc series {rows west east} {
    set side 1
    for {set index 0} {$index < [llength $rows] - 1} {incr index} {
        set end [expr {$side > 0 ? $east : $west}]
        jumper $end $side [lindex $rows $index] [lindex $rows [expr {$index + 1}]]
        set side [expr {-$side}]
    }
}

set vss_x 1.08
set vdd_x 18.92
array set track {vbn 2.5 vbnc 3.7 vbp 4.9 vbpc 6.1 ibias 16.9}

# nmos band: the three matched sinks side by side, each cascode over the sink drain
set sink_y 3.3
set cascode_y [expr {$sink_y + 3.91}]
set ref_cascode_y [expr {$sink_y + 2.91}]
mos nfet_01v8 Mref 9.6 $sink_y w 2 l 2 nf 1 topc 0 botc 1
mos nfet_01v8 Mvbp_sink 12.8 $sink_y w 2 l 2 nf 1 topc 0 botc 1
mos nfet_01v8 Mvbpc_sink 16.0 $sink_y w 2 l 2 nf 1 topc 0 botc 1
mos nfet_01v8 Mref_cas 8.06 $ref_cascode_y w 2 l 0.5 nf 1 topc 1 botc 0
mos nfet_01v8_lvt Mvbp_cas_n 14.34 $cascode_y w 4 l 0.5 nf 1 topc 1 botc 0
mos nfet_01v8_lvt Mvbpc_cas_n 17.54 $cascode_y w 4 l 0.5 nf 1 topc 1 botc 0

substrate_ring 1.02 1.1 18.98 10.1
rect metal1 0.82 0.94 19.1 1.26
rect mcon 1.3 1.015 18.7 1.185
stack metal1 $vss_x 1.1

# sink drains up to the cascode sources
foreach x {8.455 13.945 17.145} {
    rect metal1 [expr {$x - 0.115}] 4.4 [expr {$x + 0.115}] 5.1
}

# sink sources: Mref and Mvbp_sink face each other, all three on a metal2 bus
rect metal1 10.63 2.9 11.77 4.0
strip_via 11.2 3.455
strip_via 14.855 3.455
hwire metal2 $vss_x 14.855 3.455
stack metal2 $vss_x 3.455

# vbn: both sink gates, down to a metal2 line and the track
rect metal1 11.82 2.065 16.98 2.295
strip_via 12.8 1.85
hwire metal2 $track(vbn) 12.8 1.85
stack metal2 $track(vbn) 1.85

# ibias: reference cascode drain round the west of Mref to its gate, and on
# metal2 to the lvt cascode gates and the ibias track
rect metal1 7.55 2.065 7.78 5.1
rect metal1 7.55 2.065 8.62 2.295
strip_via 7.665 6.055
vwire metal2 7.665 6.055 9.33
hwire metal2 7.665 $track(ibias) 9.33
rect metal1 14.11 9.215 17.77 9.445
strip_via 15.9 9.33
stack metal2 $track(ibias) 9.33

# vbnc: reference cascode gate to its track
rect metal1 6.64 7.215 8.29 7.445
via metal1 metal3 6.9 7.33 0.32
hwire metal3 $track(vbnc) 6.9 7.33
stack metal3 $track(vbnc) 7.33

# vbp and vbpc from the lvt cascode drains to their tracks
via metal1 metal3 14.735 6.3 0.32
hwire metal3 $track(vbp) 14.735 6.3
stack metal3 $track(vbp) 6.3
via metal1 metal3 17.935 8.3 0.32
hwire metal3 $track(vbpc) 17.935 8.3
stack metal3 $track(vbpc) 8.3

# pmos band: the two matched sources in rows, then the three matched cascodes, all turned
set big_x 9.8
set cascode_x 11.8
set big_y {13.75 18.95}
set cascode_rows {23.0 25.75 28.5}
mos_turned pfet_01v8 Mvbp $big_x [lindex $big_y 0] w 16 l 2 nf 2 topc 0 botc 1
mos_turned pfet_01v8 Mvbnc_source $big_x [lindex $big_y 1] w 16 l 2 nf 2 topc 0 botc 1
foreach name {Mvbp_cas Mvbnc_cas Mvbpc} y $cascode_rows {
    mos_turned pfet_01v8 $name $cascode_x $y w 12 l 0.75 nf 2 topc 0 botc 1
}

well_ring 1.15 10.9 18.7 30.1
rect metal1 18.54 11.2 18.86 29.8
rect mcon 18.615 11.3 18.785 29.7
foreach y {14.0 19.0 24.0 28.0} {
    stack metal1 $vdd_x $y
}

# big rows: sources east to the ring, gates on a metal2 line west of them
set gate_x [expr {$big_x - 8.2}]
foreach y $big_y {
    foreach offset {-2.29 2.29} {
        strip [expr {$big_x + 8.08}] 18.6 [expr {$y + $offset}]
    }
    foreach offset {-1.145 1.145} {
        strip_via $gate_x [expr {$y + $offset}]
    }
}
vwire metal2 $gate_x [expr {[lindex $big_y 0] - 1.145}] [expr {[lindex $big_y 1] + 1.145}]
hwire metal2 $gate_x $track(vbp) 16.35
stack metal2 $track(vbp) 16.35

# source drains up to their cascodes
set vbp_source_x 9.0
set vbnc_source_x 10.2
foreach y [list [lindex $big_y 0] 21.96 24.04] {
    strip_via $vbp_source_x $y
}
vwire metal2 $vbp_source_x [lindex $big_y 0] 24.04
foreach y [list [lindex $big_y 1] 24.71 26.79] {
    strip_via $vbnc_source_x $y
}
vwire metal2 $vbnc_source_x [lindex $big_y 1] 26.79

# cascode drains: vbp and vbnc to their tracks on metal3
set drain_x 7.0
via metal1 metal3 $drain_x 23.0 0.32
hwire metal3 4.4 $drain_x 23.0
stack metal3 $track(vbp) 23.0
via metal1 metal3 $drain_x 25.75 0.32
hwire metal3 $track(vbnc) $drain_x 25.75
stack metal3 $track(vbnc) 25.75

# cascode gates on vbpc; Mvbpc is the diode
set cascode_gate_x [expr {$cascode_x - 6.2}]
foreach y $cascode_rows {
    foreach offset {-0.52 0.52} {
        strip_via $cascode_gate_x [expr {$y + $offset}]
    }
}
vwire metal2 $cascode_gate_x [expr {[lindex $cascode_rows 0] - 0.52}] [expr {[lindex $cascode_rows 2] + 0.52}] 0.4
rect metal1 [expr {$cascode_gate_x - 0.23}] 27.75 [expr {$cascode_gate_x + 0.23}] 29.25
rect metal1 [expr {$cascode_x - 6.255}] 28.3 [expr {$cascode_x - 5.7}] 28.7
rect metal2 [expr {$cascode_gate_x - 0.23}] 27.7 [expr {$track(vbpc) + 0.26}] 29.25
stack metal2 $track(vbpc) 28.5

# vbpc_source: Mvbpc sources up to the resistor
set vbpc_source_x 8.0
strip_via $vbpc_source_x 27.46
strip_via $vbpc_source_x 29.54

# enable pfets in a column west of the cascodes, sources down to the vdd row strip,
# gates on the en line at x 3.0
set switch_x 3.0
mos pfet_01v8 Moff_vbp $switch_x 22.82 w 0.42 l 0.15 nf 1 topc 0 botc 1
mos pfet_01v8 Moff_vbpc $switch_x 24.6 w 0.42 l 0.15 nf 1 topc 0 botc 1
mos pfet_01v8 Men_p $switch_x 26.6 w 0.84 l 0.15 nf 1 topc 0 botc 1
rect metal1 2.0 21.125 2.23 26.9
foreach y {22.82 24.6 26.6} {
    rect metal1 2.0 $y 2.895 [expr {$y + 0.3}]
}
foreach y {22.82 24.6} {
    rect metal1 [expr {$switch_x - 0.23}] [expr {$y - 0.75}] [expr {$switch_x + 0.23}] [expr {$y - 0.3}]
    strip_via $switch_x [expr {$y - 0.75}]
}
rect metal1 [expr {$switch_x - 0.115}] 25.7 [expr {$switch_x + 0.115}] 26.0
strip_via $switch_x 25.7

# off switch drains
rect metal1 3.105 22.85 4.4 23.15
via metal1 metal3 4.4 23.0 0.32
rect metal1 3.105 24.63 5.0 24.93
strip_via 5.0 24.78
rect metal2 5.0 24.55 $cascode_gate_x 25.46
rect metal1 3.105 26.85 4.13 27.15
strip_via 3.9 27.0

# top band: resistors east, enable nfets and the vbnc replica west
set resistor_end 18.05
lassign [resistor Rvbpc [expr {$resistor_end - 5.93}] 33.41 7.7 5] vbpc_rows vbpc_west vbpc_east
lassign [resistor Rvbnc [expr {$resistor_end - 5.83}] 37.315 7.5 4] vbnc_rows vbnc_west vbnc_east
lassign [resistor Rfilter [expr {$resistor_end - 6.33}] 39.56 8.5 1] filter_rows filter_west filter_east
series $vbpc_rows $vbpc_west $vbpc_east
series $vbnc_rows $vbnc_west $vbnc_east

substrate_ring 1.02 30.9 18.98 40.41
rect metal1 0.82 30.74 5.6 31.06
rect mcon 1.3 30.815 5.4 30.985
stack metal1 $vss_x 30.9

# Rvbpc: west end to the Mvbpc sources, east end to vdd
vwire metal2 $vbpc_source_x 27.46 [lindex $vbpc_rows 0]
strip_via $vbpc_source_x [lindex $vbpc_rows 0]
set y [lindex $vbpc_rows end]
rect metal1 [expr {$vbpc_east - 1.0}] [expr {$y - 0.125}] 19.16 [expr {$y + 0.125}]
via metal1 metal4 18.9 $y 0.32

# Rvbnc: west ends to the replica source and to vss
set y [lindex $vbnc_rows end]
rect metal1 0.82 [expr {$y - 0.125}] [expr {$vbnc_west + 1.0}] [expr {$y + 0.125}]
stack metal1 $vss_x $y
set drop_y [lindex $vbnc_rows 0]
strip_via 7.2 $drop_y
vwire metal2 7.2 $drop_y 36.6
hwire metal2 1.605 7.2 36.6
strip_via 1.605 36.3

# Rfilter: vbn west, ibias east
set y [lindex $filter_rows 0]
rect metal1 2.24 [expr {$y - 0.125}] [expr {$filter_west + 1.0}] [expr {$y + 0.125}]
stack metal1 $track(vbn) $y
stack metal1 $track(ibias) $y

# vbnc replica, gate on its drain
set replica_x 2.0
set replica_y 37.0
mos nfet_01v8 Mvbnc $replica_x $replica_y w 2 l 0.5 nf 1 topc 1 botc 0
rect metal1 $replica_x 37.8 [expr {$replica_x + 0.51}] 38.235
rect metal1 [expr {$replica_x + 0.28}] 35.9 3.5 36.16

# enable nfets in a column under the replica, sources on a vss spine
mos nfet_01v8 Men_n $switch_x 32.0 w 0.42 l 0.15 nf 1 topc 0 botc 1
mos nfet_01v8 Moff_ibias $switch_x 33.6 w 1 l 0.15 nf 1 topc 0 botc 1
mos nfet_01v8 Moff_vbnc $switch_x 35.2 w 0.42 l 0.15 nf 1 topc 0 botc 1
rect metal1 2.0 30.9 2.23 35.5
foreach y {32.0 33.6 35.2} {
    rect metal1 2.0 $y 2.895 [expr {$y + 0.3}]
}

# en: metal2 line from the pfet gates up to the Men_n gate, metal3 to the drop
vwire metal2 $switch_x 22.07 31.55
strip_via $switch_x 31.55
via metal2 metal3 $switch_x 31.55 0.32
hwire metal3 $switch_x 5.0 31.55
via metal3 metal4 5.0 31.55 0.32
rect via4 4.41 30.96 5.59 32.14

# en_b: Men_p drain up to the Men_n drain and both off switch gates
vwire metal2 3.9 27.0 34.87
rect metal1 3.105 32.0 4.13 32.3
strip_via 3.9 32.15
foreach y {32.98 34.87} {
    rect metal1 [expr {$switch_x - 0.145}] [expr {$y - 0.115}] 4.13 [expr {$y + 0.115}]
    strip_via 3.9 $y
}

# Moff_ibias drain to the ibias drop, Moff_vbnc drain to the vbnc track
rect metal1 3.105 33.6 5.26 33.9
rect metal1 4.74 33.6 5.26 34.75
via metal1 metal4 5.0 34.75 0.32
rect via4 4.41 34.16 5.59 35.34
rect metal1 3.105 35.45 3.96 35.9
stack metal1 $track(vbnc) 35.9

# the kit subcells have no taps of their own, so they are flattened into the bands
foreach name $devices {
    select cell $name
    flatten -doinplace
}
select clear

# straps, tracks and supply lines. ibias enters at the far edge of the strip on its own
# track, never on a metal5 line, which would join the neighbouring strip's reference.
rect metal4 0.4 0 1.6 $height
rect metal4 18.4 0 19.6 $height
rect metal4 16.6 0 17.2 $height

# the off switch reaches the ibias track on a metal5 stub that stops short of the cell edges
rect metal5 4.2 33.95 17.8 35.55
rect via4 16.31 34.16 17.49 35.34
proc supply_line {x y} {
    rect metal5 0 [expr {$y - 0.8}] $::width [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}
supply_line 1.0 4.0
supply_line 19.0 20.0

# ports in schematic order
proc track_pin {name top} {
    set x $::track($name)
    pin $name metal4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $top
}
pin vdd metal4 18.4 0 19.6 $height
pin vss metal4 0.4 0 1.6 $height
pin ibias metal4 16.6 [expr {$height - 1.0}] 17.2 $height
pin en metal5 0 30.75 $width 32.35
track_pin vbn 39.82
track_pin vbnc 36.16
track_pin vbp 23.26
track_pin vbpc 28.76

finish
quit -noprompt

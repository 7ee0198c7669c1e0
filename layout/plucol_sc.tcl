source [file join [file dirname [info script]] common.tcl]

start plucol_sc

# a kit device, flattened into the cell. Alone, its gate pad is under the
# metal1 minimum area, and Magic would count that in the subcell even where
# a wire of this cell covers it.
proc device {device name x y args} {
    device_turned $device $name 0 $x $y {*}$args
}

proc device_turned {device name angle x y args} {
    set definition [magic::gencell_makecell sky130::$device {*}$args]
    load $::top
    box 0 0 0 0
    if {$angle == 0} {
        getcell $definition child 0 0 parent [um $x] [um $y]
    } else {
        getcell $definition $angle child 0 0 parent [um $x] [um $y]
    }
    identify $name
    select cell $name
    flatten -doinplace $name
    select clear
}

proc hwire {layer x1 x2 y {wide 0.2}} {
    set half [expr {$wide / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {wide 0.2}} {
    set half [expr {$wide / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# contact stack between two routing layers, each cut at its own size with a
# 0.1 margin of metal; via4 gets no margin, so that it fits inside a strap
array set cut_size {metal1 0.26 metal2 0.28 metal3 0.32 metal4 1.18}
proc layer_stack {from to x y} {
    set first [lsearch $::routing $from]
    set last [lsearch $::routing $to]
    if {$first > $last} {
        lassign [list $first $last] last first
    }
    for {set index $first} {$index < $last} {incr index} {
        set lower [lindex $::routing $index]
        set upper [lindex $::routing [expr {$index + 1}]]
        set half [expr {$::cut_size($lower) / 2.0}]
        set outer [expr {$lower eq "metal4" ? $half : $half + 0.1}]
        rect $lower [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
        rect $upper [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
        rect $::cut($lower:$upper) [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# outline
set width 20.0
set lift 11.6
set height [expr {261.2 + $lift}]

# supply straps and the column's met4 track, as the strip expects them
rect metal4 0.4 0 1.6 $height
rect metal4 18.4 0 19.6 $height

# reset-phase load: one long MIM with its capm plate on vss. The capm contact
# runs under the vss strap, so vbn, vbnc and col pass over vss, never over
# reset_load.
set load_x1 1.1
set load_x2 18.1
set load_y1 1.1
set load_y2 175.95
rect metal3 [expr {$load_x1 - 0.3}] [expr {$load_y1 - 0.3}] [expr {$load_x2 + 0.3}] 177.0
rect mimcap $load_x1 $load_y1 $load_x2 $load_y2
rect mimcc 1.18 [expr {$load_y1 + 0.08}] 1.55 [expr {$load_y2 - 0.08}]

# col runs up its track over the load, then steps east, clear of the drops of the
# control lines and 9 um from the vbnc pass-through, which took 21 fF from col at 0.3 um
set col_x 13.6
set col_bar_y [expr {193.3 + $lift}]
set col_step_y 176.8
rect metal4 9.7 0 10.3 [expr {$col_step_y + 0.3}]
rect metal4 9.7 [expr {$col_step_y - 0.3}] [expr {$col_x + 0.3}] [expr {$col_step_y + 0.3}]
rect metal4 [expr {$col_x - 0.3}] [expr {$col_step_y - 0.3}] [expr {$col_x + 0.3}] [expr {$col_bar_y + 0.3}]

# control and supply lines
set line_y {vss 178.6 p2 181.8 p1 185.0 p1e 188.2 vref 191.4 vdd 194.6 p1l 197.8 p2l 201.0}
foreach {net y} $line_y {
    rect metal5 0 [expr {$y - 0.8}] $width [expr {$y + 0.8}]
    set line($net) $y
}
rect via4 0.41 [expr {$line(vss) - 0.59}] 1.59 [expr {$line(vss) + 0.59}]
rect via4 18.41 [expr {$line(vdd) - 0.59}] 19.59 [expr {$line(vdd) + 0.59}]

# reset-phase switch, turned so that its 16 um width lies along the row
set msx_x 10.0
set msx_y 178.6
device_turned sky130_fd_pr__pfet_01v8 Msx 270 $msx_x $msx_y w 16 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagl 100
foreach x {6.0 14.0} {
    layer_stack metal1 metal2 $x [expr {$msx_y - 0.3}]
    vwire metal2 $x [expr {$msx_y - 0.3}] 176.6
    layer_stack metal2 metal3 $x 176.6
}
set out_x 16.85
layer_stack metal1 metal2 $out_x [expr {$msx_y + 0.27}]
rect metal1 [expr {$msx_x - 8.6}] [expr {$msx_y - 0.145}] [expr {$msx_x - 8.025}] [expr {$msx_y + 0.145}]
layer_stack metal1 metal2 [expr {$msx_x - 8.4}] $msx_y

# p1e pull-up limiter, a long pfet with its gate on vss. Its west end leaves over
# the ring on metal1 and rises on metal2 to p1e_b. The via is cut at its minimum
# size, because the gate bar and the ring leave no room for the usual stack.
set long_y 181.0
device sky130_fd_pr__pfet_01v8 Mp1e1l $msx_x $long_y w 0.42 l 16 nf 1 m 1 guard 1 topc 0 botc 1 viagt 100
rect metal1 1.0 [expr {$long_y - 0.465}] [expr {$msx_x - 7.98}] [expr {$long_y - 0.235}]
layer_stack metal1 metal4 1.2 [expr {$long_y - 0.35}]
set limiter_x 1.1
set limiter_y [expr {$long_y + 0.35}]
rect metal1 [expr {$limiter_x - 0.215}] [expr {$long_y + 0.06}] [expr {$msx_x - 8.03}] [expr {$limiter_y + 0.215}]
rect via1 [expr {$limiter_x - 0.13}] [expr {$limiter_y - 0.13}] [expr {$limiter_x + 0.13}] [expr {$limiter_y + 0.13}]

# vdd band of the pfet rows, joined to the Msx ring and the strap
set band_y 181.75
rect metal1 18.7 [expr {$msx_y - 0.905}] 19.15 [expr {$band_y + 0.23}]
rect metal1 [expr {$msx_x + 8.6}] [expr {$msx_y - 0.905}] 19.15 [expr {$msx_y - 0.675}]
rect metal1 [expr {$msx_x + 8.6}] $band_y 19.15 [expr {$band_y + 0.23}]
layer_stack metal1 metal4 18.9 179.4

# inverter and switch columns: pfets on the vdd band, nfets under the vss rail
set rail_y 191.67
rect metal1 0.85 $rail_y 19.15 [expr {$rail_y + 0.43}]
layer_stack metal1 metal4 1.2 [expr {$rail_y + 0.21}]
set column {1.95 4.15 6.35 8.55 10.75 12.95 15.15 17.35}

# pfet w 0.84 or 2 with its gate on top, nfet w 0.42 or 1 with its gate below
array set pfet_size {0.84 {1.19 0.6 0.24 0.445 0.675} 2 {1.77 1.18 0.82 1.025 1.255}}
array set nfet_size {0.42 {0.955 0.055 0.365 0.445 0.215} 1 {1.245 0.345 0.655 0.735 0.505}}
proc inverter {band rail name x pfet_w nfet_w output_y {limited 0}} {
    lassign $::pfet_size($pfet_w) ring strip_low strip_high gate_low gate_high
    set pfet_y [expr {$band + $ring}]
    device sky130_fd_pr__pfet_01v8 ${name}p $x $pfet_y w $pfet_w l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100
    set pfet_gate [expr {$pfet_y + $gate_low}]
    set pfet_strip_low [expr {$pfet_y - $strip_low}]
    set pfet_strip_high [expr {$pfet_y + $strip_high}]
    lassign $::nfet_size($nfet_w) ring strip_low strip_high gate_low gate_high
    set nfet_y [expr {$rail + 0.23 - $ring}]
    device sky130_fd_pr__nfet_01v8 ${name}n $x $nfet_y w $nfet_w l 0.15 nf 1 m 1 guard 1 topc 0 botc 1 viagt 100
    set nfet_gate [expr {$nfet_y - $gate_low}]
    set nfet_strip_low [expr {$nfet_y - $strip_low}]
    set nfet_strip_high [expr {$nfet_y + $strip_high}]

    # gate, drain, and the sources to their supplies
    rect metal1 [expr {$x - 0.145}] $pfet_gate [expr {$x + 0.145}] $nfet_gate
    if {$limited} {
        # the pfet drain feeds the limiter, not the output
        rect metal1 [expr {$x + 0.29}] $pfet_strip_low [expr {$x + 0.57}] $pfet_strip_high
        rect metal1 [expr {$x + 0.29}] [expr {$output_y - 0.23}] [expr {$x + 0.57}] $nfet_strip_high
    } else {
        rect metal1 [expr {$x + 0.29}] $pfet_strip_low [expr {$x + 0.57}] $nfet_strip_high
    }
    rect metal1 [expr {$x - 0.335}] $nfet_strip_high [expr {$x - 0.105}] $rail
    rect metal1 [expr {$x - 0.335}] [expr {$band + 0.23}] [expr {$x - 0.105}] $pfet_strip_low
    layer_stack metal1 metal2 [expr {$x + 0.53}] $output_y
}

# switch pair: pfet on the band with its gate below, nfet under the rail with
# its gate on top; each gate leaves sideways to a via at gate_x
proc switch_pair {band rail name x pfet_model nfet_model pfet_args nfet_args pfet_ring nfet_ring pfet_strip nfet_strip gate_x {joins 1}} {
    set pfet_y [expr {$band + $pfet_ring}]
    device sky130_fd_pr__$pfet_model ${name}p $x $pfet_y {*}$pfet_args nf 1 m 1 guard 1 topc 0 botc 1 viagb 100
    set nfet_y [expr {$rail + 0.23 - $nfet_ring}]
    device sky130_fd_pr__$nfet_model ${name}n $x $nfet_y {*}$nfet_args nf 1 m 1 guard 1 topc 1 botc 0 viagt 100
    set low [expr {$pfet_y + $pfet_strip}]
    set high [expr {$nfet_y - $nfet_strip}]
    if {$joins} {
        rect metal1 [expr {$x - 0.435}] $low [expr {$x - 0.105}] $high
        rect metal1 [expr {$x + 0.105}] $low [expr {$x + 0.435}] $high
    }
    set pfet_gate [expr {$pfet_y - $pfet_strip + 0.04}]
    set nfet_gate [expr {$nfet_y + $nfet_ring - 0.625}]
    foreach y [list $pfet_gate $nfet_gate] {
        rect metal1 [expr {min($x, $gate_x)}] [expr {$y - 0.115}] [expr {max($x, $gate_x)}] [expr {$y + 0.115}]
        layer_stack metal1 metal2 $gate_x $y
    }
    return [list $pfet_gate $nfet_gate]
}

lassign $column c0 c1 c2 c3 c4 c5 c6 c7
set first_out 187.0
set second_out 188.8
inverter $band_y $rail_y Mp12 $c1 2 1 $second_out
inverter $band_y $rail_y Mp11 $c2 0.84 0.42 $first_out
inverter $band_y $rail_y Mp21 $c3 0.84 0.42 $first_out
inverter $band_y $rail_y Mp1e1 $c4 0.84 0.42 $first_out 1
inverter $band_y $rail_y Mp1e2 $c5 2 1 $second_out
inverter $band_y $rail_y Mp22 $c6 2 1 $second_out
lassign [switch_pair $band_y $rail_y Mref $c0 pfet_01v8 nfet_01v8 {w 4 l 0.15} {w 1 l 0.15} 2.77 1.245 2.18 0.655 3.25] ref_p_gate ref_n_gate
lassign [switch_pair $band_y $rail_y Mout $c7 pfet_01v8_lvt nfet_01v8_lvt {w 4 l 0.35} {w 2 l 0.15} 2.77 1.745 2.18 1.155 16.35] out_p_gate out_n_gate

# one n-well for the pfet rows, Msx and the limiter
rect nwell 0.9 [expr {$msx_y - 1.055}] 19.1 [expr {$band_y + 2.77 + 2.92}]

# control drops from the met5 lines
proc drop {net x {to metal1}} {
    layer_stack $to metal5 $x $::line($net)
}
drop p1 [expr {$c2 - 0.32}]
drop p1e [expr {$c4 - 0.32}]
set input_y 186.0
drop p2 [expr {$c3 - 0.32}] metal2
vwire metal2 [expr {$c3 - 0.32}] $line(p2) $input_y
layer_stack metal1 metal2 [expr {$c3 - 0.32}] $input_y
foreach x [list $c1 $c5 $c6] {
    layer_stack metal1 metal2 [expr {$x - 0.32}] $input_y
}

# p1 side: p1_b to the second inverter, Mrefp and Msx; p1_buf to Mrefn
set gate_x 3.25
hwire metal2 $gate_x [expr {$c2 + 0.53}] $first_out
vwire metal2 [expr {$c1 - 0.32}] $input_y $first_out
vwire metal2 $gate_x [expr {$msx_y}] $first_out
hwire metal2 [expr {$msx_x - 8.4}] $gate_x $msx_y
hwire metal2 $gate_x [expr {$c1 + 0.53}] $second_out
vwire metal2 $gate_x $second_out $ref_n_gate

# p2 side: p2_b to the second inverter and Moutp; p2_buf to Moutn
set p2_track 183.4
vwire metal2 [expr {$c3 + 0.53}] $p2_track $first_out
hwire metal2 [expr {$c3 + 0.53}] 16.35 $p2_track
vwire metal2 [expr {$c6 - 0.32}] $p2_track $input_y
vwire metal2 16.35 $out_p_gate $p2_track
hwire metal2 [expr {$c6 + 0.53}] 16.35 $second_out
vwire metal2 16.35 $second_out $out_n_gate

# p1e side: p1e_b to the second inverter and S1; p1e_pu to the limiter on metal3
hwire metal2 [expr {$c4 + 0.53}] [expr {$c5 - 0.32}] $first_out
vwire metal2 [expr {$c5 - 0.32}] $input_y $first_out
set pullup_y 182.45
layer_stack metal1 metal3 [expr {$c4 + 0.5}] $pullup_y
hwire metal3 [expr {$c4 + 0.5}] [expr {$msx_x + 8.145}] $pullup_y 0.4
vwire metal3 [expr {$msx_x + 8.145}] [expr {$long_y + 0.18}] $pullup_y 0.4
layer_stack metal1 metal3 [expr {$msx_x + 8.145}] [expr {$long_y + 0.18}]
set limited_y 184.0
rect metal2 [expr {$limiter_x - 0.185}] [expr {$limiter_y - 0.215}] [expr {$limiter_x + 0.185}] $limited_y
layer_stack metal2 metal3 $limiter_x $limited_y
hwire metal3 $limiter_x [expr {$c4 + 0.53}] $limited_y 0.4
layer_stack metal2 metal3 [expr {$c4 + 0.53}] $limited_y
vwire metal2 [expr {$c4 + 0.53}] $limited_y $first_out

# vref: Mref's west strips, its met5 line and the track
set vref_x 7.3
set vref_y 188.0
layer_stack metal1 metal2 [expr {$c0 - 0.5}] $vref_y
hwire metal2 [expr {$c0 - 0.5}] $vref_x $vref_y
drop vref $vref_x metal2

# plate: Mref and Mout east strips on one metal3 bar, up on both sides
set plate_y 186.6
set plate_west 5.2
set plate_east 17.7
set plate_step 190.5
layer_stack metal1 metal3 [expr {$c0 + 0.5}] $plate_y
layer_stack metal1 metal3 [expr {$c7 + 0.6}] $plate_y
hwire metal3 [expr {$c0 + 0.5}] [expr {$c7 + 0.6}] $plate_y 0.4
foreach x [list $plate_west $plate_east] {
    vwire metal3 $x $plate_y $plate_step 0.4
    layer_stack metal2 metal3 $x $plate_step
}

# out: Msx, Mout's west strips, S1 and the line up to the track
layer_stack metal1 metal2 $out_x 190.0

# bottom-plate lines beside the array, in the order plate2 vss col plate towards it
array set side {
    0,plate2 3.25 0,vss 3.9 0,col 4.55 0,plate 5.2
    1,vss 18.9 1,col 18.3 1,plate 17.7
}

# upper band: p1l and p2l inverters and the plate2 switches, under their own
# lines. Long verticals pass on metal2, so joins across them run on metal3.
set upper_band 193.3
set upper_rail 203.22
rect metal1 0.85 $upper_rail 19.15 [expr {$upper_rail + 0.43}]
layer_stack metal1 metal4 1.2 [expr {$upper_rail + 0.21}]
rect metal1 0.85 $upper_band 19.15 [expr {$upper_band + 0.23}]
rect metal1 18.1 $upper_band 19.15 [expr {$upper_band + 0.5}]
layer_stack metal1 metal4 18.9 [expr {$upper_band + 0.25}]
rect nwell 0.9 [expr {$upper_band - 0.35}] 19.1 [expr {$upper_band + 2.77 + 2.92}]

set low_track 196.6
set high_track 202.3
set vref_track 198.9
set plate2_y 200.0
inverter $upper_band $upper_rail Mp1l1 6.15 0.84 0.42 $low_track
inverter $upper_band $upper_rail Mp1l2 8.2 2 1 $high_track
inverter $upper_band $upper_rail Mp2l2 10.25 2 1 $high_track
inverter $upper_band $upper_rail Mp2l1 12.3 0.84 0.42 $low_track
lassign [switch_pair $upper_band $upper_rail Mref2 4.0 pfet_01v8 nfet_01v8 {w 4 l 0.15} {w 1 l 0.15} 2.77 1.245 2.18 0.655 2.4] ref2_p_gate ref2_n_gate
lassign [switch_pair $upper_band $upper_rail Mout2 15.3 pfet_01v8_lvt nfet_01v8_lvt {w 0.84 l 0.35 viasrc -40 viadrn +40} {w 0.42 l 0.15 viasrc +40 viadrn -40} 1.19 0.955 0.6 0.365 14.2 0] out2_p_gate out2_n_gate
drop p1l 5.83
drop p2l 11.98

# p1l_b to the second inverter and Mref2p, p1l_buf to Mref2n
layer_stack metal2 metal3 6.68 $low_track
layer_stack metal1 metal3 7.88 $low_track
hwire metal3 2.4 7.88 $low_track 0.4
layer_stack metal2 metal3 8.73 $high_track
hwire metal3 2.4 8.73 $high_track 0.4
foreach y [list $low_track $high_track] {
    layer_stack metal2 metal3 2.4 $y
}
vwire metal2 2.4 $ref2_p_gate $low_track
rect metal2 2.16 $high_track 2.64 $ref2_n_gate

# p2l_b to the second inverter and Mout2p, p2l_buf to Mout2n
layer_stack metal2 metal3 12.83 $low_track
layer_stack metal1 metal3 9.93 $low_track
hwire metal3 9.93 14.2 $low_track 0.4
layer_stack metal2 metal3 10.78 $high_track
hwire metal3 10.78 14.2 $high_track 0.4
foreach y [list $low_track $high_track] {
    layer_stack metal2 metal3 14.2 $y
}
vwire metal2 14.2 $out2_p_gate $low_track
rect metal2 13.96 $high_track 14.44 $out2_n_gate

# Mref2 east strips to the vref line, and each Mout2 east strip to the out line
layer_stack metal1 metal3 4.5 $vref_track
hwire metal3 4.5 $vref_x $vref_track 0.4
layer_stack metal2 metal3 $vref_x $vref_track
foreach y {194.85 202.35} {
    rect metal1 15.45 [expr {$y - 0.115}] $out_x [expr {$y + 0.115}]
    layer_stack metal1 metal2 $out_x $y
}

# plate2: Mref2's west strips and Mout2's west strips on one metal3 bar, up on the
# west side. Mout2's pfet and nfet are joined on metal2 west of the devices and
# reach out one by one from the east, because joins side by side put 1 fF
# between plate2 and out.
layer_stack metal1 metal3 3.5 $plate2_y
layer_stack metal2 metal3 $side(0,plate2) $plate2_y
foreach y {194.5 202.2} {
    layer_stack metal1 metal2 14.85 $y
}
vwire metal2 14.85 194.5 202.2
layer_stack metal2 metal3 14.85 $plate2_y
hwire metal3 $side(0,plate2) 14.85 $plate2_y 0.4

# vss shield between that join and the out line, 2 um away, which took 0.2 fF
vwire metal2 15.9 193.6 [expr {$upper_rail + 0.21}]
layer_stack metal1 metal2 15.9 [expr {$upper_rail + 0.21}]

# S1 and its out-side dummy, under the array, on p1e_b and p1e_buf
set s1_x [expr {$c4 + 0.53}]
set s1_y [expr {195.6 + $lift}]
set dummy_x [expr {$s1_x + 2.2}]
set sum_y [expr {$s1_y + 3.6}]
set gate_y [expr {192.6 + $lift}]
# S1's strips carry contacts only over their middle quarter, with sum leaving it
# upwards and out sideways, because contacts and metal1 along the whole strips put
# 0.3 fF between sum and out, across Cf. The longer path through the diffusion
# adds an estimated 0.3 kOhm to S1.
device sky130_fd_pr__pfet_01v8 Ms1 $s1_x $s1_y w 4 l 0.15 nf 1 m 1 guard 1 topc 0 botc 1 viasrc 25 viadrn 25 diffcov 25
device sky130_fd_pr__pfet_01v8 Ms1out $dummy_x $s1_y w 2 l 0.15 nf 1 m 1 guard 1 topc 0 botc 1 viagr 100
rect nwell [expr {$s1_x - 1.055}] [expr {$s1_y - 2.92}] [expr {$dummy_x + 1.055}] [expr {$s1_y + 2.92}]
rect locali [expr {$s1_x + 0.78}] [expr {$s1_y + 0.32}] [expr {$s1_x + 1.43}] [expr {$s1_y + 0.82}]
rect metal1 [expr {$s1_x + 0.105}] [expr {$s1_y - 0.63}] [expr {$dummy_x - 0.105}] [expr {$s1_y - 0.33}]
rect metal1 [expr {$dummy_x - 0.335}] [expr {$s1_y + 1.12}] [expr {$dummy_x + 0.335}] [expr {$s1_y + 1.42}]
rect metal1 [expr {$s1_x - 0.145}] $gate_y [expr {$s1_x + 0.145}] [expr {$s1_y - 2.03}]
rect metal1 [expr {$dummy_x - 0.145}] $gate_y [expr {$dummy_x + 0.145}] [expr {$s1_y - 1.03}]
foreach x [list $s1_x $dummy_x] {
    layer_stack metal1 metal2 $x $gate_y
}
vwire metal2 $s1_x $first_out $gate_y
vwire metal2 $dummy_x $second_out $gate_y

# well tie of S1 and its dummy, to the vdd strap on metal3 over the lines beside it
set tie_x 15.0
set tie_y [expr {$s1_y - 1.0}]
rect metal1 [expr {$dummy_x + 0.675}] [expr {$tie_y - 0.23}] [expr {$tie_x + 0.23}] [expr {$tie_y + 0.23}]
layer_stack metal1 metal3 $tie_x $tie_y
hwire metal3 $tie_x 19.0 $tie_y 0.4
layer_stack metal3 metal4 19.0 $tie_y

# sum leaves the west strip upwards, out the east strip to the out line
rect metal1 [expr {$s1_x - 0.335}] [expr {$s1_y + 0.3}] [expr {$s1_x - 0.105}] $sum_y
layer_stack metal1 metal4 [expr {$s1_x - 0.22}] $sum_y
set out_y [expr {$s1_y - 0.48}]
layer_stack metal1 metal2 [expr {$s1_x + 0.5}] $out_y
hwire metal2 [expr {$s1_x + 0.5}] $out_x $out_y

# summing-node array: two columns of 50 fF units, 9 rows
set unit 4.85
set margin 0.3
set pitch 6.55
set array_y [expr {201.0 + $lift}]
set array_x {5.55 12.6}
set rows 9
# the pattern by row from the bottom, west and east: Cf with Cin around it on
# one centroid, then a row of dummies and Cf2 at the top, above the reach of
# the plate and col lines. plate2 floats in high gain, and whatever it sees of
# out, the plate or col adds to Cf or Cin there.
set pattern {
    {d d} {in in} {in in} {f f} {in in} {in in} {d d} {f2 f2} {f2 d}
}
set sum_west 10.9
set sum_east 12.1
set bottom_net {in col f plate f2 plate2 d vss}

proc unit {side_index x y kind} {
    set unit $::unit
    set margin $::margin
    rect metal3 [expr {$x - $margin}] [expr {$y - $margin}] [expr {$x + $unit + $margin}] [expr {$y + $unit + $margin}]
    rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $unit - 0.2}] [expr {$y + $unit - 0.2}]
    rect metal4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $unit - 0.195}] [expr {$y + $unit - 0.195}]
    set middle [expr {$y + $unit / 2.0}]
    if {$side_index == 0} {
        set edge $x
        set inward 1
    } else {
        set edge [expr {$x + $unit}]
        set inward -1
    }

    # bottom plate: a tab out to its line. The east Cf2 unit bridges to its west
    # twin under the sum strap instead, so plate2 needs no line on the east side.
    if {$kind eq "f2" && $side_index == 1} {
        rect metal3 [expr {[lindex $::array_x 0] + $unit}] [expr {$middle - 0.24}] $x [expr {$middle + 0.24}]
    } else {
        set line_x $::side($side_index,[dict get $::bottom_net $kind])
        rect metal3 [expr {min($edge, $line_x)}] [expr {$middle - 0.24}] [expr {max($edge, $line_x)}] [expr {$middle + 0.24}]
        layer_stack metal2 metal3 $line_x $middle
    }

    if {$kind eq "d"} {
        # dummy: capm plate to its bottom plate on the tab
        set contact_x [expr {$edge - $inward * 0.3}]
        rect via3 [expr {$contact_x - 0.16}] [expr {$middle - 0.16}] [expr {$contact_x + 0.16}] [expr {$middle + 0.16}]
        if {$side_index == 0} {
            rect metal4 [expr {$contact_x - 0.21}] [expr {$middle - 0.21}] [expr {$x + 0.4}] [expr {$middle + 0.21}]
        } else {
            rect metal4 [expr {$x + $unit - 0.4}] [expr {$middle - 0.21}] [expr {$contact_x + 0.21}] [expr {$middle + 0.21}]
        }
    } else {
        # active: a stub from the capm plate to the sum strap
        if {$side_index == 0} {
            rect metal4 [expr {$x + $unit - 0.195}] [expr {$middle - 0.5}] $::sum_west [expr {$middle + 0.5}]
        } else {
            rect metal4 $::sum_east [expr {$middle - 0.5}] [expr {$x + 0.195}] [expr {$middle + 0.5}]
        }
    }
    return $middle
}

array set reach {}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$array_y + $row * $pitch}]
    foreach side_index {0 1} kind [lindex $pattern $row] x $array_x {
        set middle [unit $side_index $x $y $kind]
        set net [dict get $::bottom_net $kind]
        set key $side_index,$net
        if {![info exists reach($key)] || $middle > $reach($key)} {
            set reach($key) $middle
        }
    }
}
set array_top [expr {$array_y + ($rows - 1) * $pitch + $unit}]

# the lines from the switches up to their last unit. The west vss line starts
# down at the plate2 bar, between plate2 and the plate line, which saw 0.07 fF
# more without it.
vwire metal2 $side(0,plate2) $plate2_y $reach(0,plate2)
vwire metal2 $side(0,vss) [expr {$plate2_y + 0.55}] [expr {$upper_rail + 0.21}]
foreach side_index {0 1} {
    vwire metal2 $side($side_index,vss) [expr {$upper_rail + 0.21}] $reach($side_index,vss)
    layer_stack metal1 metal2 $side($side_index,vss) [expr {$upper_rail + 0.21}]
    vwire metal2 $side($side_index,col) $col_bar_y $reach($side_index,col)
    layer_stack metal2 metal3 $side($side_index,col) $col_bar_y
    vwire metal2 $side($side_index,plate) $plate_step $reach($side_index,plate)
}

# col bar under S1, fed by the col track
hwire metal3 $side(0,col) $side(1,col) $col_bar_y 0.4
layer_stack metal3 metal4 $col_x $col_bar_y

# sum strap between the columns, down to S1 and up to the track
rect metal4 $sum_west [expr {$sum_y - 0.35}] $sum_east [expr {$array_top - 1.0}]
rect metal4 11.5 [expr {$array_top - 1.0}] 12.1 $height

# vss shield between the sum and out tracks, on the capm plate of the top east dummy
rect metal4 12.4 [expr {$array_top - 1.0}] 13.0 $height

# vref under the array and out beside it under the vdd strap, up to their
# tracks above the array. out keeps clear of the east units, since the top
# ones are Cf2.
set out_jog_y [expr {$array_y - 2.6}]
set out_east 19.5
set track_y [expr {$array_top + 1.75}]
vwire metal2 $vref_x $vref_y $track_y
layer_stack metal2 metal4 $vref_x $track_y
rect metal4 7.0 [expr {$track_y - 0.26}] 7.6 $height
vwire metal2 $out_x [expr {$msx_y + 0.27}] $out_jog_y
layer_stack metal1 metal2 $out_x $out_jog_y
hwire metal1 $out_x $out_east $out_jog_y 0.46
layer_stack metal1 metal2 $out_east $out_jog_y
vwire metal2 $out_east $out_jog_y $track_y
hwire metal2 13.6 $out_east $track_y
layer_stack metal2 metal4 13.6 $track_y
rect metal4 13.3 [expr {$track_y - 0.26}] 13.9 $height

# ports in the schematic's order
pin vdd metal4 18.4 0 19.6 $height
pin vss metal4 0.4 0 1.6 $height
pin col metal4 9.7 0 10.3 1.0
pin sum metal4 11.5 [expr {$height - 1.0}] 12.1 $height
pin out metal4 13.3 [expr {$height - 1.0}] 13.9 $height
foreach net {vref p1e p1 p2 p1l p2l} {
    pin $net metal5 0 [expr {$line($net) - 0.8}] $width [expr {$line($net) + 0.8}]
}

finish
quit -noprompt

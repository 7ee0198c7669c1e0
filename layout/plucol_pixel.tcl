source [file join [file dirname [info script]] common.tcl]

start plucol_pixel

# a kit device without its own ring, flattened so the cell's taps serve it
proc device {args} {
    set name [place {*}$args guard 0 m 1]
    select cell $name
    flatten -doinplace $name
    select clear
}

# a single-contact tap of diffusion type kind tied up to metal1
proc tap {kind contact x y} {
    rect $kind [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# via1 on a 0.23 um source or drain strip; the pad stays narrow because the
# strips of the select fingers are only 0.48 um apart
proc narrow_via {x y} {
    rect metal1 [expr {$x - 0.185}] [expr {$y - 0.3}] [expr {$x + 0.185}] [expr {$y + 0.3}]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.215}] [expr {$x + 0.185}] [expr {$y + 0.215}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

set size 10.0

# row lines on metal3, column lines on metal2
set rst_y 0.5
set vdd_y 2.6
set sel_y 6.2
set vss_x 0.7
set col_x 2.5

# reset device in the row well, tap to its west
set reset_x 8.2
set reset_y 1.5
rect nwell 0 0.45 $size 2.15
device sky130_fd_pr__pfet_01v8 Mrst $reset_x $reset_y w 0.42 l 0.35 nf 1 topc 0 botc 1
set tap_y 1.68
tap nsd nsc 7.0 $tap_y
rect metal1 7.0 [expr {$tap_y - 0.15}] [expr {$reset_x - 0.205}] [expr {$tap_y + 0.15}]
rect metal1 6.855 $tap_y 7.145 $vdd_y
via metal1 metal3 7.0 $vdd_y 0.32

# reset gate down to rst_b, which runs along the bottom edge so that the release edge
# stays away from pd
rect metal1 [expr {$reset_x - 0.115}] $rst_y [expr {$reset_x + 0.115}] 1.1
via metal1 metal3 $reset_x $rst_y 0.32

# follower, gate contact below, facing the reset drain
set follower_x 7.9
set follower_y 4.5
device sky130_fd_pr__nfet_01v8_lvt Msf $follower_x $follower_y w 1 l 0.5 nf 1 topc 0 botc 1

# pd: reset drain east and up to the window edge, branch to the follower gate
set pd_x 9.435
set pd_y 1.66
rect metal1 [expr {$reset_x + 0.205}] $pd_y [expr {$pd_x + 0.115}] [expr {$pd_y + 0.23}]
rect metal1 [expr {$follower_x - 0.23}] 3.765 [expr {$pd_x + 0.115}] 3.995

# follower drain to vdd on metal2 east of the reset gate stack
set drain_x [expr {$follower_x + 0.395}]
narrow_via $drain_x 4.8
rect metal2 [expr {$drain_x - 0.185}] 4.585 9.15 5.015
rect metal2 8.85 $vdd_y 9.15 5.015
via metal2 metal3 9.0 $vdd_y 0.32

# select fingers: mid on the outer and centre strips, col on the two inner
# ones so that the column line sees the smaller drain
set select_x 5.0
set select_y 4.3
device sky130_fd_pr__nfet_01v8_lvt Msel $select_x $select_y w 2.5 l 0.15 nf 4 topc 1 botc 1
set mid_y [expr {$select_y + 0.6}]
set col_y [expr {$select_y - 0.6}]
foreach offset {-0.96 0 0.96} {
    narrow_via [expr {$select_x + $offset}] $mid_y
}
foreach offset {-0.48 0.48} {
    narrow_via [expr {$select_x + $offset}] $col_y
}
set source_x [expr {$follower_x - 0.395}]
narrow_via $source_x $mid_y
rect metal2 [expr {$select_x - 1.145}] [expr {$mid_y - 0.215}] [expr {$source_x + 0.185}] [expr {$mid_y + 0.215}]
rect metal2 [expr {$col_x - 0.2}] [expr {$col_y - 0.215}] [expr {$select_x + 0.665}] [expr {$col_y + 0.215}]

# select gates: pads above and below joined round the west side, up to sel
set gate_x1 [expr {$select_x - 1.6}]
set gate_x2 [expr {$select_x - 1.37}]
rect metal1 $gate_x1 [expr {$select_y + 1.41}] [expr {$select_x + 0.865}] [expr {$select_y + 1.64}]
rect metal1 $gate_x1 [expr {$select_y - 1.64}] [expr {$select_x + 0.385}] [expr {$select_y - 1.41}]
rect metal1 $gate_x1 [expr {$select_y - 1.64}] $gate_x2 [expr {$select_y + 1.64}]
via metal1 metal3 [expr {($gate_x1 + $gate_x2) / 2.0}] $sel_y 0.32

# substrate tap under the vss line
tap psd psc $vss_x 3.0
via metal1 metal2 $vss_x 3.0 0.32

# ports in the schematic's order; the 3 x 3 um window at the north east
# corner is left empty for the photodiode
pin vdd metal3 0 [expr {$vdd_y - 0.25}] $size [expr {$vdd_y + 0.25}]
pin vss metal2 [expr {$vss_x - 0.2}] 0 [expr {$vss_x + 0.2}] $size
pin rst_b metal3 0 [expr {$rst_y - 0.25}] $size [expr {$rst_y + 0.25}]
pin sel metal3 0 [expr {$sel_y - 0.25}] $size [expr {$sel_y + 0.25}]
pin pd metal1 [expr {$pd_x - 0.115}] $pd_y [expr {$pd_x + 0.115}] 6.6
pin col metal2 [expr {$col_x - 0.2}] 0 [expr {$col_x + 0.2}] $size

finish
quit -noprompt

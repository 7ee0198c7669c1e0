source [file join [file dirname [info script]] common.tcl]

gds read ../plucol_column.gds
start plucol_column_pair

# two strips abutted at the 20 um pitch, as the array places them
lassign [size plucol_column] width height
put plucol_column xleft 0 0
put plucol_column xright $width 0

# ports in the schematic's order; the shared lines are labelled across both strips
proc line_pin {name} {
    set y [lindex [port_centre plucol_column $name] 1]
    pin $name metal5 0 [expr {$y - 0.8}] [expr {2 * $::width}] [expr {$y + 0.8}]
}
pin vdd metal4 18.4 0 19.6 $height
pin vss metal4 0.4 0 1.6 $height
foreach name {en vref vtlo vthi tlo thi load p1e p1 p2 p1l p2l} {
    line_pin $name
}
foreach {side offset} [list left 0.0 right $width] {
    pin ibias_$side metal4 [expr {$offset + 16.6}] [expr {$height - 1.0}] [expr {$offset + 17.2}] $height
    pin col_$side metal4 [expr {$offset + 9.7}] 0 [expr {$offset + 10.3}] 1.0
    pin out_$side metal4 [expr {$offset + 13.3}] [expr {$height - 1.0}] [expr {$offset + 13.9}] $height
}

finish
quit -noprompt

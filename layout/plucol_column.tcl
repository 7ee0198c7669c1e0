source [file join [file dirname [info script]] common.tcl]

foreach leaf {plucol_inject plucol_colload plucol_core plucol_bias} {
    gds read ../$leaf.gds
}
start plucol_column

# bottom to top: the injector at the array edge, the column load, the stage under the OTA and
# the strip's own bias generator at the far edge
set stack {plucol_inject xinject plucol_colload xload plucol_core xcore plucol_bias xbias}
set base 0.0
set seams {}
foreach {cell name} $stack {
    lassign [size $cell] cell_width cell_height
    if {$cell_width != 20.0} {
        error "$cell is $cell_width um wide, not 20"
    }
    put $cell $name 0 $base
    set bottom($cell) $base
    set base [expr {$base + $cell_height}]
    lappend seams $base
}
set width 20.0
set height $base
set seams [lrange $seams 0 end-1]

# straps and the column cross every seam with an overlap, so no join rests on abutment alone
foreach seam $seams {
    foreach {x1 x2} {0.4 1.6 18.4 19.6} {
        rect metal4 $x1 [expr {$seam - 0.5}] $x2 [expr {$seam + 0.5}]
    }
}
foreach seam [lrange $seams 0 1] {
    rect metal4 9.7 [expr {$seam - 0.5}] 10.3 [expr {$seam + 0.5}]
}

# the load's bias lines meet the core's pass-throughs, and all four lines meet the bias cell
set seam $bottom(plucol_core)
foreach x1 {2.2 3.4} {
    rect metal4 $x1 [expr {$seam - 0.5}] [expr {$x1 + 0.6}] [expr {$seam + 0.5}]
}
set seam $bottom(plucol_bias)
foreach x1 {2.2 3.4 4.6 5.8} {
    rect metal4 $x1 [expr {$seam - 0.5}] [expr {$x1 + 0.6}] [expr {$seam + 0.5}]
}

# out runs over the bias cell to the far edge
rect metal4 13.3 [expr {$bottom(plucol_bias) - 0.5}] 13.9 $height

# bias lines named at the seam, so a bench can probe them in the extraction
foreach {name x1} {vbn 2.2 vbnc 3.4 vbp 4.6 vbpc 5.8} {
    box [um $x1] [um [expr {$bottom(plucol_bias) - 0.3}]] [um [expr {$x1 + 0.6}]] [um [expr {$bottom(plucol_bias) + 0.3}]]
    label $name c metal4
}

# ports in the schematic's order; shared lines on the leaves' own metal5 heights
proc line_pin {cell name} {
    set y [expr {$::bottom($cell) + [lindex [port_centre $cell $name] 1]}]
    pin $name metal5 0 [expr {$y - 0.8}] $::width [expr {$y + 0.8}]
}
pin vdd metal4 18.4 0 19.6 $height
pin vss metal4 0.4 0 1.6 $height
pin ibias metal4 16.6 [expr {$height - 1.0}] 17.2 $height
line_pin plucol_bias en
line_pin plucol_core vref
foreach name {vtlo vthi tlo thi} {
    line_pin plucol_inject $name
}
line_pin plucol_colload load
foreach name {p1e p1 p2 p1l p2l} {
    line_pin plucol_core $name
}
pin col metal4 9.7 0 10.3 1.0
pin out metal4 13.3 [expr {$height - 1.0}] 13.9 $height

finish
lef write ../plucol_column.lef -hide
puts "strip $width x $height um"
quit -noprompt

source [file join [file dirname [info script]] common.tcl]

foreach leaf {plucol_ota plucol_sc} {
    gds read ../$leaf.gds
}
start plucol_core

# centre of a leaf's port label, in um of the leaf
proc port_centre {cell name} {
    load $cell
    box -1 -1 -1 -1
    set unmoved [box values]
    findlabel $name
    set found [box values]
    load $::top
    if {$found eq $unmoved} {
        error "no port $name in $cell"
    }
    lassign $found x1 y1 x2 y2
    return [list [expr {[magic::i2u [expr {$x1 + $x2}]] / 2.0}] [expr {[magic::i2u [expr {$y1 + $y2}]] / 2.0}]]
}

proc size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    load $::top
    return [list [magic::i2u [expr {$x2 - $x1}]] [magic::i2u [expr {$y2 - $y1}]]]
}

proc put {cell name x y} {
    load $::top
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# the stage at the origin, the OTA east of it with inn level with sum
lassign [size plucol_sc] stage_width stage_height
lassign [size plucol_ota] - ota_height
set gap 4.0
set ota_x [expr {$stage_width + $gap}]
set ota_y [expr {[lindex [port_centre plucol_sc sum] 1] - [lindex [port_centre plucol_ota inn] 1]}]
if {$ota_y < 0} {
    error "the OTA would sit below the stage"
}
put plucol_sc xsc 0 0
put plucol_ota xota $ota_x $ota_y

# sum and out straight across the gap on metal2, 0.5 um wide
foreach {stage_port ota_port} {sum inn out out} {
    set y [lindex [port_centre plucol_sc $stage_port] 1]
    if {abs($ota_y + [lindex [port_centre plucol_ota $ota_port] 1] - $y) > 0.001} {
        error "plucol_ota $ota_port is not level with plucol_sc $stage_port"
    }
    rect metal2 [expr {$stage_width - 0.5}] [expr {$y - 0.25}] [expr {$ota_x + 0.5}] [expr {$y + 0.25}]
}

# supplies joined by one metal1 strap a net in the gap, clear of sum and out
set strap_x1 [expr {$stage_width + 1.25}]
set strap_x2 [expr {$stage_width + 2.75}]
rect metal1 [expr {$stage_width - 0.5}] 0 $strap_x2 1.5
rect metal1 $strap_x1 0 $strap_x2 [expr {$ota_y + 1.5}]
rect metal1 $strap_x1 $ota_y [expr {$ota_x + 0.5}] [expr {$ota_y + 1.5}]
set ota_top [expr {$ota_y + $ota_height}]
rect metal1 [expr {$stage_width - 0.5}] [expr {$stage_height - 1.5}] $strap_x2 $stage_height
rect metal1 $strap_x1 [expr {$ota_top - 1.5}] $strap_x2 $stage_height
rect metal1 $strap_x1 [expr {$ota_top - 1.5}] [expr {$ota_x + 0.5}] $ota_top

# bottom ports: every stub extended below the cells, vref joined on metal3 under them
set bottom -4.0
set joiner_y -2.5
foreach port {col vref p1e p1 p2} {
    set x [lindex [port_centre plucol_sc $port] 0]
    set stub($port) $x
    rect metal2 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] 0.5
}
foreach port {inp vbn vbnc vbp vbpc} {
    set x [expr {$ota_x + [lindex [port_centre plucol_ota $port] 0]}]
    set stub($port) $x
    rect metal2 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] [expr {$ota_y + 0.5}]
}
via metal2 metal3 $stub(vref) $joiner_y 0.3
via metal2 metal3 $stub(inp) $joiner_y 0.3
rect metal3 $stub(vref) [expr {$joiner_y - 0.25}] $stub(inp) [expr {$joiner_y + 0.25}]

# ports in the schematic's order
pin vdd metal1 $strap_x1 [expr {$stage_height - 1.5}] $strap_x2 $stage_height
pin vss metal1 $strap_x1 0 $strap_x2 1.5
pin col metal2 [expr {$stub(col) - 0.25}] $bottom [expr {$stub(col) + 0.25}] [expr {$bottom + 1}]
set out_y [lindex [port_centre plucol_sc out] 1]
pin out metal2 [expr {$stage_width + 0.5}] [expr {$out_y - 0.25}] [expr {$ota_x - 0.5}] [expr {$out_y + 0.25}]
foreach port {vref p1e p1 p2 vbn vbnc vbp vbpc} {
    pin $port metal2 [expr {$stub($port) - 0.25}] $bottom [expr {$stub($port) + 0.25}] [expr {$bottom + 1}]
}

finish
quit -noprompt

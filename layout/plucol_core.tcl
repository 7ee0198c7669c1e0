source [file join [file dirname [info script]] common.tcl]

foreach leaf {plucol_ota plucol_sc} {
    gds read ../$leaf.gds
}
start plucol_core

# the stage at the origin, the OTA on top of it in the same strip
lassign [size plucol_sc] width stage_height
lassign [size plucol_ota] ota_width ota_height
if {$width != 20.0 || $ota_width != 20.0} {
    error "the leaves are not 20 um wide"
}
set height [expr {$stage_height + $ota_height}]
put plucol_sc xsc 0 0
put plucol_ota xota 0 $stage_height

# the tracks that meet at the seam overlap it, so the join does not rest on abutment alone
set seam $stage_height
foreach {x1 x2} {7.0 7.6 11.5 12.1 13.3 13.9} {
    rect metal4 $x1 [expr {$seam - 0.5}] $x2 [expr {$seam + 0.5}]
}

# the vss shield between sum and out, closed up to the OTA's own shield at y 0.85
rect metal4 12.4 [expr {$seam - 0.5}] 13.0 [expr {$seam + 1.2}]

# vbn and vbnc pass over the stage to the bottom edge
foreach x1 {2.2 3.4} {
    rect metal4 $x1 0 [expr {$x1 + 0.6}] [expr {$seam + 0.5}]
}

# ports in the schematic's order
pin vdd metal4 18.4 0 19.6 $height
pin vss metal4 0.4 0 1.6 $height
pin col metal4 9.7 0 10.3 1.0
pin out metal4 13.3 [expr {$height - 1.0}] 13.9 $height
foreach port {vref p1e p1 p2 p1l p2l} {
    set y [lindex [port_centre plucol_sc $port] 1]
    pin $port metal5 0 [expr {$y - 0.8}] $width [expr {$y + 0.8}]
}
pin vbn metal4 2.2 0 2.8 1.0
pin vbnc metal4 3.4 0 4.0 1.0
pin vbp metal4 4.6 [expr {$height - 1.0}] 5.2 $height
pin vbpc metal4 5.8 [expr {$height - 1.0}] 6.4 $height

finish
quit -noprompt

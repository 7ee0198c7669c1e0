# drawing helpers shared by the cell scripts

proc um {value} {
    return ${value}um
}

# a kit device as a subcell with its origin at x y
proc place {device name x y args} {
    set definition [magic::gencell_makecell sky130::$device {*}$args]
    load $::top
    box 0 0 0 0
    getcell $definition child 0 0 parent [um $x] [um $y]
    identify $name
    return $name
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# contact cut types between neighbouring routing layers, and the margin each metal needs around it
array set ::cut {
    li:metal1 mcon metal1:metal2 via1 metal2:metal3 via2 metal3:metal4 via3 metal4:metal5 via4
}
set ::routing {li metal1 metal2 metal3 metal4 metal5}
set ::enclosure 0.1

# a stack of contacts from one routing layer to another over a square of side size around x y
proc via {from to x y {size 0.5}} {
    set first [lsearch $::routing $from]
    set last [lsearch $::routing $to]
    if {$first < 0 || $last < 0} {
        error "via: unknown layer $from or $to"
    }
    if {$first > $last} {
        set swap $first
        set first $last
        set last $swap
    }
    set half [expr {$size / 2.0}]
    set outer [expr {$half + $::enclosure}]
    for {set index $first} {$index < $last} {incr index} {
        set lower [lindex $::routing $index]
        set upper [lindex $::routing [expr {$index + 1}]]
        rect $lower [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
        rect $upper [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
        rect $::cut($lower:$upper) [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# a labelled port on a painted shape, numbered in the order of the calls
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make [incr ::port_index]
    select clear
}

# each cell is drawn in its own empty folder under build/layout, so load starts from nothing
proc start {name} {
    set ::top $name
    set ::port_index 0
    drc on
    drc style drc(full)
    load $name -force
}

# the GDS beside the cell's folder, then full rules with the count on stdout for the make log.
# The GDS is written first because after a full check Magic leaves the RPM implant of
# poly resistors out of the next GDS it writes.
proc finish {} {
    load $::top
    select top cell
    gds write ../$::top.gds
    drc check
    drc catchup
    puts "drc errors $::top: [drc listall count total]"
}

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

# tap rings on the given centre lines, local interconnect only
proc substrate_ring {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::subconn_guard_draw
}

proc well_ring {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::nwell_draw
}

proc strip_via {x y} {
    via metal1 metal2 $x $y 0.26
}

# a stack from a lower routing layer up to metal4
proc stack {from x y} {
    via $from metal4 $x $y 0.32
}

# a kit device without its own tap ring, listed so that the cell can flatten it into its band
proc mos {model name x y args} {
    place sky130_fd_pr__$model $name $x $y guard 0 m 1 {*}$args
    lappend ::devices $name
}

# the same, turned a quarter clockwise about its origin, so that its width runs along x
# and its gate contacts (botc) sit on the west side
proc mos_turned {model name x y args} {
    set definition [magic::gencell_makecell sky130::sky130_fd_pr__$model guard 0 m 1 {*}$args]
    load $::top
    box 0 0 0 0
    getcell $definition 90 child 0 0 parent [um $x] [um $y]
    identify $name
    lappend ::devices $name
}

# metal1 over a turned device's source or drain strip, from x1 to x2
proc strip {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

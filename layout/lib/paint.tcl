# painting helpers shared by the layout scripts, in micrometres

proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc net {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# a kit device generator's cell, saved beside the layout under its parameter hash
proc device {library type args} {
    set parameters [magic::gencell_defaults $type $library [dict create {*}$args]]
    set name ${type}_[magic::get_gencell_hash $parameters]
    load $name -silent
    box values 0 0 0 0
    ${library}::${type}_draw $parameters
    property library $library
    property gencell $type
    property parameters $parameters
    save $name
    return $name
}

# routing channels and vias of the row-built cells

proc via1 {x y} {
    r m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    r via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    r m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    r via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    r m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc railvia {x y} {
    via1 $x $y
    r m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2 $x $y
}

proc channel {y groups} {
    global tracks
    set i 0
    foreach {name nets} $groups {
        foreach n $nets {
            incr i
            dict set tracks $name:$n [list [expr {$y + 0.6 * $i}] 1e9 -1e9]
        }
    }
    return [expr {$y + 0.6 * ($i + 1)}]
}

proc track {channels n x} {
    global tracks
    foreach c $channels {
        if {[dict exists $tracks $c:$n]} {
            lassign [dict get $tracks $c:$n] y low high
            dict set tracks $c:$n [list $y [expr {min($low, $x)}] [expr {max($high, $x)}]]
            return $y
        }
    }
    error "no track for $n in $channels"
}

proc fingers {length gate nets} {
    set items [list [list s [lindex $nets 0]]]
    foreach n [lrange $nets 1 end] {
        lappend items [list g $length $gate] [list s $n]
    }
    return $items
}

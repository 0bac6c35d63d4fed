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

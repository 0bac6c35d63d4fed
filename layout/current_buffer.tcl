# nmos rows over a vss tap row: the mirror row (M7, M2 and M12 in common centroid, the two fingers
# of the bleed M15 at its ends) and the fast row (the boost amplifier M6 beside the common gate M8,
# the cascode biases); above a second vss tap row, in the n-well between vdd tap rows, the cascode
# row, the fold source row (M9 and M11 in common centroid) and the master row (M0 and M1 in common
# centroid, M5 and M18 at its ends), so the fold node stays short
#
# each strip and gate runs in metal1 to a metal2 track of its net in the channel beside its row,
# and metal3 trunks join a net's tracks; the mim capacitors and the bias filter stand at the right

source [file join [file dirname [info script]] lib paint.tcl]

# metal1 rail down to a metal3 trunk
# metal5 (and with top, metal6 through TopVia1) down to metal2
proc mimstack {x y top} {
    if {$top} {
        r m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        r via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
    r m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    r via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    r m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    r via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    r m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# channels: named groups of metal2 tracks at a 0.6 um pitch, stacked upwards from y
set tracks [dict create]
# y of the track of net n in the first of the channels that holds it; x widens its extent
# one diffusion island; y is its edge on the gate side, where the gate pads sit unless a gate is
# marked flip; items are {s NET} strips and {g L NET ?flip?} fingers; returns the right edge
proc island {type x y w side sdch gch items} {
    if {$side eq "bottom"} {
        set y0 $y
        set y1 [expr {$y + $w}]
    } else {
        set y0 [expr {$y - $w}]
        set y1 $y
    }
    set last [expr {[llength $items] - 1}]
    set cx $x
    set i 0
    foreach item $items {
        lassign $item kind a b c
        if {$kind eq "s"} {
            set left [expr {$i == 0 ? 0.07 : 0.11}]
            set right [expr {$i == $last ? 0.07 : 0.11}]
            set mid [expr {$cx + $left + 0.08}]
            r ${type}diffc [expr {$mid - 0.08}] [expr {$y0 + 0.07}] [expr {$mid + 0.08}] [expr {$y1 - 0.07}]
            set ty [track $sdch $a $mid]
            if {$side eq "bottom"} {
                r m1 [expr {$mid - 0.08}] [expr {$y0 + 0.02}] [expr {$mid + 0.08}] $ty
            } else {
                r m1 [expr {$mid - 0.08}] $ty [expr {$mid + 0.08}] [expr {$y1 - 0.02}]
            }
            via1 $mid $ty
            set cx [expr {$cx + $left + 0.16 + $right}]
        } else {
            set length $a
            set mid [expr {$cx + $length / 2.0}]
            set padside $side
            # a flipped gate's stub runs between the strips' via pads, so it is narrow
            if {$c eq "flip"} {
                set padside [expr {$side eq "bottom" ? "top" : "bottom"}]
                set ty [track $sdch $b $mid]
                set stub 0.08
            } else {
                set ty [track $gch $b $mid]
                set stub 0.13
            }
            set half [expr {max($length, 0.3) / 2.0}]
            if {$padside eq "bottom"} {
                r poly $cx [expr {$y0 - 0.43}] [expr {$cx + $length}] [expr {$y1 + 0.2}]
                r poly [expr {$mid - $half}] [expr {$y0 - 0.43}] [expr {$mid + $half}] [expr {$y0 - 0.13}]
                r polycont [expr {$mid - 0.08}] [expr {$y0 - 0.36}] [expr {$mid + 0.08}] [expr {$y0 - 0.2}]
                r m1 [expr {$mid - 0.13}] [expr {$y0 - 0.41}] [expr {$mid + 0.13}] [expr {$y0 - 0.15}]
                r m1 [expr {$mid - $stub}] $ty [expr {$mid + $stub}] [expr {$y0 - 0.15}]
            } else {
                r poly $cx [expr {$y0 - 0.2}] [expr {$cx + $length}] [expr {$y1 + 0.43}]
                r poly [expr {$mid - $half}] [expr {$y1 + 0.13}] [expr {$mid + $half}] [expr {$y1 + 0.43}]
                r polycont [expr {$mid - 0.08}] [expr {$y1 + 0.2}] [expr {$mid + 0.08}] [expr {$y1 + 0.36}]
                r m1 [expr {$mid - 0.13}] [expr {$y1 + 0.15}] [expr {$mid + 0.13}] [expr {$y1 + 0.41}]
                r m1 [expr {$mid - $stub}] [expr {$y1 + 0.15}] [expr {$mid + $stub}] $ty
            }
            via1 $mid $ty
            set cx [expr {$cx + $length}]
        }
        incr i
    }
    r ${type}diff $x $y0 $cx $y1
    return $cx
}

# islands side by side, with a dummy poly line of the neighbouring gate length at every end
proc row {type x y side sdch gch islands} {
    set top 0
    foreach {w items} $islands {
        set top [expr {max($top, $w)}]
    }
    set y0 [expr {$side eq "bottom" ? $y - 0.2 : $y - $top - 0.2}]
    set y1 [expr {$side eq "bottom" ? $y + $top + 0.2 : $y + 0.2}]
    set first [lindex [lindex $islands 1] 1 1]
    r poly [expr {$x - 0.11 - $first}] $y0 [expr {$x - 0.11}] $y1
    foreach {w items} $islands {
        set x [island $type $x $y $w $side $sdch $gch $items]
        set length [lindex [lindex $items end-1] 1]
        r poly [expr {$x + 0.11}] $y0 [expr {$x + 0.11 + $length}] $y1
        set x [expr {$x + 0.22 + $length}]
    }
    return $x
}

# n fingers of one gate net between strips that alternate from the first net
set filter [device sg13g2 rppd w 0.5 l 9.35 bar 0 guard 0]
set filter_cap [device sg13g2 cap_cmim w 20 l 20 guard 0]
set loop_cap [device sg13g2 cap_cmim w 5.2 l 5.2 guard 0]

load current_buffer -silent
snap internal

# vertical stack
set rails [dict create]
dict set rails vss0 0.2
set y [channel 0.4 {mirror_gates vbn}]
set mirror_y $y
set y [channel [expr {$y + 2.0}] {mirror_drains {out vss sink vbn} input in fast_drains {vss vcg fold sink vbf ncn vcn vcp}}]
set fast_y [expr {$y + 4.0}]
set y [channel $fast_y {fast_gates {vbn vcg vcn}}]
dict set rails vss1 [expr {$y + 0.2}]
set well [expr {$y + 1.0}]
dict set rails vdd0 [expr {$y + 1.7}]
set y [channel [expr {$y + 1.9}] {cascode_gates vcp}]
set cascode_y $y
set y [channel [expr {$y + 5.0}] {cascode_drains {out vcp vbf replica fold vdd} fold_drains {vdd fold replica}}]
set fold_y [expr {$y + 5.0}]
set y [channel $fold_y {fold_gates vbf master_gates {ibias vbp}}]
set master_y $y
set y [channel [expr {$y + 8.0}] {master_drains {vcg ibias vbn vcn vdd}}]
dict set rails vdd1 [expr {$y + 0.2}]
set top [expr {$y + 0.4}]

# mirror row: M7 (in) single at both ends and in three pairs, M2 (vbn) as one pair in the middle,
# M12 (sink) in two pairs, the two fingers of the bleed M15 (out) at the ends
set mirror [fingers 4 vbn {in vss sink vss in vss vbn vss in vss sink vss in vss in}]
set bleed [list 2 [fingers 4 vbn {out vss}] 2 $mirror 2 [fingers 4 vbn {vss out}]]
set nmos_right [row n 0 $mirror_y bottom {mirror_drains input} mirror_gates $bleed]

# fast row: M20 and M14, the boost amplifier M6 beside the common gate M8, the fold bias cascode
# M17 and its diode M19
set fast [list \
    2 [list {s ncn} {g 4 ncn flip} {s vss} {g 4 vbn} {s vcp}] \
    4 [list {s vss} {g 0.5 in flip} {s vcg}] \
    4 [fingers 0.3 vcg {in fold in}] \
    4 [fingers 0.5 vcn {sink vbf sink vbf sink}] \
    4 [fingers 0.5 vcn {ncn vcn}]]
set fast_right [row n 0 $fast_y top {fast_drains input} fast_gates $fast]
set nmos_right [expr {max($nmos_right, $fast_right)}]

# master row: M5, then M0 (ibias) and M1 (vbn) as pairs in A B A order, then M18 apart at 4 um
set master [list {s vcg} {g 2.5 vbp} {s vdd} {g 4 ibias} {s ibias} {g 4 ibias} {s vdd} {g 4 vbp} \
    {s vbn} {g 4 vbp} {s vdd} {g 4 ibias} {s ibias} {g 4 ibias} {s vdd}]
set pmos_right [row p 0 $master_y bottom master_drains master_gates [list 8 $master 4 [fingers 3.3 vbp {vdd vcn}]]]

# fold source row: M9 (fold) and M11 (replica) pairs in the order 9 9 11 9 9 11 9 9
set fold [fingers 0.5 vbf {vdd fold vdd fold vdd replica vdd fold vdd fold vdd replica vdd fold vdd fold vdd}]
set pmos_right [expr {max($pmos_right, [row p 0 $fold_y top fold_drains fold_gates [list 2.5 $fold]])}]

# cascode row: M16, M10 and the narrow diode M13
set cascode [list \
    5 [fingers 0.35 vcp {replica vbf replica vbf replica}] \
    5 [fingers 0.35 vcp {fold out fold out fold}] \
    0.45 [fingers 0.5 vcp {vdd vcp}]]
set pmos_right [expr {max($pmos_right, [row p 0 $cascode_y bottom cascode_drains cascode_gates $cascode])}]
set right [expr {max($nmos_right, $pmos_right)}]

# trunks: the supplies and the bias nets at the right, every other net that spans more than one
# track over the middle of its tracks, so its metal2 stays short, at a wider pitch to keep the
# coupling between the signal nets low
set trunk [dict create]
set x [expr {round(($right + 1.0) * 20) / 20.0}]
foreach n {vss vdd vbn ibias vbp} {
    dict set trunk $n $x
    set x [expr {$x + 0.6}]
}
set edge [expr {$x - 0.45}]
set centres [dict create]
foreach key [dict keys $tracks] {
    set n [lindex [split $key :] 1]
    lassign [dict get $tracks $key] ty low high
    if {![dict exists $trunk $n] && $high >= $low} {
        dict lappend centres $n [expr {($low + $high) / 2.0}]
    }
}
set wanted {}
foreach n [dict keys $centres] {
    set xs [dict get $centres $n]
    if {[llength $xs] > 1} {
        lappend wanted [list $n [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
    }
}
# a trunk that lands on the loop capacitor's via stack would join vcg, so it steps past it
# TopVia1 stands 1.17 um clear of a top plate's contact, which lies 0.2 um inside the mim
set clear 1.58
set loop_cap_x [expr {$fast_right + 2.0 + 1.6 + 3.2}]
set loop_via [expr {$loop_cap_x - 2.4 - $clear}]
set x -1e9
foreach item [lsort -real -index 1 $wanted] {
    lassign $item n want
    set x [expr {round(max($want, $x + 1.2) * 20) / 20.0}]
    if {$n ne "vcg" && abs($x - $loop_via) < 0.8} {
        set x [expr {round(($loop_via + 0.8) * 20) / 20.0}]
    }
    dict set trunk $n $x
}

# the bias filter resistor and the capacitors beside the shorter rows, the resistor outside the
# n-well; each joint to a trunk runs in metal2 at a height within a diffusion row, where there
# are no tracks
set filter_x [expr {$pmos_right + 2.5}]
set filter_y [expr {$fold_y - 2.5 + 4.955}]
set filter_cap_x [expr {$filter_x + 2.5 + 10.6 + 1.6}]
set filter_via [expr {$filter_cap_x - 9.8 - $clear}]
set filter_cap_y [expr {[dict get $rails vdd1] - 11.5}]
set filter_via_y [expr {$master_y + 4.0}]
set loop_cap_y [expr {$fast_y - 2.0}]

set jogs [dict create]
dict lappend jogs ibias [list [expr {$filter_y + 4.955}] $filter_x]
dict lappend jogs vbp [list [expr {$filter_y - 4.955}] $filter_x]
dict lappend jogs vbp [list $filter_via_y $filter_via]
dict lappend jogs vcg [list $loop_cap_y $loop_via]

# tracks, and each net's trunk from its lowest to its highest joint
set reach [dict create]
foreach key [dict keys $tracks] {
    set n [lindex [split $key :] 1]
    lassign [dict get $tracks $key] ty low high
    if {$high < $low} {
        continue
    }
    if {[dict exists $trunk $n]} {
        set tx [dict get $trunk $n]
        set low [expr {min($low, $tx)}]
        set high [expr {max($high, $tx)}]
        via2 $tx $ty
        dict lappend reach $n $ty
    }
    r m2 [expr {$low - 0.15}] [expr {$ty - 0.15}] [expr {$high + 0.15}] [expr {$ty + 0.15}]
}
foreach {n jog} $jogs {
    foreach j $jog {
        lassign $j jy jx
        set tx [dict get $trunk $n]
        r m2 [expr {min($tx, $jx) - 0.15}] [expr {$jy - 0.15}] [expr {max($tx, $jx)}] [expr {$jy + 0.15}]
        via2 $tx $jy
        dict lappend reach $n $jy
    }
}

# rails: tap rows, vss rails to the vss trunk, vdd rails to the vdd trunk
r nwell -1.5 $well [expr {$pmos_right + 0.6}] $top
foreach {name ry} $rails {
    set tap [expr {[string match vss* $name] ? "psubdiff" : "nsubdiff"}]
    set cont [expr {[string match vss* $name] ? "psubdiffcont" : "nsubdiffcont"}]
    set end [expr {[string match vss* $name] ? $nmos_right : $pmos_right}]
    r $tap -0.9 [expr {$ry - 0.15}] $end [expr {$ry + 0.15}]
    for {set tx -0.8} {$tx < $end - 0.2} {set tx [expr {$tx + 0.65}]} {
        r $cont $tx [expr {$ry - 0.08}] [expr {$tx + 0.16}] [expr {$ry + 0.08}]
    }
    r m1 -0.9 [expr {$ry - 0.2}] $edge [expr {$ry + 0.2}]
    set n [string range $name 0 2]
    railvia [dict get $trunk $n] $ry
    dict lappend reach $n $ry
}
r nwell -1.5 [expr {$top - 0.4}] [expr {$pmos_right + 0.6}] [expr {$top + 0.3}]

foreach n [dict keys $reach] {
    set ys [dict get $reach $n]
    set tx [dict get $trunk $n]
    r m3 [expr {$tx - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$tx + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# bias filter, ibias at the top end, vbp at the bottom
box [expr {$filter_x}]um [expr {$filter_y}]um [expr {$filter_x}]um [expr {$filter_y}]um
getcell $filter child 0 0
identify xfilter

# filter capacitor: top plate (vbp) out to the left, bottom plate (vdd) up to the top rail
box ${filter_cap_x}um ${filter_cap_y}um ${filter_cap_x}um ${filter_cap_y}um
getcell $filter_cap child 0 0
identify xfilter_cap
r m6 $filter_via [expr {$filter_via_y - 0.82}] [expr {$filter_cap_x - 9.0}] [expr {$filter_via_y + 0.82}]
mimstack $filter_via $filter_via_y 1
set rail [dict get $rails vdd1]
r m5 [expr {$filter_cap_x - 0.5}] [expr {$filter_cap_y + 10.0}] [expr {$filter_cap_x + 0.5}] [expr {$rail + 0.5}]
mimstack $filter_cap_x $rail 0
via1 $filter_cap_x $rail

# loop compensation: top plate (vcg) out to the left, bottom plate (vss) up to the middle rail
box ${loop_cap_x}um ${loop_cap_y}um ${loop_cap_x}um ${loop_cap_y}um
getcell $loop_cap child 0 0
identify xloop_cap
r m6 $loop_via [expr {$loop_cap_y - 0.82}] [expr {$loop_cap_x - 1.6}] [expr {$loop_cap_y + 0.82}]
mimstack $loop_via $loop_cap_y 1
set rail [dict get $rails vss1]
r m5 [expr {$loop_cap_x - 0.5}] [expr {$loop_cap_y + 2.6}] [expr {$loop_cap_x + 0.5}] [expr {$rail + 0.5}]
mimstack $loop_cap_x $rail 0
via1 $loop_cap_x $rail

# ports in the schematic's order, then the inner nets
set rail_top [dict get $rails vdd1]
set rail_bottom [dict get $rails vss0]
pin vdd m1 -0.9 [expr {$rail_top - 0.2}] -0.3 [expr {$rail_top + 0.2}]
pin vss m1 -0.9 [expr {$rail_bottom - 0.2}] -0.3 [expr {$rail_bottom + 0.2}]
foreach n {ibias in out vbp vbn} {
    if {$n eq "in"} {
        lassign [dict get $tracks input:in] ty low high
        pin in m2 $low [expr {$ty - 0.15}] [expr {$low + 0.3}] [expr {$ty + 0.15}]
    } else {
        set tx [dict get $trunk $n]
        set ty [lindex [lsort -real [dict get $reach $n]] 0]
        pin $n m3 [expr {$tx - 0.15}] [expr {$ty - 0.15}] [expr {$tx + 0.15}] [expr {$ty + 0.15}]
    }
}
foreach n {sink vcp vcg fold vbf vcn replica} {
    set tx [dict get $trunk $n]
    set ty [lindex [lsort -real [dict get $reach $n]] 0]
    net $n m3 [expr {$tx - 0.15}] [expr {$ty - 0.15}] [expr {$tx + 0.15}] [expr {$ty + 0.15}]
}
lassign [dict get $tracks fast_drains:ncn] ty low high
net ncn m2 $low [expr {$ty - 0.15}] [expr {$low + 0.3}] [expr {$ty + 0.15}]

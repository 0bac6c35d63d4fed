# transistors at the lower left: the nmos row over a vss tap row, the pmos rows in the vdd well
# above it (the replica source M6 and the bias devices M7 and M13 on vbp stacked over each other),
# and the drive pull-up M4 in a well of its own tied to the rail; every strip and gate runs in
# metal1 to a metal2 track of its net beside its row, and each net has a metal3 trunk at the right
#
# to the right stand the rsil array (R_p, R_s and the replica's rsil interdigitated, a dummy at
# both ends) and the rppd devices (the rail taps interdigitated with dummies, the replica's rppd,
# the edge resistor and the gate filter of M13); the capacitors (the reservoir and the Miller
# capacitor at the left, the bridge array at the right) stand above a bus of metal2 lines, one a
# net, that joins the trunks, the resistors' ends and the capacitor drops

source [file join [file dirname [info script]] lib paint.tcl]

# metal2 over a resistor end that takes no joint, to its minimum area
proc pad {x y} {
    r m2 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
}

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

proc via3 {x y} {
    r m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    r m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# metal1 rail down to a metal3 trunk
# TopMetal1 down to metal4
proc topvia {x y} {
    r m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    r via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    r m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    r via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    r m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# channels: named groups of metal2 tracks at a 0.6 um pitch, stacked upwards from y
set tracks [dict create]
# y of the track of net n in the first of the channels that holds it; x widens its extent
# one diffusion island; y is its edge on the gate side, where the gate pads sit; items are
# {s NET} strips and {g L NET} fingers; returns the right edge
# the gate pads stand 0.2 um off the diffusion, so that a 0.13 um finger's pad clears the strips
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
        lassign $item kind a b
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
            set ty [track $gch $b $mid]
            set half [expr {max($length, 0.3) / 2.0}]
            if {$side eq "bottom"} {
                r poly $cx [expr {$y0 - 0.48}] [expr {$cx + $length}] [expr {$y1 + 0.2}]
                r poly [expr {$mid - $half}] [expr {$y0 - 0.48}] [expr {$mid + $half}] [expr {$y0 - 0.13}]
                r polycont [expr {$mid - 0.08}] [expr {$y0 - 0.41}] [expr {$mid + 0.08}] [expr {$y0 - 0.25}]
                r m1 [expr {$mid - 0.13}] [expr {$y0 - 0.46}] [expr {$mid + 0.13}] [expr {$y0 - 0.2}]
                r m1 [expr {$mid - 0.13}] $ty [expr {$mid + 0.13}] [expr {$y0 - 0.2}]
            } else {
                r poly $cx [expr {$y0 - 0.2}] [expr {$cx + $length}] [expr {$y1 + 0.43}]
                r poly [expr {$mid - $half}] [expr {$y1 + 0.13}] [expr {$mid + $half}] [expr {$y1 + 0.43}]
                r polycont [expr {$mid - 0.08}] [expr {$y1 + 0.2}] [expr {$mid + 0.08}] [expr {$y1 + 0.36}]
                r m1 [expr {$mid - 0.13}] [expr {$y1 + 0.15}] [expr {$mid + 0.13}] [expr {$y1 + 0.41}]
                r m1 [expr {$mid - 0.13}] [expr {$y1 + 0.15}] [expr {$mid + 0.13}] $ty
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
        set x [expr {$x + 0.22 + $length + 0.6}]
    }
    return $x
}

# n fingers of one gate net between strips that alternate from the first net
# strips of n alternating nets, starting and ending on the first
proc strips {first second n} {
    set nets [list $first]
    for {set i 0} {$i < $n} {incr i} {
        lappend nets [expr {$i % 2 ? $first : $second}]
    }
    return $nets
}

set rsil_unit [device sg13g2 rsil w 0.5 l 49.96 bar 0 guard 0]
set tap_unit [device sg13g2 rppd w 0.5 l 38.4 bar 0 guard 0]
set replica_rppd [device sg13g2 rppd w 0.5 l 29.54 bar 0 guard 0]
set edge_length 7
set edge_rppd [device sg13g2 rppd w 2 l $edge_length bar 0 guard 0]
set unit 19.76
set bridge_cap [device sg13g2 cap_cmim w $unit l $unit guard 0]
set reservoir_cap [device sg13g2 cap_cmim w 21.16 l 21.16 guard 0]
set miller_cap [device sg13g2 cap_cmim w 22 l 22 guard 0]

load wien_bridge -silent
snap internal

# transistor stack; gap is a name that no device uses, so it leaves a free track between the
# gate tracks that swing with vdd and the amplifier's
set rails {}
lappend rails [list 0.2 vss]
set y [channel 0.4 {n_gates {drive driven gap da s1}}]
set n_y $y
set y [channel [expr {$y + 3.3}] {n_drains {pulled vss d rail s1 da}}]
lappend rails [list [expr {$y + 0.2}] vss]
set vdd_well [expr {$y + 1.0}]
lappend rails [list [expr {$y + 1.7}] vdd]
set y [channel [expr {$y + 1.9}] {p_gates {drive gap vbp railt reft}}]
set p_y $y
set y [channel [expr {$y + 8.3}] {p_drains {driven vdd da tail s1 reft}}]
set y [channel $y {m13_gates vbp_filtered}]
set m13_y $y
set y [channel [expr {$y + 8.3}] {m13_drains {rail vdd}}]
lappend rails [list [expr {$y + 0.2}] vdd]
set vdd_top [expr {$y + 0.9}]
set rail_well [expr {$y + 3.0}]
lappend rails [list [expr {$y + 3.7}] rail]
set y [channel [expr {$y + 3.9}] {m4_gates driven}]
set m4_y $y
set y [channel [expr {$y + 5.3}] {m4_drains {d rail}}]
lappend rails [list [expr {$y + 0.2}] rail]
set rail_top [expr {$y + 0.9}]
set stack_top $rail_top

# nmos row: M1, M3, M12, then the mirror M10 and M11 as 11 10 10 11
set nmos [list \
    3 [fingers 0.13 drive [strips vss pulled 4]] \
    2.5 [fingers 0.13 driven [strips vss d 16]] \
    2 [fingers 0.3 s1 [strips vss rail 4]] \
    3 [fingers 3 da {s1 vss da vss s1}]]
set nmos_right [row n 0 $n_y bottom n_drains n_gates $nmos]

# pmos row: M2, the pair M8 and M9 as 8 9 9 8 8 9 9 8 on a shared tail, then M7 and M6
set pair [list {s da} {g 1 railt} {s tail} {g 1 reft} {s s1} {g 1 reft} {s tail} {g 1 railt} \
    {s da} {g 1 railt} {s tail} {g 1 reft} {s s1} {g 1 reft} {s tail} {g 1 railt} {s da}]
set pmos [list \
    6 [fingers 0.13 drive [strips vdd driven 8]] \
    4 $pair \
    8 [fingers 2 vbp {tail vdd tail}] \
    8 [fingers 4 vbp [strips vdd reft 4]]]
set pmos_right [row p 0 $p_y bottom p_drains p_gates $pmos]

# M13 right over M7 and M6
set m13_x [expr {$pmos_right - 36.0}]
set m13_right [row p $m13_x $m13_y bottom m13_drains m13_gates [list 8 [fingers 2 vbp_filtered [strips vdd rail 16]]]]
set pmos_right [expr {max($pmos_right, $m13_right)}]

# M4 in the rail well
set m4_right [row p 0 $m4_y bottom m4_drains m4_gates [list 5 [fingers 0.18 driven [strips rail d 32]]]]
set right [expr {max($nmos_right, $pmos_right, $m4_right)}]

# trunks at the right of the transistors
set trunk [dict create]
set x [expr {round(($right + 1.0) * 20) / 20.0}]
foreach n {drive driven pulled d vss vdd vbp vbp_filtered rail da tail s1 reft railt} {
    dict set trunk $n $x
    set x [expr {$x + 0.6}]
}
set edge [expr {$x - 0.45}]
set reach [dict create]
foreach key [dict keys $tracks] {
    set n [lindex [split $key :] 1]
    lassign [dict get $tracks $key] ty low high
    if {$high < $low} {
        continue
    }
    set tx [dict get $trunk $n]
    via2 $tx $ty
    dict lappend reach $n $ty
    r m2 [expr {$low - 0.15}] [expr {$ty - 0.15}] [expr {max($high, $tx) + 0.15}] [expr {$ty + 0.15}]
}

# tap rows and wells
foreach item $rails {
    lassign $item ry n
    set tap [expr {$n eq "vss" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$n eq "vss" ? "psubdiffcont" : "nsubdiffcont"}]
    r $tap -0.9 [expr {$ry - 0.15}] $right [expr {$ry + 0.15}]
    for {set tx -0.8} {$tx < $right - 0.2} {set tx [expr {$tx + 0.65}]} {
        r $cont $tx [expr {$ry - 0.08}] [expr {$tx + 0.16}] [expr {$ry + 0.08}]
    }
    r m1 -0.9 [expr {$ry - 0.2}] [expr {[dict get $trunk $n] + 0.2}] [expr {$ry + 0.2}]
    railvia [dict get $trunk $n] $ry
    dict lappend reach $n $ry
}
r nwell -1.5 $vdd_well [expr {$right + 0.6}] $vdd_top
r nwell -1.5 $rail_well [expr {$right + 0.6}] $rail_top

# rsil array: R_p, R_s and the replica's rsil (P, S, R) as D P S P R ... P S P D, 1 um apart;
# each resistor's segments join in turn at the top and the bottom on a metal3 track of its own
set bus_nets {pulled driven d vss reft railt s1 rail xs x rr vbp vbp_filtered}
set drops [dict create]
set array_x [expr {$edge + 6.0}]
set array_y 31.0
set order D
for {set i 0} {$i < 91} {incr i} {
    lappend order [lindex {P S P R} [expr {$i % 4}]]
}
lappend order D
set top_end [expr {$array_y + 25.18}]
set bottom_end [expr {$array_y - 25.18}]
set top_track [dict create P [expr {$array_y + 26.2}] S [expr {$array_y + 26.8}] R [expr {$array_y + 27.4}]]
set bottom_track [dict create P [expr {$array_y - 26.2}] S [expr {$array_y - 26.8}] R [expr {$array_y - 27.4}] D [expr {$array_y - 28.0}]]
set chain [dict create P {} S {} R {}]
set k 0
foreach kind $order {
    set x [expr {$array_x + $k}]
    place $rsil_unit $x $array_y
    if {$kind eq "D"} {
        pad $x $top_end
        pad $x $bottom_end
        set out [expr {$k == 0 ? -0.7 : 0.7}]
        r m1 [expr {min($x, $x + $out) - 0.15}] [expr {$top_end - 0.15}] [expr {max($x, $x + $out) + 0.15}] [expr {$top_end + 0.15}]
        r m1 [expr {min($x, $x + $out) - 0.15}] [expr {$bottom_end - 0.15}] [expr {max($x, $x + $out) + 0.15}] [expr {$bottom_end + 0.15}]
        r m1 [expr {$x + $out - 0.15}] $bottom_end [expr {$x + $out + 0.15}] $top_end
    } else {
        dict lappend chain $kind $x
    }
    incr k
}
set array_right [expr {$array_x + $k - 1}]

proc end_to {x yend ytrack} {
    r m2 [expr {$x - 0.15}] [expr {min($yend, $ytrack) - 0.15}] [expr {$x + 0.15}] [expr {max($yend, $ytrack) + 0.15}]
    via2 $x $ytrack
}

proc span {layer x1 x2 y} {
    r $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc rise {x y1 y2} {
    r m3 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
}

# joints: segment i to i + 1 at the top for odd i, at the bottom for even i (from 1)
foreach kind {P S R} {
    set xs [dict get $chain $kind]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set a [lindex $xs [expr {$i - 1}]]
        set b [lindex $xs $i]
        if {$i % 2} {
            set yend $top_end
            set yt [dict get $top_track $kind]
        } else {
            set yend $bottom_end
            set yt [dict get $bottom_track $kind]
        }
        end_to $a $yend $yt
        end_to $b $yend $yt
        span m3 $a $b $yt
    }
}

# dummies to the vss track
foreach x [list $array_x $array_right] {
    end_to $x $bottom_end [dict get $bottom_track D]
}
set vss_rise [expr {$array_x - 5.2}]
span m3 $vss_rise $array_right [dict get $bottom_track D]
dict lappend drops vss [list up $vss_rise [dict get $bottom_track D]]

# ends: out, d and reft at the left, xs, x and rr at the right; reft rises 3 um from d, whose
# edges would otherwise reach the regulator's reference
set left [list P [expr {$array_x - 1.0}] S [expr {$array_x - 1.6}] R [expr {$array_x - 4.6}]]
foreach {kind rx} $left {
    set x [lindex [dict get $chain $kind] 0]
    set yt [dict get $bottom_track $kind]
    end_to $x $bottom_end $yt
    span m3 $rx $x $yt
    set ends($kind,left) [list $rx $yt]
}
set ends(S,right) [list [expr {$array_right + 1.0}] [dict get $top_track S]]
set ends(P,right) [list [expr {$array_right + 1.6}] [dict get $bottom_track P]]
set ends(R,right) [list [expr {$array_right + 2.2}] [dict get $bottom_track R]]
foreach kind {S P R} {
    set x [lindex [dict get $chain $kind] end]
    set yend [expr {$kind eq "S" ? $top_end : $bottom_end}]
    lassign $ends($kind,right) rx yt
    end_to $x $yend $yt
    span m3 $x $rx $yt
}
dict lappend drops d [concat up $ends(S,left)]
dict lappend drops reft [concat up $ends(R,left)]
dict lappend drops xs [concat up $ends(S,right)]
dict lappend drops x [concat up $ends(P,right)]
dict lappend drops rr [concat up $ends(R,right)]
lassign $ends(P,left) out_x out_y

# rail taps RD1 (A, rail to railt) and RD2 (B, railt to vss) as D A B B A D; each pair joins at
# the top, railt joins at the bottom
set taps_x [expr {$array_right + 6.0}]
set taps_y [expr {$array_y + 5.0}]
set taps_top [expr {$taps_y + 19.48}]
set taps_bottom [expr {$taps_y - 19.48}]
# 1.3 um apart, so the EXTBlock that the GDS gets over each body keeps its spacing
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$taps_x + 1.3 * $k}]
    place $tap_unit $x $taps_y
    set seg($k) $x
}
foreach k {0 5} {
    set x $seg($k)
    pad $x $taps_top
    set out [expr {$k == 0 ? -0.7 : 0.7}]
    r m1 [expr {min($x, $x + $out) - 0.15}] [expr {$taps_top - 0.15}] [expr {max($x, $x + $out) + 0.15}] [expr {$taps_top + 0.15}]
    r m1 [expr {min($x, $x + $out) - 0.15}] [expr {$taps_bottom - 0.15}] [expr {max($x, $x + $out) + 0.15}] [expr {$taps_bottom + 0.15}]
    r m1 [expr {$x + $out - 0.15}] $taps_bottom [expr {$x + $out + 0.15}] $taps_top
}
set a_track [expr {$taps_top + 1.0}]
set b_track [expr {$taps_top + 1.6}]
end_to $seg(1) $taps_top $b_track
end_to $seg(4) $taps_top $b_track
span m3 $seg(1) $seg(4) $b_track
end_to $seg(2) $taps_top $a_track
end_to $seg(3) $taps_top $a_track
span m3 $seg(2) $seg(3) $a_track
set t_rail [expr {$taps_bottom - 1.0}]
set t_railt [expr {$taps_bottom - 1.6}]
set t_vss [expr {$taps_bottom - 2.2}]
end_to $seg(1) $taps_bottom $t_rail
span m3 [expr {$taps_x - 1.0}] $seg(1) $t_rail
end_to $seg(2) $taps_bottom $t_railt
end_to $seg(4) $taps_bottom $t_railt
span m3 [expr {$taps_x - 1.6}] $seg(4) $t_railt
foreach k {0 3 5} {
    end_to $seg($k) $taps_bottom $t_vss
}
span m3 [expr {$taps_x - 2.2}] $seg(5) $t_vss
dict lappend drops rail [list up [expr {$taps_x - 1.0}] $t_rail]
dict lappend drops railt [list up [expr {$taps_x - 1.6}] $t_railt]
dict lappend drops vss [list up [expr {$taps_x - 2.2}] $t_vss]

# replica rppd (rr to vss) and the edge resistor (pulled to driven)
set rr_x [expr {$taps_x + 10.0}]
place $replica_rppd $rr_x $taps_y
set rr_top [expr {$taps_y + 15.05}]
set rr_bottom [expr {$taps_y - 15.05}]
pad $rr_x $rr_top
via2 $rr_x $rr_top
dict lappend drops rr [list up $rr_x $rr_top]
set rr_low [expr {$rr_bottom - 1.0}]
end_to $rr_x $rr_bottom $rr_low
span m3 $rr_x [expr {$rr_x + 1.0}] $rr_low
dict lappend drops vss [list up [expr {$rr_x + 1.0}] $rr_low]

set edge_x [expr {$rr_x + 4.0}]
place $edge_rppd $edge_x $taps_y
set edge_top [expr {$taps_y + $edge_length / 2.0 + 0.28}]
set edge_bottom [expr {$taps_y - $edge_length / 2.0 - 0.28}]
via2 $edge_x $edge_top
dict lappend drops pulled [list up $edge_x $edge_top]
set edge_low [expr {$edge_bottom - 1.0}]
end_to $edge_x $edge_bottom $edge_low
span m3 $edge_x [expr {$edge_x + 1.6}] $edge_low
dict lappend drops driven [list up [expr {$edge_x + 1.6}] $edge_low]

# gate filter of M13 (vbp to vbp_filtered): five units in series, joined at the top and the bottom
# in turn; vbp leaves at the bottom of the first, vbp_filtered at the top of the last
set filter_x [expr {$edge_x + 6.0}]
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$filter_x + 1.3 * $k}]
    place $tap_unit $x $taps_y
    set filter_at($k) $x
}
set f_top [expr {$taps_top + 1.0}]
set f_bottom [expr {$taps_bottom - 1.0}]
foreach {a b} {0 1 2 3} {
    end_to $filter_at($a) $taps_top $f_top
    end_to $filter_at($b) $taps_top $f_top
    span m3 $filter_at($a) $filter_at($b) $f_top
}
foreach {a b} {1 2 3 4} {
    end_to $filter_at($a) $taps_bottom $f_bottom
    end_to $filter_at($b) $taps_bottom $f_bottom
    span m3 $filter_at($a) $filter_at($b) $f_bottom
}
set f_low [expr {$taps_bottom - 1.6}]
end_to $filter_at(0) $taps_bottom $f_low
span m3 [expr {$filter_x - 1.0}] $filter_at(0) $f_low
dict lappend drops vbp [list up [expr {$filter_x - 1.0}] $f_low]
pad $filter_at(4) $taps_top
via2 $filter_at(4) $taps_top
dict lappend drops vbp_filtered [list up $filter_at(4) $taps_top]

# bus of metal2 lines over the transistors and resistors; the lines that swing with vdd (pulled,
# driven) and d stand apart from the regulator's (reft, railt, s1), with vss and rail between
set bus_y [expr {max($stack_top, $array_y + 28.0, $taps_top + 2.0) + 1.5}]
set line [dict create]
set i 0
foreach n $bus_nets {
    incr i
    dict set line $n [expr {$bus_y + 0.6 * $i}]
}
set bus_top [expr {$bus_y + 0.6 * ($i + 1)}]
foreach n $bus_nets {
    if {[dict exists $trunk $n]} {
        dict lappend drops $n [list up [dict get $trunk $n] [dict get $line $n]]
        dict lappend reach $n [dict get $line $n]
    }
}

# trunks
foreach n [dict keys $reach] {
    set ys [dict get $reach $n]
    set tx [dict get $trunk $n]
    r m3 [expr {$tx - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$tx + 0.15}] [expr {max([tcl::mathfunc::max {*}$ys], [tcl::mathfunc::min {*}$ys] + 0.3) + 0.15}]
}

# metal4 down to a bus line
proc down4 {x y} {
    via3 $x $y
    via2 $x $y
}

# bridge capacitors: C_s (S) and C_p (P) in common centroid as S P P S, S S S S, S P P S inside a
# ring of dummies whose plates are tied together to vss; top plates join on TopMetal1 straps
# between the rows (a C_s unit reaches up to an xs strap, a C_p unit down to an x strap), bottom
# plates through via4 on metal4 straps under the rows
set contact [expr {$unit / 2 - 0.2}]
set plate [expr {$unit / 2 + 0.6}]
set strap [expr {$contact + 2.46}]
set pitch_x [expr {$unit + 2.52}]
set pitch_y [expr {2 * $contact + 8.52}]
set cr_pitch 23.6
set cr_x 12.0
set cc_x [expr {$cr_x + 2 * $cr_pitch + 25.0}]
set cap_x [expr {$cc_x + 19.76 + $plate}]
set cap_y [expr {$bus_top + 20.0}]
set pattern {{S P P S} {S S S S} {S P P S}}
set xs_left [expr {$cap_x - $plate - 6.16}]
set x_left [expr {$cap_x - $plate - 4.16}]
set cap_right [expr {$cap_x + 5 * $pitch_x}]
set x_right [expr {$cap_right + $plate + 6.16}]
set vss_right [expr {$cap_right + $plate + 4.16}]
set xs_low 1e9
set x_low 1e9
for {set row 0} {$row < 5} {incr row} {
    set cy [expr {$cap_y + $row * $pitch_y}]
    set bottoms {}
    for {set col 0} {$col < 6} {incr col} {
        set cx [expr {$cap_x + $col * $pitch_x}]
        place $bridge_cap $cx $cy
        if {$row == 0 || $row == 4 || $col == 0 || $col == 5} {
            set kind D
        } else {
            set kind [lindex $pattern [expr {$row - 1}] [expr {$col - 1}]]
        }
        lappend bottoms [list $kind $cx]
        switch $kind {
            D {
                # top plate out to a TopVia1 on an extension of its own bottom plate
                if {$row == 0} {
                    set dx 0; set dy -1
                } elseif {$row == 4} {
                    set dx 0; set dy 1
                } else {
                    set dx [expr {$col == 0 ? -1 : 1}]; set dy 0
                }
                set ex [expr {$cx + $dx * ($plate + 1.76)}]
                set ey [expr {$cy + $dy * ($plate + 1.76)}]
                if {$dx == 0} {
                    r m6 [expr {$cx - 2.0}] [expr {min($cy + $dy * $contact, $ey + $dy * 1.4)}] [expr {$cx + 2.0}] [expr {max($cy + $dy * $contact, $ey + $dy * 1.4)}]
                    r m5 [expr {$cx - 2.0}] [expr {min($cy + $dy * $plate, $ey + $dy * 1.4)}] [expr {$cx + 2.0}] [expr {max($cy + $dy * $plate, $ey + $dy * 1.4)}]
                } else {
                    r m6 [expr {min($cx + $dx * $contact, $ex + $dx * 1.4)}] [expr {$cy - 2.0}] [expr {max($cx + $dx * $contact, $ex + $dx * 1.4)}] [expr {$cy + 2.0}]
                    r m5 [expr {min($cx + $dx * $plate, $ex + $dx * 1.4)}] [expr {$cy - 2.0}] [expr {max($cx + $dx * $plate, $ex + $dx * 1.4)}] [expr {$cy + 2.0}]
                }
                r via5 [expr {$ex - 0.31}] [expr {$ey - 0.31}] [expr {$ex + 0.31}] [expr {$ey + 0.31}]
            }
            S {
                set sy [expr {$cy + $strap}]
                r m6 [expr {$cx - 2.0}] [expr {$cy + $contact}] [expr {$cx + 2.0}] [expr {$sy + 0.82}]
                r m6 $xs_left [expr {$sy - 0.82}] [expr {$cx + 2.0}] [expr {$sy + 0.82}]
                set xs_low [expr {min($xs_low, $sy)}]
            }
            P {
                set sy [expr {$cy - $strap}]
                r m6 [expr {$cx - 2.0}] [expr {$sy - 0.82}] [expr {$cx + 2.0}] [expr {$cy - $contact}]
                r m6 [expr {$cx - 2.0}] [expr {$sy - 0.82}] $x_right [expr {$sy + 0.82}]
                set x_low [expr {min($x_low, $sy)}]
            }
        }
    }

    # bottom plates: x to the left, vss to the right
    set x_strap [expr {$cy - 5.0}]
    set vss_strap [expr {$cy + 5.0}]
    set first_s {}
    foreach item $bottoms {
        lassign $item kind cx
        set vy [expr {$kind eq "S" ? $x_strap : $vss_strap}]
        r via4 [expr {$cx - 0.3}] [expr {$vy - 0.3}] [expr {$cx + 0.3}] [expr {$vy + 0.3}]
        if {$kind eq "S" && $first_s eq ""} {
            set first_s $cx
        }
        set last_s $cx
    }
    if {$first_s ne ""} {
        r m4 [expr {$x_left - 0.5}] [expr {$x_strap - 0.4}] [expr {$last_s + 0.4}] [expr {$x_strap + 0.4}]
    }
    r m4 [expr {$cap_x - 0.4}] [expr {$vss_strap - 0.4}] [expr {$vss_right + 0.5}] [expr {$vss_strap + 0.4}]
}

# capacitor trunks down to the bus
set cap_row_top [expr {$cap_y + 4 * $pitch_y}]
r m6 [expr {$xs_left - 0.82}] [expr {[dict get $line xs] - 0.82}] [expr {$xs_left + 0.82}] [expr {$cap_y + 3 * $pitch_y + $strap + 0.82}]
topvia $xs_left [dict get $line xs]
down4 $xs_left [dict get $line xs]
r m6 [expr {$x_right - 0.82}] [expr {[dict get $line x] - 0.82}] [expr {$x_right + 0.82}] [expr {$cap_y + 3 * $pitch_y - $strap + 0.82}]
topvia $x_right [dict get $line x]
down4 $x_right [dict get $line x]
r m4 [expr {$x_left - 0.5}] [expr {[dict get $line x] - 0.2}] [expr {$x_left + 0.5}] [expr {$cap_y + 3 * $pitch_y - 4.6}]
down4 $x_left [dict get $line x]
r m4 [expr {$vss_right - 0.5}] [expr {[dict get $line vss] - 0.2}] [expr {$vss_right + 0.5}] [expr {$cap_row_top + 5.4}]
down4 $vss_right [dict get $line vss]
dict lappend drops xs [list down $xs_left]
dict lappend drops x [list down $x_right]
dict lappend drops x [list down $x_left]
dict lappend drops vss [list down $vss_right]

# reservoir C_R (3 by 3, rail over vss) and the Miller capacitor (rail over s1) at the left
set cr_y $cap_y
for {set i 0} {$i < 3} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        set cx [expr {$cr_x + $i * $cr_pitch}]
        set cy [expr {$cr_y + $j * $cr_pitch}]
        place $reservoir_cap $cx $cy
        if {$i < 2} {
            r m6 [expr {$cx + 10.0}] [expr {$cy - 2.0}] [expr {$cx + $cr_pitch - 10.0}] [expr {$cy + 2.0}]
            r m5 [expr {$cx + 11.0}] [expr {$cy - 2.0}] [expr {$cx + $cr_pitch - 11.0}] [expr {$cy + 2.0}]
        }
        if {$j < 2} {
            r m6 [expr {$cx - 2.0}] [expr {$cy + 10.0}] [expr {$cx + 2.0}] [expr {$cy + $cr_pitch - 10.0}]
            r m5 [expr {$cx - 2.0}] [expr {$cy + 11.0}] [expr {$cx + 2.0}] [expr {$cy + $cr_pitch - 11.0}]
        }
    }
}
place $miller_cap $cc_x $cr_y
r m6 [expr {$cr_x + 2 * $cr_pitch + 10.0}] [expr {$cr_y - 2.0}] [expr {$cc_x - 10.5}] [expr {$cr_y + 2.0}]

set rail_drop $cr_x
r m6 [expr {$rail_drop - 0.82}] [expr {[dict get $line rail] - 0.82}] [expr {$rail_drop + 0.82}] [expr {$cr_y - 10.0}]
topvia $rail_drop [dict get $line rail]
down4 $rail_drop [dict get $line rail]
set vss_drop [expr {$cr_x + $cr_pitch}]
r via4 [expr {$vss_drop - 0.5}] [expr {$cr_y - 9.0}] [expr {$vss_drop + 0.5}] [expr {$cr_y - 8.0}]
r m4 [expr {$vss_drop - 0.5}] [expr {[dict get $line vss] - 0.2}] [expr {$vss_drop + 0.5}] [expr {$cr_y - 7.5}]
down4 $vss_drop [dict get $line vss]
r via4 [expr {$cc_x - 0.5}] [expr {$cr_y - 9.0}] [expr {$cc_x + 0.5}] [expr {$cr_y - 8.0}]
r m4 [expr {$cc_x - 0.5}] [expr {[dict get $line s1] - 0.2}] [expr {$cc_x + 0.5}] [expr {$cr_y - 7.5}]
down4 $cc_x [dict get $line s1]
dict lappend drops rail [list down $rail_drop]
dict lappend drops vss [list down $vss_drop]
dict lappend drops s1 [list down $cc_x]

# rises to the bus and the bus lines
foreach n $bus_nets {
    set ly [dict get $line $n]
    set xs {}
    foreach drop [dict get $drops $n] {
        lassign $drop way x y
        lappend xs $x
        if {$way eq "up"} {
            rise $x $y $ly
            via2 $x $ly
        }
    }
    span m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ly
    net $n m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$ly - 0.15}] [expr {[tcl::mathfunc::min {*}$xs] + 0.15}] [expr {$ly + 0.15}]
}

# ports in the schematic's order
lassign [lindex $rails 2] vdd_y
pin vdd m1 -0.9 [expr {$vdd_y - 0.2}] -0.3 [expr {$vdd_y + 0.2}]
pin vss m1 -0.9 0.0 -0.3 0.4
foreach n {drive vbp} {
    set tx [dict get $trunk $n]
    set ty [tcl::mathfunc::min {*}[dict get $reach $n]]
    pin $n m3 [expr {$tx - 0.15}] [expr {$ty - 0.15}] [expr {$tx + 0.15}] [expr {$ty + 0.15}]
}
pin out m3 [expr {$out_x - 0.15}] [expr {$out_y - 0.15}] [expr {$out_x + 0.15}] [expr {$out_y + 0.15}]
foreach n {pulled da tail} {
    set tx [dict get $trunk $n]
    set ty [tcl::mathfunc::min {*}[dict get $reach $n]]
    net $n m3 [expr {$tx - 0.15}] [expr {$ty - 0.15}] [expr {$tx + 0.15}] [expr {$ty + 0.15}]
}

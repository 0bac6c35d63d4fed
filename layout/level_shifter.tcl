# nmos row over the vss tap row (mirror pair, then the two inverters), pmos row above it (input
# pair with its shared tail, then the inverters), the vdd tap row, and the tail source above that
# with its gates across; the bias filter resistor stands in four segments at the left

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

set segment [device sg13g2 rppd w 0.5 l 10 bar 0 guard 0]

load level_shifter -silent
snap internal
set right 4.6
set top 17.6

# rails, taps and well
r psubdiff -0.2 0.05 $right 0.35
r m1 -0.2 0.0 $right 0.4
r nwell -0.6 2.9 12.5 $top
r nsubdiff -0.2 6.05 12.1 6.35
r m1 -0.2 6.0 12.1 6.4
for {set x 0.0} {$x < $right - 0.1} {set x [expr {$x + 0.65}]} {
    r psubdiffcont $x 0.12 [expr {$x + 0.16}] 0.28
}
for {set x 0.0} {$x < 12.0} {set x [expr {$x + 0.65}]} {
    r nsubdiffcont $x 6.12 [expr {$x + 0.16}] 6.28
}

# mirror pair, shared source on vss: mirror | gate | vss | gate | amp
r ndiff 0 0.9 1.32 1.9
r poly 0.34 0.72 0.47 2.45
r poly 0.85 0.72 0.98 2.45
r poly 0.34 2.15 0.98 2.45
r ndiffc 0.07 1.0 0.23 1.8
r ndiffc 0.58 1.0 0.74 1.8
r ndiffc 1.09 1.0 1.25 1.8
r polycont 0.58 2.22 0.74 2.38
r m1 0.07 2.17 0.79 2.43
r m1 0.58 0.2 0.74 1.85

# input pair, shared tail: mirror | tap_a | tail | tap_b | amp
r pdiff 0 3.4 1.32 3.9
r poly 0.34 3.22 0.47 4.1
r poly 0.85 3.22 0.98 4.1
r poly 0.24 4.1 0.57 4.44
r poly 0.75 4.1 1.08 4.44
r pdiffc 0.07 3.5 0.23 3.8
r pdiffc 0.58 3.5 0.74 3.8
r pdiffc 1.09 3.5 1.25 3.8
r polycont 0.33 4.2 0.49 4.36
r polycont 0.83 4.2 0.99 4.36
r m1 0.28 4.15 0.54 4.55
r m1 0.78 4.15 1.04 4.55

# dummy poly beside both pairs
foreach x {-0.31 1.50} {
    r poly $x 0.72 [expr {$x + 0.13}] 2.0
    r poly $x 3.22 [expr {$x + 0.13}] 4.08
}

# mirror and amp down the pair
r m1 0.07 0.95 0.23 3.85
r m1 1.09 0.95 1.25 3.85

# first inverter (amp to clk_b), then the clock driver (clk_b to clk)
foreach {x wp} {2.1 0.5 3.4 2.0} {
    r ndiff $x 0.9 [expr {$x + 0.81}] 1.9
    r pdiff $x 3.4 [expr {$x + 0.81}] [expr {3.4 + $wp}]
    r poly [expr {$x + 0.34}] 0.72 [expr {$x + 0.47}] [expr {3.58 + $wp}]
    r ndiffc [expr {$x + 0.07}] 1.0 [expr {$x + 0.23}] 1.8
    r ndiffc [expr {$x + 0.58}] 1.0 [expr {$x + 0.74}] 1.8
    r pdiffc [expr {$x + 0.07}] 3.5 [expr {$x + 0.23}] [expr {3.3 + $wp}]
    r pdiffc [expr {$x + 0.58}] 3.5 [expr {$x + 0.74}] [expr {3.3 + $wp}]
    r poly [expr {$x + 0.07}] 2.15 [expr {$x + 0.47}] 2.45
    r polycont [expr {$x + 0.14}] 2.22 [expr {$x + 0.30}] 2.38
    r m1 [expr {$x + 0.09}] 2.17 [expr {$x + 0.35}] 2.43
    r m1 [expr {$x + 0.07}] 0.2 [expr {$x + 0.23}] 1.85
    r m1 [expr {$x + 0.07}] 3.45 [expr {$x + 0.23}] 6.2
    r m1 [expr {$x + 0.58}] 0.95 [expr {$x + 0.74}] [expr {3.35 + $wp}]
}
r m1 1.09 2.17 2.2 2.43
r m1 2.68 2.17 3.5 2.43

# tail source, four fingers of 12 um across, sources on vdd, drains on the tail
set rows {7.0 9.44 11.88 14.32 16.76}
r pdiff 0 7.0 12.0 17.2
foreach y {7.44 9.88 12.32 14.76} {
    r poly -0.6 $y 12.3 [expr {$y + 2.0}]
}
r poly -0.6 7.44 -0.3 16.76
foreach y $rows {
    r pdiffc 0.3 [expr {$y + 0.14}] 11.5 [expr {$y + 0.30}]
}
foreach y {7.0 11.88 16.76} {
    r m1 0.25 [expr {$y + 0.09}] 12.05 [expr {$y + 0.35}]
}
foreach y {9.44 14.32} {
    r m1 0.25 [expr {$y + 0.09}] 11.55 [expr {$y + 0.35}]
    r via1 0.56 [expr {$y + 0.12}] 0.76 [expr {$y + 0.32}]
}
r m1 11.75 6.0 12.05 17.11
r via1 0.56 3.55 0.76 3.75
r m1 0.555 3.45 0.765 3.9
r m2 0.54 3.5 0.78 14.69

# bias filter, four segments in series from vbp to the tail gates
r polycont -0.53 16.45 -0.37 16.61
r m1 -0.58 16.4 -0.32 17.8
set pitch 1.2
for {set i 0} {$i < 4} {incr i} {
    set x [expr {-1.6 - $i * $pitch}]
    box [expr {$x - 0.25}]um 7.07um [expr {$x - 0.25}]um 7.07um
    getcell $segment
    identify xfilter$i
    foreach y {7.22 17.78} {
        r m2 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
    }
}
r m1 -1.83 17.5 -0.32 17.8
r m1 -3.03 7.2 -1.37 7.5
r m1 -4.23 17.5 -2.57 17.8
r m1 -5.43 7.2 -3.77 7.5
r m1 -5.43 17.5 -4.97 17.8

# ports and inner nets
pin vss m1 -0.2 0.0 0.4 0.4
pin vdd m1 -0.2 6.0 0.4 6.4
pin tap_a m1 0.28 4.15 0.54 4.41
pin tap_b m1 0.78 4.15 1.04 4.41
pin clk m1 3.98 3.5 4.14 5.3
pin vbp m1 -5.43 17.5 -4.97 17.8
net mirror m1 0.07 2.6 0.23 3.2
net amp m1 1.09 2.6 1.25 3.2
net clk_b m1 2.68 2.6 2.84 3.2
net tail m2 0.54 5.0 0.78 5.5
net tail_gate m1 -0.58 16.5 -0.32 16.9

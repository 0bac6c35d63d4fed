# nmos row over the vss tap row (mirror in abba, then the two inverters), pmos row above it (input
# pair with its shared tail, then the inverters), the vdd tap row, and the tail source above that
# with its gates across; the bias filter resistor stands in four segments at the left

source [file join [file dirname [info script]] lib paint.tcl]

set segment [device sg13g2 rppd w 0.5 l 10 bar 0 guard 0]

load level_shifter -silent
snap internal
set right 6.0
set top 17.6

# rails, taps and well
r psubdiff -0.2 0.05 $right 0.35
r m1 -0.2 0.0 $right 0.4
r nwell -0.6 2.9 12.5 $top
r nsubdiff -0.2 6.05 12.1 6.35
r m1 -0.2 6.0 12.1 6.4
for {set x 0.0} {$x < $right - 0.3} {set x [expr {$x + 0.65}]} {
    r psubdiffcont $x 0.12 [expr {$x + 0.16}] 0.28
}
for {set x 0.0} {$x < 12.0} {set x [expr {$x + 0.65}]} {
    r nsubdiffcont $x 6.12 [expr {$x + 0.16}] 6.28
}

# mirror, two fingers each in abba: mirror | a | vss | b | amp | b | vss | a | mirror, every gate
# on mirror
r ndiff 0 0.9 2.86 1.9
foreach x {0.34 0.98 1.62 2.26} {
    r poly $x 0.72 [expr {$x + 0.26}] 2.45
}
r poly 0.34 2.15 2.52 2.45
foreach x {0.07 0.71 1.35 1.99 2.63} {
    r ndiffc $x 1.0 [expr {$x + 0.16}] 1.8
}
r m1 0.71 0.2 0.87 1.85
r m1 1.99 0.2 2.15 1.85
r polycont 0.71 2.22 0.87 2.38
r m1 0.07 0.95 0.23 2.43
r m1 0.07 2.17 0.92 2.43
r m1 2.63 0.95 2.79 2.43
r m1 2.5 2.15 2.84 2.45
r via1 0.2 2.2 0.4 2.4
r via1 2.55 2.2 2.75 2.4
r m2 0.15 2.15 2.8 2.45

# input pair, shared tail: mirror | tap_a | tail | tap_b | amp
r pdiff 0.26 3.4 1.58 3.9
r poly 0.60 3.22 0.73 4.1
r poly 1.11 3.22 1.24 4.1
r poly 0.50 4.1 0.83 4.44
r poly 1.01 4.1 1.34 4.44
r pdiffc 0.33 3.5 0.49 3.8
r pdiffc 0.84 3.5 1.00 3.8
r pdiffc 1.35 3.5 1.51 3.8
r polycont 0.59 4.2 0.75 4.36
r polycont 1.09 4.2 1.25 4.36
r m1 0.54 4.15 0.80 4.55
r m1 1.04 4.15 1.30 4.55

# dummy poly beside the mirror and the pair
foreach x {-0.31 3.04} {
    r poly $x 0.72 [expr {$x + 0.13}] 2.0
}
foreach x {-0.05 1.76} {
    r poly $x 3.22 [expr {$x + 0.13}] 4.08
}

# mirror and amp up to the pair
r m1 0.33 2.17 0.49 3.85
r m1 1.35 0.95 1.51 3.85

# first inverter (amp to clk_b), then the clock driver (clk_b to clk)
foreach {x wp} {3.6 0.5 4.9 2.0} {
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
r m1 1.35 2.65 3.95 2.91
r m1 3.69 2.17 3.95 2.91
r m1 4.18 2.17 5.0 2.43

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
    r via1 0.82 [expr {$y + 0.12}] 1.02 [expr {$y + 0.32}]
}
r m1 11.75 6.0 12.05 17.11
r via1 0.82 3.55 1.02 3.75
r m1 0.815 3.45 1.025 3.9
r m2 0.80 3.5 1.04 14.69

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
pin tap_a m1 0.54 4.15 0.80 4.55
pin tap_b m1 1.04 4.15 1.30 4.55
pin clk m1 5.48 3.5 5.64 5.3
pin vbp m1 -5.43 17.5 -4.97 17.8
net mirror m1 0.33 3.0 0.49 3.3
net amp m1 1.35 3.0 1.51 3.3
net clk_b m1 4.18 3.0 4.34 3.3
net tail m2 0.80 5.0 1.04 5.5
net tail_gate m1 -0.58 16.5 -0.32 16.9

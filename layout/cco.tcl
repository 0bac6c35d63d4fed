# five-stage ring, one inverter a column, nmos row over the vss tap row and pmos row under the
# vcco tap row; stage n drives stage n+1 in metal1, the last stage returns to the first in metal2

set pitch 1.3
proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

load cco -silent
snap internal
set right [expr {5 * $pitch}]

# rails and taps
r psubdiff -0.2 0.05 [expr {$right + 0.0}] 0.35
r nwell -0.5 1.85 [expr {$right + 0.3}] 4.2
r nsubdiff -0.2 3.55 [expr {$right + 0.0}] 3.85
for {set x 0.0} {$x < $right} {set x [expr {$x + 0.65}]} {
    r psubdiffcont $x 0.12 [expr {$x + 0.16}] 0.28
    r nsubdiffcont $x 3.62 [expr {$x + 0.16}] 3.78
}
r m1 -0.2 0.0 [expr {$right + 0.0}] 0.4
r m1 -0.2 3.5 [expr {$right + 0.0}] 3.9

for {set i 0} {$i < 5} {incr i} {
    set x [expr {$i * $pitch}]

    # nmos w 0.4, pmos w 0.8, shared gate
    r ndiff $x 0.9 [expr {$x + 0.81}] 1.3
    r pdiff $x 2.2 [expr {$x + 0.81}] 3.0
    r poly [expr {$x + 0.34}] 0.72 [expr {$x + 0.47}] 3.18
    r ndiffc [expr {$x + 0.07}] 1.02 [expr {$x + 0.23}] 1.18
    r ndiffc [expr {$x + 0.58}] 1.02 [expr {$x + 0.74}] 1.18
    r pdiffc [expr {$x + 0.07}] 2.3 [expr {$x + 0.23}] 2.9
    r pdiffc [expr {$x + 0.58}] 2.3 [expr {$x + 0.74}] 2.9

    # input contact left of the gate, between the rows
    r poly [expr {$x + 0.07}] 1.42 [expr {$x + 0.47}] 1.72
    r polycont [expr {$x + 0.14}] 1.49 [expr {$x + 0.30}] 1.65
    r m1 [expr {$x + 0.09}] 1.44 [expr {$x + 0.35}] 1.70

    # sources to the rails, drains joined
    r m1 [expr {$x + 0.07}] 0.2 [expr {$x + 0.23}] 1.23
    r m1 [expr {$x + 0.07}] 2.25 [expr {$x + 0.23}] 3.7
    r m1 [expr {$x + 0.58}] 0.97 [expr {$x + 0.74}] 2.95

    # output to the next stage's input
    if {$i < 4} {
        r m1 [expr {$x + 0.58}] 1.49 [expr {$x + $pitch + 0.2}] 1.65
    }
}

# last stage back to the first
set last [expr {4 * $pitch}]
r m1 [expr {$last + 0.555}] 1.85 [expr {$last + 0.765}] 2.15
r via1 [expr {$last + 0.56}] 1.9 [expr {$last + 0.76}] 2.1
r via1 0.12 1.47 0.32 1.67
r m1 0.07 1.42 0.37 1.72
r m2 0.07 1.42 0.37 2.15
r m2 0.07 1.85 [expr {$last + 0.765}] 2.15

# ports
pin vss m1 -0.2 0.0 0.4 0.4
pin vcco m1 -0.2 3.5 0.4 3.9
pin tap_a m1 0.58 2.3 0.74 2.9
pin tap_b m1 [expr {$pitch + 0.58}] 2.3 [expr {$pitch + 0.74}] 2.9

# inner nodes named as in the schematic
foreach {stage name} {2 ring3 3 ring4 4 ring5} {
    set x [expr {$stage * $pitch}]
    box [expr {$x + 0.58}]um 2.3um [expr {$x + 0.74}]um 2.9um
    label $name c m1
}

# five-stage ring, one inverter a column, nmos row over the vss tap row and pmos row under the
# vcco tap row; stage n drives stage n+1 in metal1, the last stage returns to the first in metal2

source [file join [file dirname [info script]] lib paint.tcl]

set pitch 1.3

load cco -silent
snap internal
set right [expr {5 * $pitch}]

# rails and taps
r psubdiff -0.2 0.05 [expr {$right + 0.0}] 0.35
r nwell -0.5 2.05 [expr {$right + 0.3}] 4.6
r nsubdiff -0.2 3.95 [expr {$right + 0.0}] 4.25
for {set x 0.0} {$x < $right} {set x [expr {$x + 0.65}]} {
    r psubdiffcont $x 0.12 [expr {$x + 0.16}] 0.28
    r nsubdiffcont $x 4.02 [expr {$x + 0.16}] 4.18
}
r m1 -0.2 0.0 [expr {$right + 0.0}] 0.4
r m1 -0.2 3.9 [expr {$right + 0.0}] 4.3

for {set i 0} {$i < 5} {incr i} {
    set x [expr {$i * $pitch}]

    # nmos w 0.5, pmos w 1.0, shared gate
    r ndiff $x 0.9 [expr {$x + 0.81}] 1.4
    r pdiff $x 2.4 [expr {$x + 0.81}] 3.4
    r poly [expr {$x + 0.34}] 0.72 [expr {$x + 0.47}] 3.58
    r ndiffc [expr {$x + 0.07}] 1.02 [expr {$x + 0.23}] 1.28
    r ndiffc [expr {$x + 0.58}] 1.02 [expr {$x + 0.74}] 1.28
    r pdiffc [expr {$x + 0.07}] 2.5 [expr {$x + 0.23}] 3.3
    r pdiffc [expr {$x + 0.58}] 2.5 [expr {$x + 0.74}] 3.3

    # input contact left of the gate, between the rows
    r poly [expr {$x + 0.07}] 1.55 [expr {$x + 0.47}] 1.85
    r polycont [expr {$x + 0.14}] 1.62 [expr {$x + 0.30}] 1.78
    r m1 [expr {$x + 0.09}] 1.57 [expr {$x + 0.35}] 1.83

    # sources to the rails, drains joined
    r m1 [expr {$x + 0.07}] 0.2 [expr {$x + 0.23}] 1.33
    r m1 [expr {$x + 0.07}] 2.45 [expr {$x + 0.23}] 4.1
    r m1 [expr {$x + 0.58}] 0.97 [expr {$x + 0.74}] 3.35

    # output to the next stage's input
    if {$i < 4} {
        r m1 [expr {$x + 0.58}] 1.62 [expr {$x + $pitch + 0.2}] 1.78
    }
}

# last stage back to the first
set last [expr {4 * $pitch}]
r m1 [expr {$last + 0.555}] 1.98 [expr {$last + 0.765}] 2.28
r via1 [expr {$last + 0.56}] 2.03 [expr {$last + 0.76}] 2.23
r via1 0.12 1.6 0.32 1.8
r m1 0.07 1.55 0.37 1.85
r m2 0.07 1.55 0.37 2.28
r m2 0.07 1.98 [expr {$last + 0.765}] 2.28

# ports
pin vss m1 -0.2 0.0 0.4 0.4
pin vcco m1 -0.2 3.9 0.4 4.3
pin tap_a m1 0.58 2.5 0.74 3.3
pin tap_b m1 [expr {$pitch + 0.58}] 2.5 [expr {$pitch + 0.74}] 3.3

# inner nodes named as in the schematic
foreach {stage name} {2 ring3 3 ring4 4 ring5} {
    set x [expr {$stage * $pitch}]
    box [expr {$x + 0.58}]um 2.5um [expr {$x + 0.74}]um 3.3um
    label $name c m1
}

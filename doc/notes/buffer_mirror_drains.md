# Spread of the buffer's fixed current

## Failure

With the fold source's bias taken from an NMOS sink whose drain sat on vbf, D (fold source less common-gate sink) ranged from 12.5 uA at ss to 15.5 uA at ff, against 11.3 uA by the mirror ratios.

## Cause

An sg13_lv_nmos of 4 um length gains about 2.5 % of current for each 100 mV on its drain in this region. The sink that sets the fold current sat 0.3 to 0.5 V above the vbn diode, so it gave 10 to 16 % too much current, and the fold source multiplied the error by its mirror ratio.

## Fix

A cascode (M17) on a bias vcn made of two stacked diodes holds that sink's drain at vbn. D is now 12.2 to 13.8 uA over the corners and both temperature ends.

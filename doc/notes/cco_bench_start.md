# CCO bench start-up step

## Failure

The first cco bench at ss and -40 C read 523 MHz at the lowest bridge current, above the next step's 468 MHz, and reported 26 % nonlinearity.

## Cause

The first current step also carried the ring's start-up from the operating point, so its frequency was not that of its current.

## Fix

The ring now runs for three steps at the centre current before the first measured step. At ss and -40 C the curve is then straight to 0.3 %.

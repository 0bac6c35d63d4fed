# Phase margin of the buffer's gain-boost loop

## Failure

The buffer_loop bench gave 36 degrees at tt and -40 C, and 40 degrees at 125 C, against the 45 degrees that the specification's stability row asks for. The first cut's buffer gives 38 and 42 degrees in the same bench, so the fault predates the folded cascode.

## Cause

The loop's dominant pole at vcg has only the wiring estimate and the drains of M5 and M6 on it, so the unity-gain frequency (600 MHz) reaches the second pole at the input node, where the common gate's transconductance meets the bridge's wiring and the sink's drain.

## Fix

A 40 fF MIM capacitor from vcg to vss (CC) brings the unity-gain frequency to 130 to 240 MHz. The margin is now 58.7 to 64.5 degrees over the corners and both temperature ends. The boost keeps a loop gain of about 25 at 2 MHz, so the input impedance stays below 0.46 kOhm there.

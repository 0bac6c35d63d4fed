# Trim DAC on the buffer's input

## Failure

The trim DAC fed vcco directly. At ss and 1.08 V vcco runs from 0.65 to 0.86 V over a drive period, so a unit source and its switch kept only 0.22 to 0.43 V, at the edge of triode, with 37 units on at the ss trim code. The supply fit of the transistor channel put the ring's lag at 1.49 ns at 1.08 V and 1.36 ns at 1.32 V (about 1.0 C), and vbp carried a 2 MHz ripple whose phase turned by 19 degrees over the supply range.

## Cause

The DAC's current, its output conductance and its drain capacitance all sat on vcco and all followed vdd, because the sources were referred to vdd and their drains to the ring. The 68 mV of 2 MHz signal on vcco also reached vbp through the gate-drain capacitance of the sources, and vbp biases the level shifter as well.

## Fix

The DAC's output now drives the buffer's input node, which the gain boost holds at 0.27 to 0.38 V. Every source keeps 0.7 V or more at 1.08 V, the DAC's full scale (6.9 uA) moves by 0.5 to 0.7 % from 1.08 to 1.32 V at ss, and vcco carries only the cascode, the bleed and the ring. The common gate now carries the input sink's current less the bridge current and the DAC's current, so the sink M7 was raised from 12.5 to 20 uA. M8 then keeps about 5 uA at the bridge's peak with every unit on. The fold source M9 went from 25 to 30 uA and the bleed M15 from 6.25 to 5 uA, so the ring's fixed current is 5 uA instead of 6.25 uA. The DAC gives more current per code now that it has headroom, and with 6.25 uA the ff trim code had risen to 58 of 63. The vbn mirror M1 was halved to 5 uA, the vcn bias M18 went from 2.5 to 1.5 uA and the boost amplifier's load M5 from 5 to 4 uA to pay for the larger sink and bleed. The buffer's and the DAC's supply current at tt, 1.2 V and 27 C is 67.3 uA at the trim code, against 67.8 uA before.

The dither units were narrowed from 0.26 to 0.21 um a finger, because with the headroom each step moved the ring by 1.43 cycles a drive period at tt (1.68 at ff) instead of about 1.15.

The sources are not cascoded, because the DAC has no bias for a cascode and a new port would change the channel's wiring. Their 0.5 to 0.7 % over supply moves the ring's centre current by about 0.2 %.

The benches follow the channel: the cco, model and buffer benches connect the DAC to the buffer's input, and the buffer's loop bench loads the input with the DAC at codes 0 and 63 and a fixed bridge current at its peak. The input impedance row is judged with 15 uA of dc into the input, the bridge's peak and the whole DAC.

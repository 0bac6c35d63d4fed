# Level shifter duty cycle on a shared vbp

## Failure

The level shifter gave a 46 % duty cycle at 500 MHz when it had the bias master to itself, but 38 to 40 % in the curve bench, where the trim DAC hangs on the same vbp.

## Cause

The ring's supply ripple reaches vbp through the trim DAC's switches and the gate-drain capacitance of its current sources, and the tail's own drain swing couples back through its gate. The tail current then moves at the ring frequency in step with the taps, which skews the amplifier's edges. A second master for the shifter alone restored 47 %, which located the coupling on vbp.

## Fix

The tail gate is fed from vbp through an rppd resistor of about 21 kΩ (0.5 µm by 40 µm). With the gate capacitance of the tail device it forms a low-pass of a few nanoseconds, so the tail sees only the mean of vbp. The duty cycle is now 43 to 51 % over the bridge range at every corner and temperature, with the trim DAC on the same vbp. The resistor also keeps the shifter's own ripple off the vbp line shared by the buffer, the bridge and the trim DAC.

# Activity monitor

The conversion loop keeps converting when one of its inputs stops. A reference stuck low, for instance, still balances the loop and reads about 90 °C with code_valid asserted (design review finding DR9). The monitor (`rtl/monitor.sv`) watches the drive, the re-clocked direction and, through the direction, cco_clk. When one of them stops it raises the new pin `fault`, forces the code to full scale and holds code_valid high, so that a throttling controller reads hot. The bitstream and the dither are left as they are.

| pin | direction | function |
|---|---|---|
| fault | output | high from the first failed check until reset_n is asserted, low in trim mode |
| code[10:0] | output | 2047 while fault is high, else the decimator's code (at most 2000) |
| code_valid | output | high while fault is high, else the decimator's one-period pulse |

## Rules

No check runs on cco_clk. A flip-flop on cco_clk costs about 30 µW at 500 MHz (typical Liberty) and must close at 1.2 GHz, which leaves room for one gate between flip-flops at the slow corner (see the note on the first monitor). The checks therefore run on the drive and on the two references, which are slow clocks that fail independently of one another.

| rule | clock | watches | fault after |
|---|---|---|---|
| direction | drive, both edges | the direction flip-flop's output must be low at each rising drive edge and high at each falling one | the second period that breaks it, counted since the release |
| missing drive | ref_early, and ref_late | the drive's toggle (one flip-flop on the drive) must move once in every period of the reference | 4 periods in a row of either reference without a move |

Both references are low for 70 degrees either side of the rising drive edge, and the selected reference is high for at least 70 degrees either side of the falling one. The direction follows the reference one cco_clk cycle later, so both samples are steady in normal operation: 58 ns either side at the fastest drive of 3.33 MHz against at most 4 ns of lag at a ring of 250 MHz. A reference stuck low leaves the direction low at the falling edge, and one stuck high leaves it high at the rising edge, in every period that selects it. The loop selects a stuck reference in some periods only (the first period after the release selects the late one), so these periods add up and are never cleared. A stopped cco_clk freezes the direction at one level, which breaks the rule in every period. Each sample passes two flip-flops before it is used.

Each reference samples the drive's toggle at least 70 degrees after it moves, and each period of a reference holds exactly one drive edge. The idle count therefore stays at zero in normal operation, against a time-out of 4. A drive stuck at either level stops the toggle while both references run on.

The reset values of the synchronisers read as a running clock and a turning direction, so the first checks after the release pass. The drive's toggle runs from the release of reset_n rather than from the drive-domain release, so that a drive stuck from power-up is caught too.

## Trim mode

In trim mode the drive is stopped and the direction is forced up, so every rule would fail. Trim mode clears the counts and flags and holds the pin low, and the code and code_valid pass through unchanged. The bitstream is the counter's msb as before.

## Limits

The fault is held until reset, because the window that contains the failure is wrong whatever follows it. A phase generator that stops the drive and both references together stops every clock of the monitor. The code then holds its last value and code_valid stays low. Catching that case needs a watchdog on cco_clk that counts past the longest drive period (840 cycles at 1.2 GHz and 1.43 MHz). Built synchronously it takes some 20 flip-flops on cco_clk, about 0.6 mW at 500 MHz, and a ripple divider, which costs far less, would put clocks on flip-flop outputs into the flow.

## Verification

| case | bench | time to the fault |
|---|---|---|
| drive stuck low or high | logic bench | 5.7 to 6.7 periods |
| ref_early or ref_late stuck low or high | logic bench | 3.5 to 5.5 periods |
| cco_clk stuck low or high | logic bench | 3.5 periods |
| drive or cco_clk stuck from before the release | logic bench | 3.6 and 5.4 periods after the release |
| drive stopped, references running, ideal ring at 500 MHz | `tests/test_cosim.py` (d_cosim) | 6.2 periods |
| normal operation, rings of 250 to 1200 MHz, drive at 1.43, 2 and 3.33 MHz | logic bench | no fault in 2005 to 4005 periods each |
| trim mode, drive stopped or running | logic bench, `tests/test_cosim.py` | no fault |

The periods are those of the 2 MHz drive, counted from the moment the input sticks. The monitor holds 23 flip-flops, all on the drive or the references, which take 3 µW of the logic's 443 µW with the ring at 500 MHz.

* current buffer alone: input impedance, current gain and lag at 2 MHz into the ring's supply held at 0.7 V
vdd vdd 0 {vdd}
ibias ibias 0 10u
rbias ibias 0 10meg
cbias ibias 0 50f

* test current through the bridge's output branch (R_p of 32 k to C_p of 2.5 pF), which carries no dc
iin 0 source dc 0 ac 1
rbridge source bridge 32k
cbridge bridge 0 2.5p
vsense source in 0

* the bridge at its peak and the whole trim dac into the input, the least current in the common gate
ipeak 0 in dc 15u

xbuffer vdd 0 ibias in out vbp vbn current_buffer
vring out 0 0.7
cw_vbp vbp 0 30f
cw_vbn vbn 0 10f

.ac dec 20 100k 100meg
.control
run
let impedance = mag(v(in) / i(vsense))
let transfer = i(vring) / i(vsense)
let magnitude = mag(transfer)
let lag = -180 / pi * cph(transfer)
meas ac zin_ohm find impedance at=2meg
meas ac gain find magnitude at=2meg
meas ac lag_deg find lag at=2meg
.endc
.end

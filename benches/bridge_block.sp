* wien bridge alone: drive rail and the lag of the bridge current at 2 MHz into the buffer's input
vdd vdd 0 {vdd}

* vbp from a master of the replica's size at the buffer's 10 uA
ibias vbp 0 10u
xmaster vbp vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=4 m=1
cw_vbp vbp 0 30f

* drive pin through the logic's output resistance, real edges
vpin pin 0 pulse(0 {vdd} 0 100p 100p 249.9n 500n)
rpin pin drive 500

* the buffer's input: 0.2 k into its held input node
xbridge vdd 0 drive vbp out wien_bridge
rin out in 200
vin in 0 0.3

.option method=gear
.tran 1n 6u
.meas tran rail_v avg v(xbridge.rail) from=5u to=6u
.meas tran cosine integ par('i(vin)*cos(12.566370614e6*time)') from=5u to=6u
.meas tran sine integ par('i(vin)*sin(12.566370614e6*time)') from=5u to=6u
.meas tran fundamental_ua param='2e12*sqrt(cosine*cosine + sine*sine)'
.meas tran lag_deg param='-57.29578*atan(cosine/sine)'
.end

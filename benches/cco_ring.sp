* cco ring alone: frequency at a fixed supply current, taps loaded by the level shifter's input pair
vdd vdd 0 {vdd}
ifeed vdd vcco 11u
rfeed vdd vcco 10meg
xcco 0 vcco tap_a tap_b cco
xload_a vdd tap_a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xload_b vdd tap_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ic v(tap_a)=0
.option method=trap
.tran 10p 80n
.meas tran period trig v(tap_a) val=0.3 rise=20 targ v(tap_a) val=0.3 rise=40
.meas tran freq_mhz param='20/period/1e6'
.meas tran vcco_v avg v(vcco) from=40n to=80n
.end

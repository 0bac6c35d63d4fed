* level shifter alone: clk duty cycle and delay from two ring taps at 1.2 GHz into the clock pin
vdd vdd 0 {vdd}
ibias vbp 0 10u
xmaster vbp vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=4 m=1
vtap_a source_a 0 pulse(0.05 0.75 0 150p 150p 267p 833p)
vtap_b source_b 0 pulse(0.75 0.05 83p 150p 150p 267p 833p)
rtap_a source_a tap_a 1k
rtap_b source_b tap_b 1k
xshifter vdd 0 vbp tap_a tap_b clk level_shifter
cclock clk 0 10f
.option method=trap
.tran 5p 12n
.meas tran high_time trig v(clk) val='vdd/2' rise=6 targ v(clk) val='vdd/2' fall=6
.meas tran period trig v(clk) val='vdd/2' rise=6 targ v(clk) val='vdd/2' rise=10
.meas tran duty_pct param='100*high_time/(period/4)'
.meas tran delay_ps trig v(tap_a) val=0.4 rise=6 targ v(clk) val='vdd/2' rise=6
.end

level shifter delay and duty cycle at the ring's top frequency

* supply and bias
vdd vdd 0 {vdd}
ibias ibias 0 10u
rbias ibias 0 10meg
cbias ibias 0 50f

* channel slice with the bridge at rest; the bridge current's peak enters the buffer input, with the
* bridge arms as its source impedance, and steps to twice that at 100 ns to push the ring towards
* 1.2 GHz
xbridge vdd 0 drive vbp bout wien_bridge
vdrive drive_source 0 0
rdrive drive_source drive 500
xbuffer vdd 0 ibias bout vcco vbp vbn current_buffer
ipeak 0 bout pwl(0 6u 100n 6u 100.1n 12u)
xdac vdd 0 vbp trim0 trim1 trim2 trim3 trim4 trim5 dither0 dither1 dither2 bout trim_dac
xcco 0 vcco tap_a tap_b cco
xshifter vdd 0 vbp tap_a tap_b clk level_shifter
cclock clk 0 10f

* wire loads as in the channel
cw_bridge_out bout 0 20f
cw_vcco vcco 0 20f
cw_tap_a tap_a 0 0.5f
cw_tap_b tap_b 0 0.5f
cw_vbp vbp 0 30f
cw_vbn vbn 0 10f
cw_dither0 dither0 0 5f
cw_dither1 dither1 0 5f
cw_dither2 dither2 0 5f

* trim code 0 and every dither unit on (pins low): with the bridge current's peak this is the
* fastest ring the channel can reach, at or above the top frequency of every corner
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vtrim3 trim3_source 0 0
vtrim4 trim4_source 0 0
vtrim5 trim5_source 0 0
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k
rtrim5 trim5_source trim5 1k
vdither0 dither0_source 0 0
vdither1 dither1_source 0 0
vdither2 dither2_source 0 0
rdither0 dither0_source dither0 2k
rdither1 dither1_source dither1 2k
rdither2 dither2_source dither2 2k

* the ring starts from the operating point with one tap pulled low
.ic v(tap_a)=0
.option method=trap reltol=2e-3
.tran 10p 210n

* 30 clock periods after 50 ns, and again after 160 ns; a lag or high time counted across the first
* edge comes out one period short, so a negative one gets that period back
.meas tran periods trig v(clk) val='vdd/2' td=50n rise=1 targ v(clk) val='vdd/2' td=50n rise=31
.meas tran tap_rise when v(tap_a)=v(tap_b) td=50n rise=10
.meas tran tap_fall when v(tap_a)=v(tap_b) td=50n fall=10
.meas tran clk_rise when v(clk)='vdd/2' td=50n rise=10
.meas tran clk_fall when v(clk)='vdd/2' td=50n fall=10
.meas tran frequency_mhz param='30e-6/periods'
.meas tran delay_rise_ps param='1e12*(clk_rise - tap_rise + periods/30*(1 - sgn(clk_rise - tap_rise))/2)'
.meas tran delay_fall_ps param='1e12*(clk_fall - tap_fall + periods/30*(1 - sgn(clk_fall - tap_fall))/2)'
.meas tran delay_ps param='(delay_rise_ps + delay_fall_ps + abs(delay_rise_ps - delay_fall_ps))/2'
.meas tran duty_pct param='100*30/periods*(clk_fall - clk_rise + periods/30*(1 - sgn(clk_fall - clk_rise))/2)'

.meas tran periods_fast trig v(clk) val='vdd/2' td=160n rise=1 targ v(clk) val='vdd/2' td=160n rise=31
.meas tran tap_rise_fast when v(tap_a)=v(tap_b) td=160n rise=10
.meas tran tap_fall_fast when v(tap_a)=v(tap_b) td=160n fall=10
.meas tran clk_rise_fast when v(clk)='vdd/2' td=160n rise=10
.meas tran clk_fall_fast when v(clk)='vdd/2' td=160n fall=10
.meas tran frequency_fast_mhz param='30e-6/periods_fast'
.meas tran delay_rise_fast_ps param='1e12*(clk_rise_fast - tap_rise_fast + periods_fast/30*(1 - sgn(clk_rise_fast - tap_rise_fast))/2)'
.meas tran delay_fall_fast_ps param='1e12*(clk_fall_fast - tap_fall_fast + periods_fast/30*(1 - sgn(clk_fall_fast - tap_fall_fast))/2)'
.meas tran duty_fast_pct param='100*30/periods_fast*(clk_fall_fast - clk_rise_fast + periods_fast/30*(1 - sgn(clk_fall_fast - clk_rise_fast))/2)'
.end

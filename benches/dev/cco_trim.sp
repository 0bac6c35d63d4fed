cco trim search, all 64 trim codes in turn for 30 ns each, corner and ifix from corner.inc in the run folder
.include corner.inc
.include ../../build/xschem/cco.spice
.include ../../build/xschem/level_shifter.spice
.include ../../build/xschem/trim_dac.spice
.param window=30n

* supply and bias
vdd vdd 0 {vsupply}
xmaster vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
ibias vbp 0 10u

* channel slice
ifix 0 vcco {ifix}
xdac vdd 0 vbp t0 t1 t2 t3 t4 t5 d0 d1 d2 vcco trim_dac
xcco 0 vcco tap_a tap_b cco
xshift vdd 0 vbp tap_a tap_b clk level_shifter
cclk clk 0 10f

* code k in window k, pins through 1 kohm
vt0 s0 0 pulse(0 {vsupply} {window} 50p 50p {window-50p} {2*window})
vt1 s1 0 pulse(0 {vsupply} {2*window} 50p 50p {2*window-50p} {4*window})
vt2 s2 0 pulse(0 {vsupply} {4*window} 50p 50p {4*window-50p} {8*window})
vt3 s3 0 pulse(0 {vsupply} {8*window} 50p 50p {8*window-50p} {16*window})
vt4 s4 0 pulse(0 {vsupply} {16*window} 50p 50p {16*window-50p} {32*window})
vt5 s5 0 pulse(0 {vsupply} {32*window} 50p 50p {32*window-50p} {64*window})
rt0 s0 t0 1k
rt1 s1 t1 1k
rt2 s2 t2 1k
rt3 s3 t3 1k
rt4 s4 t4 1k
rt5 s5 t5 1k

* dither held at its mean, dither2 on (pin low), the others off
vd0 d0 0 {vsupply}
vd1 d1 0 {vsupply}
vd2 d2 0 0

.option method=trap reltol=1e-3 num_threads=1
.control
set num_threads=1
tran 50p 1920n
wrdata trim.txt v(tap_a) v(tap_b) v(vcco) v(clk)
quit
.endc
.end

cco curve, trimmed cco with the bridge current stepped over -7 to +7 uA for 60 ns a step, corner, ifix and code from corner.inc
.include corner.inc
.include ../../build/xschem/cco.spice
.include ../../build/xschem/level_shifter.spice
.include ../../build/xschem/trim_dac.spice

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

* trim code from corner.inc, dither at its mean
vt0 t0 0 {vsupply*bit0}
vt1 t1 0 {vsupply*bit1}
vt2 t2 0 {vsupply*bit2}
vt3 t3 0 {vsupply*bit3}
vt4 t4 0 {vsupply*bit4}
vt5 t5 0 {vsupply*bit5}
vd0 d0 0 {vsupply}
vd1 d1 0 {vsupply}
vd2 d2 0 0

* bridge current steps after 120 ns of start-up: -7 -5.5 -5 -3 -1 0 1 3 5 5.5 7 uA
ibridge 0 vcco pwl(0 0 120n 0 120.01n -7u 180n -7u 180.01n -5.5u 240n -5.5u
+ 240.01n -5u 300n -5u 300.01n -3u 360n -3u 360.01n -1u 420n -1u 420.01n 0 480n 0
+ 480.01n 1u 540n 1u 540.01n 3u 600n 3u 600.01n 5u 660n 5u 660.01n 5.5u 720n 5.5u
+ 720.01n 7u 780n 7u)

.option method=trap reltol=1e-3 num_threads=1
.control
set num_threads=1
tran 50p 780n
wrdata curve.txt v(tap_a) v(tap_b) v(vcco) v(clk)
quit
.endc
.end

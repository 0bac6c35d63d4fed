level shifter duty cycle and supply current, ring held at the current iring from corner.inc
.include corner.inc
.include ../../build/xschem/cco.spice
.include ../../build/xschem/level_shifter.spice

* supplies, the shifter on its own source
vdd vdd 0 {vsupply}
vshift vdd_shift 0 {vsupply}
xmaster vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
ibias vbp 0 10u

iring 0 vcco {iring}
xcco 0 vcco tap_a tap_b cco
xshift vdd_shift 0 vbp tap_a tap_b clk level_shifter
cclk clk 0 10f

.option method=trap reltol=1e-3 num_threads=1
.control
set num_threads=1
tran 20p 60n
wrdata shifter.txt v(tap_a) v(tap_b) v(vcco) v(clk) i(vshift)
quit
.endc
.end

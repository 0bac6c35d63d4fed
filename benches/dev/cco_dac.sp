trim dac unit currents into out held at 0.6 V, corner from corner.inc
.include corner.inc
.include ../../build/xschem/trim_dac.spice

vdd vdd 0 {vsupply}
xmaster vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
ibias vbp 0 10u

* one dac a case, a unit sources while its pin is low
xoff vdd 0 vbp vdd vdd vdd vdd vdd vdd vdd vdd vdd out_off trim_dac
xlsb vdd 0 vbp 0 vdd vdd vdd vdd vdd vdd vdd vdd out_lsb trim_dac
xmsb vdd 0 vbp vdd vdd vdd vdd vdd 0 vdd vdd vdd out_msb trim_dac
xfull vdd 0 vbp 0 0 0 0 0 0 vdd vdd vdd out_full trim_dac
xd0 vdd 0 vbp vdd vdd vdd vdd vdd vdd 0 vdd vdd out_d0 trim_dac
xd1 vdd 0 vbp vdd vdd vdd vdd vdd vdd vdd 0 vdd out_d1 trim_dac
xd2 vdd 0 vbp vdd vdd vdd vdd vdd vdd vdd vdd 0 out_d2 trim_dac
voff out_off 0 0.6
vlsb out_lsb 0 0.6
vmsb out_msb 0 0.6
vfull out_full 0 0.6
vd0 out_d0 0 0.6
vd1 out_d1 0 0.6
vd2 out_d2 0 0.6

.control
set num_threads=1
op
print i(voff) i(vlsb) i(vmsb) i(vfull) i(vd0) i(vd1) i(vd2)
quit
.endc
.end

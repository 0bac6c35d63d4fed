conversion loop in d_cosim over one decimation window

* run from the repository root after make cosim
* the ideal cco runs at a fifth of the channel's frequency and swing, so the
* 2000-period window stays short; the density is the same as in cosim_smoke

.param vdd = 1.2
.param theta = 8
.param tper = 500n
.param trelease = 1.13u

vdrive drive 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
vearly ref_early 0 pulse(0 {vdd} {tper*70/360} 100p 100p {tper/2-100p} {tper})
vlate ref_late 0 pulse(0 {vdd} {tper*110/360} 100p 100p {tper/2-100p} {tper})
vreset reset_n 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
vtrim trim_mode 0 0

* ideal cco, 100 MHz + 48 MHz * sin(w t + theta)
vcontrol control 0 sin(0 1 {1/tper} 50p 0 {theta})
acco control cco_clk cco
.model cco d_osc(cntl_array=[-1 1] freq_array=[52e6 148e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p)

* conversion loop
ain [drive ref_early ref_late reset_n trim_mode]
+ [drive_d ref_early_d ref_late_d reset_n_d trim_mode_d] to_logic
aloop [trim_mode_d reset_n_d cco_clk ref_late_d ref_early_d drive_d]
+ [nc_s6 nc_s5 nc_s4 nc_s3 nc_s2 nc_s1 nc_s0 dither2 dither1 dither0
+  code_valid code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+  bitstream_d nc_fault] conversion_loop

* probes at 1 V, the code summed to read in counts
aprobe [bitstream_d code_valid code10 code9 code8 code7 code6 code5 code4 code3
+ code2 code1 code0] [b valid c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] probe
bcode code 0 v=1024*v(c10) + 512*v(c9) + 256*v(c8) + 128*v(c7) + 64*v(c6)
+ + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)

.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=1p fall_delay=1p)
.model probe dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
.model conversion_loop d_cosim(simulation="build/cosim/conversion_loop_cosim.so"
+ delay=1p)

.tran 2n {2005*tper}

* the counter leaves reset at drive edge 4, so the window holds the bits
* output from edge 4 to edge 2003 and code_valid rises at edge 2004
.meas tran ones_mean avg v(b) from={4*tper+2n} to={2004*tper+2n}
.meas tran t_valid when v(valid)=0.5 rise=1
.meas tran valid_pulses when v(valid)=0.5 rise=2
.meas tran code_read find v(code) at={2004*tper+tper/2}

.control
set num_threads=1
save b valid code
run
quit
.endc

.end

conversion loop in d_cosim with the drive stopping

* run from the repository root after make cosim, with -D trim=1 for trim mode
* the drive's last rising edge is at 20 periods, and the references run on; the
* monitor forces the code to full scale after four reference periods without a
* drive edge and two more to re-time the drive

.param vdd = 1.2
.param trim = 0
.param tper = 500n
.param trelease = 1.13u
.param tstop = {20.75*tper}

vpulse pulse 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
bdrive drive 0 v = time < tstop ? v(pulse) : 0
vearly ref_early 0 pulse(0 {vdd} {tper*70/360} 100p 100p {tper/2-100p} {tper})
vlate ref_late 0 pulse(0 {vdd} {tper*110/360} 100p 100p {tper/2-100p} {tper})
vreset reset_n 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
vtrim trim_mode 0 {trim*vdd}

* ideal cco at a fixed 500 MHz
acco control cco_clk cco
vcontrol control 0 0
.model cco d_osc(cntl_array=[-1 1] freq_array=[500e6 500e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p)

* conversion loop
ain [drive ref_early ref_late reset_n trim_mode]
+ [drive_d ref_early_d ref_late_d reset_n_d trim_mode_d] to_logic
aloop [trim_mode_d reset_n_d cco_clk ref_late_d ref_early_d drive_d]
+ [nc_s6 nc_s5 nc_s4 nc_s3 nc_s2 nc_s1 nc_s0 dither2 dither1 dither0
+  code_valid code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+  bitstream_d fault] conversion_loop

* probes at 1 V, the code summed to read in counts
aprobe [fault code_valid code10 code9 code8 code7 code6 code5 code4 code3
+ code2 code1 code0] [f valid c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] probe
bcode code 0 v=1024*v(c10) + 512*v(c9) + 256*v(c8) + 128*v(c7) + 64*v(c6)
+ + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)

.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=1p fall_delay=1p)
.model probe dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
.model conversion_loop d_cosim(simulation="build/cosim/conversion_loop_cosim.so"
+ delay=1p)

.tran 2n {40*tper}

.meas tran fault_running max v(f) from=0 to={20*tper}
.meas tran t_fault when v(f)=0.5 rise=1
.meas tran code_end find v(code) at={39.9*tper}
.meas tran valid_end find v(valid) at={39.9*tper}

.control
set num_threads=1
if $?trim
  alterparam trim = $trim
  reset
end
save f valid code
run
quit
.endc

.end

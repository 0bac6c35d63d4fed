conversion loop in d_cosim with ideal sources and an ideal cco

* run from the repository root after make cosim, with -D theta=DEGREES to
* override theta
* the cco follows 500 MHz + 240 MHz * sin(w t + theta), with the drive's
* fundamental at sin(w t)

.param vdd = 1.2
.param theta = 8
.param tper = 500n
.param trelease = 1.13u

* drive and phase references, 50 % duty, edges centred on 0, 70 and 110 degrees
vdrive drive 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
vearly ref_early 0 pulse(0 {vdd} {tper*70/360} 100p 100p {tper/2-100p} {tper})
vlate ref_late 0 pulse(0 {vdd} {tper*110/360} 100p 100p {tper/2-100p} {tper})
vreset reset_n 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
vtrim trim_mode 0 0

* ideal cco
vcontrol control 0 sin(0 1 {1/tper} 50p 0 {theta})
acco control cco_clk cco
.model cco d_osc(cntl_array=[-1 1] freq_array=[260e6 740e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p)

* conversion loop
ain [drive ref_early ref_late reset_n trim_mode]
+ [drive_d ref_early_d ref_late_d reset_n_d trim_mode_d] to_logic
aloop [trim_mode_d reset_n_d cco_clk ref_late_d ref_early_d drive_d]
+ [nc_s6 nc_s5 nc_s4 nc_s3 nc_s2 nc_s1 nc_s0 dither2 dither1 dither0
+  code_valid code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+  bitstream_d nc_fault] conversion_loop

* probe at 1 V, so the bitstream average is the density
aprobe [bitstream_d] [density_probe] probe

.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=1p fall_delay=1p)
.model probe dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
.model conversion_loop d_cosim(simulation="build/cosim/conversion_loop_cosim.so"
+ delay=1p)

.tran 1n {201*tper}

* the bitstream only changes at drive edges, so this averages the bits of
* periods 8 to 199
.meas tran density avg v(density_probe) from={8*tper+2n} to={200*tper+2n}

.control
set num_threads=1
if $?theta
  alterparam theta = $theta
  reset
end
save density_probe
run
quit
.endc

.end

conversion loop in d_cosim in trim mode

* run from the repository root after make cosim
* the references keep running, so the counter only runs freely if trim mode
* forces it up

.param vdd = 1.2
.param tper = 500n

vdrive drive 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
vearly ref_early 0 pulse(0 {vdd} {tper*70/360} 100p 100p {tper/2-100p} {tper})
vlate ref_late 0 pulse(0 {vdd} {tper*110/360} 100p 100p {tper/2-100p} {tper})
vreset reset_n 0 pwl(0 0 130n 0 130.1n {vdd})
vtrim trim_mode 0 {vdd}

* ideal cco at a fixed 437 MHz
acco control cco_clk cco
vcontrol control 0 0
.model cco d_osc(cntl_array=[-1 1] freq_array=[437e6 437e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p)

* conversion loop
ain [drive ref_early ref_late reset_n trim_mode]
+ [drive_d ref_early_d ref_late_d reset_n_d trim_mode_d] to_logic
aloop [trim_mode_d reset_n_d cco_clk ref_late_d ref_early_d drive_d]
+ [state6 state5 state4 state3 state2 state1 state0 dither2 dither1 dither0
+  code_valid code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+  bitstream_d nc_fault] conversion_loop

aout [bitstream_d] [bitstream] from_logic

* dither probes at 1 V
aprobe [dither2 dither1 dither0] [d2 d1 d0] probe
bdither dither 0 v=4*v(d2) + 2*v(d1) + v(d0)

.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=1p t_fall=1p)
.model probe dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
.model conversion_loop d_cosim(simulation="build/cosim/conversion_loop_cosim.so"
+ delay=1p)

.tran 1n {8*tper}

* ten bitstream periods, each expected to be 128 cco cycles
.meas tran t_first when v(bitstream)={0.5*vdd} rise=2
.meas tran t_last when v(bitstream)={0.5*vdd} rise=12
.meas tran dither_min min v(dither) from={2*tper} to={8*tper}
.meas tran dither_max max v(dither) from={2*tper} to={8*tper}

.control
set num_threads=1
save bitstream dither
run
quit
.endc

.end

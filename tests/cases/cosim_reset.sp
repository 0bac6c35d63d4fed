conversion loop in d_cosim leaving reset

* run from the repository root after make cosim
* the release falls inside a drive period, so the counter must stay at its
* reset state, 64 less the msb's lag of 6 edges, until the second drive rising
* edge after it

.param vdd = 1.2
.param tper = 500n
.param trelease = 1.13u
.param start = 58

* drive and phase references, 50 % duty, edges centred on 0, 70 and 110 degrees
vdrive drive 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
vearly ref_early 0 pulse(0 {vdd} {tper*70/360} 100p 100p {tper/2-100p} {tper})
vlate ref_late 0 pulse(0 {vdd} {tper*110/360} 100p 100p {tper/2-100p} {tper})
vreset reset_n 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
vtrim trim_mode 0 0

* ideal cco at a fixed 200 MHz, slow enough that the state never wraps here
acco control cco_clk cco
vcontrol control 0 0
.model cco d_osc(cntl_array=[-1 1] freq_array=[200e6 200e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p)

* conversion loop
ain [drive ref_early ref_late reset_n trim_mode]
+ [drive_d ref_early_d ref_late_d reset_n_d trim_mode_d] to_logic
aloop [trim_mode_d reset_n_d cco_clk ref_late_d ref_early_d drive_d]
+ [state6 state5 state4 state3 state2 state1 state0 dither2 dither1 dither0
+  code_valid code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+  bitstream_d nc_fault] conversion_loop

* state probes at 1 V, summed to read in counts
aprobe [state6 state5 state4 state3 state2 state1 state0] [s6 s5 s4 s3 s2 s1 s0] probe
bstate state 0 v=64*v(s6) + 32*v(s5) + 16*v(s4) + 8*v(s3) + 4*v(s2) + 2*v(s1) + v(s0)

.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=1p fall_delay=1p)
.model probe dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
.model conversion_loop d_cosim(simulation="build/cosim/conversion_loop_cosim.so"
+ delay=1p)

.tran 1n {5*tper}

.meas tran state_before find v(state) at={2*tper}
.meas tran state_held find v(state) at={4*tper-1n}
.meas tran t_leave when v(state)={start-0.5} fall=1
* the quantizer starts as if it had sampled 64, so the first period counts
* down until the late reference rises
.meas tran t_turn min_at v(state) from={4*tper} to={4.5*tper}

.control
set num_threads=1
save state
run
quit
.endc

.end

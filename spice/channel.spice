* gwatsense channel: the five analog cells, the conversion loop in d_cosim, estimated wire loads
* the loop library is found as conversion_loop_cosim.so in the folder that ngspice runs in

.subckt channel vdd vss drive ref_early ref_late ibias trim0 trim1 trim2 trim3 trim4 trim5
+ reset_n trim_mode bitstream code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
+ code_valid fault

xbridge vdd vss drive vbp bridge_out wien_bridge
xbuffer vdd vss ibias bridge_out vcco vbp vbn current_buffer
xdac vdd vss vbp trim0 trim1 trim2 trim3 trim4 trim5 dither0 dither1 dither2 bridge_out trim_dac
xcco vss vcco tap_a tap_b cco
xshifter vdd vss vbp tap_a tap_b cco_clk level_shifter

* counter clock pin, clock tree and input bridges
cclock cco_clk vss 10f

* conversion loop
ain [drive ref_early ref_late cco_clk reset_n trim_mode]
+ [drive_d ref_early_d ref_late_d cco_clk_d reset_n_d trim_mode_d] to_logic
aloop [trim_mode_d reset_n_d cco_clk_d ref_late_d ref_early_d drive_d]
+ [state6_d state5_d state4_d state3_d state2_d state1_d state0_d dither2_d dither1_d dither0_d
+  code_valid_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+  bitstream_d fault_d] conversion_loop
aout [bitstream_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d
+ code10_d code_valid_d fault_d dither0_d dither1_d dither2_d]
+ [bitstream code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code_valid fault
+ dither_cell0 dither_cell1 dither_cell2] from_logic

* counter state for benches only
astate [state0_d state1_d state2_d state3_d state4_d state5_d state6_d]
+ [state0 state1 state2 state3 state4 state5 state6] from_logic

* output resistance of the logic cells that drive the dither switches
rdither0 dither_cell0 dither0 2k
rdither1 dither_cell1 dither1 2k
rdither2 dither_cell2 dither2 2k

* wire load estimates, removed once drawn
cw_bridge_out bridge_out vss 20f
cw_vcco vcco vss 20f
cw_tap_a tap_a vss 0.5f
cw_tap_b tap_b vss 0.5f
cw_vbp vbp vss 30f
cw_vbn vbn vss 10f
cw_dither0 dither0 vss 5f
cw_dither1 dither1 vss 5f
cw_dither2 dither2 vss 5f

.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)
.model conversion_loop d_cosim(simulation="./conversion_loop_cosim.so" delay=1p)
.ends channel

canvell noise: sampled noise of the bandgap on HOLD in the tracking state
.include spice/canvell_core.spice
.include spice/canvell_analog.spice
.include spice/canvell_seq_io.spice
.include spice/res_temp.spice

* HOST SUPPLIES
* The bench runs twice through measure.powerup. The first run ramps the supplies
* and enables from zero as at a cold start, and its settled node voltages become
* the nodesets of the second, where op and .noise take the dc values. A plain
* operating-point search can hold node b at hundreds of volts or settle the bias
* generator or the bandgap in a false state.
vdda_host vdda_host 0 dc {vdd} ac 1 pwl(0 0 0.5u {vdd})
rdda_host vdda_host VDDA 10
vddd_host vddd_host 0 dc {vddd} pwl(0 0 0.5u {vddd})
rddd_host vddd_host VDDD 10

* FILTERED TRACKING STATE
* S1 through Rf and S2 closed, S1f and S3 open, as in every sample's tail. Every block
* starts from off at 1 us in the power-up run.
vhigh logic_high 0 dc {vddd} pwl(0 0 1u 0 1.002u {vddd})
xio VDDD 0 logic_high logic_high logic_high 0 logic_high logic_high 0 logic_high
+ bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie ready seq_outputs

* MACRO AND LOAD
xdut VDDA 0 bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie vref gate a b canvell_analog_leaves
cload vref 0 10p

* POLY RESISTOR NOISE
* The kit's res_xhigh_po body makes no thermal noise in .noise. Each body in the
* bandgap and in Rf gets a plain resistor of its value, which makes 4kTR, in parallel with a
* negative one that makes none. The negative one is 0.1% larger, because an exact
* cancellation leaves a singular matrix, so each body is shunted by 1000 times itself.
.param rbody_r1 = {res_temp_rs*(31.35 - 0.0592)/0.634}
.param rbody_r0 = {res_temp_rs*(13 - 0.0592)/0.634}
.param rbody_r4 = {res_temp_rs*(31.02 - 0.0592)/0.634}
.param rbody_rz = {res_temp_rs*(20 - 0.0592)/0.634}
.param rbody_rf = {res_temp_rs*(20 - 0.0592)/0.634}
.subckt body_noise p n rbody=1
rnoisy p n {rbody}
rcancel p n {-1.001*rbody} noisy=0
.ends body_noise
xn_r1a1 xdut.xcore.xcore.r1a_1 a body_noise rbody={rbody_r1}
xn_r1a2 xdut.xcore.xcore.r1a_2 xdut.xcore.xcore.r1a_1 body_noise rbody={rbody_r1}
xn_r1a3 xdut.xcore.xcore.r1a_3 xdut.xcore.xcore.r1a_2 body_noise rbody={rbody_r1}
xn_r1a4 0 xdut.xcore.xcore.r1a_3 body_noise rbody={rbody_r1}
xn_r0 xdut.xcore.xcore.q2_emitter b body_noise rbody={rbody_r0}
xn_r1b1 xdut.xcore.xcore.r1b_1 b body_noise rbody={rbody_r1}
xn_r1b2 xdut.xcore.xcore.r1b_2 xdut.xcore.xcore.r1b_1 body_noise rbody={rbody_r1}
xn_r1b3 xdut.xcore.xcore.r1b_3 xdut.xcore.xcore.r1b_2 body_noise rbody={rbody_r1}
xn_r1b4 0 xdut.xcore.xcore.r1b_3 body_noise rbody={rbody_r1}
xn_r4a xdut.xcore.xcore.r4_1 xdut.vbg body_noise rbody={rbody_r4}
xn_r4b 0 xdut.xcore.xcore.r4_1 body_noise rbody={rbody_r4}
xn_rz xdut.xcore.xamp.zero xdut.xcore.xamp.first body_noise rbody={rbody_rz}
xn_rf1 xdut.vbg xdut.xcore.xswitch.rf_1 body_noise rbody={rbody_rf}
xn_rf2 xdut.xcore.xswitch.rf_1 xdut.xcore.xswitch.rf_2 body_noise rbody={rbody_rf}
xn_rf3 xdut.xcore.xswitch.rf_2 xdut.xcore.xswitch.rf_3 body_noise rbody={rbody_rf}
xn_rf4 xdut.xcore.xswitch.rf_3 xdut.xcore.xswitch.rf_4 body_noise rbody={rbody_rf}
xn_rf5 xdut.xcore.xswitch.rf_4 xdut.xcore.xswitch.rf_5 body_noise rbody={rbody_rf}
xn_rf6 xdut.xcore.xswitch.rf_5 xdut.xcore.xswitch.rf_6 body_noise rbody={rbody_rf}
xn_rf7 xdut.xcore.xswitch.rf_6 xdut.xcore.xswitch.filt body_noise rbody={rbody_rf}

* LONE RESISTOR CHECK
* One kit res_xhigh_po alone, to show in every run whether the kit's body is silent
xlone lone 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=31.35
ilone 0 lone dc 0 ac 1

.control
set num_threads=1

* OPERATING POINT
* The nodes printed here are checked against the settled power-up
op
print v(xdut.vbg) v(vref) v(a) v(b) v(gate)
let noise_vbg = v(xdut.vbg)
echo "noise_vbg_v = $&noise_vbg"

noise v(lone) ilone dec 10 100 1k
setplot noise1
let lone_density = onoise_spectrum[0]
echo "lone_density = $&lone_density"
destroy all

noise v(xdut.hold) vdda_host dec 20 10 100meg
setplot noise2
let sampled = onoise_total
echo "sampled_total = $&sampled"
.endc
.end

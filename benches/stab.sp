canvell stab: bandgap and buffer loops by double injection, loaded as in the macro
.include spice/canvell_seq_io.spice
.include spice/res_temp.spice

* HOST SUPPLIES
* The bench runs twice through measure.powerup. The first run ramps the supplies
* and enables from zero as at a cold start, and its settled node voltages become
* the nodesets of the second, where op and .ac take the dc values. A plain
* operating-point search can settle the bandgap or res_xhigh_po in a false state.
vdda_host vdda_host 0 dc {vdd} pwl(0 0 0.5u {vdd})
rdda_host vdda_host VDDA 10
vddd_host vddd_host 0 dc {vddd} pwl(0 0 0.5u {vddd})
rddd_host vddd_host VDDD 10

* TRACKING STATE
* Every block starts from off at 1 us in the power-up run
vhigh logic_high 0 dc {vddd} pwl(0 0 1u 0 1.002u {vddd})
xio VDDD 0 logic_high logic_high logic_high logic_high logic_high logic_high 0 logic_high
+ bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie ready seq_outputs

* BANDGAP
* The loop is opened between the op-amp output and the mirror gates. A zero-volt
* source and a zero current source there leave the operating point untouched.
xcore VDDA 0 bg_en gate a b vbg bgr_core
xamp VDDA 0 bg_en ibias_amp b a amp_out bgr_opamp
xstart VDDA 0 bg_en ibias_amp gate a bgr_startup
vprobe_bgr gate amp_out dc 0 ac 0
iprobe_bgr 0 gate dc 0 ac 0
cwire_gate gate 0 6f
cwire_a a 0 4f
cwire_b b 0 4f
cwire_vbg vbg 0 5f

* BIAS, SWITCH AND HOLD
xbias VDDA 0 bias_en ibias_buf ibias_amp bias_gen
xswitch VDDA 0 phi_fast phi_out phi_in phi_tie vbg mid hold vref tswitch
xhold hold 0 hold_cap

* BUFFER
* The follower is opened between VREF and the inverting input. Its supply runs
* through a meter, and the load sources force a DC current out of or into VREF.
vmeter_buf VDDA vdda_buf 0
xbuf vdda_buf 0 buf_en ibias_buf hold inn vref vbuf
vprobe_buf inn vref dc 0 ac 0
iprobe_buf 0 inn dc 0 ac 0
cload vref 0 10p
iload_out vref 0 dc 0
iload_in VDDA vref dc 0

.control
set num_threads=1

* OPERATING POINT
* The nodes printed here are checked against the settled power-up
set wr_vecnames
set wr_singlescale
op
print v(vbg) v(vref) v(a) v(b) v(gate)
let stab_vbg = v(vbg)
let stab_vref = v(vref)
let buf_iq = i(vmeter_buf) * 1e6
echo "stab_vbg_v = $&stab_vbg"
echo "stab_vref_v = $&stab_vref"
echo "buf_iq_ua = $&buf_iq"

alter @vprobe_bgr[acmag] = 1
ac dec 40 10 1g
wrdata stab_bgr_v.dat v(amp_out) v(gate)
alter @vprobe_bgr[acmag] = 0
alter @iprobe_bgr[acmag] = 1
ac dec 40 10 1g
wrdata stab_bgr_i.dat i(vprobe_bgr)
alter @iprobe_bgr[acmag] = 0

alter @vprobe_buf[acmag] = 1
ac dec 40 10 1g
wrdata stab_buf_v.dat v(vref) v(inn)
alter @vprobe_buf[acmag] = 0
alter @iprobe_buf[acmag] = 1
ac dec 40 10 1g
wrdata stab_buf_i.dat i(vprobe_buf)
alter @iprobe_buf[acmag] = 0

* LOADED FOLLOWER
* 1 and 2.5 uA out of VREF, then into it, each at its own operating point
alter iload_out dc = 1u
op
alter @vprobe_buf[acmag] = 1
ac dec 40 10 1g
wrdata stab_buf_out1_v.dat v(vref) v(inn)
alter @vprobe_buf[acmag] = 0
alter @iprobe_buf[acmag] = 1
ac dec 40 10 1g
wrdata stab_buf_out1_i.dat i(vprobe_buf)
alter @iprobe_buf[acmag] = 0

alter iload_out dc = 2.5u
op
alter @vprobe_buf[acmag] = 1
ac dec 40 10 1g
wrdata stab_buf_out2p5_v.dat v(vref) v(inn)
alter @vprobe_buf[acmag] = 0
alter @iprobe_buf[acmag] = 1
ac dec 40 10 1g
wrdata stab_buf_out2p5_i.dat i(vprobe_buf)
alter @iprobe_buf[acmag] = 0

alter iload_out dc = 0
alter iload_in dc = 1u
op
alter @vprobe_buf[acmag] = 1
ac dec 40 10 1g
wrdata stab_buf_in1_v.dat v(vref) v(inn)
alter @vprobe_buf[acmag] = 0
alter @iprobe_buf[acmag] = 1
ac dec 40 10 1g
wrdata stab_buf_in1_i.dat i(vprobe_buf)
alter @iprobe_buf[acmag] = 0

alter iload_in dc = 2.5u
op
alter @vprobe_buf[acmag] = 1
ac dec 40 10 1g
wrdata stab_buf_in2p5_v.dat v(vref) v(inn)
alter @vprobe_buf[acmag] = 0
alter @iprobe_buf[acmag] = 1
ac dec 40 10 1g
wrdata stab_buf_in2p5_i.dat i(vprobe_buf)
alter @iprobe_buf[acmag] = 0
.endc
.end

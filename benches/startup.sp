canvell startup: bias and bandgap from off, a refresh restart and a release from a held zero state
.include spice/canvell_core.spice
.include spice/canvell_analog.spice
.include spice/canvell_seq_io.spice
.include spice/res_temp.spice

.param bandgap_off = 28u
.param zero_hold = 0
.param zero_release = 40u

* HOST SUPPLIES
vdda_host vdda_host 0 pwl(0 0 0.5u {vdd})
rdda_host vdda_host VDDA 10
vddd_host vddd_host 0 pwl(0 0 0.5u {vddd})
rddd_host vddd_host VDDD 10

* ENABLES AND PHASES
* bias_en and bg_en rise together at 1 us with S1 and S2 closed, as at wake cycle 0.
* The wake sample's order follows from 25 us, and the bandgap restarts at 60 us with
* S1 open and S3 closed, as at a refresh.
vbias_en bias_en_l 0 pwl(0 0 1u 0 1.002u {vddd})
vbg_en bg_en_l 0 pwl(0 0 1u 0 1.002u {vddd} {bandgap_off} {vddd} {bandgap_off + 2n} 0 60u 0 60.002u {vddd})
vphi_in phi_in_l 0 pwl(0 0 1u 0 1.002u {vddd} 25u {vddd} 25.002u 0)
vphi_out phi_out_l 0 pwl(0 0 1u 0 1.002u {vddd} 26u {vddd} 26.002u 0)
vphi_tie phi_tie_l 0 pwl(0 0 27u 0 27.002u {vddd})
xio VDDD 0 bias_en_l bias_en_l bg_en_l phi_out_l phi_out_l phi_in_l phi_tie_l 0
+ bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie ready seq_outputs

* BIAS WITH ITS LOADS
* Zero-volt ammeters between the bias outputs and their loads
xbias VDDA 0 bias_en ibias_buf ibias_amp bias_gen
vamp_meter ibias_amp ibias_amp_load 0
vbuf_meter ibias_buf_load ibias_buf 0

* CORE AND BUFFER ON THEIR LEAF SCHEMATICS
xcore VDDA 0 bg_en ibias_amp_load phi_fast phi_out phi_in phi_tie vbg mid hold vref gate a b canvell_core_leaves
xbuf VDDA 0 buf_en ibias_buf_load hold vref vref vbuf
cload vref 0 10p
cwire_gate gate 0 6f
cwire_a a 0 4f
cwire_b b 0 4f
cwire_vbg vbg 0 9f

* HELD ZERO STATE
* In the second run kit switches hold both diodes off (a and b at VSS), the mirror
* gates at VDDA and the op-amp's first stage low, so that the op-amp itself holds the
* mirror off, with the bandgap enabled. They let go at zero_release.
vclamp clamp 0 pwl(0 {zero_hold*vdd} {zero_release} {zero_hold*vdd} {zero_release + 2n} 0)
vclamp_b clamp_b 0 pwl(0 {vdd - zero_hold*vdd} {zero_release} {vdd - zero_hold*vdd} {zero_release + 2n} {vdd})
xclamp_a a clamp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_b b clamp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_gate gate clamp_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_first xcore.xamp.first clamp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save i(vbuf_meter) i(vamp_meter) v(vbg) v(bias_en) v(bg_en) v(phi_in) v(gate) v(a)
tran 5n 90u 0 20n uic
wrdata startup.dat i(vbuf_meter) i(vamp_meter) v(vbg) v(bias_en) v(bg_en) v(phi_in) v(gate) v(a)

alterparam bandgap_off = 200u
alterparam zero_hold = 1
reset
save v(vbg) v(clamp) v(gate) v(a)
tran 5n 70u 0 20n uic
wrdata startup_zero.dat v(vbg) v(clamp) v(gate) v(a)
.endc
.end

canvell startup: bias and bandgap from off, each loaded by its next stage
.include spice/bgr.spice
.include spice/canvell_seq_io.spice
.include spice/res_temp.spice

* HOST SUPPLIES
vdda_host vdda_host 0 pwl(0 0 0.5u {vdd})
rdda_host vdda_host VDDA 10
vddd_host vddd_host 0 pwl(0 0 0.5u {vddd})
rddd_host vddd_host VDDD 10

* ENABLES
* bias_en and bg_en rise together at 1 us, as at wake cycle 0. The bandgap is then
* switched off for 35 us and started again with the bias present, as at a refresh.
vbias_en bias_en_l 0 pwl(0 0 1u 0 1.002u {vddd})
vbg_en bg_en_l 0 pwl(0 0 1u 0 1.002u {vddd} 25u {vddd} 25.002u 0 60u 0 60.002u {vddd})
vtrack track_l 0 {vddd}
xio VDDD 0 bias_en_l bias_en_l bg_en_l track_l track_l 0 0
+ bias_en buf_en bg_en phi_out phi_in phi_tie ready seq_outputs

* BIAS WITH ITS LOADS
* Zero-volt ammeters between the bias outputs and their loads
xbias VDDA 0 bias_en ibias_buf ibias_amp bias_gen
vamp_meter ibias_amp ibias_amp_load 0
vbuf_meter ibias_buf_load ibias_buf 0

* BANDGAP, SWITCH, HOLD AND BUFFER AS IN THE MACRO
xbgr VDDA 0 bg_en ibias_amp_load vbg bgr
xswitch VDDA 0 phi_out phi_in phi_tie vbg mid hold vref tswitch
xhold hold 0 hold_cap
xbuf VDDA 0 buf_en ibias_buf_load hold vref vref vbuf
cload vref 0 10p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save i(vbuf_meter) i(vamp_meter) v(vbg) v(bias_en) v(bg_en)
tran 5n 90u 0 50n uic
wrdata startup.dat i(vbuf_meter) i(vamp_meter) v(vbg) v(bias_en) v(bg_en)
.endc
.end

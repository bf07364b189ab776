canvell model fit: buffer following HOLD as at a cold wake-up, into 10 pF
.include spice/canvell_seq_io.spice
.include spice/res_temp.spice

* HOST SUPPLIES
vdda_host vdda_host 0 pwl(0 0 0.5u {vdd})
rdda_host vdda_host VDDA 10
cdda VDDA 0 20p
vddd_host vddd_host 0 pwl(0 0 0.5u {vddd})
rddd_host vddd_host VDDD 10

* ENABLES
* The bias and the buffer start together at 1 us, as at wake cycle 0. The fit adds
* vhold, HOLD as the model's own bandgap start and fast tracking give it from there,
* so stage 1 and Cc start from VSS while HOLD rises, as at the wake.
von on_l 0 pwl(0 0 1u 0 1.002u {vddd})
xio VDDD 0 on_l on_l 0 0 0 0 0 0
+ bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie ready seq_outputs

* BIAS AND BUFFER
xbias VDDA 0 bias_en ibias_buf ibias_amp bias_gen
xbuf VDDA 0 buf_en ibias_buf hold vref vref vbuf
cload vref 0 10p
cwire_ibias_buf ibias_buf 0 5f
cwire_ibias_amp ibias_amp 0 5f
cwire_vref vref 0 10f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(hold) v(vref) v(buf_en)
tran 5n 300u 0 10n uic
wrdata buffer_wake.dat v(hold) v(vref) v(buf_en)
.endc
.end

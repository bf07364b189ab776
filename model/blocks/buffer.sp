canvell model fit: buffer slew and settling into 10 pF
.include spice/canvell_seq_io.spice
.include spice/res_temp.spice

* HOST SUPPLIES
vdda_host vdda_host 0 pwl(0 0 0.5u {vdd})
rdda_host vdda_host VDDA 10
cdda VDDA 0 20p
vddd_host vddd_host 0 pwl(0 0 0.5u {vddd})
rddd_host vddd_host VDDD 10

* ENABLES
von on_l 0 pwl(0 0 1u 0 1.002u {vddd})
xio VDDD 0 on_l on_l 0 0 0 0 0 0
+ bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie ready seq_outputs

* BIAS, BUFFER AND ITS INPUT STEP
* HOLD steps from 0 to 0.6 V at 20 us, settled bias, as the wake-up's largest step
xbias VDDA 0 bias_en ibias_buf ibias_amp bias_gen
xbuf VDDA 0 buf_en ibias_buf hold vref vref vbuf
vhold hold 0 pwl(0 0 20u 0 20.01u 0.6)
cload vref 0 10p
cwire_ibias_buf ibias_buf 0 5f
cwire_ibias_amp ibias_amp 0 5f
cwire_vref vref 0 10f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(hold) v(vref)
tran 5n 300u 0 10n uic
wrdata buffer.dat v(hold) v(vref)
.endc
.end

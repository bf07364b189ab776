canvell model fit: bias start, bandgap start, fast and filtered tracking and pedestal of the drawn core
.include spice/canvell_seq_io.spice
.include spice/res_temp.spice

* HOST SUPPLIES
vdda_host vdda_host 0 pwl(0 0 0.5u {vdd})
rdda_host vdda_host VDDA 10
cdda VDDA 0 20p
vddd_host vddd_host 0 pwl(0 0 0.5u {vddd})
rddd_host vddd_host VDDD 10

* ENABLES AND PHASES
* The bias, buffer and bandgap start together at 1 us, as at the wake, with the switches
* open. The bandgap goes off at 20 us and restarts at 26 us with its bias settled, as at
* a refresh. S1f, S1 and S2 close at 45 us onto an empty HOLD, S1f opens at 55 us for the
* filtered tail, and S2 and S1 open at 65 and 66 us in the refresh's order, S2 first.
* A current pulls HOLD down by about 0.3 V at 71 us, and S1 and S2 close again at 73 us
* with S1f open, so that HOLD settles through Rf alone until the end.
von on_l 0 pwl(0 0 1u 0 1.002u {vddd})
vbg_en bg_en_l 0 pwl(0 0 1u 0 1.002u {vddd} 20u {vddd} 20.002u 0 26u 0 26.002u {vddd})
vphi_fast phi_fast_l 0 pwl(0 0 45u 0 45.002u {vddd} 55u {vddd} 55.002u 0)
vphi_out phi_out_l 0 pwl(0 0 45u 0 45.002u {vddd} 66u {vddd} 66.002u 0 73u 0 73.002u {vddd})
vphi_in phi_in_l 0 pwl(0 0 45u 0 45.002u {vddd} 65u {vddd} 65.002u 0 73u 0 73.002u {vddd})
vphi_tie phi_tie_l 0 pwl(0 0 1u 0 1.002u {vddd} 44u {vddd} 44.002u 0 67u 0 67.002u {vddd}
+ 70u {vddd} 70.002u 0)
ipull hold 0 pwl(0 0 71u 0 71.002u 1.2u 72u 1.2u 72.002u 0)
xio VDDD 0 on_l on_l bg_en_l phi_fast_l phi_out_l phi_in_l phi_tie_l 0
+ bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie ready seq_outputs

* BLOCKS
* As wired in the macro, with an ammeter on the op-amp's bias
xbias VDDA 0 bias_en ibias_buf ibias_amp bias_gen
vamp_meter ibias_amp ibias_amp_load 0
xcore VDDA 0 bg_en ibias_amp_load phi_fast phi_out phi_in phi_tie vbg mid hold vref canvell_core
xbuf VDDA 0 buf_en ibias_buf hold vref vref vbuf
cload vref 0 10p
cwire_ibias_buf ibias_buf 0 5f
cwire_ibias_amp ibias_amp 0 5f
cwire_vref vref 0 10f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save i(vamp_meter) v(vbg) v(hold) v(vref) v(bias_en) v(bg_en) v(phi_in) v(phi_out) v(phi_fast)
tran 5n 100u 0 20n uic
wrdata start.dat i(vamp_meter) v(vbg) v(hold) v(vref) v(bias_en) v(bg_en) v(phi_in) v(phi_out) v(phi_fast)
.endc
.end

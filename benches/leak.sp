canvell leak: hold droop against gmin and temperature
.include spice/bgr.spice
.include spice/canvell_analog.spice
.include spice/canvell_seq_io.spice
.include spice/res_temp.spice

.options gmin=1e-15

* HOST SUPPLIES
vdda_host vdda_host 0 pwl(0 0 0.5u {vdd})
rdda_host vdda_host VDDA 10
vddd_host vddd_host 0 pwl(0 0 0.5u {vddd})
rddd_host vddd_host VDDD 10

* WAKE SAMPLE TIMING
* Tracking from 1 us, then the wake sample's order: S2 opens, S1 opens, S3 closes,
* the bandgap stops, one microsecond apart.
ven on_l 0 pwl(0 0 1u 0 1.002u {vddd})
vbg_en bg_en_l 0 pwl(0 0 1u 0 1.002u {vddd} 18u {vddd} 18.002u 0)
vphi_out phi_out_l 0 pwl(0 0 1u 0 1.002u {vddd} 16u {vddd} 16.002u 0)
vphi_in phi_in_l 0 pwl(0 0 1u 0 1.002u {vddd} 15u {vddd} 15.002u 0)
vphi_tie phi_tie_l 0 pwl(0 0 17u 0 17.002u {vddd})
xio VDDD 0 on_l on_l bg_en_l phi_out_l phi_in_l phi_tie_l on_l
+ bias_en buf_en bg_en phi_out phi_in phi_tie ready seq_outputs

* MACRO AND LOAD
xdut VDDA 0 bias_en buf_en bg_en phi_out phi_in phi_tie vref canvell_analog
cload vref 0 10p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set sheet = "$&res_temp_base"
save v(vref)
tran 10n 90u 0 200n uic
wrdata leak_gmin15.dat v(vref)

reset
option gmin = 1e-16
save v(vref)
tran 10n 90u 0 200n uic
wrdata leak_gmin16.dat v(vref)

* The same hold at 27 C, sheet value restored for 27 C
let delta = 2
let restored = $sheet*(1 + (-1.47e-3 - 5e-7*$sheet)*delta + 2.7e-6*delta*delta)
alterparam res_temp_rs = $&restored
reset
option temp = 27
save v(vref)
tran 10n 90u 0 200n uic
wrdata leak_27c.dat v(vref)
.endc
.end

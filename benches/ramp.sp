canvell ramp: PD held through a 100 us supply ramp, then a cold wake-up
.include benches/macro_tb.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
alterparam supply_ramp = 100u
alterparam pd_release = 110.51u
reset
save v(vref) v(pd) v(phi_in) v(ready)
tran 10n 392u 0 100n uic
wrdata ramp.dat v(vref) v(pd) v(phi_in) v(ready)
.endc
.end

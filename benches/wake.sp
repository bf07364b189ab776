canvell wake: cold wake-up judged against VREF held after the first refresh
.include benches/macro_tb.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vref) v(pd) v(phi_in)
tran 10n 292u 0 100n uic
wrdata wake.dat v(vref) v(pd) v(phi_in)
.endc
.end

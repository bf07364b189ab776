canvell repair: one refresh mends HOLD set 30 mV low in the first hold
.include benches/macro_tb.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vref) v(pd) v(phi_in)
tran 10n 292u 0 100n uic
wrdata repair_clean.dat v(vref) v(pd) v(phi_in)

* 30 mV on the 4 pF hold capacitor
alterparam disturb_charge = 120f
reset
save v(vref) v(pd) v(phi_in)
tran 10n 292u 0 100n uic
wrdata repair_disturbed.dat v(vref) v(pd) v(phi_in)
.endc
.end

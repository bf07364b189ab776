canvell line: held VREF after the first refresh at both ends of the supply range
.include benches/macro_tb.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vref) v(pd) v(phi_in)
alterparam supply_a = 1.62
alterparam supply_d = 1.62
reset
tran 10n 292u 0 100n uic
wrdata line_low.dat v(vref) v(pd) v(phi_in)
alterparam supply_a = 1.98
alterparam supply_d = 1.98
reset
save v(vref) v(pd) v(phi_in)
tran 10n 292u 0 100n uic
wrdata line_high.dat v(vref) v(pd) v(phi_in)
.endc
.end

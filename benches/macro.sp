canvell macro: cold wake-up, first hold and first refresh
.include benches/macro_tb.spice

* Junction leakage is smaller than the default gmin
.options gmin=1e-15

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vref) i(vdda_host) v(pd) v(phi_in) v(phi_out) v(phi_tie) v(phi_fast) v(bg_en) v(xdut.hold) v(xdut.mid) v(xdut.vbg) v(ready)
tran 10n 300u 0 100n uic
wrdata macro.dat v(vref) i(vdda_host) v(pd) v(phi_in) v(phi_out) v(phi_tie) v(phi_fast) v(bg_en) v(xdut.hold) v(xdut.mid) v(xdut.vbg) v(ready)
.endc
.end

canvell load: held VREF and cold wake-up with 1 Mohm from VREF to VSS, against the unloaded macro
.include benches/macro_tb.spice

* DAC STRING LOAD
* 1 Tohm stands for no load in the first run
.param load_res = 1e12
rload vref 0 {load_res}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vref) v(pd) v(phi_in)
tran 10n 292u 0 100n uic
wrdata load_open.dat v(vref) v(pd) v(phi_in)

alterparam load_res = 1e6
reset
tran 10n 292u 0 100n uic
wrdata load_1meg.dat v(vref) v(pd) v(phi_in)
.endc
.end

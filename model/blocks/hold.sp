canvell model fit: the hold capacitor, charged by a known current
.include spice/res_temp.spice

* A 10 nA step into HOLD for 20 us from 0.5 V
ihold 0 hold pwl(0 0 10u 0 10.001u 10n 30u 10n 30.001u 0)
vstart start 0 0.5
rstart start hold_start 1
sstart hold_start hold release 0 switch
vrelease release 0 pwl(0 1 9u 1 9.001u 0)
.model switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
xhold hold 0 hold_cap

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(hold)
tran 10n 40u 0 50n uic
wrdata hold.dat v(hold)
.endc
.end

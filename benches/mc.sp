canvell mc: VREF in static tracking, one mismatch sample a run
.include benches/static_tb.spice

.control
set num_threads=1
save v(vref)
tran 10n 40u 0 200n uic
let vref_mv = 1000*v(vref)[length(v(vref)) - 1]
echo "vref_mv = $&vref_mv"
.endc
.end

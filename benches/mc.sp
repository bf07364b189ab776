canvell mc: VREF in static tracking on the leaf schematics, one mismatch sample a run
.include benches/static_tb.spice
xdut VDDA 0 bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie vref gate a b canvell_analog_leaves

.control
set num_threads=1
save v(vref) v(xdut.vbg) v(xdut.hold)
tran 10n 40u 0 200n uic
let last = length(v(vref)) - 1
let vref_mv = 1000*v(vref)[last]
let vbg_mv = 1000*v(xdut.vbg)[last]
let buffer_offset_mv = 1000*(v(vref)[last] - v(xdut.hold)[last])
echo "vref_mv = $&vref_mv"
echo "vbg_mv = $&vbg_mv"
echo "buffer_offset_mv = $&buffer_offset_mv"
.endc
.end

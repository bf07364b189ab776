canvell tc: static tracking VREF from 0 to 70 C, resistor coefficient restored
.include benches/static_tb.spice
xdut VDDA 0 bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie vref canvell_analog

.control
set num_threads=1
set sheet = "$&res_temp_base"
save v(vref)

* Each point restores the sheet value for its own temperature, then reruns the
* point with the sheet held at 25 C, which is what ngspice alone would give.
foreach celsius 0 10 20 30 40 50 60 70
  let delta = $celsius - 25
  let restored = $sheet*(1 + (-1.47e-3 - 5e-7*$sheet)*delta + 2.7e-6*delta*delta)
  alterparam res_temp_rs = $&restored
  reset
  option temp = $celsius
  tran 10n 40u 0 200n uic
  let vref_restored = v(vref)[length(v(vref)) - 1]
  echo "tc_point $celsius $&vref_restored"

  alterparam res_temp_rs = $sheet
  reset
  option temp = $celsius
  tran 10n 40u 0 200n uic
  let vref_flat = v(vref)[length(v(vref)) - 1]
  echo "tc_flat_point $celsius $&vref_flat"
end
.endc
.end

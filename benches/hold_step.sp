canvell hold_step: VDDA stepped by 0.18 V toward the middle of its range in the first hold
.include benches/macro_tb.spice

* Junction leakage is smaller than the default gmin
.options gmin=1e-15

.csparam supply_nominal = {vdd}

* REPLICA OF THE BIAS PATH
* The macro's own ibias_buf line is inside canvell_analog, so a second bias_gen and vbuf
* on the same VDDA and enables carry the ammeter. The replica follows a 0.6 V bench source.
xbias_replica VDDA 0 bias_en ibias_buf_replica ibias_amp_replica bias_gen
vbuf_meter ibias_buf_load ibias_buf_replica 0
xbuf_replica VDDA 0 buf_en ibias_buf_load input_replica vref_replica vref_replica vbuf
vinput_replica input_source 0 0.6
rinput_replica input_source input_replica 100k
cload_replica vref_replica 0 10p
cwire_ibias_buf_replica ibias_buf_replica 0 5f
cwire_ibias_amp_replica ibias_amp_replica 0 5f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* The step starts at 120 us, well after the wake sample's tail, and each record runs
* past bg_en rising for the first refresh at wake cycle 236
alterparam supply_step_time = 120u

* UP FROM THE LOW END AND FROM TYPICAL
if supply_nominal < 1.81
  alterparam supply_step = 0.18
  reset
  save v(vref) v(vdda) v(pd) v(phi_in) v(bg_en) i(vbuf_meter) v(xdut.hold)
  tran 10n 252u 0 100n uic
  wrdata hold_step_up.dat v(vref) v(vdda) v(pd) v(phi_in) v(bg_en) i(vbuf_meter) v(xdut.hold)
end

* DOWN FROM THE HIGH END AND FROM TYPICAL
if supply_nominal > 1.79
  alterparam supply_step = -0.18
  reset
  save v(vref) v(vdda) v(pd) v(phi_in) v(bg_en) i(vbuf_meter) v(xdut.hold)
  tran 10n 252u 0 100n uic
  wrdata hold_step_down.dat v(vref) v(vdda) v(pd) v(phi_in) v(bg_en) i(vbuf_meter) v(xdut.hold)
end
.endc
.end

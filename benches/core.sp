canvell core: VBG of the core alone in the tracking state
.include spice/canvell_seq_io.spice
.include spice/res_temp.spice

* HOST SUPPLIES
* The supplies ramp from zero and the run starts with uic, because an operating-point
* search from nothing can settle res_xhigh_po nodes at hundreds of volts.
vdda_host vdda_host 0 pwl(0 0 0.5u {vdd})
rdda_host vdda_host VDDA 10
vddd_host vddd_host 0 pwl(0 0 0.5u {vddd})
rddd_host vddd_host VDDD 10

* TRACKING STATE
* bias_en, bg_en, phi_out and phi_in rise at 1 us from the sequencer's output cells,
* phi_tie stays low
vtrack track_l 0 pwl(0 0 1u 0 1.002u {vddd})
xio VDDD 0 track_l track_l track_l track_l track_l track_l 0 track_l
+ bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie ready seq_outputs

* BIAS
* 100 nA as from bias_gen's PMOS mirror, switched on with the enables, with the
* mirror's output resistance and the wire from bias_gen
ibias_source VDDA ibias pwl(0 0 1u 0 1.1u 100n)
rbias_source VDDA ibias 500meg
cbias_wire ibias 0 5f

* CORE AND LOAD
xdut VDDA 0 bg_en ibias phi_fast phi_out phi_in phi_tie vbg mid hold vref canvell_core
cload vref 0 10p

.control
set num_threads=1
save v(vbg)
tran 10n 40u 0 200n uic
let core_vbg_v = v(vbg)[length(v(vbg)) - 1]
echo "core_vbg_v = $&core_vbg_v"
.endc
.end

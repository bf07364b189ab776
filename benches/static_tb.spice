* CANVELL STATIC TRACKING TESTBENCH
* Bandgap, switch and buffer held in the tracking state: S1 and S2 closed, S3 open.
* The enables come from the sequencer's output cells, driven here by static levels.
.include spice/canvell_core.spice
.include spice/canvell_analog.spice
.include spice/canvell_seq_io.spice
.include spice/res_temp.spice

.param supply_a = {vdd}
.param supply_d = {vddd}

* HOST SUPPLIES
* The supplies ramp from zero and every run starts with uic, because an operating-point
* search from nothing can settle res_xhigh_po nodes at hundreds of volts.
vdda_host vdda_host 0 pwl(0 0 0.5u {supply_a})
rdda_host vdda_host VDDA 10
vddd_host vddd_host 0 pwl(0 0 0.5u {supply_d})
rddd_host vddd_host VDDD 10

* TRACKING STATE
* Every block starts from off at 1 us, so the start-up circuits choose the state
vtrack track_l 0 pwl(0 0 1u 0 1.002u {supply_d})
xio VDDD 0 track_l track_l track_l track_l track_l track_l 0 track_l
+ bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie ready seq_outputs

* LOAD
* The deck instantiates the macro as xdut, on the drawn core or on the leaf schematics
cload vref 0 10p

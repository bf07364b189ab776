* CANVELL CORE
* The drawn part of the macro: bandgap core, op-amp and start-up, the T-switch and
* the hold capacitor. canvell_core is the drawn cell. canvell_core_leaves holds the
* same leaves with the bandgap's inner nets brought out, for benches that must reach
* them on the leaf schematics.
.subckt canvell_core VDDA VSS bg_en ibias phi_fast phi_out phi_in phi_tie vbg mid hold vref
xleaves VDDA VSS bg_en ibias phi_fast phi_out phi_in phi_tie vbg mid hold vref gate a b canvell_core_leaves
.ends canvell_core

.subckt canvell_core_leaves VDDA VSS bg_en ibias phi_fast phi_out phi_in phi_tie vbg mid hold vref gate a b

* BANDGAP
xcore VDDA VSS bg_en gate a b vbg bgr_core
* b on the non-inverting input, so the loop through Q2 and R0 is the negative one
xamp VDDA VSS bg_en ibias b a gate bgr_opamp
xstart VDDA VSS bg_en ibias gate a bgr_startup

* SAMPLE AND HOLD
xswitch VDDA VSS phi_fast phi_out phi_in phi_tie vbg mid hold vref tswitch
xhold hold VSS hold_cap
.ends canvell_core_leaves

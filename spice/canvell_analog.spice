* CANVELL ANALOG MACRO
* Every analog block of the macro. The enables and phases come from the sequencer's
* output cells on VDDD.
.subckt canvell_analog VDDA VSS bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie vref
xbias VDDA VSS bias_en ibias_buf ibias_amp bias_gen
xcore VDDA VSS bg_en ibias_amp phi_fast phi_out phi_in phi_tie vbg mid hold vref canvell_core

* Unity follower: the inverting input is tied to VREF here, at the level above the leaf
xbuf VDDA VSS buf_en ibias_buf hold vref vref vbuf

* ESTIMATED WIRE LOADS
* The bias lines and VREF run outside the drawn core
cwire_ibias_buf ibias_buf VSS 5f
cwire_ibias_amp ibias_amp VSS 5f
cwire_vref vref VSS 10f
.ends canvell_analog

* LEAF SCHEMATICS
* The same macro on the core's leaf schematics, with the core's estimated wire loads,
* for the benches that stay on the schematic (mismatch, noise, start-up).
.subckt canvell_analog_leaves VDDA VSS bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie vref gate a b
xbias VDDA VSS bias_en ibias_buf ibias_amp bias_gen
xcore VDDA VSS bg_en ibias_amp phi_fast phi_out phi_in phi_tie vbg mid hold vref gate a b canvell_core_leaves
xbuf VDDA VSS buf_en ibias_buf hold vref vref vbuf
cwire_ibias_buf ibias_buf VSS 5f
cwire_ibias_amp ibias_amp VSS 5f
cwire_vref vref VSS 10f
cwire_gate gate VSS 6f
cwire_a a VSS 4f
cwire_b b VSS 4f
cwire_vbg vbg VSS 9f
cwire_mid mid VSS 2f
cwire_hold hold VSS 3f
.ends canvell_analog_leaves

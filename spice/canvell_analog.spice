* CANVELL ANALOG MACRO
* Every analog leaf of the macro, joined as drawn in the block diagram. The enables
* and phases come from the sequencer's output cells on VDDD.
.subckt canvell_analog VDDA VSS bias_en buf_en bg_en phi_out phi_in phi_tie vref

* BIAS
xbias VDDA VSS bias_en ibias_buf ibias_amp bias_gen

* BANDGAP
xbgr VDDA VSS bg_en ibias_amp vbg bgr

* SAMPLE AND HOLD
xswitch VDDA VSS phi_out phi_in phi_tie vbg mid hold vref tswitch
xhold hold VSS hold_cap

* OUTPUT BUFFER
* Unity follower: the inverting input is tied to VREF here, at the level above the leaf
xbuf VDDA VSS buf_en ibias_buf hold vref vref vbuf

* ESTIMATED WIRE LOADS
* Removed once the core is drawn and extracted.
cwire_ibias_buf ibias_buf VSS 5f
cwire_ibias_amp ibias_amp VSS 5f
cwire_vbg vbg VSS 4f
cwire_mid mid VSS 2f
cwire_hold hold VSS 3f
cwire_vref vref VSS 10f
.ends canvell_analog

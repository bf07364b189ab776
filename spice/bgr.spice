.subckt bgr VDDA VSS bg_en ibias vbg
xcore VDDA VSS bg_en gate a b vbg bgr_core

* b on the non-inverting input, so the loop through Q2 and R0 is the negative one
xamp VDDA VSS bg_en ibias b a gate bgr_opamp
xstart VDDA VSS bg_en gate a bgr_startup

* estimated wire loads
cgate gate VSS 6f
ca a VSS 4f
cb b VSS 4f
cvbg vbg VSS 5f
.ends bgr

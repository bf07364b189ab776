* SEQUENCER OUTPUT CELLS
* Each sequencer output leaves the logic through two inverters on VDDD, sized as
* the kit's smallest standard-cell buffer, so the analog inputs see real edges and
* a real source impedance rather than the XSPICE bridge.
.subckt seq_buffer VDDD VSS in out
xp1 mid in VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2 out mid VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends seq_buffer

.subckt seq_outputs VDDD VSS bias_en_d buf_en_d bg_en_d phi_fast_d phi_out_d phi_in_d phi_tie_d ready_d
+ bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie ready
xbias_en VDDD VSS bias_en_d bias_en seq_buffer
xbuf_en VDDD VSS buf_en_d buf_en seq_buffer
xbg_en VDDD VSS bg_en_d bg_en seq_buffer
xphi_fast VDDD VSS phi_fast_d phi_fast seq_buffer
xphi_out VDDD VSS phi_out_d phi_out seq_buffer
xphi_in VDDD VSS phi_in_d phi_in seq_buffer
xphi_tie VDDD VSS phi_tie_d phi_tie seq_buffer
xready VDDD VSS ready_d ready seq_buffer
.ends seq_outputs

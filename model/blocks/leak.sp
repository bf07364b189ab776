canvell model fit: S2's junctions and GIDL on HOLD in the hold state, at 27 C and 70 C
.include spice/res_temp.spice

.options gmin=1e-15

* T-SWITCH IN HOLD
* The switch's leaf schematic with S1 and S2 open and S3 closed, MID and VREF at the
* held 0.6 V, VBG with the bandgap off and HOLD held at 0.6 V
vdda VDDA 0 {vdd}
vphi_fast phi_fast 0 0
vphi_out phi_out 0 0
vphi_in phi_in 0 0
vphi_tie phi_tie 0 {vdd}
vvbg vbg 0 0
vvref vref 0 0.6
vhold hold 0 0.6
xswitch VDDA 0 phi_fast phi_out phi_in phi_tie vbg mid hold vref tswitch

.control
set num_threads=1
foreach temperature 27 70
  option temp = $temperature
  op
  print @m.xswitch.xms2n.msky130_fd_pr__nfet_01v8[ibd] @m.xswitch.xms2n.msky130_fd_pr__nfet_01v8[igidl]
  print @m.xswitch.xms2p.msky130_fd_pr__pfet_01v8[ibs] @m.xswitch.xms2p.msky130_fd_pr__pfet_01v8[igisl]
end
.endc
.end

canvell leak: current into HOLD by device, with HOLD held at 0.6 V in the hold state
.include spice/canvell_core.spice
.include spice/canvell_seq_io.spice
.include spice/res_temp.spice

.options gmin=1e-15

* HOLD CONNECTION WITH AMMETERS
* The macro on its leaf schematics, with zero-volt ammeters between HOLD and the core
* (S2 and the hold capacitor) and between HOLD and the buffer's input. The junctions
* are read inside xswitch, so this bench stays on the leaf schematics.
.subckt leak_macro VDDA VSS bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie vref hold
xbias VDDA VSS bias_en ibias_buf ibias_amp bias_gen
xcore VDDA VSS bg_en ibias_amp phi_fast phi_out phi_in phi_tie vbg mid hold_core vref gate a b canvell_core_leaves
xbuf VDDA VSS buf_en ibias_buf hold_gate vref vref vbuf
vcore_meter hold hold_core 0
vgate_meter hold hold_gate 0
.ends leak_macro

* HOST SUPPLIES
vdda_host vdda_host 0 pwl(0 0 0.5u {vdd})
rdda_host vdda_host VDDA 10
vddd_host vddd_host 0 pwl(0 0 0.5u {vddd})
rddd_host vddd_host VDDD 10

* ENABLES AS IN HOLD
* Bias and buffer on and S3 closed from 1 us, the bandgap off, S1 and S2 open
ven on_l 0 pwl(0 0 1u 0 1.002u {vddd})
xio VDDD 0 on_l on_l 0 0 0 0 on_l 0
+ bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie ready seq_outputs

* MACRO, LOAD AND HOLD SOURCE
xdut VDDA 0 bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie vref hold leak_macro
cload vref 0 10p
vhold_src hold_src 0 pwl(0 0 0.5u 0.6)
rhold_src hold_src hold 10k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set sheet = "$&res_temp_base"

* 27 C AND 70 C, EACH AT GMIN 1E-15 AND 1E-16
* S2's n+ drain and p+ source sit on HOLD. Device currents are saved in the n-channel
* sign convention and turned into currents into HOLD by the post-processing.
foreach temperature 27 70
  let delta = $temperature - 25
  let restored = $sheet*(1 + (-1.47e-3 - 5e-7*$sheet)*delta + 2.7e-6*delta*delta)
  foreach conductance 1e-15 1e-16
    alterparam res_temp_rs = $&restored
    reset
    option temp = $temperature
    option gmin = $conductance
    save v(hold) v(xdut.mid) v(vref) i(vhold_src)
    save i(v.xdut.vcore_meter) i(v.xdut.vgate_meter)
    save @m.xdut.xcore.xswitch.xms2n.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xcore.xswitch.xms2n.msky130_fd_pr__nfet_01v8[igidl]
    save @m.xdut.xcore.xswitch.xms2p.msky130_fd_pr__pfet_01v8[ibs] @m.xdut.xcore.xswitch.xms2p.msky130_fd_pr__pfet_01v8[igisl]
    tran 10n 70u 0 200n uic
    let n_ibd = @m.xdut.xcore.xswitch.xms2n.msky130_fd_pr__nfet_01v8[ibd]
    let n_igidl = @m.xdut.xcore.xswitch.xms2n.msky130_fd_pr__nfet_01v8[igidl]
    let p_ibs = @m.xdut.xcore.xswitch.xms2p.msky130_fd_pr__pfet_01v8[ibs]
    let p_igisl = @m.xdut.xcore.xswitch.xms2p.msky130_fd_pr__pfet_01v8[igisl]
    let core_meter = i(v.xdut.vcore_meter)
    let gate_meter = i(v.xdut.vgate_meter)
    let source = i(vhold_src)
    set leak_run = "{$temperature}c"
    if $conductance = 1e-16
      set leak_run = "{$temperature}c_gmin16"
    end
    wrdata leak_{$leak_run}.dat v(hold) v(xdut.mid) v(vref) source core_meter gate_meter n_ibd n_igidl p_ibs p_igisl
  end
end
.endc
.end

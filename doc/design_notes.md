# Design notes

Each entry is a failure met while building the macro, with its cause and the fix taken. Every
figure is from a schematic simulation at the corner named, unless it says extracted. Figures of
the macro come from the benches named, run by `signoff run signoff/canvell.toml`,
`signoff sim signoff/canvell.toml BENCH --corner CORNER` or, on the first cut, a patched run of
the wake bench with the Miller capacitor ten times larger. Figures of a
single block come from block-level test decks run while that block was designed, which are not
kept in the project. The entries on the second cut of the bandgap follow those of the first.

## Simulation setup

- **res_xhigh_po could not be restored by a plain redefinition.** A later `.param` of the kit's
  sheet value is ignored, and `alterparam` cannot find the kit's line, because ngspice treats
  parameters with a `GAUSS` term apart. Fix: `spice/res_temp.spice` overrides the sheet value with
  a line that carries a zero `GAUSS` term of its own, and sets it through a plain parameter.
- **The first restore used a full-circuit operating point** to read the corner's sheet value and
  the temperature. At some mismatch samples that operating point diverged and ngspice stopped
  with an overflow in the kit's resistor expression. Fix: the sheet value comes from a
  `.csparam` of res_high_po's sheet (the kit moves both with the res corner) and the
  temperature from the deck's `.temp`, so no analysis runs before the restore.
- **Operating points landed in false states.** The tc bench's first cut stepped temperature with
  `.op`, and two of eight points gave VREF of 1.80 V and 0.27 V. A transient from all blocks off
  was not enough either, because its own starting operating point put node b of the bandgap at
  -508 V at 0 C. Fix: the supplies ramp from zero and every transient starts with `uic`. The
  stability and noise benches need an operating point, and their measurements fail unless VBG is
  between 0.5 and 0.7 V in it. Node sets near VBE made it worse (VBG at 1.74 V), so there are none.
- **`reset` restores the deck's `.temp`.** A temperature set with `option temp` before `reset`
  is lost. Fix: the tc bench sets it after each `reset`.
- **Two runs of one bench shared a run folder.** `signoff sim` writes every run of a bench to
  `build/signoff/canvell.sim.BENCH`, so two corners of the wake bench started side by side gave a
  corrupt record (25.1 us and a 132 mV peak at ss), and a second model run stopped on the first's
  lock. Fix: runs of one bench go one after the other, or each gets its own `--out` folder.
- **Trapezoidal ringing.** Currents through zero-volt ammeters alternated between 10 and 205 nA
  from one time point to the next at tt, which read as a 23 us bias start-up. Fix: every run
  uses `method=gear`.

## Sequencer

- **phi_out stayed high at cycle 0 of later frames** in the first RTL, from a misread refresh
  table. The bench's S2-before-S1 check caught it; phi_out is now high from refresh cycle 239
  to the frame's last cycle.
- **Icarus 13's `$isunknown` is wrong on concatenations** (it returns 1 for known bits). The
  benches test `(^vector) === 1'bx` instead.
- **PD high at power-up gave no edge** with a variable initialiser, so the flops stayed unknown.
  The benches drive PD with a nonblocking assignment at time 0.
- **Icarus 13 exit codes.** `$finish(n)` always exits 0, so the benches use `$fatal`.
- **Cleared output flops reloaded on the next edge.** A runt on PD that clears the output flops
  and not the state left READY high while VREF, pulled down with vbuf, was far off. A running
  sequencer that finds bias_en or buf_en low, or bg_en low where the schedule holds it high, now
  drops every output for one cycle and restarts at wake cycle 0. The all-low cycle keeps S3 from
  switching at the same edge as S1 and S2 when only some flops were cleared.

## Bias generator, buffer and switch

- **nf above 1 gives wrong currents.** ngspice picks the model bin by total width, so four 1 um
  fingers carried 40% less per finger than four separate devices, and a pfet W=4 nf=2 L=2 aborted.
  Every ratio is made of repeated unit instances.
- **pfet 0.42/20 aborts at ss, 0 C** (negative Pclm in its bin). The leak stack uses L=8.
- **bias_gen took 15 to 20 us to start** with nfet 4/2 and pfet 2/4. nfet 2/1 and pfet 1/2 start
  in 0.4 to 0.6 us.
- **The start-up leak stack was too weak.** Four diodes of L=20 raised the start node 0.6 mV/us at
  ss. Two diodes of L=8 leak 0.13 nA at ss and 18 nA at ff.
- **A long-channel input pair left no headroom** in the first cut. A pfet_01v8 of L of 1 um or
  more needs VSG of 0.93 to 1.0 V at ss, 0 C, which left the tail about 0.1 V, so the first cut's
  pair was L=0.3 (2.4 um2) and gave most of its 8.3 mV of offset sigma. The pair is now four
  pfet_01v8_lvt units of 24/1 a side (96 um2) and the mirror 3/4: the offset sigma over the 30
  seeds is 1.94 mV, and the tail keeps 0.59 V above saturation at ss, 0 C, 1.62 V.
- **The larger pair and mirror cost phase margin** (53.4, 57.9 and 47.9 deg at tt, ss and ff),
  because their capacitance lowers the mirror's pole. Cc of 0.52 pF brings it back to 61.8, 64.7
  and 59.4 deg; a larger nulling resistor made it worse by raising the crossover.
- **Overshoot after slewing.** The first stage must recharge Cc after a slew, in a time set by Cc
  over the tail current. Cc of 0.52 pF on a 200 nA tail overshot 132 mV and took 11.5 us to settle
  at ss, so the tail is 300 nA (+0.11 uA on the average) and Rz about 0.6 Mohm: the overshoot is
  106, 119 and 95 mV at tt, ss and ff, against 96, 109 and 79 mV in the first cut.
- **Mismatched current density gave a systematic offset** of -0.6 to -1.8 mV with a 1/8 mirror
  and +0.4 to +0.6 mV with a 4/4 mirror on three tail units. The 3/4 mirror at 150 nA tracks the
  second stage's 1/1 unit at 100 nA (-0.01, +0.20 and -0.44 mV).
- **Minimum-length pfets leaked 21 nA each** at ff, 70 C, and the switch drivers drew 63 nA.
  Every pfet that sits off across the supply has L=0.25 (now about 1 pA each).
- **Driver skew of 143 ps at S2 opening** at tt. The pass-gate pfet was narrowed to 0.42 um
  (58 ps).
- **S1 plus S2 was 48 kohm at ss** with a minimum S1 (192 ns on 4 pF). S1 is now 0.84 um wide
  (30 kohm).

## Bandgap

- **Some PMOS sizes stopped ngspice.** Total widths of 3 to 7 um at L of 2 um or more fall in
  model bins with negative Vsat or Pclm, and so does 0.42/20 at ss. Widths are 2 um or at least
  8 um, and 0.6 um at L=20.
- **Phase margin 37 deg** with a 1 pF Miller capacitor and 40 kohm. Now 2.9 pF and 63 kohm
  (68 to 74 deg over the corners).
- **TC of 64 ppm/C at ff.** Leakage of a minimum-length pull-up into the first stage gave
  0.48 mV of op-amp offset at ff, 70 C. The pull-ups are 0.42/0.5 (8.5 ppm/C at ff).
- **Start-up ringing and overshoot.** A strong gate pull coupled through the Miller capacitor
  into the first stage and oscillated at several MHz from a held zero state, and overshot VBG by
  15% from off. The start-up circuit now pulls weakly and lifts node a through a follower, so the
  op-amp drives the gate down itself.
- **Open: slow recovery from a held zero state at ss.** The input pair has almost no drive near
  0.52 V, so the start-up circuit takes 65 us at ss to clear a zero state forced from outside. A
  normal start from off takes 7.3 us at ss.

## Macro

- **VREF stepped 1.1 mV when the bandgap switched off.** The op-amp opened its bias path while
  off, so the bias generator's output to it swung from 0.53 V to VDDA, kicked the shared mirror
  and moved the buffer's bias for about a microsecond. The wake-up read 22.5 us at tt because of
  the step at wake cycle 19. Fix: the op-amp's bias diode stays on and only the current sources
  are disconnected while off (0.1 uA more on average). The step across a refresh is now 0.22 mV
  at tt and 0.33 mV at ff, and the project's row `refresh_glitch_mv` holds it under 1 mV.
- **The first start-up circuit drew about 100 uA** for tens of nanoseconds at each switch-on,
  and VDDA dipped 1 mV through the bench's 10 ohm source. The weak start-up pull of the present
  bandgap replaced it.
- **A Miller capacitor ten times larger is caught at ss only** on the first cut's schematic: the
  wake bench on a patched copy gave wake_us of 18.3 us at tt and 15.2 us at ff, and at ss VREF was
  not within 1 mV before the refresh. The op-amp is fast enough that the slip costs less than the
  20 us budget except at ss. The patch and its make target were removed once the wake bench
  simulated the extracted core, where a patch of the schematic alone is not seen.
- **Sampled noise is four times the plan.** The `noise` bench estimates 0.52 to 0.70 mV rms
  frozen at each refresh. The op-amp's input pair dominates, and quadrupling its area only took
  the figure from 0.49 to 0.42 mV in a block-level run. The remaining knobs are outside the
  bandgap: a lower sampling bandwidth (a series resistor during the refresh sample, or a larger
  hold capacitor) or more op-amp current.
- **The mismatch sigma is 16.3 mV**, twice the stretch figure of 8.33 mV. The op-amp's offset
  reaches VREF multiplied by about 6, and nothing is trimmed.

## Bandgap, second cut

bgr_core and bgr_opamp are typed out by `xschem/draw_bandgap.py` from its tables, and bgr_startup
is edited as a schematic. The entries below come from the `startup`, `stab`, `noise`, `mc`, `ramp`
and `macro` benches at the corner named.

- **The restart rang at every refresh.** The op-amp's current sources were switched at their
  gates, so at bg_en the bias line recharged through a switch from the 100 nA diode for about
  2 us. Meanwhile the start-up's kick, high from the start, pulled the mirror gate at up to 16 uA
  and lifted node a through a follower, and the core and the start-up formed a relaxation
  oscillator at the clock's half period (VBG 1.43, 0.99, 0.95, 0.91 V at tt). Fix: the tail and
  the sink keep their gates on the bias diode and are switched in their drains, the gate pull is
  removed, and kick is held low while off and rises through its starved PMOS into 0.9 pF of gate,
  so node a is up before kick at a refresh. The restart's peak is 0% at tt and ss and 3.0% at ff.
- **A held mirror gate was tried first and dropped.** Switching the mirror legs off in their
  sources and keeping the gate's charge through the off time brought the core back at its working
  point, but opening the source switch coupled the gate down by 0.75 V through the legs'
  gate-source capacitance, below VSS, where the sink's n+ junctions leak the charge away.
- **Forty bias units of L=8 made the cold start take 30 us.** The bias line's gate capacitance
  (5.4 pF) charges from the 100 nA of bias_gen. The units are back at W=2 L=2, which costs the
  noise that the longer units had saved (0.29 mV against 0.38 mV at tt).
- **The legs' gate load.** Eighteen W=2 L=8 units put about 2.4 pF of gate on the op-amp's
  output (288 um2), as much as the first cut's three nf=6 legs, at a higher overdrive. The gate
  sits at 0.35 V at ss, 0.56 V at tt and 0.76 V at ff, and the loop's phase margin is 58.7, 60.9 and
  54.5 deg (48.1 deg at the crossing ss_cold_lowrc).
- **A long op-amp mirror cost the loop its phase margin.** At L=8 the mirror's pole fell to the
  loop's crossover and the margin went from 54 to 24 deg at tt. The mirror is two W=2 L=4 units
  a side.
- **Halving the output stage current made the loop unstable** (4 and 14 deg at ff with one and
  one and a half times the Miller capacitance). The sink and the second stage carry 2 uA.
- **The core rested with a equal to b near 0.5 V at ss and 0 C.** A regular-threshold input pair
  starves its tail there, and the start-up, whose trip point lies at the same level, settled at
  it instead of pushing through. After a slow supply ramp this held the bandgap for 7 us and the
  wake sample closed 0.9 mV low (`ramp_wake_us` 19.5 us at ss). Fix: the input pair is
  nfet_01v8_lvt (14.7 us at ss).
- **A start-up that never let go at fs and 70 C.** With the sense device at 0.42/6 the trip point
  rose above VBE at fs and 70 C, the injector kept lifting node a and VBG drifted to 0.658 V in
  every on-window. Only the droop was judged in the macro's 70 C run, so the crossing runs found
  it. Fix: the sense device is 0.42/4 (VREF 0.6005 V at fs and 70 C), and the project row
  `vref_hot` judges the held VREF of the 70 C run.
- **A start-up that never let go at 1.98 V and 70 C.** MN1's trip point also rises with VDDA.
  At ss, 1.98 V and 70 C it lay at 0.621 V against a VBE of 0.612 V (0.649 V at fs), so kick stayed
  high, the injector kept lifting node a, VBG settled at 0.636 V (0.743 V at fs) and the macro
  held VREF at 0.630 V with a 30 mV refresh glitch (`signoff sim signoff/canvell.toml macro
  --corner ss_hot` before the fix, extracted core). The signed-off corners paired ss with 1.62 V
  and 0 C, and the fix at fs above was checked at 1.8 V only. Fix: a current sense vetoes the
  injector. MP6, one unit of the mirror on its gate, is compared with MN2_1 and MN2_2 on the
  op-amp's bias line, and MP8 opens the injector's path while the mirror carries more. MN1 still
  ends a rescue as node a comes up, and where its trip point lies above VBE kick stays high
  with the injector off. Corner `ss_hot` in `signoff/canvell.toml` now judges every row there,
  and the crossings add tt, sf and fs at 1.98 V and 70 C. Tried and dropped, each on the startup
  bench's deck with the start-up swapped in (copies outside the project) at tt, ss, ff, ss_hot
  and eight crossings:

  | attempt | result |
  |---|---|
  | the sense drives the whole inverter, MP1 and MP2 off in hold | node a lost the 0.2 pF of gate that MP1, MP2 and MN1 put on it, and every restart overshot by 15 to 28% |
  | the same with a 0.2 pF PMOS capacitor on node a | cold start overshot by 136% at tt and 149% at ss |
  | the sense pulls kick down, beside MN1, against two, two and a half or three units of the bias diode | at ss, sf and fs at 0 C the op-amp's first pull on the mirror gate swings the mirror current to 0.6 of its working value before the core falls back to its low state, which reset kick, and the cold start took 10 to 17 us; three units passed on the schematic, but their 12 um2 of gate slowed the bias line, and on the extracted core at tt the unloaded cold start overshot by 133% and the model's agreement fell to 19% |
  | the sense in series with a second, stronger NMOS on node a | the injector itself lifts node a to 0.57 V, so a rescue at sf and 0 C still ended early (11.3 us) |

  The ratio of the reference to the working unit current (one probe unit of each at its working
  point, on the same deck at 24 us; schematic):

  | process | 0 C, 1.62 V | 0 C, 1.98 V | 70 C, 1.62 V | 70 C, 1.98 V |
  |---|---|---|---|---|
  | tt | 0.53 | 0.56 | 0.58 | 0.61 |
  | ss, high R and C | 0.51 | 0.54 | 0.56 | 0.59 |
  | ff, low R and C | 0.55 | 0.58 | 0.60 | 0.62 |
  | sf | 0.56 | 0.59 | 0.60 | 0.63 |
  | fs | 0.50 | 0.53 | 0.55 | 0.58 |

  A unit carries a quarter to a third of its working current in the low state. The reference
  units are L=1 with 3.5 um2 of gate, and the ratio rises 8 to 10% from 0 to 70 C, where units
  of the bias diode's own size rose about 20%. A veto that only opens the injector's path does
  not discharge kick, so the swing at 0 C pauses a rescue instead of restarting its delay. At
  ss_hot the macro now holds VREF at 0.6006 V with a 0.16 mV refresh glitch, and the bandgap
  starts within 1% in 5.0 us (`signoff run signoff/canvell.toml` of 2026-12-26 04:33 UTC,
  extracted core for the macro, schematic for the startup bench).
- **The unloaded cold start at tt is a rescue.** With S1, S1f and S2 open, as in the model bench's
  block run, the op-amp's first pull on the mirror gate takes about as long as kick takes to reach
  the injector's threshold, and on the extracted core at tt kick fires: VBG peaked at 0.85 V before
  the current sense and 1.07 V with it, because the sense's gate on the bias line slows that pull
  by about 0.1 us. At the wake S1f, S1 and S2 close with bg_en, and HOLD's 4 pF keeps the peak
  off VREF (`wake_peak_mv`). The model fits its bandgap start on this run, so its cold start
  carries the rescue, and its agreement with the transistors at tt went from 7.0% to 11.4%
  (`signoff run signoff/canvell.toml` of 2026-12-26 04:33 UTC).
- **The held zero state was not a zero state.** With a and b held at VSS and the gate at VDDA the
  op-amp's first stage floated high, so on release its sink pulled the gate down by itself and
  the start-up circuit was never needed; a start-up fault could not be caught. The bench now
  also holds the first stage low, so that the op-amp holds the mirror off as in the true zero
  state, and only the start-up can clear it.
- **Three of 30 mismatch samples overshoot at a refresh restart** (11%, 23% and 61% at tt,
  `signoff sim signoff/canvell.toml startup --corner tt --samples 30`). In those samples the core
  settles for about 2 us in a low-current state where a equals b with both diodes barely on
  (VBG 0.22 V, gate 0.66 V), the kick then rises past its threshold and the rescue overshoots.
  Tried and dropped, each from `startup` runs at tt, ss and ff and the same 30 seeds: a kick delay of
  a quarter the capacitance fires at every restart (97 to 177% at the nominal corners); a weaker
  injector (0.42/4 or 0.42/8) rescues more slowly and overshoots as much (up to 98%); injecting
  into a and b alike leaves the op-amp no difference to act on, so the held zero state is not
  cleared within 30 us at ss. The case stays open in `signoff/pending`. Since tswitch gained Rf,
  S1f and its driver, with nothing in the bandgap changed, the same seeds draw differently: the same
  run on 2026-12-25 reads 29 samples within 10% (the largest 9.7%) and one at 19.8%.
- **False operating points.** A plain `op` put node b at -504 V (the kit's res_xhigh_po), or the
  bias generator's output near VDDA with VBG at 1.68 V, and the choice flipped with small changes
  of the netlist (going straight to gmin stepping worked at tt, ss and ff for one netlist and
  failed at ss_cold_lowrc for the next). Fix: the stab and noise benches are command benches
  (`measure/powerup.py`) that first power the circuit up in a transient from zero, write its node
  voltages with `wrnodev`, and then run the `.ac` or `.noise` deck with those voltages as
  nodesets. The second run's operating point must agree with the power-up within 2 mV on VBG,
  VREF, a, b and the mirror gate, and the post still fails unless VBG is between 0.5 and 0.7 V.
  They run at tt, ss, ff and every crossing corner.
- **Sampled noise, three attempts.** The noise bench's contributions showed that the bias line's
  noise, mirrored twenty times into the op-amp's sink, and the input pair set most of it, ahead of
  the mirror legs, Q1 and R0. Each attempt's figure at tt, ss and ff, in uV rms:

  | attempt | change | noise | cost |
  |---|---|---|---|
  | first cut | | 605, 517, 699 | |
  | 1 | op-amp current 2.5 to 4 uA while on, pair area doubled, bias units L=8 | 290 at tt | cold start 30 us, rejected |
  | 2 | bias units back to W=2 L=2, tail and sink switched in their drains | 382, 334, 438 | 0.13 uA average |
  | 3 | RC filter of 2.3 Mohm and 0.9 pF on the sink's gate | 304 at ff | cold-start overshoot of 190% and 22 us at ss, rejected |
  | kept | attempt 2 with the low-threshold pair | 363, 320, 414 | average current 3.27 uA at tt |

  The row of 0.24 mV stays missed within the current budget. The remaining knob is the bias
  line's noise, which wants a bias current of its own for the sink or a much larger capacitance
  on the line, both costing the cold start.
- **Mismatch, three attempts.** The mc bench over 30 fixed seeds at tt, sigma in mV:

  | attempt | change | VREF | VBG | VREF minus HOLD |
  |---|---|---|---|---|
  | first cut | | 16.3 | | |
  | 1 | legs of six W=2 L=8 units at 0.25 V of overdrive, op-amp pair and mirror doubled | 13.5 | 9.8 | 10.7 |
  | 2 | legs of eight or twelve units, or the op-amp doubled again | 12.4 to 18.2 | 9.5 to 11.3 | 10.5 to 12.2 |
  | 3 | low-threshold pair, needed for the dead zone at ss | 13.1 | 13.1 | 8.2 |
  | kept | attempt 3 with vbuf's pair and mirror resized | 10.9 | 10.6 | 1.9 |

  Attempts 1 and 3 differ only in the pair's threshold, and they put the op-amp's input pair at
  roughly 7 mV of VBG's spread with regular and 10 mV with low-threshold devices (30 samples
  scatter by about a quarter), the rest of the bandgap at about 7 mV. The stretch row stays missed
  until the pair gains area without false states. Eight low-threshold units a
  side put some mismatch samples in false states and were not kept.

## Sample path, second generation

- **Eight-cycle tails held two tail constants at ss, not 2.4.** The first filtered schedule ended
  each sample with eight cycles through Rf of eight res_xhigh_po units (505 kohm at tt). The macro
  run at ss (`signoff sim signoff/canvell.toml macro --corner ss`, extracted core) read HOLD's tail
  time constant at 4.1 us: the bandgap's output resistance adds about 300 kohm at ss, and the
  resistor sheet is 23% above typical at ss and 0 C. Fix: Rf of seven units (442 kohm at tt) and
  ten-cycle tails. The wake sample's S2 opens at wake cycle 23 and each refresh's at frame cycle
  255, with bg_en rising at cycle 236, so the bandgap still runs 22 cycles a frame. The model
  bench fits the tail at 2.62 us at tt, 3.52 us at ss and 1.79 us at ff (`make model`, extracted
  core), so ten cycles are 2.8 tail constants at ss.
- **The refresh glitch at ss grew from 0.12 to 0.66 mV** (the first generation's sign-off run of
  2026-12-25 11:41 UTC against this one). S2 now closes three cycles after
  bg_en rises, where the first generation waited thirteen, and at ss VBG's restart is still
  0.9 mV low then and creeps up over the next 6 us; HOLD and VREF follow it
  (`signoff run signoff/canvell.toml` of 2026-12-25 15:00 UTC, macro bench, extracted core). The
  project's row of 1 mV is met, and the held value is not moved, because the tail ends ten
  cycles later. Raising bg_en earlier would cost bandgap current in every frame, so it was left.
- **Rf size for the noise row, three attempts.** The noise bench
  (`signoff sim signoff/canvell.toml noise --corner C`, leaf schematics, filtered tracking state,
  with six and eight units in a working copy of the schematic) in uV rms at tt, ss and ff: six units (379 kohm) 200, 183, 223; seven units
  (442 kohm) 190, 174, 211; eight units (505 kohm) 182, 168, 201. Seven units meet the row of 240
  at every corner with the ten-cycle tails; eight would hold ten cycles to 2.45 of their 4.1 us
  tail constants at ss, almost no margin over 2.4, and none reaches the stretch figure of 150. The kit's res_xhigh_po makes no
  thermal noise in `.noise`, so each Rf unit gets the same body-noise shunt as the bandgap's
  resistors.

## Hold leakage

- **The 27 C droop is GIDL, not a settling tail.** With HOLD held at 0.6 V the leak bench reads
  the current into HOLD by device. S2's n+ junction gives -1.25 fA at 27 C and -71.7 fA at 70 C,
  its p+ junction 1.6 to 1.9 fA and 67 fA, and the GIDL of S2's PMOS (gate at VDDA, source at
  0.6 V) 0.4 fA at ss to 18 fA at ff, flat in temperature. At gmin 1e-15 S gmin is 43% of the n+
  current at 27 C, so the rise of 57.6 is a lower bound.

## Layout

- **`writeall force` rewrote a kit cell.** Run as root, Magic saved the kit's pnp cell back under
  PDK_ROOT. `layout_end` in `layout/common.tcl` now marks every cell whose file lies under
  PDK_ROOT read-only and writes the project's cells by name.
- **A MIM over devices passed both DRC decks.** The kit's capm.10 rule (a MIM must not straddle
  nwell, diff, tap, poly, li1 or met1) is checked by neither deck, so the op-amp's Miller
  capacitors sit beside its devices.
- **Mcon spacing at guard-ring corners.** Rings with full contacts on two meeting sides, or
  equal neighbours sharing a ring, put mcons too close at the corner (mcon.2 in both decks). The
  switch's left-side coverage is 50% and the start-up's neighbours sit 0.6 um apart.
- **A one-sided gate contact moves the device inside its cell**, which gave li and metal1
  spacing errors on the op-amp's enable switches. Contact positions are read from a probe device
  (`probe_mos` in `layout/common.tcl`).
- **Overlapping guard rings between subcells** (the op-amp's drain switches against the bias
  array) are refused by Magic. The switches moved 1 um up, with the rings joined in local
  interconnect.
- **Ideal wire-load capacitors fail LVS.** They were removed from the drawn leaves' schematics;
  the leaf-level benches carry the estimates in `canvell_analog_leaves` instead.
- **Magic counts metal4 over a MIM as metal4 to metal3 capacitance.** With the generator's full
  top-plate contact HOLD had 182 fF of wiring to VSS, most of it shielded by the top plate on
  silicon. The hold capacitor's contact strips cover 20% of each plate and a bar joins them
  (53 fF).
- **The start-up's current sense did not fit under the op-amp.** Its W=2 PMOS set the row's ring
  line for every device, which made bgr_startup 18.2 um high against 18.4 um under the op-amp, and
  nine tracks at 1.0 um did not fit the channel. Fix: only the devices over MN8 clear it, each
  PMOS gets its own stretch of nwell, the tracks are 0.6 um apart and MP8 joins MP5 directly
  (17.0 um high).
- **ibias on metal3 beside the op-amp's Miller capacitors.** The first route round the op-amp's
  west edge ran 0.85 um from their bottom plates, against capm.2b_a (1.2 um, KLayout) and capm.11
  (1.34 um, Magic). Fix: the line runs 1.5 um west of the op-amp.

## Split supplies

- **VDDD below VDDA leaves the enable PMOS devices on VDDA partly on.** They are driven from VDDD
  without level shifters. From the tt split-supply crossings and a static sweep of VDDD with VDDA
  at 1.98 V (block-level runs, not kept):

  | VDDD below VDDA | ff, 70 C | tt, 27 C |
  |---|---|---|
  | 0.36 V | enable PMOS devices leak 4 to 5 nA each; vbuf and op-amp bias fall 8% | bias -0.9%; VREF unchanged |
  | 0.48 V | bias -42%; VREF +1.0 mV | bias -5.7%; VREF +0.07 mV |
  | 0.58 V | VREF -39 mV | bias -25%; VREF +0.7 mV |

  The ranges allow 0.36 V at most, so the pin table states that limit instead of adding level
  shifters. With VDDD 0.36 V above VDDA nothing moves (VREF 0.6000 V, 3.04 uA).

## Model and planted faults

Figures in this section come from `signoff sim signoff/canvell.toml model --corner C` (the fit and
the model's cold wake-up, with the transistors' own wake-up on the extracted core) and from the
wake bench on patched copies, as named.

- **HOLD's tracking is not one exponential.** When S1 and S2 close onto an empty HOLD, VBG falls
  to 0.29 V by charge sharing, and the step reaches the op-amp's loop through the output leg. The
  error first falls with about 0.85 us, then faster, and rings through 1 mV before it settles,
  so a straight line through its logarithm missed by a factor of three. Fix: each first-order
  time constant is fitted from the times at which the record enters, and stays within, a tenth
  of its step and the wake-up's 1 mV band, so the model takes as long to settle as the circuit.
- **VBG's fitted time constant came out at 4.3 us.** Its final value was averaged across S3's
  opening, which kicks VBG by 2 mV through S1's capacitance with S1 open. Fix: the final value is
  read before S3 opens.
- **The bandgap restarts faster than it starts cold.** The first fit took the start from a run
  with the bias settled, as at a refresh. Started with its bias, as at the wake, the bandgap
  is within 1 mV of its final value 2.8, 4.5 and 1.9 us after the enable at tt, ss and ff,
  against 2.4, 3.2 and 1.8 us at a restart, so one start delay would have been fitted to the
  wrong event. Fix: the model has a cold start, counted from bias_en, and a restart, each fitted
  from its own part of the block run. The model then wakes in 10.6, 14.1 and 8.5 us against the
  transistors' 10.3, 14.4 and 7.6 us at tt, ss and ff (3.3, 2.2 and 11.4%).
- **The model is 0.9 us late at ff.** There the buffer's output starts to rise as soon as the
  buffer is enabled, ahead of HOLD, and overshoots to 0.69 V before it settles, while the model
  lets VREF follow HOLD through its slew limit alone. The overshoot reaches 0.72 V at ss. No row
  bounds it, since READY is low until wake cycle 17, but a load that samples VREF before READY
  would see it.
- **A wake-up that never settled gave no figure.** The wake bench's measurement stopped with an
  error when VREF was outside 1 mV of its held value at the refresh, so a slow fault ended as a
  crash rather than a failed row. Fix: such a wake-up is given as the whole wait to the refresh,
  a lower bound, and the bench prints `wake_settled = 0` beside it.
- **The compensation slip could not be drawn large enough.** On the leaf schematics, ten times
  the op-amp's Miller capacitance (twenty 27 um MIM units) gave a cold wake-up of 17.4 us at tt
  and 12.9 us at ff (wake bench, `--schematic`, on a patched copy), and the first cut with the
  same slip failed at ss alone. Failing at two corners needs well over ten times the capacitance,
  more than twenty plates of the kit's largest MIM (30 um), which is several times the op-amp's
  area and does not fit the core's floorplan. The model-moving fault is planted in vbuf instead,
  which stays schematic on the wake path: nine of its twelve output-stage source units are cut
  off (`tests/faults/vbuf_output_three_units.patch`). It fails wake_us at tt and ss (the wake-up
  never ends within the first frame) and the model's wake-up row at tt and ss (29.6 and 37.3 us);
  the fitted slew falls from 0.12 to 0.031 V/us at tt.
- **VBG jumps to 0.97 V as the bandgap powers down.** The datasheet's refresh plot shows VBG
  rising for about 100 ns when bg_en falls at cycle 2 of the next frame, as the mirror gate is
  pulled to VDDA. S1 has been open for two cycles by then and S3 holds MID, so HOLD and VREF do
  not move (macro bench at tt). A change of the schedule that closed S1 later would carry it.
- **A slow buffer lets S2 corrupt the wake sample.** In that fault VREF is still overshooting
  when S3 closes at wake cycle 18. MID follows VREF to 0.63 V, and S2, open, carries enough of
  it into HOLD to move HOLD by 5 mV before the first refresh mends it. With the design's buffer
  VREF has settled well before cycle 18 at every corner.

## Sequencer bench and flow

- **The planted logic fault gave no value instead of a failed row.** The logic bench's runner
  exited 1 when a bench counted failures, and then printed the benches' `$fatal` lines, and
  signoff took either as a run that could not finish. Fix: `tests/logic/run.py` exits 0
  whenever it prints the total, keeps `$fatal` lines out of what it prints, and exits 2 only
  when a bench cannot be built or run. pytest still fails on any count above zero.

- **Yosys merges the enable flops with the state.** `running`, `bias_en` and `buf_en` have the
  same input and the same clear, so synthesis keeps one flop for the three. In the netlist the
  bias_en and buf_en terms of the lost-enable check cannot fire, and only the bg_en term, whose
  flop differs, remains. A runt on PD that clears one of the merged flops clears them all, so
  the check loses nothing on silicon.

## Cascoded bias and READY

Figures in this section come from `signoff sim signoff/canvell.toml BENCH --corner C` on the
schematic bias_gen and vbuf with the extracted core, and, for ibias_buf alone, from a static deck
of bias_gen with its ibias_buf pin held one PMOS VSG below VDDA, which is not kept in the project.

- **A cascode on ibias_buf's output alone still left 10.8%/V.** The beta multiplier's own current
  followed VDDA through the DIBL of MN2's drains, which sit at pgate. Fix: MN2's eight units are
  cascoded too, from the same ncas line as the output's cascode.
- **About 2.7%/V remained,** because MP1's source-drain voltage follows VDDA. PMOS units of L=4
  made it worse (3.4%/V) and would slow the start-up. Fix: every PMOS of bias_gen is a
  self-cascode unit (1/2 above 4/0.5), which holds the upper device's VSD at 0.12 V within 2 mV
  over the supply range. ibias_buf now moves 0.77, 1.00 and 0.60%/V at tt, ss and ff, against
  26.0, 28.6 and 22.9%/V with the first generation's two plain units.
- **Cascoding MN2 cut the core current by 4%** (47.6 nA at tt). Fix: the four res_xhigh_po
  segments are 44 um, not 46 um, which restores 50 nA.
- **The cascode's bias had too little headroom at ss, 0 C, 1.62 V.** A single unit of MN1 stacked
  on MN1 left MNC2 117 mV. Fix: two parallel units stacked on MN1 set ncas and leave 133 mV. They
  sit in MP1's branch, so the cascode bias costs no branch of its own, and bias_gen draws 252 nA
  at tt with both outputs, against 309 nA before.
- **The model's seeded wake-ups are now judged at READY.** With READY at wake cycle 16, 19 us after
  PD falls, a seeded wake-up misses when VREF at READY's rising edge is more than 1 mV from the
  value held after the first refresh. A model test with a deliberately slow buffer first compared
  both of its wake-ups with the record and read the second 25 mV off, because that buffer does not
  return to its cold state within 40 us of power-down. The test now compares the first wake-up,
  which starts from rest as the record does.

## Class-AB buffer

vbuf is a two-stage Miller follower with a pfet_01v8_lvt input pair (four 24/1 units a side) on a
tail of six pfet_01v8 1/4 units fed from a 1/4 diode (MB) at bias_gen's 50 nA. Its output devices
(nine lvt units a side) are driven through a floating pair (MFP, MFN), whose two translinear loops
against the vbp and vbn diode stacks set about 0.4 uA in each at tt. Cc is 3.4 pF with Rz of 75 kohm,
and CPN (0.52 pF) couples gp to stage1. Figures below come from
`signoff sim signoff/canvell.toml BENCH --corner C` on the schematic vbuf and bias_gen with the
extracted core, and from block decks of bias_gen and vbuf alone, which are not kept.

- **The output current came out at twice the plan (0.92 uA).** Two lvt units in series carry 0.57 of
  a unit, not half, and the floating pair sits at about 1.1 V of drain voltage against 0.4 V on its
  diodes. Fix: the stacks are two units in series and MDN2 and MDP2 are units in parallel.
- **The margin was 43 deg with Rz at 1/gm2.** The lvt PMOS runs in moderate inversion and about
  0.5 pF of gate on stage1 pulls the output pole down to about 250 kHz. Fix: nine output units, Cc of
  3.4 pF and Rz of 75 kohm.
- **Rz of two to three times 1/gm2 gave 58 deg quiescent and went unstable with 1 uA sourced.** Its
  zero cancelled the output pole at the quiescent point, which is the class-AB hazard the buffer's
  plan warns of. That Rz was rejected.
- **Sourcing 2.5 uA rang near 1 MHz.** MFP starves, and gp then integrates on its own. Fix: CPN from
  gp to stage1.
- **CPN of 1.5 pF left a slow dip after every step.** The floating pair re-settles the gp to stage1
  offset that CPN holds with about CPN/gm, 1.5 us, so a 0.6 V step entered the 1 mV band at 7.0 us,
  left it at 9 us and came back at 11.1 us, and the model's fitted settling time went to 1.47 us.
  Fix: CPN of 0.52 pF, which leaves a dip of 0.96 mV and keeps every margin above 50 deg.
- **The class-AB bias came up 3 us after HOLD at ff.** MDN1 and MSK were 4/4 units, about 0.55 pF of
  gate on dn1 charged by 28 nA, so vbp stayed at VDDA, MFP was off, stage1 wound up at VSS and VREF
  overshot its held value by 17 to 21 mV. Fix: 2/2 units, after which the wake peak is 1.7 mV at ff.
- **The smaller units raised the quiescent current to 1.02 uA** through their lower threshold. Fix:
  three units in parallel in MDN2 and MDP2, which gives 0.87 uA.
- **bias_gen's cascoded start-up overshot.** At ff its kick raised the op-amp's bias current to 4.6
  times its final value for 50 ns, the op-amp swung the mirror gate too far, and with HOLD on VBG
  the bandgap's cold start fell into its zero state until the start-up kick released it, with VBG at
  1.5 V and VREF 21 mV above its held value. Fix: bias_gen's kick device MN6 is L=4. The bandgap's
  cold start at ss now takes 8.3 us against the 10 us row (startup bench). With the softer bias
  every one of the 30 mismatch samples at tt restarts within 10% of VBG's final value, the largest
  at 7.8%, where one overshot by 19.8% before (`signoff sim signoff/canvell.toml startup --corner tt
  --samples 30`, schematic).
- **The settled slew misses the plan.** A 0.6 V step with the bias settled slews at 0.093 V/us at tt
  and 0.060 V/us at ss, against the plan's 0.1 V/us, because Cc stays at 3.4 pF for the margin at
  ff. The cold wake-up is within 16 us at ss all the same, because stage 1 comes up with HOLD.
- **The held value moves 0.99 mV/V with VDDA.** vbuf's offset gives 0.78 mV/V of it. The output
  devices' quiescent current moves 25 to 47%/V with VDDA, because the floating pair and the vbp
  stack's sink see the whole supply step on their drains, and the stage-1 node, loaded by the
  floating pair, has a gain of only about 23, so stage1's shift of 10 to 18 mV/V reaches the input.
  HOLD itself moves 0.19 mV/V. A cascode on the vbp sink gave 0.85 mV/V, and a 4/4 floating pair
  besides gave 0.72 mV/V at the cost of the margin (39 deg at ff). The records are in
  `doc/records`. A first stage whose high-gain node does not carry the floating pair, such as a
  folded cascode with the class-AB control in its output branch, is the next step.
- **The model's buffer cannot be fitted on a settled step.** At the wake, stage 1 and Cc start from
  VSS, so VREF first jumps as stage 1 comes up and then slews, while a step with the bias settled
  slews all the way. Fitted on the step, the model woke 22% late at tt and 20% at ff. Fix: a second
  buffer run starts the buffer from off with HOLD as the model's own bandgap start and fast tracking
  give it, and the model's slew and time constant are chosen so that the model's buffer crosses 90%
  and enters the 1 mV band when the transistors do. At ss the buffer is not slew-limited at the wake,
  so the fitted slew reaches the search's upper end (100 V/us).
- **Open: the follower's margin at two crossings.** The crossing runs, the first since the class-AB
  output, give 42.7 deg quiescent and 44.9 deg sourcing 1 uA at ss_cold_lowrc (ss, 0 C, 1.62 V,
  low R and C), and 49.6 deg quiescent at sf (`make crossings`, stab bench, schematic), against
  45 deg and the project's 50 deg. The signed-off corners meet both rows. Not analysed or mended
  yet; `signoff/pending` lists it.
- **vbuf's gate current into HOLD settles for 35 us after its power-up,** with about 1.5 us, so
  the leak bench saw it still moving in its 30 to 50 us windows. Fix: the windows sit at 50 to 70 us.

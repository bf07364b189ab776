# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix taken.
Every figure is from a schematic simulation at the corner named. Figures of the macro come from
the benches named, run by `signoff run signoff/canvell.toml` or `make miller-check`. Figures of
a single block come from block-level test decks run while that block was designed, which are
not kept in the project.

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
- **Trapezoidal ringing.** Currents through zero-volt ammeters alternated between 10 and 205 nA
  from one time point to the next at tt, which read as a 23 us bias start-up. Fix: every run
  uses `method=gear`.

## Sequencer

- **phi_out stayed high at cycle 0 of later frames** in the first RTL, from a misread refresh
  table. The bench's S2-before-S1 check caught it; phi_out is now high for cycles 249 to 255.
- **Icarus 13's `$isunknown` is wrong on concatenations** (it returns 1 for known bits). The
  benches test `(^vector) === 1'bx` instead.
- **PD high at power-up gave no edge** with a variable initialiser, so the flops stayed unknown.
  The benches drive PD with a nonblocking assignment at time 0.
- **Icarus 13 exit codes.** `$finish(n)` always exits 0, so the benches use `$fatal`.

## Bias generator, buffer and switch

- **nf above 1 gives wrong currents.** ngspice picks the model bin by total width, so four 1 um
  fingers carried 40% less per finger than four separate devices, and a pfet W=4 nf=2 L=2 aborted.
  Every ratio is made of repeated unit instances.
- **pfet 0.42/20 aborts at ss, 0 C** (negative Pclm in its bin). The leak stack uses L=8.
- **bias_gen took 15 to 20 us to start** with nfet 4/2 and pfet 2/4. nfet 2/1 and pfet 1/2 start
  in 0.4 to 0.6 us.
- **The start-up leak stack was too weak.** Four diodes of L=20 raised the start node 0.6 mV/us at
  ss. Two diodes of L=8 leak 0.13 nA at ss and 18 nA at ff.
- **A long-channel input pair left no headroom.** A pfet of L of 1 um or more needs VSG of 0.93 to
  1.0 V at ss, 0 C, which left the tail about 0.1 V. The input pair is L=0.3 with its body on the
  tail (VSG 0.80 V, 0.17 V of tail margin).
- **Overshoot after slewing.** With Cc of 0.52 pF the buffer overshot 140 mV and took 8.8 us to
  settle. Cc of 0.25 pF with a 1 Mohm nulling resistor gives 100 mV and 7.2 us at 59 to 63 deg.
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
- **A Miller capacitor ten times larger is caught at ss only.** `make miller-check` gives
  wake_us of 18.3 us at tt and 15.2 us at ff, and at ss VREF is not within 1 mV before the
  refresh. The op-amp is fast enough that the slip costs less than the 20 us budget except at ss.
- **Sampled noise is four times the plan.** The `noise` bench estimates 0.52 to 0.70 mV rms
  frozen at each refresh. The op-amp's input pair dominates, and quadrupling its area only took
  the figure from 0.49 to 0.42 mV in a block-level run. The remaining knobs are outside the
  bandgap: a lower sampling bandwidth (a series resistor during the refresh sample, or a larger
  hold capacitor) or more op-amp current.
- **The mismatch sigma is 16.3 mV**, twice the stretch figure of 8.33 mV. The op-amp's offset
  reaches VREF multiplied by about 6, and nothing is trimmed.

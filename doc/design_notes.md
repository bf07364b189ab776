# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix taken.
Figures are from schematic simulations at the corner named.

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
  `.op`, and two of eight points gave VREF of 1.80 V and 0.27 V. Fix: every static level is the
  end of a 40 us transient from all blocks off, so the start-up circuits choose the state.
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

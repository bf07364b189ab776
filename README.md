# Canvell

Canvell is a duty-cycled 0.6 V sampled reference macro on SKY130 for the standby path of an
optical-link transceiver. A Banba current-mode bandgap runs only in a short refresh window every
256 us and restarts from off each time. A T-switch copies its output onto a MIM hold capacitor,
and an always-on PMOS-input buffer drives the held value into 10 pF. A SystemVerilog sequencer,
clocked at 1 MHz by the host, enables the bandgap, samples and powers it down again. The macro
draws under 4 uA on average and is back within 1 mV 20 us after power-down, on 1.62 to 1.98 V
from 0 to 70 C.

```
 PD, CLK --> canvell_seq (SystemVerilog on VDDD)
                 | bias_en  buf_en  bg_en  phi_out  phi_in  phi_tie  ready
                 v
 bias_gen --ibias--> bgr_opamp <--> bgr_core --VBG--S1--MID--S2--HOLD--+--> vbuf --+--> VREF (10 pF)
    |                    ^                             |               |           |
    |                bgr_startup                       +-----S3 (tie)--|-----------+
    +--ibias-------------------------------------------------------> vbuf    hold_cap 4 pF
```

In hold, S1 and S2 are open and S3 ties MID to VREF, so S2 sees only the buffer's offset and
barely leaks.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA | supply | analog supply, 1.62 to 1.98 V |
| VSS | supply | ground and substrate |
| VDDD | supply | sequencer supply, same range, at most 0.36 V below VDDA |
| CLK | input | 1 MHz clock from the host, VDDD levels |
| PD | input | power-down, active high, asynchronous; held high by the host until VDDA and VDDD are in range |
| VREF | output | 0.600 V into 10 pF |
| READY | output | low in power-down, high from wake cycle 17 |

The enables reach PMOS devices on VDDA without level shifters. With VDDD 0.36 V below VDDA (the
whole of both ranges) at ff and 70 C, those devices leak 4 to 5 nA each instead of picoamperes,
the bias currents fall by 8% and VREF moves by less than 0.1 mV. The margin ends near 0.45 V,
where the bias currents fall by 42% (`make crossings`, corner `tt_vddd_low`, and a static sweep of
VDDD recorded in the design notes). VDDD above VDDA moves nothing.

## Results

The figures below are from `signoff run signoff/canvell.toml` (corners tt 1.8 V 27 C; ss 1.62 V
0 C with high resistors and capacitors; ff 1.98 V 70 C with low ones), with junction areas on every
MOSFET. Droop runs at 70 C at every corner. The column "netlist" says what was simulated, as read
from each run's `cells.spice`: "extracted" is the drawn core (`canvell_core`, extracted by Magic
with capacitance) beside the schematic bias_gen and vbuf with their estimated wire loads;
"schematic" is every block on its leaf schematic. The sign-off table writes "schematic" for every
row, because bias_gen and vbuf stay schematic in the same runs.

| figure | limit | netlist | tt | ss | ff |
|---|---|---|---|---|---|
| held VREF after a cold wake-up and one refresh (V) | 0.590 to 0.610 at tt, 0.582 to 0.618 | extracted | 0.6001 | 0.6003 | 0.5992 |
| the same at 70 C (V) | 0.582 to 0.618 (own row) | extracted | 0.5999 | 0.6005 | 0.5992 |
| temperature coefficient, box method 0 to 70 C (ppm/C) | 80 (stretch 40) | extracted | 4.6 | 5.1 | 7.3 |
| line regulation, 1.62 to 1.98 V (mV) | 3 | extracted | 0.13 | 0.13 | 0.14 |
| sampling pedestal at the first refresh (mV) | 0.5 | extracted | 0.0008 | 0.0006 | 0.018 |
| droop over one 256 us hold at 70 C (mV) | 0.2 | extracted | 0.00007 | 0.0003 | 0.0009 |
| cold wake-up to within 1 mV (us) | 20 | extracted | 10.3 | 14.4 | 7.6 |
| average analog supply current over one frame (uA) | 4 at tt | extracted | 3.38 | | (5.10) |
| refresh glitch of VREF (mV) | 1 (own row) | extracted | 0.17 | 0.12 | 0.26 |
| held VREF after one refresh that mends 30 mV (mV) | 0.2 at ss (own row) | extracted | | 0.196 | |
| cold wake-up after a 100 us supply ramp (us) | 20 (own row) | extracted | 9.9 | 13.8 | 7.7 |
| bandgap loop phase margin (deg) | 45 | schematic | 58.7 | 60.9 | 54.5 |
| buffer phase margin as a follower into 10 pF (deg) | 45 | schematic | 61.8 | 64.7 | 59.4 |
| bandgap start-up to 1% (us) | 10 | schematic | 4.5 | 6.3 | 3.0 |
| bias start-up to 5% (us) | 10 | schematic | 0.47 | 0.58 | 0.36 |
| VBG's peak at a refresh restart above its final value (%) | 10 (own row) | schematic | 0 | 0 | 3.0 |
| release from a held zero state to 1% (us) | 10 (own row) | schematic | 5.7 | 7.4 | 4.2 |
| rise of S2's larger junction current from 27 to 70 C | at least 10 (own row) | schematic | 58 | 58 | 58 |
| sampled noise at each refresh, estimate from `.noise` (uV rms) | 240 (own row, missed), 150 (stretch) | schematic | 363 | 320 | 414 |
| VREF sigma from mismatch, 30 fixed seeds (mV) | 8.333 (stretch, missed) | schematic | 10.9 | | |

The supply current at ff is not judged, because the specification states it at the typical
corner. The mismatch sigma and the sampled noise miss their figures after three recorded
attempts each (design notes). The real-number model, the logic bench around it, the sequencer's
flow and the datasheet are not built yet, and `signoff/pending` lists them with every other open
item. `signoff run signoff/canvell_core.toml` signs off the drawn core alone: DRC in KLayout's deck
and Magic's full rules, LVS by netgen, extraction, VBG of the core in its tracking state, and the
planted layout fault.

## Use

On a fresh machine with the SKY130 kit under `PDK_ROOT`:

```
make typ        # the whole macro at tt: one cold wake-up and one refresh, printing VREF, pedestal, droop and current
make test       # what CI runs: netlists, layout, the cosim library, pytest, signoff on every configuration
make corners    # every bench over the corners and the mismatch samples
make core       # the core's layout from Magic Tcl, DRC, LVS and extraction, then the benches on the extraction
make crossings  # each block's shortest bench at the crossings of the ranges, into doc/crossings.md
```

`make test` took 342 to 479 s on a clean clone with 8 cores (`.ci/run` prints its own time).

`make model` and `make datasheet` are not built yet and say so; `make logic` runs the
Icarus tests and then stops, because the flow is not built yet.

The project needs `signoff`, the sign-off command of this workplace (`signoff help`), besides
ngspice, xschem, Magic, Netgen, KLayout (its Python module, for the layout picture), Verilator,
Icarus Verilog, Yosys, Python 3 with numpy and pytest. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | one leaf a schematic, with the reason for each size beside its device; the bandgap's three leaves are typed out by `draw_bandgap.py` |
| `spice/` | hand-written levels above the leaves (`canvell_core.spice` is the drawn core's schematic), the sequencer's output cells, and the res_xhigh_po temperature restore |
| `layout/` | one Magic Tcl script a leaf of the core, and `canvell_core.tcl`, which places and wires them |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks, one a bench |
| `measure/` | the numpy measurements that turn bench records into figures, and the power-up runner of the stab and noise benches |
| `scripts/` | the cosim build, the patched runs, the crossing runs and the layout picture |
| `crossings/` | the configuration of the crossing runs, kept out of `signoff/` because CI runs every configuration there |
| `tests/` | pytest, the Icarus testbenches, test inputs in `tests/cases/`, test patches in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | design review, design notes, the crossing record and the core's layout picture |

![canvell_core layout](doc/canvell_core.png)

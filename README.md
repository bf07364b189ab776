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
| VDDD | supply | sequencer supply, same range |
| CLK | input | 1 MHz clock from the host, VDDD levels |
| PD | input | power-down, active high, asynchronous; held high by the host until VDDA and VDDD are in range |
| VREF | output | 0.600 V into 10 pF |
| READY | output | low in power-down, high from wake cycle 17 |

## Results

Every figure below is from the schematic (no leaf is drawn yet), with junction areas on every
MOSFET and estimated wire loads, made by `signoff run signoff/canvell.toml` (the corners are
tt 1.8 V 27 C; ss 1.62 V 0 C with high resistors and capacitors; ff 1.98 V 70 C with low ones).
Droop runs at 70 C at every corner.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| held VREF after a cold wake-up and one refresh (V) | 0.590 to 0.610 at tt, 0.582 to 0.618 | 0.5996 | 0.5999 | 0.5989 |
| temperature coefficient, box method 0 to 70 C (ppm/C) | 80 | 7.9 | 7.1 | 8.5 |
| line regulation, 1.62 to 1.98 V (mV) | 3 | 0.11 | 0.08 | 0.15 |
| sampling pedestal at the first refresh (mV) | 0.5 | 0.050 | 0.030 | 0.074 |
| droop over one 256 us hold at 70 C (mV) | 0.2 | 0.00007 | 0.0003 | 0.0010 |
| cold wake-up to within 1 mV (us) | 20 | 9.4 | 13.0 | 6.7 |
| average analog supply current over one frame (uA) | 4 at tt | 2.79 | 2.00 | 4.20 |
| bandgap loop phase margin (deg) | 45 | 71.7 | 74.4 | 67.8 |
| buffer phase margin as a follower into 10 pF (deg) | 45 | 62.7 | 65.7 | 59.0 |
| bandgap start-up to 1% (us) | 10 | 4.8 | 7.3 | 2.8 |
| bias start-up to 5% (us) | 10 | 0.48 | 0.61 | 0.37 |
| VREF sigma from mismatch, 30 fixed seeds (mV) | 8.333 (stretch) | 16.3 | | |
| sampled noise at each refresh, estimate from `.noise` (uV rms) | 150 (plan, stretch) | 605 | 517 | 699 |

The supply current at ff is not judged, because the specification states it at the typical
corner. The mismatch sigma and the sampled noise miss their stretch and plan figures, and the
design notes say where they come from. The real-number model, the sequencer's flow and the
layout are not built yet, and `signoff/pending` lists them with every other open item.

## Use

On a fresh machine with the SKY130 kit under `PDK_ROOT`:

```
make typ     # the whole macro at tt: one cold wake-up and one refresh, printing VREF, pedestal, droop and current
make test    # what CI runs: netlists, the cosim library, pytest, signoff on every configuration
```

`make test` took 135 s on a clean clone with 8 cores (`.ci/run` prints its own time).
`make corners` runs every bench over the corners and the mismatch samples. `make core`,
`make model` and `make datasheet` are not built yet and say so; `make logic` runs the Icarus
tests and then stops, because the flow is not built yet.

The project needs `signoff`, the sign-off command of this workplace (`signoff help`), besides
ngspice, xschem, Verilator, Icarus Verilog, Yosys, Python 3 with numpy and pytest. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | one leaf a schematic, with the reason for each size beside its device |
| `spice/` | hand-written levels above the leaves, the sequencer's output cells, and the res_xhigh_po temperature restore |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks, one a bench |
| `measure/` | the numpy measurements that turn bench records into figures |
| `tests/` | pytest, the Icarus testbenches, test inputs in `tests/cases/`, test patches in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |

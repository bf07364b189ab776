Design review
=============

The plan was reviewed twice before design work, by readers who had no part in it and who
worked concrete cases through the specification, the architecture and the locked limits by
hand. The table keeps each fault they could show, the fix taken into the plan, and the test
or run that covers it now. "Not built yet" means the part that the test needs does not exist,
and the item stands in ``signoff/pending``. Every figure in the table is from the schematic,
made by ``signoff run signoff/canvell.toml`` or ``make miller-check``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The wake bench ended in the first hold, so its final value was whatever S2 froze,
       and ten times the op-amp's Miller capacitance still read 18.3 us.
     - high
     - The final value is VREF held after the first refresh, and the wake bench runs through
       it. The wake sample opens at cycle 16. PD is released just after a CLK edge.
     - ``wake`` bench (``wake.wake_us`` against the post-refresh value). ``make
       miller-check`` runs it with the Miller capacitor ten times larger; it reads over
       20 us only at ss (18.3 us at tt, 15.2 us at ff), as recorded in the design notes.
       The planted compensation fault is not built yet.
   * - DR2
     - ngspice drops res_xhigh_po's temperature coefficient, worth about 50 ppm/C of VREF
       that a plain temperature sweep cannot show.
     - high
     - Every deck includes ``spice/res_temp.spice``, which restores the body's sheet value
       at the run temperature from the kit's tc1 and tc2. The tc bench prints the
       flat-resistor figure beside the judged one.
     - ``tests/test_res_temp.py`` (one resistor reads the kit's tc1 within 5% at 0, 27 and
       70 C, and the restored sheet values at three resistor corners); ``tc.tc_ppm`` and
       ``tc.tc_flat_ppm``.
   * - DR3
     - The sampled noise of the bandgap, 0.13 to 0.3 mV rms, not kT/C, sets the step at
       each refresh, and transient runs are noiseless.
     - medium
     - A ``.noise`` estimate of the tracking state through the sampling pole, stated as an
       estimate.
     - ``noise`` bench. Its check of a lone res_xhigh_po shows that the kit's body makes
       no thermal noise in ngspice (4% of 4kTR), so the bench adds a noise-only resistor
       across every body in the bandgap. The estimate, 0.60 mV rms at tt, is four times the
       plan and stands as a missed stretch row.
   * - DR4
     - bg_en fell with phi_out, so MID floated beside a dead bandgap for one cycle.
     - medium
     - bg_en falls one cycle after S3 has closed, in the wake and in every refresh.
     - ``tests/logic/seq_tb.sv`` (through ``tests/test_logic.py``) fails if bg_en falls
       while phi_out and phi_tie are both low; ``macro.mid_min_v`` prints the lowest MID
       across the gap.
   * - DR5
     - The default gmin of 1e-12 S across every junction was larger than the junction
       leakage, so the simulated droop was the simulator's.
     - medium
     - Droop and leakage runs set gmin to 1e-15 S, and every MOSFET has junction areas.
     - ``leak`` bench with the project's rows ``leak_gmin_pct`` (the droop moves 5.2%
       between gmin 1e-15 and 1e-16 at ff) and ``leak_temp_pct`` (28% between 27 and
       70 C); ``macro.droop_mv`` runs at gmin 1e-15.
   * - DR6
     - After a slow supply ramp with PD low, READY rose with VREF 42 mV off.
     - medium
     - The host holds PD high until both supplies are in range, and the refresh samples for
       six cycles.
     - ``ramp`` bench (PD held through a 100 us ramp, row ``ramp_wake_us``) and ``repair``
       bench at ss (HOLD set 30 mV low, row ``repair_error_mv``, 0.19 mV).
   * - DR7
     - PD reached bias_gen directly and the sequencer as clears, so a runt could stop one
       and not the other.
     - medium
     - PD goes to the sequencer alone, and every output follows the synchronised state.
     - ``tests/logic/seq_tb.sv`` pulses PD for 1 ns, half a cycle and 1.5 cycles at every
       cycle of a frame and accepts only no effect or a whole wake-up.
   * - DR8
     - A current window that started before wake cycle 15 held two bandgap periods, and a
       plain difference read the droop 7% low.
     - low
     - iavg over the 256 us from wake cycle 20, and droop as the fitted slope times 256 us.
     - ``tests/test_measure.py`` on synthetic records with known plateaus and slope, and on
       records too short for the window.
   * - DR9
     - Three sample cycles left up to 39 uV of a refresh step at ss.
     - low
     - Six sample cycles.
     - ``macro.hold_minus_vbg_uv`` prints HOLD minus VBG when S2 opens.
   * - DR10
     - A planned sigma of 8 mV left no room under the stretch row.
     - low
     - A planned sigma of 6.6 mV.
     - ``mc`` bench over 30 fixed seeds.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The plan extracts the leaves one by one, so the extracted rows would omit the wires
       between them, such as HOLD running beside the phase lines (1 fF to a phase line is
       0.45 mV of pedestal on 4 pF).
     - high
     - The core is placed and wired as one cell by Tcl, and DRC, LVS, extraction and the
       extracted rows run on that cell.
     - Not built yet (no layout exists).
   * - R2
     - Phases decoded from the counter can glitch during hold (127 to 128 can briefly decode
       as 252), closing S1 and S2 onto a dead bandgap.
     - high
     - Every output is its own flop, cleared by PD and loaded with the decode of the next
       state.
     - ``tests/test_seq_structure.py`` synthesises the sequencer and fails unless every
       output is driven by a flop cleared by PD.
   * - R3
     - The pedestal had no defined edge or instants, and at ss the wake edge could hide a
       failing pedestal behind a still-rising VREF.
     - medium
     - The pedestal is read at the first refresh, as VREF 5 us after S2 opens minus VREF
       just before, corrected for the fitted droop.
     - ``macro.pedestal_mv`` through ``measure.figures.pedestal``, tested in
       ``tests/test_measure.py``.

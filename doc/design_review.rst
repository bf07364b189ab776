Design review
=============

The plan was reviewed twice before design work, by readers who had no part in it and who
worked concrete cases through the specification, the architecture and the locked limits by
hand. The table keeps each fault they could show, the fix taken into the plan, and the test
or run that covers it now. A figure says whether it is from the schematic, the extracted core
or the model, and names its run.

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
       it. The wake sample opened at cycle 16 (cycle 23 since the filtered tail). PD is released just
       after a CLK edge.
     - ``wake`` bench (``wake.wake_us`` against the post-refresh value). On the first
       cut's schematic, the bench with the Miller capacitor ten times larger read over
       20 us only at ss (18.3 us at tt, 15.2 us at ff), as recorded in the design notes.
       The planted model-moving fault is in vbuf (P2).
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
     - ``tests/logic/seq_tb.sv`` and ``tests/logic/macro_tb.sv`` (the ``logic`` bench, row
       ``logic_failures``) fail if bg_en falls before S3 has closed; the planted slip
       ``tests/faults/bg_en_early_off.patch`` is a ``[[fault]]`` caught by that row.
       ``macro.mid_min_v`` prints the lowest MID across the gap.
   * - DR5
     - The default gmin of 1e-12 S across every junction was larger than the junction
       leakage, so the simulated droop was the simulator's.
     - medium
     - Droop and leakage runs set gmin to 1e-15 S, and every MOSFET has junction areas.
     - ``leak`` bench, which reads the current into HOLD by device with HOLD held at 0.6 V,
       with the project's rows ``leak_gmin_pct`` (0.75% between gmin 1e-15 and 1e-16 at
       ff) and ``leak_junction_rise`` (the larger junction rises 57.6 times from 27 to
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
       ``tests/logic/macro_tb.sv`` does the same around the real-number model at every wake
       cycle from -2 to 275 and also checks that READY rises only with VREF within 1 mV of
       its held value. All 834 of its pulses give a whole wake-up, because PD clears every
       flop at once in RTL, so its no-effect case is not exercised.
   * - DR8
     - A current window that started before wake cycle 15 held two bandgap periods, and a
       plain difference read the droop 7% low.
     - low
     - iavg over the 256 us from wake cycle 20 (27 since the filtered tail, after the wake
       sample's bg_en falls), and droop as the fitted slope times 256 us.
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
     - ``canvell_core`` is drawn by ``layout/canvell_core.tcl`` and judged by
       ``signoff/canvell_core.toml`` (DRC, LVS, extraction). The macro, wake, line, tc, repair,
       ramp and model benches simulate its extraction, as each run's ``cells.spice`` says.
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

Review of the first cut
-----------------------

The first cut was read as a designer reads a block at review, with its records replotted from a whole
sign-off run. Every figure below is from the schematic unless it says extracted, and names its run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At every refresh VBG rang to 1.1 to 1.5 V three or four times within 2 us, because the
       op-amp's bias line took 2 us to recharge while the start-up circuit and the core formed a
       relaxation oscillator.
     - high
     - The op-amp's tail and sink keep their gates on the bias diode and are switched in their
       drains, so both currents are there at once. The start-up's kick is held low while off and
       rises through its starved PMOS into 0.9 pF, so it stays quiet at a refresh. The gate pull
       of the first cut is gone.
     - ``startup`` bench, restart with S1 open and S3 closed, project row
       ``bgr_restart_peak_pct`` (at most 10%): 0% at tt, ss and ss_hot, 0.4% at ff
       (``signoff run signoff/canvell.toml`` of 2026-12-26 04:33 UTC, schematic). Over the 30
       fixed mismatch seeds at tt (``signoff sim signoff/canvell.toml startup --samples 30`` of
       2026-12-26 04:19 UTC) every sample restarts within 10%, the largest at 6.8% (D3).
   * - C2
     - VREF sigma of 16.3 mV over 30 seeds against the stretch figure of 8.33 mV.
     - high
     - Mirror legs of six W=2 L=8 units at about 0.25 V of overdrive, the op-amp's pair at twice
       the area and current, its mirror at twice the area, vbuf's pair and mirror resized. The mc
       bench prints VBG and VREF minus HOLD beside VREF.
     - ``mc`` bench, stretch row ``vref_3sigma``. The attempts and their figures are in the
       design notes; the row is still missed and stands in ``signoff/pending``.
   * - C3
     - The op-amp's tail, sink and second stage and the core's mirror legs used nf, which
       ngspice bins apart from repeated units.
     - medium
     - Every ratio in the bandgap is made of repeated nf=1 units, typed out by
       ``xschem/draw_bandgap.py``, and drawn as units.
     - The leaf netlists (no nf above 1 in bgr_core, bgr_opamp and bgr_startup) and LVS of the
       drawn units in ``signoff/canvell_core.toml``.
   * - C4
     - A zero state held from outside took 65 us to clear at ss.
     - medium
     - The start-up senses node a and injects a few uA into it until the op-amp's pair conducts.
       The pair is low-threshold, so it has no dead zone near 0.5 V at ss and 0 C.
     - ``startup`` bench, second run: a and b at VSS, the mirror gate at VDDA and the op-amp's
       first stage low, released at 40 us; project row ``bgr_zero_release_us`` (at most
       10 us): 5.7, 7.4 and 4.2 us at tt, ss and ff. Over the 30 seeds at tt every sample clears
       within 9.0 us. The planted start-up fault is caught there.
   * - C5
     - The sampled noise estimate was 0.52 to 0.70 mV rms, four times the plan.
     - medium
     - The op-amp's current doubled and its pair's area doubled; the project row is 0.24 mV at
       every corner, with 0.15 mV as the stretch row.
     - ``noise`` bench, rows ``sampled_noise`` and ``sampled_noise_uv``: 363, 320 and 414 uV at
       tt, ss and ff. The row is missed; the three attempts are in the design notes and the row
       stands in ``signoff/pending`` with its best figure.
   * - C6
     - A runt on PD that cleared the output flops and not the state let READY rise with VREF at
       53 mV.
     - medium
     - A running sequencer that finds an enable flop low drops every output for a cycle and
       restarts a whole wake-up.
     - ``tests/logic/seq_tb.sv`` forces the seven output flops clear at every wake cycle from 0
       to 275, for 1 ns and 350 ns at two phases, and accepts only a whole wake-up (1104 clears,
       0 failures).
   * - C7
     - With VDDD 0.36 V below VDDA the enable PMOS devices on VDDA leaked about 4 nA each and the
       bias currents fell by 8 to 11%.
     - low
     - The pin table states how far VDDD may sit below VDDA, from the split-supply crossings.
     - ``make crossings``, corners ``tt_vddd_low`` and ``tt_vddd_high`` (``doc/crossings.md``,
       every row met); the pin table in the README states at most 0.36 V.
   * - C8
     - The droop fell or changed sign from 27 to 70 C, a near cancellation of S2's two
       junctions.
     - low
     - The leak bench holds HOLD at 0.6 V and reads the current into it by device at 27 and 70 C.
     - ``leak`` bench, row ``leak_junction_rise``: the n+ junction rises from 1.25 to 71.7 fA
       (57.6 times) at every corner, the p+ junction from 1.8 to 67 fA. The GIDL of S2's PMOS
       (0.4 to 18 fA, flat in temperature) is the source of the 27 C droop.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Two independent samples of 0.52 to 0.70 mV rms break the 1 mV wake-up band on a real
       part, and a model with its noise step on would fail the logic bench on most seeds.
     - high
     - The project's noise row is 0.24 mV rms at every corner. The model's noise step is zero
       in the model and logic benches, and a seeded run counts the wake-ups that miss.
     - ``noise`` bench, row ``sampled_noise`` (missed, in ``signoff/pending``). The model
       bench passes ``noise_uv`` = 0, and ``tests/test_model.py`` checks that the noise step
       repeats with its seed. ``make model`` runs 500 seeded wake-ups a corner with the
       noise bench's estimate and records the misses in ``doc/model_records.md``: 29, 16 and
       48 of 500 at tt, ss and ff, with the noise at 363, 320 and 414 uV rms (model).
   * - P2
     - A compensation fault in the op-amp's schematic alone is not seen once the macro's benches
       simulate the extracted core.
     - high
     - The fault that moves the model's figures is planted in vbuf, which stays schematic on
       the wake path, because a Miller capacitor large enough to fail at two corners does not
       fit the core's floorplan (design notes, Model and planted faults).
     - Two ``[[fault]]`` entries of ``signoff/canvell.toml`` with
       ``tests/faults/vbuf_output_three_units.patch``: the transistors' ``wake_us`` (239 us,
       not settled within the frame, at tt and ss) and the model's ``model_wake_us`` (29.6 and
       37.3 us at tt and ss), on a patched copy with ``signoff sim``.
   * - P3
     - Larger matched devices load the op-amp's output and cost phase margin and start-up time.
     - medium
     - The legs gain area at about 0.25 V of overdrive, and the loop was rechecked with them.
     - ``stab`` and ``startup`` benches: ``bgr_pm_deg`` 58.7, 60.9 and 54.5 deg and
       ``bgr_start_us`` 4.5, 6.3 and 3.0 us at tt, ss and ff. The legs put about 2.4 pF of
       gate on the op-amp's output, and the gate sits at 0.35 V at ss.
   * - P4
     - A swap of two pnp units' straps keeps the device counts and passes LVS.
     - medium
     - The planted layout slip changes connectivity instead: a ring dummy's emitter strapped to
       the 8x net (9 units against 8).
     - ``[[fault]]`` of ``signoff/canvell_core.toml`` with ``tests/faults/pnp_dummy_strap.patch``,
       caught by LVS. The placement itself is shown by the layout script and
       ``doc/canvell_core.png``.
   * - P5
     - Nothing showed that the rows judged extracted ran on the extraction.
     - medium
     - ``canvell_core`` has its layout key in ``signoff/canvell.toml``; the stab, noise, mc and
       startup benches stay on the leaf schematics through ``canvell_core_leaves``.
     - Each run's ``cells.spice`` names the extracted core. ``make datasheet`` tags every row
       from it and stops if a row of an extracted bench ran on the schematic core
       (``tests/test_datasheet.py``, on a run tree whose core is schematic).

Review of the drawn core
------------------------

The first generation, drawn, extracted and signed off, was read with its sign-off reports, its
netlists leaf by leaf, its waveforms and a noise spectrum of the tracking state; the items
marked S come from a reading of the second generation's plan. The filtered sample and the tidy-up
answer D1, D2, D8 and S4, the class-AB buffer with the cascoded bias answers D4, D5, D9, S2 and S3, and
the start-up's current sense answers S1 in part. The other items are not built yet: they have no fix in
the project and no test covers them, and ``signoff/pending`` lists them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The sampled-noise row's ``out_of_reach`` held three sentences, which sign-off reads as
       files that do not exist, so the row could never stand at a release.
     - high
     - The row is met by the filtered sample (D2) and the entry is removed. A later
       ``out_of_reach`` names three committed records of the attempts.
     - Row ``sampled_noise`` of ``signoff/canvell.toml``, met at every corner in
       ``signoff run signoff/canvell.toml`` of 2026-12-26 04:33 UTC: 188, 171, 209 and 185 uV rms at tt, ss, ff and ss_hot (schematic).
   * - D2
     - Sampled noise of 363, 320 and 414 uV rms at tt, ss and ff sent 29, 16 and 48 of the
       model's 500 seeded wake-ups outside 1 mV of the value held after the first refresh.
     - high
     - Every sample ends with a ten-cycle tail through Rf (seven res_xhigh_po units, 442 kohm
       at tt) after a fast part through the bypass S1f, which phi_fast from the sequencer
       closes. The tails are ten cycles, not the plan's eight, because the bandgap's output
       resistance lengthens the tail at ss (design notes, Sample path, second generation).
     - ``noise`` bench, rows ``sampled_noise`` and ``sampled_noise_uv`` (stretch, missed, in
       ``signoff/pending``); ``make model``: 0, 0 and 0 of 500 seeded wake-ups miss at tt, ss
       and ff (model, ``doc/model_records.md``). The logic benches check phi_fast low for the
       whole tail and S3 apart from S1, S1f and S2 at every cycle (``tests/test_logic.py``).
   * - D8
     - ``measure/cli.py`` was used only by its own tests, ``scripts/patched_run.sh`` by
       nothing, and ``scripts/datasheet.py`` had grown to 883 lines.
     - low
     - The first two are removed; the datasheet script has one function a table or plot
       (739 lines), and every row, tag and plot of the datasheet stays.
     - The tree; ``tests/test_datasheet.py`` on its recorded run trees.
   * - S4
     - Four fast cycles at a refresh leave the repair row without margin.
     - medium
     - Six fast cycles at each refresh (frame cycles 239 to 244) before the ten-cycle tail,
       and the project's repair row at 0.15 mV, a quarter below 0.2 mV.
     - ``repair`` bench, row ``repair_error_mv`` at ss: 0.012 mV in ``signoff run signoff/canvell.toml`` of 2026-12-26 04:33 UTC
       (extracted).
   * - D3
     - Three of 30 mismatch samples overshoot at a refresh restart, because the start-up's voltage sense fires late from a low state with a equal to b.
     - medium
     - Not built yet: a low state still waits for kick's delay before it is rescued, though the current sense (S1) now keeps the injector off while the core runs.
     - The restart over the 30 samples (``signoff sim signoff/canvell.toml startup --corner tt --samples 30`` of 2026-12-26 04:19 UTC, schematic) keeps every sample within 10%, the largest at
       6.8%; ``review_open`` in ``signoff/pending``.
   * - D4
     - VREF overshoots its held value at every cold wake-up while vbuf recharges its Miller capacitor after slewing, and no row bounds the peak.
     - medium
     - vbuf's output stage is class AB: a floating pair drives both output devices, which source and sink several
       microamperes on demand, so stage 1 never rails and the wake-up has no Miller recovery.
     - Row ``wake_peak_mv`` (at most 10 mV), wake bench on the extracted core: 0.08, 0.09, 1.7 and 0.10 mV at tt, ss,
       ff and ss_hot in ``signoff run signoff/canvell.toml`` of 2026-12-26 04:33 UTC.
   * - D5
     - Most of the average current is always on, in vbuf's output stage sized for the wake's slew.
     - medium
     - vbuf draws 0.87 uA at tt instead of 1.6 uA, and bias_gen sinks 50 nA for it instead of 100 nA.
     - Rows ``iavg_budget_ua`` (3.0 uA at tt, 27 C), ``iavg_hot_ua`` (3.5 uA at tt, 70 C) and ``buf_iq_ua``
       (1.0 uA at tt): 2.54 uA, 3.00 uA and 0.87 uA in ``signoff run signoff/canvell.toml`` of 2026-12-26 04:33 UTC.
   * - D6
     - The untrimmed spread of VREF over 30 seeds misses the stretch row, and part of it falls outside the every-corner window.
     - medium
     - Not built yet.
     - Nothing yet; ``vref_3sigma_stretch`` in ``signoff/pending``.
   * - D7
     - vbuf, bias_gen and the sequencer have no layout, so there is no macro GDS or LEF.
     - low
     - Not built yet.
     - Nothing yet; ``hard_macro`` in ``signoff/pending``.
   * - D9
     - A VDDA step during hold moves the held value through vbuf's tail node and its input pair's gate capacitance.
     - low
     - ibias_buf is one cascoded unit of bias_gen's core, with the core's own PMOS as self-cascodes and its
       MN2 cascoded, and vbuf's tail units are 1/4.
     - ``hold_step`` bench, row ``hold_supply_mv_per_v``: missed after three recorded attempts (0.99 mV/V
       at tt as built, best 0.72 mV/V, ``doc/records``), because vbuf's offset now moves with VDDA
       (design notes, Class-AB buffer). ibias_buf moves 0.46 to 1.19%/V. Listed in ``signoff/pending``.
   * - S1
     - A start-up current sense referenced to a quarter of the bias current would read the low state as running.
     - high
     - One mirror unit against two L=1 units on the op-amp's bias line, 0.50 to 0.63 of the working unit current
       at every process corner at 0 and 70 C, where the low state carries a quarter to a third (design notes,
       Bandgap, second cut). The sense vetoes the injector; MN1 still ends a rescue.
     - Row ``bgr_restart_peak_pct`` and the restart over the 30 samples at tt (6.8%, D3). The release from a
       held low state has no bench yet; ``review_open`` in ``signoff/pending``.
   * - S2
     - Releasing a boosted buffer bias during the wake-up would pull VREF down and slow the wake-up.
     - high
     - No bias mode change: vbuf has one bias state, and its class-AB output slews from its quiescent point.
     - Rows ``wake_us``, ``wake_peak_mv`` and ``model_agree_pct`` at every corner in ``signoff run signoff/canvell.toml`` of 2026-12-26 04:33 UTC.
   * - S3
     - One nulling resistor cannot compensate the buffer in two bias states.
     - medium
     - One small-signal state. Rz (75 kohm, about 1.5/gm2) only moves the right-half-plane zero, and the
       output pole sits above the unity-gain frequency on its own.
     - Rows ``buf_pm_deg`` and ``buf_pm_quiescent_deg`` (50 deg): 52.9, 53.4, 51.4 and 57.3 deg at tt, ss, ff and
       ss_hot in ``signoff run signoff/canvell.toml`` of 2026-12-26 04:33 UTC.
   * - S5
     - The mismatch plan lay below the floor of the parts it leaves unchanged.
     - low
     - Not built yet.
     - Nothing yet; ``review_open`` in ``signoff/pending``.

Review of the filtered sample
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The plan's eight-cycle tails held two time constants at ss, so the build uses ten-cycle tails that
       the plan did not give.
     - medium
     - The architecture's sequencer table gives the schedule as built.
     - ``tests/logic/seq_tb.sv`` and ``tests/logic/macro_tb.sv`` check every cycle against the table
       (row ``logic_failures``, 0).
   * - F2
     - S2 closes three cycles after bg_en, while VBG at ss is still 0.9 mV low, so VREF dips 0.66 mV at a
       refresh.
     - medium
     - Not built yet.
     - Row ``refresh_glitch_mv`` at 1 mV reads 0.16, 0.23, 0.14 and 0.16 mV at tt, ss, ff and ss_hot in ``signoff run
       signoff/canvell.toml`` of 2026-12-26 04:33 UTC, with the cascoded bias. The 0.3 mV row and the restart's own
       bound are not built, and ``review_open`` in ``signoff/pending`` lists them.
   * - F3
     - The frame's average current passes 4 uA at tt and 70 C.
     - medium
     - The class-AB buffer and the 50 nA bias (D5).
     - Row ``iavg_hot_ua``: 3.00 uA at tt and 70 C in ``signoff run signoff/canvell.toml`` of 2026-12-26 04:33 UTC.
   * - F4
     - At ss vbuf added 2 us and the whole peak to the wake-up.
     - low
     - The class-AB output (D4).
     - Rows ``wake_us`` and ``wake_peak_mv`` at ss: 15.7 us and 0.09 mV in ``signoff run signoff/canvell.toml`` of
       2026-12-26 04:33 UTC. The wake-up at ss is longer than the first generation's 14.4 us, because the settled slew
       at ss is 0.060 V/us (stretch row ``buf_slew``, listed in ``signoff/pending``).
   * - F5
     - bgr_core, bgr_opamp and bgr_startup are written by ``xschem/draw_bandgap.py``.
     - low
     - bgr_startup is edited as a schematic. bgr_core and bgr_opamp are still written by the script.
     - Nothing yet for bgr_core and bgr_opamp; ``review_open`` in ``signoff/pending``.
   * - F6
     - The one mismatch sample that overshoots at a restart peaks while S1, S1f and S2 are open.
     - low
     - None now. The current sense keeps the injector out of these restarts; the overshoot is the op-amp's own.
     - The restart over the 30 samples (``signoff sim signoff/canvell.toml startup --corner tt --samples 30`` of 2026-12-26 04:19 UTC, schematic): no sample overshoots by more than 6.8%. At ``ss_hot`` one
       sample reaches 15.7% with the injector off (the same run at that corner).

Review of the buffer plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A class-AB stage's gm follows its output current, so a zero that cancels the output pole at the
       quiescent point collapses the margin at a few microamperes.
     - high
     - The output pole sits above the unity-gain frequency on its own (nine lvt units a side, Cc 3.4 pF), and
       Rz of 75 kohm only moves the right-half-plane zero. Rz of two to three times 1/gm2 went unstable
       with 1 uA sourced and was rejected (design notes, Class-AB buffer).
     - Row ``buf_pm_loaded_deg`` (45 deg, the least of 1 and 2.5 uA out of and into VREF): 60.2, 76.3,
       47.5 and 66.5 deg at tt, ss, ff and ss_hot in ``signoff run signoff/canvell.toml`` of 2026-12-26 04:33 UTC.
   * - G2
     - The vbuf fault on its schematic alone is no longer caught once vbuf is drawn, and cutting output
       units no longer cuts a class-AB stage's slew.
     - high
     - The slip is stage 1's tail with one unit of six (``tests/faults/vbuf_tail_one_unit.patch``). vbuf is
       not drawn yet, so the patch changes its schematic alone; the layout half comes with vbuf's drawing
       (``hard_macro`` in ``signoff/pending``).
     - Two ``[[fault]]`` entries: ``wake_us`` (239 us, the wake-up never settles within the frame, at tt, ss
       and ff) and ``model_wake_us`` (75 us at tt), on patched copies with ``signoff sim``.
   * - G3
     - ibias_buf's output device took the whole VDDA step, so even a perfect tail source left about
       0.4 mV/V on HOLD.
     - medium
     - ibias_buf is a cascoded unit, and bias_gen's core mirrors are self-cascodes with MN2 cascoded.
     - ``hold_step`` bench: ibias_buf moves 0.87, 1.19 and 0.46%/V of VDDA at tt, ss and ff. The held value's row misses (D9).
   * - G4
     - READY rose 26 to 27 us after PD fell, though VREF is within 1 mV at 10 to 14 us.
     - medium
     - READY rises at wake cycle 16, 19 us after PD falls, while the wake sample's tail runs on to cycle 23.
     - The logic benches check READY at cycle 16; rows ``ready_us`` (18.99 us) and ``ready_error_mv`` (0.048
       mV at tt) of the macro bench; ``make model`` counts the seeded wake-ups at READY.

Found after sign-off
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At ss, 1.98 V and 70 C the start-up's trip lay above VBE and held VREF at 0.630 V.
     - high
     - A current sense on the mirror vetoes the injector.
     - Corner ``ss_hot`` of ``signoff/canvell.toml``, every row.

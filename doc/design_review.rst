Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand. Each fault that held is
listed with its severity, the change made for it and the run that covers it. A second review added the cases
S1 to S4. Runs named "pending" are not built yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - From empty outputs at k = 0.05, SCM has no gate drive and cannot return C2, so the coil runs untuned and
       the body-diode doubler stalls near 0.9 V, below the reset release.
     - blocking
     - Anti-parallel start devices across SCM, a two-stage pump from AC on SCM's gate until reset release
       (``scm_pump``), an over-voltage freewheel on VO2 above 2.6 V while reset is held, and the guard
       disarmed during reset.
     - ``make startup`` (transistor start at the four corners and from 0 V at tt, not in CI): reset is
       released at 3.84 to 4.05 us (design failures); ``benches/scm_pump.sp``; the settle row on the model
       (pending)
   * - R2
     - At k = 0.05 and 1 kohm, stops at high current let the tank swing past the rail, and the guard dumps C2
       in every cycle (PCE 28 to 52 %).
     - blocking
     - The plan's fix (current-limited stops, freewheel only above reserve, C2 dumps only at light load) was
       studied and did not regulate at 1 kohm; the first circuit holds fast-stop mode instead, which regulates
       better and dumps C2 at each stop, so this case is traded for regulation and stays open on PCE.
     - pce row (pending), guard_events of the pce bench
   * - R3
     - A freewheel outage at k = 0.03 costs 1.1 cycles of restart plus the wait for an edge, so VO1 falls to
       1.11 to 1.13 V.
     - blocking
     - Release at the edge that starts the needy output's half, and a fast stop with the coil held in freewheel
       so that a restart starts with its current. The study still gives VO1 1.116 V at k = 0.03.
     - regulation_weak, regulation_weak_typical (pending)
   * - R4
     - Leaving freewheel at the wrong edge at k = 0.08 lets the tank enter MN's clamp at 214 mA, so VO1 reaches
       1.29 V.
     - blocking
     - Release at the needy half's edge, fast-stop mode, link currents from a time-domain model.
     - regulation_strong, regulation_strong_typical (pending)
   * - R5
     - Sixteen 4 mV steps reach 28 mV on one side, and a beta-multiplier ladder current drifts 15 % over
       temperature.
     - blocking
     - Ladder current is VREF over a matched rhigh resistor held by an OTA loop; 4.5 mV steps reach 31.5 mV.
     - trim_range, trim_error, ladder_loop_stability
   * - R6
     - A substrate S0X at VO1 has 0.33 V of overdrive, so its gate charge and pre-driver break the loss budget.
     - serious
     - S0X and SCM in isolated p-wells with the body switched to the lower terminal; every driver stage on
       VDRV; controller current is I(VDDA) + I(VDDL).
     - pce, controller_current
   * - R7
     - Input energy taken against VSS misses the coil's DC current, which returns through VO1.
     - serious
     - Input is the integral of (V(AC) - V(VO1)) times the whole coil current.
     - ``tests/test_pce.py`` (DC coil current case), pce
   * - R8
     - An 8 ns guard path after a 111 mA stop lets 0.29 nC more into C_O1 and puts 3.3 V across MN.
     - serious
     - In fast-stop mode S0X closes at the stop; the guard trips at 0.4 V.
     - regulation_strong, stress_strong, guard_delay bench
   * - R9
     - Sixteen 15-minute runs and 80 trim runs do not fit the CI time.
     - serious
     - PCE over cycles 41 to 100, a table of runs and minutes, 2 minutes a trim sample.
     - CI time printed by ``.ci/run``
   * - R10
     - Budget arithmetic slips (PCE sums, conduction and gate-drive lines, swing after a stop).
     - minor
     - Budget rebuilt from time-domain currents.
     - loss lines of the pce run
   * - R11
     - A uniform bench start decides the first event: from freewheel k = 0.03 starts 61 mV low, from a running
       tank k = 0.08 stops first at 193 mA.
     - blocking
     - Each run starts the link in the state it holds in regulation, written into the decks by
       ``tools/gen_benches.py``.
     - regulation and pce decks
   * - S1
     - A cold start at k = 0.08 and 10 kohm releases reset with a running tank and no fast-stop mode, so the
       first pulses overshoot VO1 and VO2 for over 30 cycles.
     - blocking
     - The selector resets into fast-stop mode and freewheel and holds freewheel for three rising edges
       after reset, so the coil settles to its freewheel current before the first pulse.
     - ``make startup_strong`` (transistor cold start, not in CI): after release VO1 reached 1.257 V with
       commit 173209e and 1.278 V in the last run, and VO2 starts above 2.625 V because reset is released
       late, so it still fails (design failures, pending)
   * - S2
     - At k = 0.05 and 1 kohm the restart cost and the wait for an edge take VO1 below 1.14 V while the pce
       row passes.
     - blocking
     - The pce bench prints error_pct and the project's row pce_regulation holds it to 5 %. The behavioural
       study confirmed the case for the plan's law (VO1 1.10 to 1.48 V); the fast-stop law gives 1.135 to
       1.241 V in the model.
     - pce_regulation (pending)
   * - S3
     - A stop tap that is a fixed fraction of VREF gives a stop current that follows the switch's on
       resistance, from about 69 mA at 85 C to 115 mA at -20 C.
     - serious
     - Not fixed in the first circuit: the stop tap is still a ladder tap. A replica of each switch carrying a
       reference current is the planned fix.
     - regulation rows at slow_cold and fast_hot; a fast, cold regulation run is pending
   * - S4
     - Output comparator offset is neither trimmed nor tested, and the VO2 divider doubles it.
     - serious
     - Each comparator has a 5-bit offset trim, set by the production trim at 27 C. Trimmed, the upper levels
       stay within -1.65 to +0.65 mV at VO1 and -2.5 to +1.3 mV at VO2 over supply and temperature, divider
       mismatch included (20 samples, schematic).
     - out_trim bench, rows full_level_vo1 and full_level_vo2 on the trimmed levels

The first circuit was then run and read as netlists, and the control law was studied again in behavioural
models. The cases N1 to N6 and L1 to L3 came from that review, and P1 to P6 from a review of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - ``bias_por`` compared taps of VDDA with its own NMOS threshold, so at slow_cold reset was released at
       VO2 2.35 V and the over-voltage freewheel tripped at 2.91 V, which puts 3.6 V on MN and MP before
       release.
     - serious
     - Both levels are rhigh divider ratios compared with VREF.
     - bias_por_levels bench and its rows at every corner; start-up runs judged from t = 0
   * - N2
     - A node between two start PMOS of ``bias_por`` floated while VDDA was low and reached -7.4 V in the
       k = 0.08 cold start, and start-up stress was judged only after reset release.
     - blocking
     - One long start device, no floating node; the start-up judge takes stress on every device from t = 0.
     - ``make startup_strong`` with stress from t = 0: bias_por stays inside its rails, but the run fails on
       VO2 and on ad_p before release (design failures, pending); ``make startup`` fails on ad_p before
       release at slow_cold and slow_hot (3.71 and 3.31 V, pending)
   * - N3
     - The isolated-well junctions of S0X and SCM (about 13 and 17 pF) were left out of the simulated netlist,
       and their bodies followed AC through switches with a 3 ns time constant.
     - serious
     - ``power_stage`` has a stand-in: a 13 pF (S0X) and a 17 pF (SCM) linear capacitor from each p-well to
       its deep n-well, both deep n-wells on VO2, so the junctions stay reverse-biased. Their plain diodes
       stalled the operating point of regulation_strong at slow_cold and slow_hot and are left out. The body
       switches are 400 and 500 um.
     - well_standin bench at every corner (bodies within 0.74 V of a 1 V/ns edge, design failures),
       ``make startup_strong``, regulation_strong (run at the four corners in the clean-clone CI of commit
       66d03e3); the pce deck finds no operating point at slow_cold with it
   * - N4
     - FULL plus the driver chain took 3.7 to 4.7 ns at tt, which leaves VO1 near 1.29 V at k = 0.08, and no
       row held the stop path.
     - serious
     - A stop_path bench from the FULL crossing to S0X carrying 90 % of the coil current, with a row of the
       project's own. The faster path is not built.
     - stop_path at every corner (pending)
   * - N5
     - bias_startup clamped its figure to 0 and would pass a beta multiplier settled on leakage.
     - serious
     - The bench bounds the unit currents and adds a 100 ns ramp and a ramp with 6.78 MHz ripple.
     - bias_startup and its current rows at every corner
   * - N6
     - The whole-circuit decks held every trim at a fixed untrimmed code.
     - minor
     - Decks tie the trims to the production codes of each corner's part at 27 C.
     - regulation and pce decks
   * - N7
     - Before release the shifted selector outputs latched at random, and at fast_hot S0X closed and VO1
       stalled at 0.17 V.
     - blocking
     - ``shift_up`` holds its output low until reset release.
     - ``make startup`` at four corners and from 0 V at tt, shift_up_reset
   * - L1
     - At 10 nF and 1 kohm a whole half delivers 150 to 470 mV into a 120 mV window, so every delivery must be
       cut, and each cut costs an event. The lowest loss of any law is then about 6 mW against 7.7 mW
       delivered, about 56 % PCE at tt.
     - blocking for PCE
     - None at the specified point. PCE is maximised under regulation with parking in place of C2 discharge,
       and the 70 % row stays pending with its attempts and the loss-floor analysis.
     - pce and its loss lines, ``doc/loss_floor.rst``
   * - L2
     - A park of a cycle or more lets the coil current decay, and the restart comes 1 to 2 cycles late
       (VO1 1.00 to 1.07 V at 1 kohm in the model).
     - serious
     - At heavy load the tank keeps running, with short parks and releases that end in a bounded tail. The
       parking study found no such law within 5 % (control law, Parking).
     - regulation_weak at every corner (pending)
   * - L3
     - At k = 0.08 any restart enters its clamp at 170 to 250 mA, so 3.5 ns of stop path leaves about 100 mV
       of overshoot.
     - serious
     - A stop path near 3 ns at k = 0.08, and no conduction from a running tank at light load. Not reached:
       the stop path reads 6.1 to 8.3 ns.
     - regulation_strong at every corner, stop_path (pending)
   * - P1
     - The stop path ends when S0X takes the coil current, not at the diode's gate, because the body diode
       delivers through the dead time.
     - serious
     - stop_ns is counted to S0X carrying 90 % of the coil current, interlock included.
     - stop_path (pending), regulation_strong, stress rows
   * - P2
     - A park leaves 1.2 to 1.3 V across SCM, above the start devices' 0.6 V, so C2 drains through them.
     - serious
     - Each start device is diode-connected through 2 kohm until reset release, when a switch on
       ``bias_por``'s RSTN ties its gate to the lower of CT and VO1. The fast-stop law never parks, so after
       release SCM leaves at most tens of mV across them.
     - start_switch bench at every corner: 83 to 139 mA at 1.2 V before release, 7 to 11 uA at 50 mV after
       (design failures)
   * - P3
     - Three cycles of forced freewheel after reset release take VO2 from 2.2 V to 1.97 V at 1 kohm, below its
       own release level.
     - serious
     - Not fixed in the macro, whose selector still holds freewheel for three rising edges after reset. The
       parking circuit skipped the hold when both outputs were low, and was left out.
     - release bench at every corner (pending), ``make startup_strong``
   * - P4
     - The interlock kept S0X off while ``scm_pump`` held SCM on, so the over-voltage freewheel could not act
       before release.
     - blocking
     - The request stops ``scm_pump`` and pulls SCM's gate low, ``fw_driver`` closes S0X only once that gate
       is sensed below 0.65 V, and start devices of 2400 um hold CT in the gap. ``bias_por``'s over-voltage
       comparator no longer waits for the bias, so the request also rises on the fast ramp of the k = 0.08
       start, where it never rose before.
     - ovp_interlock bench at every corner (S0X closes 6.8 to 8.9 ns after the request, after SCM), scm_pump
       bench, ``make startup_strong`` (VO2 held at 2.74 V before release, still failing on stress, design
       failures)
   * - P5
     - The block budgets added to 201 uA against the 180 uA row.
     - serious
     - Re-budgeted to 162 uA from the first circuit's blocks, and each block bench prints its own supply
       current at tt.
     - controller_current, block benches
   * - P6
     - No bench changed load or mode within a run.
     - minor
     - A load_step bench at k = 0.08 with both loads stepped between 10 kohm and 1 kohm.
     - load_step at every corner (pending)

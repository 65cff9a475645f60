Control law
===========

HAWDOR regulates in voltage mode. Each active diode conducts in its own half of the tank voltage, the
output comparators decide when an output is full, and the state selector freewheels the coil through S0X
when both outputs have enough charge. The law below is the one built in the first circuit.

Rules
-----
1. A full output ends its diode's conduction at once (fast stop), and S0X closes after the dead time, so the
   coil keeps its current and C2 is discharged. A minimum on time of 4 ns keeps a stale off decision from
   ending a conduction as it starts.
2. At a clock edge, freewheel is entered when both outputs are full. The edges lie near zeros of the tank
   voltage.
3. Freewheel is left at the edge that starts the half of an output below its lower threshold (falling edge
   for VO1, rising edge for VO2).
4. The selector resets into freewheel, so no pulse after reset starts from a running tank.
5. The guard closes S0X when AC passes a rail by 0.4 V. It is a fault path, armed after reset, and every
   whole-circuit run prints its event count.

The plan's lighter law (stops at a 90 mA tap, freewheel only above a reserve level, fast-stop mode only at
light load) was studied first and gave the better PCE but the worse regulation at 1 kohm, so the first circuit
holds fast-stop mode at all loads. The stop taps of the active diodes are built but unused in this law, and
the output comparators have no reserve level.

Thresholds
----------
.. list-table::
   :header-rows: 1

   * - Level
     - VO1 (V)
     - VO2 (V)
   * - lower (FULL falls)
     - 1.200
     - 2.500
   * - upper (FULL rises)
     - 1.205
     - 2.510

.. list-table:: Active-diode thresholds (switch V_ds)
   :header-rows: 1

   * - Threshold
     - MN (mV)
     - MP (mV)
   * - on
     - -40
     - +40
   * - off
     - -5
     - +5
   * - stop (90 mA)
     - -63
     - +90

Output comparator trim
----------------------
Each output comparator has a 5-bit sign-magnitude offset trim. Binary-weighted current sinks of 0.2 uA a
unit are steered into one load node of the preamp, so the upper level moves by about 0.52 mV a code at VO1
and 1.09 mV a code at VO2. The production trim in ``tools/trim.py`` measures both levels at 27 C and 2.5 V
with the trims at 0 and at both ends, predicts each trim from a straight line, and keeps the measured trim
closest to the level.

.. list-table:: out_comp ports, in netlist order
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VS
     - in
     - sensed voltage (VO1, or DIV from vo2_divider)
   * - VREF
     - in
     - 1.2 V reference
   * - VDDA, VSS
     - supply
     -
   * - VBN, VBP
     - in
     - bias (VBP is not used)
   * - TRIM4
     - in
     - trim sign, high raises the upper level
   * - TRIM3 to TRIM0
     - in
     - trim magnitude, 0 to 15
   * - FULL
     - out
     - high above the upper level until the input falls below the lower level

.. list-table:: Comparator levels, tt, schematic
   :header-rows: 1

   * - Figure
     - VO1 (mV)
     - VO2 (mV)
   * - untrimmed upper level, 20 samples (out_comp_threshold)
     - -5.5 to +1.7
     - -10.8 to +12.1
   * - trimmed upper level over 2.375 to 2.625 V and -20 to 85 C, 20 samples (out_trim)
     - -1.65 to +0.65
     - -2.5 to +1.3
   * - hysteresis, nominal
     - 5.7
     - 13.0

Behavioural study
-----------------
``model/study.py`` runs the bench link (transmitter, coupled coils, C2 less 10 pF of macro capacitance, 10 nF
outputs, loads) with switches of fixed on resistance (MN 0.7, MP 1.0, S0X 0.4 ohm), body diodes at 0.6 V, and
comparators with these delays unless a run sets others: FULL 2 ns, reserve 5 ns, active-diode turn-on 2 ns and
turn-off 3 ns, fast stop 1.5 ns after FULL, freewheel request 2 ns, dead time 2 ns, guard 3 ns, minimum on time
4 ns. The stop path it assumes is FULL plus fast stop, 3.5 ns. Each case starts from the link state that the
transistor decks use. PCE subtracts 180 uA at 2.5 V and the gate charge of every switching event (MN 5 pF, MP
10 pF, S0X 43 pF at 2.5 V). Switch stress is the larger of V(VO2) - V(AC) and V(AC). All figures below are
model figures; the cases are k = 0.03 with 1 kohm (weak), k = 0.05 with 1 kohm (pce) and k = 0.08 with
10 kohm (strong), each over 100 cycles.

.. list-table:: Laws and delays studied (error is the larger output deviation, in %)
   :header-rows: 1

   * - Run
     - Weak
     - Pce (PCE %)
     - Strong
   * - plan's law, ``python3 model/study.py``
     - 10.83
     - 23.12 (56.6)
     - 4.66
   * - plan's law with stops at once and reserve at 1.210 V and 2.520 V,
       ``--set n_stop=-0.2 --set p_stop=0.3 --set vo1_reserve=1.21 --set vo2_reserve=2.52``
     - 5.11
     - 18.48 (55.5)
     - not run
   * - built law, ``--set always_fast=1 --set fast_clear_cycles=0``
     - 6.97
     - 5.39 (29.5)
     - 4.66
   * - built law with levels at 1.215/1.220 V and 2.515/2.525 V, ``--set always_fast=1 --set
       fast_clear_cycles=0 --set vo1_low=1.215 --set vo1_high=1.22 --set vo2_low=2.515 --set vo2_high=2.525``
     - 5.71
     - 5.39 (30.9)
     - 5.98
   * - built law with the block delays measured in the first circuit (FULL 4.5 ns, turn-on 7 ns, turn-off
       8 ns), ``--set always_fast=1 --set fast_clear_cycles=0 --set t_full=4.5e-9 --set t_fast_stop=1.4e-9
       --set t_ad_on=7e-9 --set t_ad_off=8e-9``
     - 7.43
     - 9.65 (38.2)
     - 12.89
   * - built law with the delays the blocks aim for (FULL 2 ns, turn-on 3 ns, turn-off 4 ns)
     - 6.56
     - 6.52 (29.3)
     - 5.75

.. list-table:: Built law, ``python3 model/study.py --set always_fast=1 --set fast_clear_cycles=0``
   :header-rows: 1

   * - Case
     - VO1 min
     - VO1 max
     - VO2 min
     - VO2 max
     - Error %
     - Guard events
     - S0X entries a cycle
     - PCE %
   * - weak
     - 1.1163
     - 1.2295
     - 2.3861
     - 2.5498
     - 6.97
     - 0
     - 0.38
     - 46.3
   * - pce
     - 1.1353
     - 1.2408
     - 2.4186
     - 2.6206
     - 5.39
     - 0
     - 0.67
     - 29.5
   * - strong
     - 1.1936
     - 1.2559
     - 2.4924
     - 2.5871
     - 4.66
     - 0
     - 0.18
     - (not judged)

Findings
--------
Only the light-load case meets 5 % in the model, and only when the stop path is near 3.5 ns. At 1 kohm no law
of this family meets the regulation rows, and none meets regulation and PCE together, so regulation_weak and pce
stand unmet; the runs above are the first recorded attempt on both rows.

The cause is the tank's energy. An early stop does not dissipate the energy that the diode would have taken,
so the tank swings past the rail, enters the next clamp at a higher current (120 to 160 mA at k = 0.03), and
the wait for the stop level delivers up to 80 mV more than the window holds. Freewheel is the only path that
refuses power, and leaving it costs about a cycle of restart at k = 0.03 because the coil current in
freewheel is small and out of phase with the clock. Fast stops bound the highs but discharge C2 at every stop
(1.3 nJ each), which costs 25 to 40 points of PCE.

The built law was chosen for regulation, the target of the first circuit, and because its selector needs two
flip-flops instead of seven, which matters in the whole-circuit runs. Two changes are open for the next
attempt: parking the tank's energy in C2 by opening SCM while S0X holds the coil current, so that a stop
neither dissipates the energy nor needs a restart, and a stop threshold that tracks the switch's on
resistance.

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
holds fast-stop mode at all loads. The stop tap and the reserve level are built but unused in this law.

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
   * - reserve
     - 1.232
     - 2.567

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

Behavioural study
-----------------
``model/study.py`` runs the bench link (transmitter, coupled coils, C2 less 10 pF of macro capacitance, 10 nF
outputs, loads) with switches of fixed on resistance (MN 0.7, MP 1.0, S0X 0.4 ohm), body diodes at 0.6 V, and
comparators with these delays: FULL 2 ns, reserve 5 ns, active-diode turn-on 2 ns and turn-off 3 ns, fast
stop 1.5 ns after FULL, freewheel request 2 ns, dead time 2 ns, guard 3 ns. The stop path it assumes is FULL
plus fast stop, 3.5 ns. Each case starts from the link state that the transistor decks use, and PCE subtracts
180 uA at 2.5 V and the gate charge of every switching event (MN 5 pF, MP 10 pF, S0X 43 pF at 2.5 V).

.. list-table:: Built law, ``python3 model/study.py`` (model)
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
   * - k = 0.03, 1 kohm
     - 1.1158
     - 1.3300
     - 2.3584
     - 2.7064
     - 10.83
     - 0
     - 0.22
     - 70.5
   * - k = 0.05, 1 kohm
     - 1.1014
     - 1.4775
     - 2.4034
     - 2.9801
     - 23.12
     - 0
     - 0.27
     - 56.6
   * - k = 0.08, 10 kohm
     - 1.1936
     - 1.2559
     - 2.4924
     - 2.5871
     - 4.66
     - 0
     - 0.18
     - (not judged)

.. list-table:: Fast-stop mode held at every stop, ``python3 model/study.py --set always_fast=1 --set fast_clear_cycles=0`` (model)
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
   * - k = 0.03, 1 kohm
     - 1.1163
     - 1.2295
     - 2.3861
     - 2.5498
     - 6.97
     - 0
     - 0.38
     - 46.3
   * - k = 0.05, 1 kohm
     - 1.1353
     - 1.2408
     - 2.4186
     - 2.6206
     - 5.39
     - 0
     - 0.67
     - 29.5
   * - k = 0.08, 10 kohm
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
Only the light-load case meets 5 % in the model. At 1 kohm no law of this family meets the regulation rows,
and none meets regulation and PCE together, so regulation_weak and pce stand unmet as their first recorded
attempt (see the design failures).

The cause is the tank's energy. An early stop does not dissipate the energy that the diode would have taken,
so the tank swings past the rail, enters the next clamp at a higher current (120 to 160 mA at k = 0.03), and
the wait for the stop level delivers up to 80 mV more than the window holds. Freewheel is the only path that
refuses power, and leaving it costs about a cycle of restart because the clock edge falls near a zero of the
freewheel current. Fast stops bound the highs but discharge C2 at every stop (1.3 nJ each), which costs 25
to 40 points of PCE.

The law kept for the first circuit is the built law, which meets the light-load row and gives the better
PCE. Two changes are open for the next attempt: a freewheel release timed to the peak of the coil current
rather than the clock edge, which would shorten the restart, and a stop threshold that tracks the switch's
on resistance.

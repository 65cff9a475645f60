Control law
===========

HAWDOR regulates in voltage mode. Each active diode conducts in its own half of the tank voltage, the
output comparators decide when an output is full, and the state selector freewheels the coil through S0X
when both outputs have enough charge. The law below is the one built in the first circuit, and it is the law
of the macro. A second circuit that parks the tank instead of discharging C2 at a stop was studied and built
once (see Parking), and was not adopted.

Rules
-----
1. A full output ends its diode's conduction at once (fast stop), and S0X closes after the dead time, so the
   coil keeps its current and C2 is discharged. The behavioural study assumes a minimum on time of 4 ns. The
   active-diode chains have none: a conduction started by a slowly rising V_ds can end at once, and the body
   diode then carries that half.
2. At a clock edge, freewheel is entered when both outputs are full. The edges lie near zeros of the tank
   voltage.
3. Freewheel is left at the edge that starts the half of an output below its lower threshold (falling edge
   for VO1, rising edge for VO2).
4. The selector resets into freewheel and holds it for three rising edges after reset, so no pulse after
   reset starts from a running tank.
5. The guard closes S0X when AC passes a rail by 0.4 V. It is a fault path, armed after reset, and every
   whole-circuit run prints its event count.

The plan's lighter law (stops at a 90 mA tap, freewheel only above a reserve level, fast-stop mode only at
light load) was studied first and gave the better PCE but the worse regulation at 1 kohm, so the first circuit
holds fast-stop mode at all loads. The stop taps of the active diodes are built but unused in this law, and
the output comparators have no reserve level.

Before reset release
--------------------
Until ``bias_por`` releases reset, the rectifier is a passive doubler on the body diodes of MN and MP. VO1 stays
below the selector's logic threshold for most of this time, so the selector cannot set its outputs. The four
``shift_up`` level shifters therefore hold fw_h, en_n_h, en_p_h and fast_h low while RSTN is low, whatever their
inputs are, so the drivers of S0X, MN and MP hold their gates off. The guard is disarmed. SCM's gate is driven by ``scm_pump`` from AC and is
held no lower than a diode below VDRV, and the start devices across SCM, each diode-connected through 2 kohm,
return C2's current while SCM is still off.

S0X's gate is held at VSS by its final driver stage once VDRV passes about 0.6 V. Below that, GF follows AC
through S0X's gate capacitance and reaches 0.39 to 0.50 V above VO1, where S0X carries at most 0.5 mA. While
MN's body diode holds AC below VSS, S0X sees up to 0.86 V from gate to AC and carries part of that current from
VO1 (``make startup`` at commit 22d5920, and a DC run of S0X alone at each corner's peak, schematic). The shifted
outputs stay below 0.12 V before release in those runs.

When VO2 passes the over-voltage level (2.6 V) before release, the freewheel is entered in this order:

1. ``bias_por`` raises OVP, which stops the pump, pulls SCM's gate to VSS and opens the gate's path to VDRV.
2. ``fw_driver`` passes the request once SCM's gate is sensed below 0.65 V, and S0X closes. In the gap the
   start devices carry the coil current through C2, which keeps CT within about 2 V of VO1.
3. When VO2 falls back below the level, S0X opens at once and SCM's gate returns to VDRV.

At release the start devices are switched off, with their gates tied to the lower of CT and VO1, SCM's gate
is joined to VDRV, the over-voltage comparator is switched off, and the rules above apply.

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
``model/study.py`` runs the bench link (transmitter, coupled coils, C2 less the macro capacitance at AC, 10 nF
outputs, loads) with switches of fixed on resistance (MN 0.7, MP 1.0, S0X 0.4 ohm), body diodes at 0.6 V, and
comparators with these delays unless a run sets others: FULL 2 ns, reserve 5 ns, active-diode turn-on 2 ns and
turn-off 3 ns, fast stop 1.5 ns after FULL, freewheel request 2 ns, dead time 2 ns, guard 3 ns, minimum on time
4 ns. The stop path it assumes is FULL plus fast stop, 3.5 ns. Each case starts from the link state that the
transistor decks use. PCE subtracts 180 uA at 2.5 V and the gate charge of every switching event (MN 5 pF, MP
10 pF, S0X 43 pF at 2.5 V). Switch stress is the larger of V(VO2) - V(AC) and V(AC). All figures below are
model figures; the cases are k = 0.03 with 1 kohm (weak), k = 0.05 with 1 kohm (pce) and k = 0.08 with
10 kohm (strong), each over 100 cycles. The macro capacitance is 17 pF from the built law rerun onwards and
10 pF in the rows above it. Every command starts with ``python3 model/study.py``, and the light-mode rows
also set ``always_fast=1`` and ``fast_clear_cycles=0``.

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
   * - built law rerun, ``--set always_fast=1 --set fast_clear_cycles=0``
     - 6.96
     - 5.35 (29.6)
     - 4.66
   * - built law, one half out of freewheel at every load, ``--set always_fast=1 --set fast_clear_cycles=0
       --set single_half=1``
     - 86.37
     - 80.98 (-58.2)
     - 2.73
   * - light mode, ``--set light_set=5 --set light_clear=3 --set light_start=2``
     - 6.96
     - 5.35 (29.6)
     - 2.73
   * - built law with FULL at 3 ns, ``--set always_fast=1 --set fast_clear_cycles=0 --set t_full=3e-9``
     - 6.63
     - 8.13 (30.4)
     - 6.20
   * - light mode with FULL at 3 ns, ``--set light_set=5 --set light_clear=3 --set light_start=2 --set
       t_full=3e-9``
     - 6.63
     - 8.13 (30.4)
     - 3.58
   * - built law with FULL at 3 ns and fast stop at 2 ns, ``--set always_fast=1 --set fast_clear_cycles=0
       --set t_full=3e-9 --set t_fast_stop=2e-9``
     - 6.63
     - 8.30 (30.4)
     - 6.16
   * - light mode with FULL at 3 ns and fast stop at 2 ns, ``--set light_set=5 --set light_clear=3 --set
       light_start=2 --set t_full=3e-9 --set t_fast_stop=2e-9``
     - 6.63
     - 8.30 (30.4)
     - 3.60
   * - built law with the measured block delays, ``--set always_fast=1 --set fast_clear_cycles=0 --set
       t_full=4.5e-9 --set t_fast_stop=1.4e-9 --set t_ad_on=7e-9 --set t_ad_off=8e-9``
     - 7.39
     - 9.63 (37.8)
     - 12.86
   * - light mode with the measured block delays, ``--set light_set=5 --set light_clear=3 --set light_start=2
       --set t_full=4.5e-9 --set t_fast_stop=1.4e-9 --set t_ad_on=7e-9 --set t_ad_off=8e-9``
     - 7.39
     - 9.63 (37.8)
     - 7.69
   * - light mode cleared at the start, ``--set light_set=5 --set light_clear=3``
     - 6.96
     - 5.35 (29.6)
     - 4.66
   * - light mode set at the start, ``--set light_set=5 --set light_clear=3 --set light_start=1``
     - 19.36
     - 15.53 (29.6)
     - 2.73
   * - light mode set after 3 and cleared after 1 rising edge, ``--set light_set=3 --set light_clear=1 --set
       light_start=2``
     - 6.96
     - 5.35 (29.6)
     - 4.66
   * - light mode set after 4 and cleared after 2 rising edges, ``--set light_set=4 --set light_clear=2 --set
       light_start=2``
     - 6.96
     - 5.35 (29.6)
     - 2.73
   * - light mode set by a freewheel interval of 3 cycles and cleared after 4 halves without both outputs
       full, ``--set light_set_cycles=3 --set light_clear_halves=4 --set light_start=2``
     - 6.96
     - 5.35 (29.6)
     - 2.73
   * - as above with an interval of 2 cycles, ``--set light_set_cycles=2 --set light_clear_halves=4 --set
       light_start=2``
     - 6.96
     - 5.35 (29.6)
     - 2.73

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

Light mode
----------
In light mode a release from freewheel delivers exactly one half. Freewheel is left at the edge that starts
the half of a low output, as in rule 3, and is entered again at the next edge whatever the FULL levels are, so
no conduction starts from a running tank. At k = 0.08 with 10 kohm that removes the overshoot of a pulse that
follows a half still ringing (VO1 1.2559 V in the built law, 1.2327 V in light mode). At 1 kohm every half
then costs a restart of more than a cycle, so the mode must stay cleared at heavy load.

The detector in the state selector contains a mode flip-flop (LIGHT) and a 3-bit counter (COUNT), both clocked
by the rising CLK edge and reset to 0. At every rising edge FULL1 and FULL2 are sampled and ANDed. If the
result equals LIGHT, COUNT is cleared. Otherwise COUNT is incremented, and LIGHT toggles with COUNT cleared
when the sample is the fifth in a row with LIGHT low or the third in a row with LIGHT high. While LIGHT is
high the running state lasts one half, so the freewheel decision becomes ``fw_q ? full2 : (both_full |
light)`` at the rising edge and ``fw_q ? full1 : (both_full | light)`` at the falling edge. The stop path (hold, en_n, en_p and fw) is unchanged. Both outputs full at a rising edge means
that the selector enters or stays in freewheel there, so five samples in a row is a freewheel interval of at
least five cycles. The weak and pce cases never have two in a row, and the strong case has about seven. In
light mode the strong case has at most two rising edges in a row with an output below its upper level, so
three never clears the mode there, while the weak and pce cases started in light mode clear it after three
cycles. A sketch of this selector, synthesised by the flow of ``synth/selector.tcl``, has 36 cells with 6
flip-flops, against 14 cells with 2 flip-flops for the built selector, and the version with a 2-bit counter
(set after 4, cleared after 2) has 26 cells. ``rtl/selector.sv`` still holds the built law.

The mode was built once in the selector (39 cells with the settling register) and run on transistors at
k = 0.08 with LIGHT preset high (hand run of regulation_strong at tt on commit 3dc40d5 with that selector,
schematic). It gave 6.7 % against 6.58 % without it. The half that follows a freewheel does not reach VO2 in the
transistor circuit, because the restarted tank needs more than a half before MP conducts, so three rising
edges pass without both outputs full, the mode clears and the next VO1 half starts from a running tank again.
The mode was therefore not kept.

The decks must preset LIGHT as regulation holds it, high with the freewheel start (k = 0.08, 10 kohm) and low
with the running starts, and COUNT at 0 (``light_start=2`` in the study). In 100 cycles the mode stays high in
the strong case and never sets in the weak and pce cases. With LIGHT low at the start, the strong case keeps
the built law's figure (4.66 %, and 6.16 % with the 3 ns FULL and 2 ns fast stop), because its first pulses
come before five freewheel cycles have passed. With LIGHT high at the start, the weak case clears the mode
after three cycles, but the restarts run by then take VO1 down to 0.968 V by cycle 4.6. After a reset the mode
is therefore low, and the first light-load pulses after reset are those of the built law.

The detector was also run at two loads between the judged cases (``pce_3k`` and ``weak_10k`` in the study).
The error is given in %, and the slow stop path is FULL at 3 ns with the fast stop at 2 ns.

.. list-table:: Loads between the judged cases
   :header-rows: 1

   * - Run
     - k = 0.05, 3 kohm
     - same, slow stop path
     - k = 0.03, 10 kohm
     - same, slow stop path
   * - built law
     - 5.09
     - 5.73
     - 3.14
     - 3.98
   * - light mode, set after 5 and cleared after 3
     - 5.09
     - 5.73
     - 3.09
     - 3.49
   * - light mode, set after 4 and cleared after 2
     - 5.09
     - 5.72
     - 2.59
     - 3.29
   * - freewheel interval of 3 cycles, cleared after 4 halves
     - 5.09
     - 7.35
     - 2.81
     - 3.77
   * - freewheel interval of 2 cycles, cleared after 4 halves
     - 7.04
     - not run
     - 2.81
     - not run

The commands are those of the variant table with the cases ``pce_3k weak_10k`` and, for the slow stop path,
``--set t_full=3e-9 --set t_fast_stop=2e-9``. Single-half operation at every load gives 55.85 % at k = 0.05
with 3 kohm and 37.56 % at k = 0.03 with 10 kohm, so it is not a light-load law by itself.

Set after 5 and cleared after 3 is the chosen setting. A clear after a single rising edge drops the mode
inside every strong episode and gives back the built law's 4.66 %. The 2-bit version matches it in the judged
cases but leaves the mode nine times in 100 strong cycles and, with the slow stop path, enters it at
k = 0.05 with 3 kohm, where VO1 falls to 1.137 V instead of 1.164 V. The detector that counts the freewheel
interval and the halves run before both outputs are full again needs a counter on both clock edges, and
with the slow stop path it enters the mode at k = 0.05 with 3 kohm, where the error rises to 7.35 %. With the measured block delays the
strong case improves from 12.86 % to 7.69 % but still fails, because a 5.9 ns stop path overshoots even from
freewheel.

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

Light mode keeps the strong case inside 5 % with a 5 ns stop path (3.60 %) and leaves the weak and pce cases
exactly as the built law has them. It has been studied in the model only and is not in the selector.

Parking
-------
The parking circuit described here was built once on transistors (commit 8a8d90f) and is not in the macro,
because no parking law held the three judged cases in the model and the transistor circuit could not finish a
whole-circuit run (design failures, "Parking circuit too slow for a whole-circuit run").

A park holds the tank's charge in C2 while the coil current runs in S0X. It is entered by a cut: when an
output is full while its own diode conducts, that diode stops, SCM opens, and S0X closes once SCM and both
diodes are sensed off. A release opens S0X and closes SCM once S0X is sensed off. Both directions are
break-before-make with about 1 ns of dead time, and the body diode of the conducting switch carries the coil
current in the gap. S0X and SCM are therefore never on together, and C2 never sees S0X. The over-voltage
request before reset release takes the same path, with scm_pump stopped by it.

.. list-table:: Parking law as built
   :header-rows: 1

   * - Event
     - Rule
   * - cut
     - FULL1 while MN conducts, or FULL2 while MP conducts, sets the cut latch in ``fw_driver`` at once; the
       selector's park clears the latch
   * - park at an edge
     - both outputs full at a clock edge
   * - release
     - at the edge that starts the half of an output below its lower level (rising edge for VO2, falling
       edge for VO1)
   * - light mode
     - set by five rising edges in a row with both outputs full, cleared by three in a row without; while set,
       a release runs one half and the tank parks again at the next edge
   * - after reset
     - park held for three rising edges, except while both outputs are below their levels

The cut latch acts on the selector through the asynchronous clear of both park flip-flops, which reads as
park, so the selector needs no clock edge to follow a cut. The selector has 42 cells with 9 flip-flops.

.. list-table:: Selector registers preset by the decks (tools/gen_benches.py)
   :header-rows: 1

   * - Register
     - k = 0.03 and 0.05, running start
     - k = 0.08, freewheel start
     - release bench
   * - fw_q_rise, fw_q_fall
     - 1, 0 (running)
     - 0, 0 (park)
     - 0, 0 (park)
   * - ready_q1 to ready_q3
     - 1
     - 1
     - 0
   * - light_q
     - 0
     - 1
     - 0
   * - count_q
     - 0
     - 0
     - 0

``model/park.py`` studies this law. It runs the link of ``study.py`` with SCM in series with C2. While SCM is
open the AC node carries only the coil current (its 17 pF is left out), so AC follows from the switch that
takes the current. The delays are those measured in the first circuit: FULL 2.5 ns, active-diode decision and
driver 5 ns, stop of a diode by FULL 1.5 ns, cut request 0.5 ns, SCM sensed off 1.5 ns after a request, 1 ns of
dead time, S0X carrying the current 1 ns after its gate rises, and 3 ns from a clock edge to the driver. The
stop path from the FULL crossing to S0X carrying the current is then about 6.5 ns. Switches are MN 0.7, MP 1.0,
S0X 0.4 and SCM 0.3 ohm, with body diodes at 0.65 V and 0.3 ohm. PCE takes off 125 uA at 2.5 V, 0.25 nJ for S0X
and 0.31 nJ for SCM at every park, and SCM's conduction loss. The model has no guard, so it counts no guard
events and reports the charge that passed the body diodes instead. CT (bottom plate of C2) is reported because
a release into the rail opposite to the one C2 was parked at lifts it far past the rails. Every command starts
with ``python3 model/park.py`` and runs 100 cycles from the decks' start states.

.. list-table:: Parking law as built, ``--set release=0 --set light=2``, model
   :header-rows: 1

   * - Case
     - VO1 min
     - VO1 max
     - VO2 min
     - VO2 max
     - Error %
     - Parks a cycle
     - Body diode nC
     - CT (V)
     - PCE %
   * - weak
     - 1.1118
     - 1.2432
     - 2.3291
     - 2.5434
     - 7.35
     - 0.51
     - 6.89
     - -2.07 to 4.44
     - 34.8
   * - pce
     - 1.1043
     - 1.2867
     - 2.3216
     - 2.5912
     - 7.97
     - 1.14
     - 25.41
     - -2.41 to 4.78
     - 2.3
   * - strong
     - 1.1952
     - 1.2592
     - 2.4912
     - 2.5693
     - 4.93
     - 0.31
     - 8.65
     - -2.12 to 5.08
     - (not judged)
   * - k = 0.05, 3 kohm
     - 1.1738
     - 1.3004
     - 2.4079
     - 2.6087
     - 8.37
     - 0.83
     - 18.63
     - -2.43 to 4.89
     -
   * - k = 0.03, 10 kohm
     - 1.1821
     - 1.2648
     - 2.4892
     - 2.6024
     - 5.40
     - 0.31
     - 3.92
     - -2.17 to 4.66
     -
   * - k = 0.08, 3 kohm
     - 1.1822
     - 1.3220
     - 2.4749
     - 2.6230
     - 10.17
     - 0.46
     - 13.33
     - -2.40 to 5.06
     -

The pce case loses 4.87 mW in S0X and SCM gate charge, 1.77 mW in SCM conduction and 1.15 mW in the body
diodes against 7.18 mW into the loads, which is why its model PCE is near zero.

.. list-table:: Parking variants, error % (weak / pce / strong), model
   :header-rows: 1

   * - Variant
     - Error %
   * - release only at an edge of the side that C2 is parked on (``python3 model/park.py``)
     - 9.49 / 12.78 / 44.03
   * - release at the edge of a low output, no light mode (``--set release=0``)
     - 9.98 / 8.34 / 5.07
   * - as built, but parked at an edge whose half belongs to a full output (``--set release=0 --set light=2
       --set edge_park=2``)
     - 6.99 / 16.92 / 4.93
   * - heavy-load cut released 3 ns after S0X takes the current (``--set short_park=3e-9``)
     - 7.34 / 7.75 / not run
   * - the same after 20 ns (``--set short_park=20e-9``)
     - 9.65 / 7.08 / not run
   * - light mode always, tails not cut (``--set release=0 --set light=1 --set light_cut=0``)
     - not run / not run / 6.00
   * - as built, but a cut only stops the diode and the tank runs on through C2 (``--set release=0 --set
       light=2 --set cut_park=0``)
     - 7.12 / 10.80 / 21.89

No law of this family meets 5 % in the three judged cases in the model, so the selector holds the one with
the best strong case and the weak and pce rows stay unmet. The parked-side release avoids the CT excursion but
locks up at k = 0.08: the tank is parked on the VO2 side while only VO1 is low, every release at a rising
edge goes into the full VO2 and is cut again, and VO1 falls to 0.67 V. What the runs show:

1. The coil current in a park turns toward the other rail within about a quarter cycle, because the parked tank
   is a quarter cycle ahead of the running one. A release at a clock edge therefore often sends the current
   to the rail opposite to C2's, which costs no energy but puts CT 2 V below VSS or 2 V above VO2 for the dead
   time. On transistors that is more than 3.3 V across SCM.
2. At k = 0.03 the body-diode interval of a cut already stops most of the coil current, so a short park keeps
   the tank running but gains little over an early stop, and every event costs about 0.56 nJ of gate charge.
3. A stop path of 6.5 ns leaves VO1 up to 82 mV above its FULL level in the pce case (1.2867 V).
4. A release from a park of a cycle restarts the tank more than a cycle before the needy output conducts
   again, which is the restart cost found before.

A law that releases a parked tank at a quarter cycle after the edge of its parked side, when the tank would be
at its peak, would restart in phase and into its own rail. It needs a delayed clock or a zero-current sense on
S0X, which the macro does not have, and it was not studied.


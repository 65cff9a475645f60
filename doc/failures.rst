Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run that made them.

Floating switch bodies in the operating point
---------------------------------------------
The first operating point of ``power_stage`` put the isolated bodies of S0X and SCM at -5.8 V and drew 0.4 A
from VO2 (hand run of the cell with AC, CT and VO1 at 1.2 V, schematic). With AC equal to VO1 both body
switches are off, so the body has no DC path and the solver settled on a reverse-breakdown solution. Fix: an
rhigh bleed of about 200 kohm from each body to VO1, and a ``.nodeset`` of both bodies in the whole-circuit
decks. The AC-node capacitance of the cell then reads 8.9 pF at 1.2 V (same run), which the benches take off C2.

Active diode turned off by a stale off comparator
-------------------------------------------------
In the behavioural study the off comparator still reported "off" for a few nanoseconds after the on
comparator fired, because the input had passed the off threshold only just before, so every conduction ended
at once and the tank swung into the body diodes (``model/study.py``, k = 0.08, VO1 1.57 V). Fix, in the
behavioural study only: a minimum on time of 4 ns, during which only EN low or a fast stop can turn the switch
off. The active-diode chains were built without it. Their ON is held only by hold = NAND(permb, onb), so it lasts
as long as the comparator agrees, and a conduction started by a slowly rising V_ds can end at once and leave
that half to the body diode.

Control law out of reach at k = 0.03 and k = 0.05 (first attempt on regulation_weak and pce)
-----------------------------------------------------------------------------------------------
The baseline law (stops at 90 mA against a fixed tap, freewheel only above reserve) does not hold either
output at 1 kohm. Each early stop leaves energy in the tank, the next clamp entry comes at a higher current
(120 to 160 mA at k = 0.03), and the wait for the current to fall to the stop level delivers up to 80 mV more.
Outputs reach VO1 1.33 V and VO2 2.71 V at k = 0.03 and 1.48 V and 2.98 V at k = 0.05
(``python3 model/study.py``, model). Holding fast-stop mode at every stop caps the highs (VO1 1.23 V) but each
stop discharges C2, so PCE falls to 30 to 46 %, and the restart after a freewheel still takes VO1 to 1.116 V
at k = 0.03 (``python3 model/study.py --set always_fast=1 --set fast_clear_cycles=0``, model). No law of this
family meets regulation and PCE together; the control law document gives the numbers.

Start diodes too resistive
--------------------------
The kit's dpantenna diodes chosen as the start diodes across SCM carry 48 ohm of series resistance at
60 x 60 um (the model's rs scales with area), so they could not return 100 mA of tank current, and their sharp
knee stopped the whole-circuit transient at reltol 1e-3. Fix: two diode-connected sg13_hv NMOS of 400 um in
anti-parallel, whose channel conducts from about 0.6 V.

Isolated-well diodes stall the transient
----------------------------------------
The isolbox model under S0X and SCM (a 100 nA high-injection knee and a breakdown with nbv = 0.1) stopped the
whole-circuit transient with "timestep too small" each time the switched body moved (hand runs of
regulation_weak, 0.3 us, reltol 1e-3 and a 2 ns maximum step). Fix, for simulation only: the isolbox instances
are left out of the power_stage schematic and a note beside S0X says so. The body nodes keep their switches
and bleeds.

``power_stage`` now carries a stand-in for these junctions: a linear capacitor (13 pF for S0X, 17 pF for SCM)
and a plain diode from each p-well to its deep n-well, with both deep n-wells on VO2. The plain diode has no knee
and no breakdown, and the load_step deck finds its operating point with it, where the kit's antenna diode did
not (hand run of that deck to 5 ns, commit 3d32683, schematic). With the wells in place the 20 um body switches
were too slow: an AC edge of 1 V/ns left the S0X body 1.31 V above AC for 3 ns, and the bodies took 8.7 and
19.7 ns to follow AC and CT (well_standin with 20 um switches, hand run, tt, schematic). Fix: body switches of
400 um (S0X) and 500 um (SCM). A body now rises at most 0.65 to 0.74 V above AC or CT, for 0.38 to 0.62 ns, and
follows within 0.22 ns (well_standin at the four corners, commit 6806f4d, schematic). The stand-in adds 17 pF at
AC while AC is more than a threshold below VO1 (26.3 pF against 9.2 pF for the power stage at AC 0.6 V and
6.78 MHz, hand run, tt), which the decks do not take off C2. It also costs run time: 0.3 us of the load_step
deck took 159 s of analysis against 148 s for the previous circuit (hand runs side by side, tt, schematic).
With the plain diodes, the operating point of regulation_strong failed at slow_cold and slow_hot ("trouble
with dwell-instance d.xdut.xpower.dbf", ``signoff sim`` of commit 42cbfce, schematic), as the kit's antenna
diode had failed in the load_step deck before. Fix: the diodes are left out and the capacitors stay, since
with the deep n-wells on VO2 the junctions are reverse-biased in every state and their diodes only carry
leakage. All four corners then passed the operating point (``signoff sim`` runs of regulation_strong,
schematic).

Whole-circuit run over ten minutes
----------------------------------
A 100-cycle whole-circuit run does not fit in ten minutes on one thread, which the plan counts as its own
failure. Device evaluation of the kit's PSP and r3_cmc models costs about 11 ms an iteration for the 530 MOS
and 70 resistors of the macro, and each switching event of the power stage takes 60 to 250 time points. A
0.3 us window took 96 s at reltol 1e-4 and 40 s at reltol 1e-3 with trtol 20 (hand runs of regulation_weak at
tt, schematic), and reltol 1e-3 later stopped the runs outright. The selector was cut from 34 to 14 cells with
the fast-stop law (20 with the settling register after reset). Since the faster active-diode chains, which switch cleanly, a run at reltol 1e-4 takes about
8 minutes for regulation_strong, 17 to 20 minutes for regulation_weak and 20 to 27 minutes for pce on one
thread, with the other cores busy (hand runs at tt, commits a7f602d to 57ebc0f, schematic). In CI twelve such runs share
the cores with the other benches and take up to about 40 minutes each, so the sign-off allows each
whole-circuit run 75 minutes. The CI time is printed by each CI run.

The first 0.75 us of regulation_strong at tt took 247 s of CPU with these settings, and 10364 time points over
the first 1.5 us, so a whole run needs roughly an hour on an idle core of this machine (hand runs of the
signoff decks with ``rusage``, commit 4321472, schematic). Two thirds of the points sit in the 5 to 20 ns
around each switching event, where every gate of the active-diode and driver chains switches in turn, and the
rest are held to the 0.5 ns ceiling. Over that window, a charge tolerance of 1e-13 in place of 1e-15 cut the
CPU time to 144 s with the same output extremes within 0.4 mV, and KLU cut another 20 %. Whole runs at tt with
both stopped with "timestep too small" on the transmitter node tx1, regulation_strong at 4.87 us and pce at
1.74 us, and the same with 1 pF on the transmitter nodes at 2.21 us and 1.15 us. In each case MN was still on
as the coil current crossed zero, and the step was cut from the 0.5 ns ceiling to 1e-21 s without
convergence. A 1 ns ceiling, reltol 3e-4 and a charge tolerance of 1e-12 stopped the same way within the first
0.75 us, and trtol 20 moved the VO1 peak by 13 mV. Runs at a charge tolerance of 1e-14 with KLU had not
finished after 28 minutes at tt. None of these settings was adopted, so the decks keep the settings that
finish at tt, and no whole-circuit run comes near ten minutes. Not fixed.

With ad_p extracted in every bench and the release and load_step decks at every corner, a clean-clone run of
``.ci/run`` (commit af979e1) had its first eight whole-circuit runs going side by side for over an hour:
regulation_strong finished at slow_hot after 62 minutes (7.75 %) and at slow_cold after 65 minutes (7.28 %),
regulation_weak stopped at slow_cold at 3.24 us after 31 minutes, and the four runs at tt and fast_hot had
not finished after 65 minutes, when the run was stopped by hand. At that rate the sign-off would take over two
hours, past CI's limit. Over the first 0.75 us of regulation_strong at tt, the extracted ad_p took 259 s of
device evaluation against 214 s for its schematic, with the same number of iterations, so its 1016 fF of
wiring costs about 20 % of every whole-circuit run (hand runs of the signoff decks, schematic and extracted
ad_p). Fix, for the sign-off's time only: the benches of ``signoff/hawdor.toml`` simulate ad_p's schematic,
which has the drawn unit segments, and the release and load_step decks stay out of the sign-off as make
targets. Both are on the pending list.

The trial sign-off of commit 31b9f20 (clean clone, ``.ci/run``, ad_p schematic, 75-minute limits) then ran
regulation_strong to its end at every corner in 50 to 65 minutes (``doc/runtime.rst``), while all four
regulation_weak runs reached the 75-minute limit without finishing; the pce runs were stopped by hand so that
the block benches could finish inside the session. Twelve such runs in two waves on eight cores do not fit
CI's 120 minutes. Fix, for CI's time only: regulation_strong keeps an 85-minute limit, and regulation_weak and
pce are stopped at 30 minutes, which fails their rows in every run. The rows that those runs met before
(stress_weak_typical and controller_current) are on the pending list with their last figures. Not fixed: the
whole-circuit runs need to become several times faster.

Cold start stalls below the reset release
-----------------------------------------
From empty outputs at k = 0.05 and 1 kohm, VO2 peaked at 0.95 V after 3.7 us and sat at 0.90 V at 12 us with
VO1 at 0.41 V, so reset was never released (hand run of benches/startup.sp for 12 us at tt, commit 40f85d6,
schematic). This is the stall the plan review predicted for a tank that SCM cannot return: before VDRV rises
SCM is off, and the diode-connected start devices need about 0.6 V each way, which detunes the tank.

Fix: ``scm_pump``, a two-stage charge pump from AC referred to VSS, drives SCM's gate while reset is held. At
reset release a PMOS joins the gate to VDRV and the pump's first flying node is grounded, so the pump stops.
The start devices are kept. During the start the gate carries about 0.4 V of ripple coupled from CT through
SCM's own gate capacitance, and its mean reaches 0.7 V above VO1 by 3 us. VO2 passed 2.2 V at 3.73 us, VO1
passed 1.0 V at 3.80 us and reset was released at 3.95 us, before VO2 reached the 2.6 V over-voltage level
(``make startup``, tt, commit 6af376a, schematic). That run stopped with "timestep too small" at 8.51 us,
during an MN conduction after the release. The same deck with a 0.5 ns maximum step ran to 29.4 us, where it
stopped the same way, and crossed both levels and released reset within 4 ns of the times above. Reset stayed released, and from
4.5 us on VO1 stayed within 1.10 to 1.28 V and VO2 within 2.44 to 2.72 V, with the gate within -49 to +78 mV of
VDRV.

The block bench (``benches/scm_pump.sp``, tt, schematic) drives AC with a sine about VO1 into the pump with
SCM as its load:

.. list-table::
   :header-rows: 1

   * - Tank amplitude (V)
     - 0.4
     - 0.5
     - 0.6
     - 0.8
     - 1.0
     - 2.0
   * - Gate above VO1 after 5 us, empty outputs (V)
     - 0.08
     - 0.33
     - 0.62
     - 1.00
     - 1.29
     - 2.04

At 1.95 V of amplitude, the largest before release, the gate stays below 2.5 V and no pump device sees more
than 2.59 V (tools/stress.py on the bench's stress.raw; 2.56 V with the ss models at -20 C and 2.60 V with the ff
models at 85 C). After
release the gate is within 10 uV of VDRV, and the pump takes 4.8 uW from the tank at 1.95 V of amplitude and
0.04 uA from VDRV. The pump's first capacitor then sits between AC and VSS, so the AC node of the macro reads
16.9 pF instead of 9.0 pF, and the benches take 17 pF off C2.

Cold start at k = 0.08 overshoots after reset release
-----------------------------------------------------
From empty outputs at k = 0.08 and 10 kohm, reset was released at 1.689 us with VO1 at 1.084 V, VO2 at 2.523 V
and 0.18 A in the coil (``make startup_strong``, tt, commit addd21f, schematic, judged by
``tools/startup_post.py``). The selector left reset in freewheel, but the falling clock edge 7 ns later found
VO1 below its FULL level and started the VO1 half with 0.22 A still in the coil. VO1 passed 1.2 V at 1.715 us,
FULL1 rose 5 ns later and S0X closed again at 1.724 us. VO1 peaked at 1.318 V and VO2, which rides on VO1
through C_O2, at 2.744 V. Freewheel then held both outputs while the loads drained them, so VO1 stayed above
1.26 V for 8.4 cycles after release and VO2 above 2.625 V for 9.8 cycles. The worst hv stress after release was
3.13 V on MP, with AC at -0.39 V against a gate at VO2. The run stopped with "timestep too small" at 4.351 us,
18 cycles after release, on the clock edge where the first VO1 half after the freewheel was due, so the verdict
is fail on both outputs and nothing later was seen.

Cause: the reset state holds freewheel only until the next clock edge, which is far too short to empty the
tank. An output below FULL at release therefore restarts from a running tank, which is the case S1 was meant to
rule out. Fix, in part: the selector now holds freewheel for three rising edges after reset, so the coil
current settles to its freewheel value first. The same deck then ran to its end, 56 cycles after release, with
VO1 at most 1.257 V, but VO2 reached 2.664 V and MN saw 3.33 V (``make startup_strong``, tt, commit 173209e,
schematic). Both come from single-output stops: with VO2 full, its half is stopped, the coil current drives AC
to 3.33 V before the guard closes S0X, and the following VO1 half starts at 0.15 A and lifts VO2 with VO1. The
verdict is still fail.

Before release, outside the judged window, node kmid of ``bias_por`` (between the two 40 um start PMOS) swung to
-7.4 V from 0.89 to 1.16 us, which put 8.6 V across XMSU1 (same run). This has not been examined.

Active-diode chains over 8 ns
-----------------------------
The first chains took 7.0 to 9.5 ns to turn off at slow_cold (ad_delay, schematic), because a current limiter
on the diode's source let the input node fall about 1 V during conduction and recover slowly. Fix: the limiter
moved between the cascode and the diode, the mirror went to 0.45 um with a 4x output, and the diode node now
stays put. The delays are 4.3 to 6.8 ns over the four corners (ad_delay at each corner, schematic).

Output comparator slow and offset
---------------------------------
FULL rose 4.4 to 5.7 ns after the input crossed its level, against the 3 ns of the full_delay row, and the
20-sample spread was -2.2 to +3.7 mV at VO1 and -3.8 to +13.9 mV at VO2 (out_comp_threshold, tt, 20 samples,
schematic). Most of the delay sat in the second stage, whose output node had to slew from the rail through
about 1 V on a few microamps, and in the preamp, whose 120 x 1 um pair loaded the cascodes. Fix: the preamp
runs at 16 uA a side into 30 kohm with l=0.5u inputs, the second stage uses 0.6 um devices on a 12 uA tail,
the hysteresis sink was scaled to the new preamp gm, and the divider's bottom capacitor and lower resistor
were resized for the smaller gate load, because the comparator's input gate had made the divider's fast
ratio 0.44 against its dc ratio of 0.48. An intermediate step with 12 uA a side and a 2/0.45 um second pair
(commit f2b1769) gave 2.79 ns (VO1) and 3.67 ns (VO2) but widened the spread to sigma 2.2 mV at VO1 and 5.2 mV
at VO2, so the trim became necessary. FULL now rises in 2.09 ns (VO1) and 2.47 ns (VO2) at tt and at most
2.89 ns at slow_hot (out_comp_threshold at each corner, schematic), at 81 uA for both comparators and the
divider. The offset is removed by a 5-bit trim per comparator, and the trimmed levels stay within -1.65 to
+0.65 mV at VO1 and -2.5 to +1.3 mV at VO2 over supply and temperature (out_trim, tt, 20 samples,
schematic).

Comparator operating point lost at slow_cold
--------------------------------------------
A diode clamp that held the second-stage output near 2.4 V made the operating point of out_comp_threshold
fail at slow_cold ("timestep too small" in the transient operating point, schematic), and it also moved the
upper level by -1.5 mV between 27 and 85 C. Fix: the clamp was removed, which cost no speed with the small
second stage. The bench also sets FULL low as a node hint, since both comparators start below their levels.

Untrimmed samples outside the bench's ramps
-------------------------------------------
With the trim pins at zero, 3 of 20 samples had a lower level below the start of the slow ramp, so FULL never
fell and no rising event was found (out_comp_threshold, tt, 20 samples, schematic). Fix: the slow ramps start
20 mV (VO1) and 40 mV (VO2) below the upper levels. The same cause stopped the comparator trim bench when the
end trims moved a level out of its sweep (out_trim, tt, 20 samples, 14 runs without a value), and its sweeps
now start 30 and 60 mV below the levels.

Whole-circuit runs stop with "timestep too small"
-------------------------------------------------
Hand runs of the whole-circuit decks at tt stopped before 100 cycles: at 1.07 us (weak), 1.86 us (pce) and
3.54 us (strong) with commit 642f48f, all at a fast stop, where S0X closed on a tank 1.45 V past VO1 and pulled
about 3 A out of C2. Fix: the S0X pull-up was cut from 1200 to 150 um, so the gate rises over a few ns and the
discharge is spread; the same weak case then ran past the point of failure. With that change the strong case
still stopped at 2.06 us (commit 40f85d6, reltol 1e-4), just after S0X had closed and the coil current crossed
zero. Not fixed.

The CI run of commit a7f602d stopped regulation_weak at 12.98 us at tt and at 2.95 us at slow_cold, and pce
at three corners, again with "timestep too small". Raising itl4 to 100 did not help. A 0.5 ns ceiling on the
time step let both regulation_weak decks through (10.77 % over 100 cycles at tt, hand run of the signoff deck),
but a pce deck still stopped at 5.66 us; adding abstol=1e-10, vntol=1e-5 and chgtol=1e-15 took it past that
point, at about 30 % more run time. Fix: the whole-circuit and start-up decks carry both.

Three decks still stop in the sign-off run of commit 173209e: regulation_weak at slow_cold at 2.80 us,
regulation_strong at slow_cold at 11.36 us and pce at fast_hot at 3.86 us. A 0.2 ns ceiling, or gmin raised
to 1e-11, took the weak slow_cold deck past 2.80 us to 4 us (hand runs of that deck, stopped at 4 us); neither
was run to the end or on the other decks, so neither is adopted yet.

Where the whole-circuit run time goes, and why faster settings stop
--------------------------------------------------------------------
The first microsecond of regulation_strong at tt took 219 s on an idle core (hand run of the sign-off deck of
commit 669525b with ``rusage all``, schematic). The netlist holds about 800 devices of the kit's compiled
models (434 sg13_hv MOS, 235 sg13_lv MOS in the selector, 112 resistors) and 4954 equations. Device evaluation
took 163 s of the 205 s of transient analysis, 5.9 ms an iteration, and the factor and solve steps the rest.
The run took 9332 time points (2231 rejected) at three iterations each. Of the 7101 accepted steps, 72 % were
shorter than 0.1 ns, in clusters of 50 to 900 points around each switching event: the level shifters, the
active-diode chains, FULL and the fw_driver interlock switch one after another, and each transition takes 20
to 40 points at 5 to 15 ps. Every clock edge took about 50 points even when no flip-flop changed state. The
other steps sat on the 0.5 ns ceiling. So the run time follows the number of switching events and the device
count, and no one block dominates.

Over the same microsecond, reltol 1e-3 took 3886 points and 134 s, a charge tolerance of 1e-14 4867 points,
trapezoidal integration 5531 points and trtol 14 5926 points. Over 3 us of pce at tt, reltol 1e-3 with a
charge tolerance of 1e-14 and itl4 50 ran about 3.5 times faster than the deck's settings (877 s of CPU on a
loaded machine). None of these runs a 100-cycle run in ten minutes, and none was robust. With reltol 1e-3,
a charge tolerance of 1e-14 and itl4 50, regulation_strong stopped at slow_hot at 74 ns, at fast_hot at
2.29 us and at slow_cold at 3.83 us (``signoff sim`` runs of these settings on commit 669525b, schematic).
With the default abstol and ``cshunt=1e-17`` added, hand runs passed the first two of those points, but the
twelve whole runs stopped elsewhere: pce at slow_hot (142 ns), slow_cold (98 ns) and tt (1.88 us), regulation_strong at
slow_hot (0.52 us), tt (6.70 us) and fast_hot (11.27 us), regulation_weak at slow_cold (1.03 us) and fast_hot
(1.55 us). With gmin 1e-10 added as well, hand runs passed six of those eight points (all but the two
regulation_strong stops at tt and fast_hot, which were not tried), and the whole runs stopped at yet other
points: regulation_weak at tt (90 ns), pce at slow_cold (0.22 us), regulation_strong at
slow_cold (0.66 us) and at tt (7.60 us). Most stops fall on a clock edge inside the selector or on an edge
of the ad_n comparator.

With ``set ngdebug`` ngspice prints "non-convergence, node tx1 is nan" at such a stop: the Newton solution
has turned NaN, and it stays NaN through every cut of the step down to 6e-22 s, so no setting of the step or
the tolerances recovers it. tx1 is only the first node that the convergence test visits. In a copy of the
kit's model parameters with the PSP103 gate current switched off (swigate 0 for the hv and lv MOS), the three
runs that stopped last (regulation_weak at tt, regulation_strong and pce at slow_cold, with the last settings)
all ran past their stops, while a copy with the induced gate noise switched off (swign 0) stopped
regulation_weak at tt at the same point as the kit's models (hand runs of those decks to just past the stop,
schematic). So the NaN comes from the gate-current part of
the kit's PSP103 at some Newton iterate. The sign-off supplies the kit's models and the gate current is part
of the device, so the project keeps the kit's models. Not fixed: the decks keep the settings with which
regulation_strong has finished at every corner (reltol 1e-4, abstol 1e-10, chgtol 1e-15, 0.5 ns ceiling), and
a 100-cycle run keeps taking about an hour.
Because regulation_weak and pce cannot finish inside CI's time with those settings, the sign-off now stops
them at 15 minutes instead of 30, which shortens CI without changing any outcome. regulation_strong may run
100 minutes instead of 85, because with the repairs of the start-up path a run costs about 8 % more (0.3 us of
load_step, hand runs side by side) and the runs of the clean-clone CI of commit f2a1197 passed an hour with
other runs sharing the machine.

Regulation at tt misses 5 % (transistor attempts on regulation_weak_typical and regulation_strong_typical)
------------------------------------------------------------------------------------------------------------
Each attempt below is a hand run of the whole-circuit decks at tt (``make typical-BENCH``, schematic). The
error is the larger deviation of either output from 1.2 V or 2.5 V over the run.

.. list-table::
   :header-rows: 1

   * - Attempt (commit)
     - Change
     - k = 0.03, 1 kohm (%)
     - k = 0.08, 10 kohm (%)
     - k = 0.05, 1 kohm (%)
   * - 1 (40f85d6)
     - first circuit
     - 10.40 up to 81 cycles
     - 8.45 up to 2.06 us
     - 8.5
   * - 2 (a7f602d)
     - active diodes 4.3 to 6.8 ns
     - 10.77
     - 9.47
     - 6.63 (PCE 22.3)
   * - 3 (57ebc0f)
     - FULL 2.8 and 3.7 ns, tap selects without a floating node, SCM gate pump, solver settings
     - 9.06
     - 7.52
     - 8.38 (PCE 21.4)
   * - 4 (3dc40d5)
     - trimmed FULL comparators, 2.1 and 2.5 ns
     - 7.05
     - 6.58
     - 10.64 (PCE 20.3)
   * - 5 (3dc40d5 with the light mode of the control law)
     - one half out of freewheel at light load
     - not run
     - 6.7
     - not run
   * - 6 (21ecf7c, 294d999)
     - parking: SCM opened before S0X closes through the interlock, cut latch, light mode in the selector,
       junction stand-ins
     - not run (8.91 over the first 0.6 us)
     - stopped at 0.44 us
     - not run

The causes show in the waveforms. At k = 0.08 every overshoot comes from a VO1 half that starts from a running
tank: the preceding VO2 half leaves freewheel but does not fill VO2, so the tank is at 0.2 A when MN closes and
VO1 rises 19 mV/ns. VO1 crosses 1.205 V about 1 ns into the pulse, FULL follows 2 to 3 ns later and MN opens
1.7 ns after that, which leaves VO1 at 1.28 to 1.31 V. A stop path of 3 ns would hold 1.26 V. The light mode of
the study, which keeps one half out of freewheel at light load, dropped out in the transistor run: the half
after a freewheel does not reach VO2, so three rising edges pass without both outputs full and the mode clears.
At k = 0.03 the loss comes from freewheel episodes entered when both outputs are full. The coil current in
freewheel crosses zero at the clock edges, so the tank restarts from rest and takes more than a cycle before MN
conducts again, and VO1 falls to 1.07 to 1.11 V. Releasing freewheel at a peak of the freewheel current, a
quarter cycle before the edge, would restart the tank with most of its energy; it is not built. Both rows stay
on the pending list with these figures.

Trim threshold decks stop with "timestep too small"
---------------------------------------------------
Two of 20 trim samples at tt (16 at 34.4 ns, 19 at 462 ns) stopped in the threshold transient, just after the
solver had taken a 2 ns step across the input edge or a comparator output edge (trim bench, tt, 20 samples,
schematic). The bench had rerun a stopped deck over the whole search range and counted the rerun, which hid
sample 19; a stopped run now fails the sample. Small changes (a capacitor on vlp, gmin, trap, rshunt) only
moved the stops to other samples. Fix: a 0.5 ns step ceiling in the threshold transient, in place of 4 ns.
All 20 samples then finished, with trimmed errors of 2.14 to 5.63 mV and ranges of 30.98 to 34.59 mV
(``signoff sim signoff/hawdor.toml trim --corner tt --samples 20``, commit 12d6ae5, schematic).

Floating stack node over 3.3 V in ad_n
--------------------------------------
The stress figure read 3.32 V at k = 0.08 and 3.35 V at k = 0.05, on the middle node of a two-PMOS stack in
ad_n's tap-select NOR, which floated with both devices off (regulation_strong and pce, tt, commit a7f602d,
schematic). Held near 0 V by the solver's shunt conductance instead of near VDRV by well leakage, it was kicked
to -0.79 V by the gate edges while its well sat at VDRV. Fix: both tap selects are NAND gates with an inverter,
whose stack node is NMOS and sits near VSS. The worst device is then a S0X driver transistor at 3.15 V
(regulation_strong, tt, commit 57ebc0f, schematic).

A stop of one output leaves the coil current to the guard
---------------------------------------------------------
The selector closes S0X only when both outputs are full. A fast stop of one output therefore leaves the coil
current with no path, AC swings past the rail and the guard closes S0X instead, which happened 97 times in the
pce run with the faster active diodes, where PCE fell to 22.3 % (make typical-pce, commit a7f602d, schematic).
A selector that also closed S0X when the output of the present half was full was tried: VO1 then fell to
0.98 V in the pce run, which stopped at 3.17 us, and regulation_strong rose to 8.70 % (hand runs at tt with that
selector, schematic). The study agrees (``--set half_stop=1``: 28.3 % at k = 0.05). Not fixed: the guard stays
the path after a single stop.

Drawn core too slow with risers at the cell edge
------------------------------------------------
The first floorplan of ``ad_p`` joined every net that meets in more than one routing channel by a Metal4 riser
right of all rows, so each such net had trunks running across the whole cell. The signal nets carried 55 to
165 fF of wiring, and delay_p read 15.37 ns at slow_cold against 8 ns (``signoff sim signoff/ad_p.toml
ad_p_delay --corner slow_cold``, extracted, on a draft of ``layout/ad_p.tcl`` that was not committed). Fix:
each riser sits as near the middle of its net as a free column allows, and the pmos row is ordered so that the
comparator, its logic and its nmos partners lie close together. The signal nets then carry 5 to 85 fF, the
most on the driver nets d4 and DRV, and delay_p reads 6.00 ns (same command, commit 1ebdeab).

Delay bench of the drawn core stops on the schematic
----------------------------------------------------
``signoff sim signoff/ad_p.toml ad_p_delay --corner slow_cold --schematic`` stops with "timestep too small" at
626 ns, in the slow ramp that finds the off threshold (commit 788d1ff, schematic). The same bench on the
extracted netlist runs to the end, and delay_p is judged there only. The cause was not investigated. The
whole-circuit ad_delay bench, which uses the same method with ad_n beside ad_p, runs on the schematic.

Parking circuit too slow for a whole-circuit run
------------------------------------------------
The parking circuit of attempt 6 ran 0.6 us of regulation_weak in 9 minutes 26 seconds on one thread (hand
run at tt, working tree of commit 21ecf7c before its model clean-up, schematic), and 0.15 us of the same deck
advanced about three times more slowly than the first circuit's deck started beside it on the same loaded
machine. A 100-cycle run would take hours. regulation_strong was started with ``signoff sim signoff/hawdor.toml
regulation_strong --corner tt`` (commit 294d999, schematic) and stopped with "timestep too small" at 0.439 us,
with the solver in trouble on the VO1 supply meter (the selector's supply), after 780 s. load_step was started
the same way (commit 9478a34) and stopped by hand after 8 minutes, because at that rate its 40 cycles need
about three hours against its 30-minute limit. regulation_weak, pce and release were not run, so attempt 6
has no figures of its own. Over the 0.6 us the error was 8.91 %: a
cut of VO2 at 36 ns parked the tank for most of a cycle, and after the release the tank took more than a cycle
to bring MN into conduction, so VO1 fell to 1.06 V. The cut itself worked as designed: FULL2 rose at 32 ns,
the SCM gate was at 6 mV and the S0X gate at 1.8 V 4 ns later, and AC sat on MP's body diode at 3.2 V in
between. The release at the falling edge at 72 ns found the coil current at -43 mA, heading for VSS, while C2
was parked on the VO2 side, so CT fell to -1.24 V and the SCM gate was pulled to -0.54 V through its
gate-drain capacitance. That is the excursion that the parking study predicts (control law, Parking), and it
puts about 3.7 V between CT and VO2. Which of the new parts costs the time (the 13 pF and
17 pF junction stand-ins with their 400 and 500 um body switches, the 800 um start switches, the SCM final
stage, or the CT node that floats during a park) has not been found. Not fixed: the parking circuit was not adopted, and the macro keeps the fast-stop law
of the first circuit.

Cut level shifter inverted
--------------------------
The first netlist of the cut latch drove the selector through one inverter, so the selector saw a cut from
t = 0 and parked the tank for the whole run (hand run of 0.4 us of regulation_weak at tt, schematic, before
commit 21ecf7c). Fix: the latch output reaches the shift_down through two inverters.

Junction stand-in diode stalls the operating point
--------------------------------------------------
The first load_step deck stopped in its operating point ("Transient op failed, timestep too small", trouble
with the area diode of the stand-in for the S0X p-well junction), after 132 s (``signoff sim
signoff/hawdor.toml load_step --corner tt``, commit f5ebfd8, schematic). The stand-in had a kit diode (the
antenna diode model) from each switched p-well to the deep n-well beside the linear capacitor. With the deep
n-well on VO2 that junction is reverse-biased in every state of the circuit, so the diode only carried leakage.
Fix: the diodes were removed and the 13 pF and 17 pF capacitors stay.


Reset and over-voltage levels set by the NMOS threshold
-------------------------------------------------------
The first ``bias_por`` compared rhigh taps of VDDA against the threshold of one NMOS, so its levels moved with
process and temperature. A run of the cell alone at slow_cold released reset at VO2 2.35 V and closed the
over-voltage freewheel at 2.91 V instead of 2.6 V, and before release AC then peaks a body diode higher, near
3.6 V across MN and MP. Fix: three small PMOS-input comparators hold a tap of VO2 (3/11 for release, 3/13 for
over-voltage, on separate strings) and a tap of VO1 (0.6) against VREF/2, and the release hysteresis switches
an extra resistor into each release string, so both levels are ratios of VREF. The release levels now read 2.197
to 2.199 V (VO2) and 0.998 to 1.000 V (VO1), the over-voltage level 2.593 to 2.598 V, and reset returns below
1.78 V (VO2) or 0.79 V (VO1) at the four corners (``signoff sim signoff/hawdor.toml bias_por_levels``, commit
039ec53, schematic). The cell draws 8.5 uA at tt (bias_startup, same commit), against its 15 uA budget.

Floating start node in bias_por
-------------------------------
The start-up pull-up of ``bias_por`` was two 40 um PMOS in series with their wells on VDDA. Their middle node had
no path to either rail while VDDA was below the PMOS threshold, and it reached -1.78 V on a gentle ramp and
-7.4 V, 8.6 V across a device, in the k = 0.08 cold start. Fix: one PMOS of 80 um length, whose drain is the
kick node and is held by the kick NMOS and the kick capacitor. No node of the cell now leaves VSS or the highest
of VDDA, VO1 and VREF by more than 0.13 V on the 5 us ramp and on a 100 ns ramp, at the four corners
(``signoff sim signoff/hawdor.toml bias_startup``, commit 039ec53, schematic).

bias_startup passed a bias that never started
---------------------------------------------
The start-up bench clamped start_us to 0 whenever the unit currents settled before the supply passed 90 %, and
bounded neither current, so a beta multiplier settled on leakage read the same as a working one. Fix: the unit
nmos current after the ramp has rows of 0.5 to 2 uA, start_us reads 0 only when the currents are inside their
5 % band at the 90 % point and stay there (the bench fails otherwise), and the time of entry into the band is
printed beside it with its sign. The bench also runs a 100 ns ramp and a 5 us ramp carrying 50 mV peak at
6.78 MHz. Unit nmos currents read 0.77 uA at slow_cold to 1.44 uA at fast_hot, the 100 ns ramp settles in 0.61 to
0.77 us, and the rippled ramp in 0 to 0.57 us (``signoff sim signoff/hawdor.toml bias_startup``, commit 039ec53,
schematic).

Stop path slower than the law needs
-----------------------------------
The stop_path deck runs the macro with VO2 held full and a 200 mA coil current through MN charging C_O1 at about
21 mV/ns, and times the stop from VO1 crossing 1.205 V to S0X carrying 90 % of the coil current. It reads
6.44 ns at tt, 7.08 ns at slow_cold, 8.29 ns at slow_hot and 6.12 ns at fast_hot, against the 3.5 ns that the
k = 0.08 case needs (``signoff sim -j 2 signoff/hawdor.toml stop_path --corner tt,slow_cold,slow_hot,fast_hot``,
commit 2d72d8d, schematic; the run's stage timings were lost to a missing saved node, fixed after it). The path
is FULL, two level shifters and the selector's gate, the MN driver, the interlock that waits for the sensed MN
gate, and the S0X driver, and the body diode carries the current through the dead time. Not fixed here: the
selector, fw_driver and power_stage are being reworked for the new law, and the row stays pending until then.

Over-voltage before release in the k = 0.08 cold start
------------------------------------------------------
With stress judged from t = 0, the k = 0.08 cold start fails before reset release. VO2 reaches 2.87 V before the
release at 1.82 us although the over-voltage level reads 2.60 V, AC peaks at 3.70 V, and the worst device is a
transistor of ad_p at 4.23 V (``make startup_strong``, tt, commit 9b402d5, schematic). After release VO1 stays
within 1.245 V, VO2 reaches 2.87 V and reset is not asserted again. ``bias_por`` itself stays between -0.05 V and
VO2, and its worst device sees 2.92 V in the same run, so the floating start node is gone. The run of
``make startup`` (k = 0.05, 40 us) was stopped after 2.1 us of simulated time in 9 minutes, because it could not
finish within the session, so it has no figure.

The over-voltage request never rose in that start (hand run of the same deck to 2.5 us, commit 669525b,
schematic). VO2 passed 2.6 V at about 2.2 V/us, and the beta multiplier of ``bias_por`` only settled once VDDA
passed about 2.3 V, so the request, which waited for the bias and ran its comparator on one unit of bias
current, was still low when reset was released at 1.9 us. The pair gates of the three comparators also pulled
the VREF/2 node, which sits behind 1.2 Mohm, up to 0.81 V while their tails came up. Driven with the same VO2
and VO1, ``bias_por`` alone raises the request at VO2 2.98 V and releases reset at 2.82 V (hand runs, tt,
schematic). Had the request risen, ``fw_driver`` would have closed S0X with SCM still on, since it did not look
at SCM.

Fix: the over-voltage comparator is on only before release and is fed from VDDA through a 150 kohm tail, so
neither it nor the request waits for the bias. VREF/2 is split by 5 pF to VREF and 5 pF to VSS, and the
over-voltage tap by 1.5 pF and 5 pF in the ratio of its resistors, so both keep their ratios on a fast ramp.
With VO2 following the cold start, the request now rises at 2.692 to 2.699 V, and with VO1 rising as well reset
is released at 2.48 V at tt and 2.53 to 2.60 V at the other corners (``ovp_interlock`` at the four corners,
commit 6806f4d, schematic). The slow-ramp levels stay in their rows: over-voltage 2.583 to 2.586 V, release
2.192 to 2.197 V (VO2) and 0.995 to 0.999 V (VO1) at the four corners (bias_por_levels, commit 3d32683,
schematic). The cell draws 7.5 uA at tt after release, against 8.5 uA before (bias_startup, same commit), and
every bias_startup row still holds at the four corners.

The request now also opens SCM before S0X closes. In ``scm_pump`` it grounds the first flying node as reset
release does, pulls SCM's gate below 0.65 V within 3.3 to 4.2 ns and holds it there, and opens the gate's path to
VDRV, through which MH's well diode would otherwise hold the gate a diode below VDRV. The gate is back above
VO1 + 0.6 V 22 to 24 ns after the request ends (scm_pump at the four corners, commit 6806f4d, schematic).
``fw_driver`` passes the request to S0X only once it senses the gate below 0.65 V.

The k = 0.08 cold start with these changes still fails (``make startup_strong``, tt, commit 42cbfce, schematic).
VO2 passed 2.6 V at 1.800 us, the request rose 24 ns later with VO2 at 2.742 V, SCM was sensed off 1.7 ns after it
and S0X closed 4.9 ns after it, so VO2 rose no further. Reset was released at 1.889 us with VO1 at 1.207 V and VO2
at 2.725 V, and was not asserted again in the 55 cycles that followed. Before release AC peaked at 3.56 V and the
worst device was again a transistor of ad_p, at 3.73 V. After release VO2 stayed within 2.474 to 2.725 V, its peak
being the level at release, and VO1 within 1.181 to 1.278 V, the peak coming from a VO1 half at 6.73 us. Two causes
remain and are not fixed here. The release comparators still run on the bias, which settled only after 2 us in this
run, so reset was released with VO2 0.5 V past its level. And at the currents of this start AC peaks about 0.8 V
above VO2, so VO2 must stay below about 2.5 V to keep AC at 3.3 V, below the 2.55 to 2.65 V window of the
over-voltage row.

Series start switches block the start path
------------------------------------------
The start switches of the parking circuit, an 800 um PMOS in series with each start device with its gate on
reset and its well on VO2, nearly open the start path before release. They pass 2.3 uA at 0.8 V across SCM with
VO1 at 0.2 V, against 2.1 mA for the 400 um start devices alone, and at most 3 uA from VO1 into CT with VO1 up
to 1 V (DC sweeps of both arrangements, hand runs, tt, schematic). A PMOS with its gate on VSS needs its source a
threshold above VSS, and the well on VO2 adds body effect. Fix: each start device stays diode-connected through
2 kohm from its drain to its gate, and from release a 4 um NMOS driven by RSTN ties its gate to BS, the lower of
CT and VO1. Before release the path is that of plain diodes (83 to 139 mA at 1.2 V at the four corners), except
that with VO1 at 0.4 V CT below VSS turns on the switch of MST2 and takes the current at -1.6 V from 308 to
113 mA at tt. After release it carries 7 to 11 uA at 50 mV, the most that SCM leaves across it, and 1.9 to
11.4 mA at 1.2 V (start_switch at the four corners, commit 6806f4d, schematic).

The k = 0.05 cold start still releases reset at 3.96 us, against 3.95 us before, with VO2 at most 2.45 V and
3.17 V on MP before release (hand run of the startup deck to 6 us, commit 42cbfce, schematic).

SCM opened under the coil current lifts CT
------------------------------------------
The first run of the over-voltage handshake stopped with "timestep too small" 5 ns after the request, with CT
at 4.7 V (ovp_interlock, tt, start devices of 400 um, working tree before commit 3d32683, schematic). Once SCM
is open and before S0X closes, the coil current leaves C2 for the AC node, AC runs to a body diode, and CT
follows it at C2's voltage, because the start devices carried only 55 mA at 1.6 V. Fix: start devices of
2400 um, which carry 0.3 A at 1.7 V, and a 20 um PMOS that ties the MST1 gate to CT before release, because the
2 kohm tie takes 10 ns and CT moves within 1 to 2 ns. With the larger devices alone CT still reached 3.63 V. With
both, CT peaks at 2.66 to 3.07 V and SCM's gate-drain voltage at 2.04 to 2.25 V while the freewheel is entered,
SCM is sensed off 3.6 to 4.6 ns and S0X closes 6.8 to 8.9 ns after the request, and the two gates are never
above VO1 together (ovp_interlock at the four corners, commit 6806f4d, schematic). The worst device of that
bench is S0X at 3.47 to 3.64 V, from AC peaking above the request's level before the request rises.

Over-voltage request pulsed when reset returned
-----------------------------------------------
With its tail off after release, the over-voltage comparator woke with an empty mirror whenever reset returned,
and the request pulsed to 1.8 V and 2.5 V at the two returns of reset in bias_por_levels (tt, working tree before
commit 3d32683, schematic), which would have closed S0X. Fix: MCO holds the second stage off for 0.25 us after
reset returns, through 1 Mohm and 0.2 pF on its gate. The request then stays below 21 uV after the first release
at the four corners (bias_por_levels, commit 3d32683, schematic).

Whole-circuit decks without an operating point after the repairs
----------------------------------------------------------------
With the over-voltage freewheel, the switched start devices and the well stand-in in the macro, the
regulation_weak deck at tt and the pce deck at tt and slow_cold stopped in their operating point ("timestep too
small" at the initial time point, trouble with node tx1), while regulation_strong started at every corner and
finished at three (clean-clone CI of commit f2a1197, schematic). The other weak and pce runs reached the
sign-off's 15-minute limit. Not fixed: the cause was not looked for in this run, and with the NaN of the
kit's PSP103 gate current described above, tx1 names only the first node of the convergence test.

Stop path deck without an operating point at slow_hot
-----------------------------------------------------
The stop_path deck stopped in its operating point at slow_hot ("Transient op failed, timestep too small", trouble
with node ac; ``signoff sim signoff/hawdor.toml stop_path --corner slow_hot``, commit 669525b, schematic). At no
corner did Newton iteration, gmin stepping or source stepping find the operating point, and ngspice fell back on
its transient operating point, a transient from zero that takes the .ic values only as its start. The fallback gave
the figures at tt, slow_cold and fast_hot (at tt the master of ready_q1 ended opposite to its .ic), and stopped at
slow_hot.

Three causes were found in the deck. The .ic held the flip-flop nodes at 1.2 V against a logic supply of 1.14 V at
ss and 1.26 V at ff, and held the master of ready_q1 against its tied-high input, which the low clock passes
through. Dynamic gmin stepping stalled about 2.4 pS short of its end at slow_hot. At slow_cold it stalled near
2.4 nS, and source stepping near a third of the supplies, on the way through the start-up of the beta multiplier in
bias_por and of the ladder loop. A power-up inside the operating point (the transient operating point alone, with
the sources ramped over 1 us) was also tried. It found the operating point at slow_cold, slow_hot and fast_hot but
stopped at tt, and was dropped.

Fix: the .ic values follow the logic supply and the master of ready_q1 holds its input, a 10 pS shunt on every node
(gshunt, a hundredth of the sign-off's rshunt) lets gmin stepping take its last step, and nodesets put bias_por and
ladder_bias near their running state. The operating point then comes from gmin stepping at slow_cold, slow_hot and
fast_hot. At tt gmin stepping still fails, and the transient operating point, whose start now agrees with the
circuit, reaches the same state. At every corner the run starts with the selector in its reset state, S0X and SCM
on, MN off and 200 mA in the coil. The stop reads 6.44 ns at tt, 7.08 ns at slow_cold, 8.29 ns at slow_hot and
6.12 ns at fast_hot (``signoff sim signoff/hawdor.toml stop_path --corner CORNER``, one corner a run, commit
3014812, schematic), the same as before where the old deck ran and within 0.01 ns of the power-up start. The row
stays missed (see the stop path above).

With the over-voltage freewheel, the switched start devices and the well stand-in in the macro, the same deck
finds no operating point at slow_cold again ("timestep too small" on node ac), and reads 6.45 ns at tt, 8.32 ns
at slow_hot and 6.12 ns at fast_hot (``signoff sim -j 2 signoff/hawdor.toml stop_path ad_delay``, commit
9a7fcf9, schematic). Not fixed: its nodesets were found for the previous bias_por.

Delay deck of the active diodes stops at fast_cold_high
-------------------------------------------------------
The ad_delay deck stopped at the crossed corner fast_cold_high with "timestep too small" at 35.5 ns on node vlp, so
that corner had no delay figure (``make crossed``, commit 9d0e4e5, schematic). The stop came in the transient that
finds the off thresholds, after a 2.8 ns step into the input edge that turns both input stages on. vlp stood at
1.601 V until then, and the deck holds it with a current-controlled source and a diode-connected PMOS, so
ladder_bias plays no part. At commit 669525b, whose ad_p has its rhigh resistors in segments for the drawn core,
the same deck runs through at that corner. There a 1 ns step ceiling moved the stop to 593 ns, on vlp again, and
the 50 fF of wire that the macro puts on vlp and vln moved it to slow_cold_high (631 ns).

Fix: the deck carries the tolerances of the whole-circuit decks (abstol 1e-10, vntol 1e-5, chgtol 1e-15), with
which the stopped transient of commit 9d0e4e5 also runs through. The deck then finishes at the four sign-off
corners and the six crossed corners. delay_n and delay_p read 4.16 and 3.58 ns at fast_cold_high and 6.29 and
4.90 ns at slow_cold (``signoff sim signoff/hawdor.toml ad_delay`` and ``signoff sim benches/crossed.toml
ad_delay``, one corner a run, commit 36666f0, schematic). The delay bench of the drawn core, which stops in the
same slow ramp on the schematic, was not run with these tolerances.

Cold start latched in freewheel before reset release
----------------------------------------------------
From empty outputs at k = 0.05 and 1 kohm, reset was not released in 10 us at fast_hot (``make startup``,
commit 7c52004, schematic). The shifted selector outputs fw_h, en_n_h, en_p_h and fast_h latched at VO2 from
about 2 us, S0X's gate sat at 0.65 to 0.73 V, and VO1 stayed at 0.17 to 0.18 V with VO2 at 0.66 V. The same deck
at tt started from every node at 0 V failed the same way. From its operating point at tt it released reset at
3.96 us and brought both outputs into their windows at 4.53 us, which was the only start that had been run.

Cause: before release VO1 is far below the selector's logic threshold, so the selector cannot drive the inputs of
the four ``shift_up`` level shifters, and each cross-coupled latch resolved by chance as VO2 passed 0.6 to 0.8 V.
``fw_driver`` passes FW to S0X without looking at reset, so with fw_h high S0X closed, shorted the coil, and the
passive doubler stopped below the release levels.

Fix: ``shift_up`` has an RSTN input on ``bias_por``'s reset. A foot device in series with the input device that
pulls the latch node A low, and a PMOS that holds A high while RSTN is low, keep the output low whatever the
input and the logic supply are. The shifted outputs then stay below 0.12 V until release. The up delay grows by
about 5 % (1.17 ns at tt), and the row shift_up_reset holds a shifter's output below 0.1 V in reset, also while
VDDA ramps with a 0.3 V logic supply (31 to 46 mV at the four corners, 2.54 V at tt with RSTN tied high,
shift_delay, commit 22d5920, schematic).

.. list-table:: Start from empty outputs at k = 0.05 and 1 kohm (``make startup``, commit 22d5920, schematic)
   :header-rows: 1

   * - Run
     - Reset release (us)
     - Both outputs in their windows (us)
     - Stress from t = 0 (V)
     - Verdict
   * - tt
     - 3.845
     - 4.537
     - 3.15 (MP)
     - pass
   * - tt, every node at 0 V
     - 3.839
     - 4.537
     - 3.15 (MP)
     - pass
   * - slow_cold
     - 4.047
     - 4.676
     - 3.71 (ad_p)
     - fail
   * - slow_hot
     - 3.883
     - 4.536
     - 3.31 (ad_p)
     - fail
   * - fast_hot
     - 3.882
     - 4.536
     - 3.18 (MN)
     - pass

The start now fails only on stress before release, at the slow corners. The worst device is XMTON of ``ad_p``,
the switch that joins the on-threshold tap to the input device's gate g1. While AC sits a body diode below VSS,
g1 follows it through the input device's gate capacitance to -1.54 V at slow_cold, with VDDA at 2.17 V on the
switch's well. The deck failed on stress at these corners before the fix as well, with 3.79 V on the same
switch at slow_cold and 3.31 V on MP at slow_hot (commit 7c52004, schematic). Not fixed, since the switch and
the input device are in the drawn core.

Stop path deck's operating point turns NaN after the level-shifter change
--------------------------------------------------------------------------
With the reset foot in each ``shift_up``, the stop_path deck at tt lost its operating point: gmin and source
stepping failed as before, and the transient operating point, which had reached the state of the deck's
``.ic`` and ``.nodeset`` values, turned NaN on every node (``signoff sim`` of the tree that became commit
22d5920, before the fix below, schematic). The cause is the NaN from the kit's PSP103 gate current met before (see "Where the
whole-circuit run time goes"), reached on another Newton path. Fix: a ``.nodeset`` of the four foot nodes at
0 V, their value in the running state. The deck then reads 6.447 ns at tt, 8.317 ns at slow_hot and 6.120 ns at
fast_hot, as before the change, and still finds no operating point at slow_cold. A further ``.nodeset`` of the
shifted outputs and latch nodes at their running values made the tt operating point fail again, so it was
left out.

Start deck stops at reset release at fast_cold_high
---------------------------------------------------
The start from empty outputs (k = 0.05, 1 kohm) stopped with "timestep too small" on the VO1 meter at 4.004 us
at the crossed corner fast_cold_high (ff, -20 C, bcs), 1.4 ns after reset release, while FON and S0X's gate rose
with 147 mA in MP's body diode (``signoff sim benches/crossed.toml startup``, commit 2a9d4d6, schematic). No
node was NaN in the last saved points. The same deck with its step ceiling cut from 0.5 ns to 0.2 ns ran to
10 us in 48 minutes on one thread and passed (release 4.003 us, both outputs in their windows at 4.683 us,
stress 3.15 V; hand run of that deck). Not fixed: the generated start decks keep 0.5 ns, since a new ceiling
would need every ``make startup`` run again, and the run stays a listed miss of ``make crossed_circuit``.

Loss floor of PCE at k = 0.05, 1 kohm
====================================

PCE is taken at the coil terminals, so the coil's own resistance and the transmitter are not counted. At
k = 0.05 with 1 kohm on each output the loads take 7.69 mW. Every delivery must be cut inside its half, and at
1 kohm the output windows allow no fewer than about one park a cycle, so the floor below is the loss of one
park a cycle with the switches as sized in ``power_stage``. PCE is 7.69 mW over 7.69 mW plus the loss.

Switch figures
--------------
On resistance is taken at 100 mA with the gate drive that each switch has in operation (MN and MP 2.5 V,
S0X and SCM 1.3 V with the source on VO1). Gate charge is the charge drawn by the gate as it is driven from
0 to 2.5 V in 1 ns with drain and source at 1.2 V. Both come from a hand run of ``model/switch_figures.sp``
with the kit's typical hv MOS models (``ngspice -b`` with ``cornerMOShv.lib mos_tt`` added, 27 C, commit
21ecf7c).

.. list-table::
   :header-rows: 1

   * - Switch
     - Width (um)
     - On resistance (ohm)
     - Gate charge (pC)
     - Energy from VDRV an on and off (pJ)
   * - MN
     - 2400
     - 0.71
     - 10.0
     - 25
   * - MP
     - 5000
     - 1.37
     - 19.8
     - 50
   * - S0X
     - 16000
     - 0.24
     - 63.9
     - 160
   * - SCM
     - 20000
     - 0.19
     - 79.9
     - 200

Loss lines
----------
.. list-table:: One park a cycle, tt
   :header-rows: 1

   * - Line
     - Basis
     - mW
   * - controller
     - 125 uA at 2.5 V
     - 0.31
   * - MN conduction
     - 0.55 nC a cycle as a 10 ns triangle, 0.71 ohm
     - 0.19
   * - MP conduction
     - 0.37 nC a cycle as a 10 ns triangle, 1.37 ohm
     - 0.17
   * - MN and MP gate charge
     - one conduction of each a cycle
     - 0.51
   * - S0X gate charge
     - one park a cycle
     - 1.08
   * - SCM gate charge
     - one park a cycle
     - 1.36
   * - S0X conduction
     - 58 mA rms (the 82 mA freewheel current) for half of the time, 0.24 ohm
     - 0.40
   * - SCM conduction
     - about 100 mA rms of tank current for half of the time, 0.19 ohm
     - 0.95
   * - body-diode intervals
     - two dead times of about 2 ns at 75 mA and 0.7 V a park
     - 1.42
   * - C2 droop over a park
     - start devices opened at reset release, SCM off
     - not estimated
   * - total
     -
     - 6.39

The total gives PCE = 7.69 / (7.69 + 6.39) = 54.6 % at tt. The final driver stages of S0X and SCM and their
pre-drivers are not in the table. Their gates add about a tenth of the switch gate charge, so the floor is
nearer 54 %.

The widths trade gate charge against conduction. At one park a cycle, S0X's gate charge (1.08 mW) is above its
conduction loss (0.40 mW), so a width of 0.61 times the present one balances the two at 0.66 mW each and saves
0.17 mW. SCM is near balance. With both at their best widths the floor is 6.2 mW, PCE 55 %. The 70 % row
needs no more than 3.3 mW of loss, which the park events alone exceed: gate charge of S0X and SCM plus the
body-diode intervals come to 3.9 mW at one park a cycle. The row is therefore out of reach at the specified
point with this topology.

Beside the measured loss lines
------------------------------
The pce run of the parking circuit was not made, so there are no measured loss lines to set beside these. The
pce post-processing (``tools/bench_post.py --pce``) prints PCE, controller current and the regulation error,
and no loss lines. A hand run of 0.6 us of regulation_weak at tt took 9.5 minutes (see doc/failures.rst), so a
100-cycle pce run of this circuit would not finish in the time this work had.

The parking model (``python3 model/park.py pce --set release=0 --set light=2``) gives for the law as built:
1.14 parks a cycle, gate charge 4.87 mW (with 40 pF and 50 pF of S0X and SCM gate at 2.5 V, below the kit's
64 pC and 80 pC), SCM conduction 1.77 mW (0.3 ohm), S0X conduction 0.49 mW (0.4 ohm), MN and MP conduction
0.67 mW, body diodes 1.15 mW and controller 0.31 mW. Its regulation misses by 7.97 %, and its PCE is 2.3 %,
because the park rate is above one a cycle and the loads take only 7.18 mW of the 9.49 mW into the coil
terminals in that run. These are model figures.

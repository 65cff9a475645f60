Crossed corners
===============

The sign-off corners pair slow transistors with low supply and worst-case passives, and fast transistors with
high supply and best-case passives. The specification's ranges also allow the crossings below, so each block's
shortest bench is run once at each of them, outside CI. The corners are in ``benches/crossed.toml``, which
includes ``signoff/hawdor.toml`` and adds only corners, so every bench and row is the sign-off's own. It lives
outside ``signoff/`` because CI runs every configuration there. ``make crossed`` runs it.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
   * - slow_cold_high
     - ss
     - 2.625
     - -20
     - wcs
   * - slow_hot_high
     - ss
     - 2.625
     - 85
     - wcs
   * - fast_hot_low
     - ff
     - 2.375
     - 85
     - bcs
   * - fast_cold_high
     - ff
     - 2.625
     - -20
     - bcs
   * - slow_bcs_cold
     - ss
     - 2.375
     - -20
     - bcs
   * - fast_wcs_hot
     - ff
     - 2.625
     - 85
     - wcs

The logic supply follows the analog supply (1.14 V with 2.375 V, 1.26 V with 2.625 V).

Results
-------
The figures below come from ``make crossed CROSSED_JOBS=1`` with the stop path left out, that is
``signoff sim -j 1 benches/crossed.toml bias_por_levels bias_startup ad_delay ladder_loop out_comp_threshold
guard_delay shift_delay --corner slow_cold_high,slow_hot_high,fast_hot_low,fast_cold_high,slow_bcs_cold,fast_wcs_hot``
at commit 9d0e4e5, on schematics. The ad_delay rows come from later runs of that bench alone, one corner a
run (``signoff sim benches/crossed.toml ad_delay --corner CORNER``), at commit 36666f0, whose deck carries the
solver tolerances described below. bias_por has changed since (over-voltage comparator before release, its
buffered output and the capacitors on its dividers), and its rows were not run again at the crossed corners.
The shift_delay rows come from a run of that bench alone at the six corners at commit 22d5920, whose up
shifter holds its output low until reset release.
Each limit is the one of the row that holds the figure at the sign-off corners. The delay rows of the active
diodes and the guard are set at slow_cold only, and are compared here
with the same numbers.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - slow_cold_high
     - slow_hot_high
     - fast_hot_low
     - fast_cold_high
     - slow_bcs_cold
     - fast_wcs_hot
     - Result
   * - bias_por_levels
     - ``ovp_vo2_v``
     - 2.55 to 2.65
     - 2.59
     - 2.6
     - 2.6
     - 2.6
     - 2.6
     - 2.59
     - met
   * - bias_por_levels
     - ``release_vo2_v``
     - 2.15 to 2.25
     - 2.2
     - 2.2
     - 2.2
     - 2.2
     - 2.2
     - 2.2
     - met
   * - bias_por_levels
     - ``release_vo1_v``
     - 0.95 to 1.05
     - 0.998
     - 0.999
     - 1
     - 1
     - 1
     - 0.999
     - met
   * - bias_startup
     - ``start_us``
     - at most 5
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - bias_startup
     - ``start_fast_us``
     - at most 5
     - 0.571
     - 0.649
     - 0.679
     - 0.457
     - 0.677
     - 0.564
     - met
   * - bias_startup
     - ``start_ripple_us``
     - at most 5
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - bias_startup
     - ``unit_nmos_ua``
     - 0.5 to 2
     - 0.797
     - 1.09
     - 1.4
     - 1.05
     - 1.02
     - 1.07
     - met
   * - bias_startup
     - ``unit_nmos_fast_ua``
     - 0.5 to 2
     - 0.797
     - 1.09
     - 1.4
     - 1.05
     - 1.02
     - 1.07
     - met
   * - bias_startup
     - ``unit_nmos_ripple_ua``
     - 0.5 to 2
     - 0.797
     - 1.09
     - 1.4
     - 1.05
     - 1.02
     - 1.07
     - met
   * - bias_startup
     - ``excursion_v``
     - at most 0.5
     - 0.127
     - 0.0494
     - 0.0381
     - 0.118
     - 0.126
     - 0.0413
     - met
   * - bias_startup
     - ``excursion_fast_v``
     - at most 0.5
     - 0.133
     - 0.0744
     - 0.0568
     - 0.121
     - 0.131
     - 0.0554
     - met
   * - bias_startup
     - ``bias_por_ua``
     - reported
     - 7.49
     - 9.86
     - 11.4
     - 9.94
     - 8.54
     - 9.75
     - reported
   * - ad_delay
     - ``n_delay_ns``
     - at most 8
     - 6.12
     - 5.59
     - 4.87
     - 4.16
     - 6.09
     - 5.24
     - met
   * - ad_delay
     - ``p_delay_ns``
     - at most 8
     - 4.83
     - 5.17
     - 4.03
     - 3.58
     - 6.21
     - 4.64
     - met
   * - ad_delay
     - ``ad_n_ua``
     - reported
     - 8.39
     - 13.7
     - 24.3
     - 14.4
     - 14.4
     - 13.6
     - reported
   * - ad_delay
     - ``ad_p_ua``
     - reported
     - 10.8
     - 16.8
     - 28.8
     - 19.2
     - 18.2
     - 16.7
     - reported
   * - ladder_loop
     - ``phase_margin_deg``
     - at least 45
     - 98.1
     - 75.7
     - 65.4
     - 78.9
     - 77.8
     - 77.2
     - met
   * - ladder_loop
     - ``ladder_bias_ua``
     - reported
     - 4.84
     - 5.66
     - 8.12
     - 6.79
     - 6.74
     - 5.69
     - reported
   * - out_comp_threshold
     - ``full_delay_ns``
     - at most 3
     - 2.45
     - 2.88
     - 2.44
     - 2.09
     - 2.29
     - 2.7
     - met
   * - out_comp_threshold
     - ``out_comp_ua``
     - reported
     - 76.5
     - 85
     - 86.1
     - 78.2
     - 76.4
     - 86.2
     - reported
   * - guard_delay
     - ``guard_delay_ns``
     - at most 3
     - 2.79
     - 2.61
     - 1.21
     - 1.7
     - 2.83
     - 1.19
     - met
   * - guard_delay
     - ``guard_ua``
     - reported
     - 2.2
     - 2.19
     - 2.19
     - 2.22
     - 2.17
     - 2.21
     - reported
   * - shift_delay
     - ``up_delay_ns``
     - at most 3
     - 1.24
     - 1.33
     - 1.12
     - 0.889
     - 1.52
     - 0.975
     - met
   * - shift_delay
     - ``up_reset_v``
     - at most 0.1
     - 0.046
     - 0.040
     - 0.030
     - 0.035
     - 0.046
     - 0.031
     - met
   * - shift_delay
     - ``down_delay_ns``
     - at most 3
     - 0.892
     - 0.929
     - 0.816
     - 0.694
     - 1.09
     - 0.73
     - met

Every row holds at every crossing. The bias_por levels move by less than 6 mV over the six corners, since they are
resistor ratios of VREF, and the bias unit current stays within 0.80 to 1.40 uA. The narrowest margins are FULL at
slow_hot_high (2.88 ns against 3 ns) and the guard at slow_bcs_cold (2.83 ns against 3 ns). The supply currents are
highest at fast_hot_low, where ad_n and ad_p draw 24.3 and 28.8 uA, against 13.2 and 16.6 uA at tt and their 20 uA
budgets (the budgets are set at tt).

At commit 9d0e4e5 the delay transient of ad_delay stopped at fast_cold_high with "timestep too small" at 35.5 ns on
node vlp, the ladder-current input of both chains. The cause was in the deck, not in the circuit. The bench holds
vlp with a current-controlled source and a diode-connected PMOS in place of ladder_bias, and vlp stood at 1.601 V
until the stop, which came after a 2.8 ns step into the input edge that turns both input stages on. The
ladder_bias loop itself has 78.9 degrees of phase margin at that corner. With the tolerances of the whole-circuit decks (abstol
1e-10, vntol 1e-5, chgtol 1e-15) the bench finishes at all six crossings and at the four sign-off corners. delay_n
and delay_p then read 6.29 and 4.90 ns at slow_cold, against 6.28 and 4.89 ns in the trial sign-off of commit
31b9f20 (``doc/failures.rst``).

Not run
-------
The stop path was left out of these runs, because it misses its 3.5 ns row at all four sign-off corners (see
the design failures). Benches of more than one block (the whole-circuit decks) and the trim searches were not
run at these corners.

Crossed corners
===============

The sign-off corners pair slow transistors with low supply and worst-case passives, and fast transistors with
high supply and best-case passives. The specification's ranges also allow the crossings below, so each block's
shortest bench, the drawn ad_p core and the whole circuit are run at them, outside CI. The corners are in
``benches/crossed_corners.toml``. ``benches/crossed.toml`` joins them to the benches of ``signoff/hawdor.toml``
and ``benches/startup.toml``, and ``benches/crossed_ad_p.toml`` to those of ``signoff/ad_p.toml``, so every bench
and row is the sign-off's own. They live outside ``signoff/`` because CI runs every configuration there.
``make crossed`` runs the blocks and the drawn core, ``make crossed_circuit`` the whole circuit.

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

The logic supply follows the analog supply (1.14 V with 2.375 V, 1.26 V with 2.625 V). The whole-circuit decks
make their own supplies from the coil and take the corner's supply only for the clock and, at the sign-off
corners, to tell the process for the production trim ties; each crossed corner names its process for them
instead (``process_ss``, ``process_ff``). For the whole circuit, slow_cold_high, slow_hot_high and fast_hot_low are
therefore the sign-off corners slow_cold, slow_hot and fast_hot with a clock of another amplitude, and only
fast_cold_high, slow_bcs_cold and fast_wcs_hot are new.

Blocks and the drawn core
-------------------------
The figures below come from ``make crossed CROSSED_JOBS=2`` on a clean clone of commit 2a9d4d6, on schematics, and
on the extracted ad_p for ``ad_p_delay``. At that commit the target stopped after its first command, whose
stop_path row fails, so the ``ad_p_delay`` figures come from its second command run by hand in the same clone; the
target now runs both. Each limit is the one of the row that holds the figure at the sign-off corners; the delay
rows of the active diodes and the guard are set at slow_cold only, and are compared here with the same numbers.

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
     - 2.583
     - 2.584
     - 2.586
     - 2.585
     - 2.586
     - 2.583
     - met
   * - bias_por_levels
     - ``release_vo2_v``
     - 2.15 to 2.25
     - 2.192
     - 2.194
     - 2.197
     - 2.196
     - 2.196
     - 2.194
     - met
   * - bias_por_levels
     - ``release_vo1_v``
     - 0.95 to 1.05
     - 0.995
     - 0.997
     - 0.999
     - 0.998
     - 0.999
     - 0.997
     - met
   * - bias_por_levels
     - ``reset_vo2_v``
     - reported
     - 1.774
     - 1.778
     - 1.783
     - 1.781
     - 1.780
     - 1.778
     - reported
   * - bias_por_levels
     - ``reset_vo1_v``
     - reported
     - 0.783
     - 0.786
     - 0.789
     - 0.787
     - 0.787
     - 0.786
     - reported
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
     - 0.511
     - 0.633
     - 0.659
     - 0.464
     - 0.648
     - 0.562
     - met
   * - bias_startup
     - ``start_ripple_us``
     - at most 5
     - 0
     - 0
     - 0
     - 0
     - 0.413
     - 0
     - met
   * - bias_startup
     - ``unit_nmos_ua``
     - 0.5 to 2
     - 0.789
     - 1.08
     - 1.39
     - 1.04
     - 1.01
     - 1.06
     - met
   * - bias_startup
     - ``excursion_v``
     - at most 0.5
     - 0.128
     - 0.053
     - 0.039
     - 0.121
     - 0.127
     - 0.042
     - met
   * - bias_startup
     - ``excursion_fast_v``
     - at most 0.5
     - 0.135
     - 0.077
     - 0.059
     - 0.123
     - 0.133
     - 0.064
     - met
   * - bias_startup
     - ``bias_por_ua``
     - reported
     - 6.04
     - 7.82
     - 10.1
     - 8.03
     - 7.59
     - 7.76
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
   * - ad_p_delay, extracted
     - ``p_delay_ns``
     - at most 8
     - 6.09
     - 6.51
     - 4.95
     - 4.50
     - 6.79
     - 5.77
     - met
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
     - 2.70
     - met
   * - out_comp_threshold
     - ``out_comp_ua``
     - reported
     - 76.5
     - 85.0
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
     - 1.70
     - 2.83
     - 1.19
     - met
   * - guard_delay
     - ``guard_ua``
     - reported
     - 2.20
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
     - 0.730
     - met
   * - stop_path
     - ``stop_ns``
     - at most 3.5
     - 6.40
     - 7.52
     - 6.72
     - 5.13
     - 6.88
     - 6.36
     - missed

Every row holds at every crossing except stop_path, which misses its 3.5 ns at all six as it does at the sign-off
corners (``signoff/pending``). At slow_cold_high, which differs from slow_cold only in its supply, the stop path
deck finds the operating point that it does not find at slow_cold. The bias_por levels that have a row move by at most
5 mV over the six corners, since they are resistor ratios of VREF. The narrowest margins of the rows met are FULL at
slow_hot_high (2.88 ns against 3 ns) and the guard at slow_bcs_cold (2.83 ns against 3 ns). The drawn ad_p is
slowest at slow_bcs_cold, 6.79 ns against 8 ns, where its schematic in ad_delay gives 6.21 ns. The supply
currents are highest at fast_hot_low, where ad_n and ad_p draw 24.3 and 28.8 uA, against 13.2 and 16.6 uA at tt
and their 20 uA budgets (the budgets are set at tt).

The block benches without a row, from the same run, against the ranges at the four sign-off corners given in
``doc/failures.rst`` (commit 6806f4d, schematic):

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Sign-off corners
     - slow_cold_high
     - slow_hot_high
     - fast_hot_low
     - fast_cold_high
     - slow_bcs_cold
     - fast_wcs_hot
   * - ovp_interlock
     - ``ovp_vo2_v`` (V)
     - 2.692 to 2.699
     - 2.694
     - 2.699
     - 2.692
     - 2.692
     - 2.700
     - 2.689
   * - ovp_interlock
     - ``scm_off_ns``
     - 3.6 to 4.6
     - 3.62
     - 4.60
     - 4.33
     - 3.24
     - 3.52
     - 4.35
   * - ovp_interlock
     - ``s0x_on_ns``
     - 6.8 to 8.9
     - 6.82
     - 8.86
     - 7.89
     - 5.88
     - 6.70
     - 7.95
   * - ovp_interlock
     - ``overlap_v``
     - below 0
     - -0.820
     - -0.783
     - -0.791
     - -0.824
     - -0.820
     - -0.789
   * - ovp_interlock
     - ``ct_peak_v``
     - 2.66 to 3.07
     - 2.86
     - 3.07
     - 2.66
     - 2.52
     - 2.96
     - 2.60
   * - ovp_interlock
     - ``stress_v`` (V)
     - 3.47 to 3.64
     - 3.55
     - 3.64
     - 3.47
     - 3.43
     - 3.51
     - 3.51
   * - scm_pump
     - ``ovp_gate_off_ns``
     - 3.3 to 4.2
     - 3.29
     - 4.17
     - 3.78
     - 2.70
     - 3.03
     - 3.87
   * - scm_pump
     - ``ovp_gate_back_ns``
     - 22 to 24
     - 24.0
     - 23.5
     - 21.6
     - 20.6
     - 24.0
     - 21.6
   * - start_switch
     - ``reset_p12_ma``
     - 83 to 139
     - 94.2
     - 82.8
     - 139
     - 171
     - 94.2
     - 139
   * - start_switch
     - ``off_p005_ua``
     - 7 to 11
     - 7.12
     - 7.65
     - 11.4
     - 11.0
     - 10.3
     - 8.21
   * - start_switch
     - ``off_p12_ua``
     - 1900 to 11400
     - 1930
     - 3100
     - 11400
     - 2090
     - 2000
     - 3090
   * - well_standin
     - ``bf_over_ac_v``
     - 0.65 to 0.74
     - 0.732
     - 0.732
     - 0.647
     - 0.638
     - 0.733
     - 0.646
   * - well_standin
     - ``bs_over_ct_v``
     - 0.65 to 0.74
     - 0.736
     - 0.741
     - 0.653
     - 0.640
     - 0.740
     - 0.650
   * - well_standin
     - ``bf_forward_ns``
     - 0.38 to 0.62
     - 0.591
     - 0.623
     - 0.384
     - 0.283
     - 0.588
     - 0.348
   * - well_standin
     - ``bs_follow_ns``
     - at most 0.22
     - 0.131
     - 0.216
     - 0.152
     - 0.102
     - 0.131
     - 0.153

The over-voltage handshake keeps its order at every crossing: SCM is sensed off before S0X closes, and the two
gates are never above VO1 together. The worst device of the ovp_interlock bench sees 3.43 to 3.64 V (S0X at four
crossings, MN at fast_hot_low, MP at slow_bcs_cold), above the 3.3 V of the stress rows, as at the sign-off
corners; AC peaks above the request's level before the request rises. That start is listed in ``signoff/pending``
as cold_start_strong. The start devices carry the most before release at fast_cold_high, 171 mA at 1.2 V against
139 mA at fast_hot; after release they stay within the sign-off corners' range.

Whole circuit
-------------
The figures below come from ``signoff sim -j 6 benches/crossed.toml regulation_strong startup --corner
fast_cold_high,slow_bcs_cold,fast_wcs_hot`` at commit 2a9d4d6, schematic, which runs what ``make
crossed_circuit`` runs. regulation_strong is judged as in the sign-off (k = 0.08, 10 kohm, 100 cycles), and the
start from empty outputs (k = 0.05, 1 kohm) by ``tools/startup_post.py --empty`` as in ``make startup``. The six runs went six at a time
on eight cores, one thread each, with two block runs beside them at first; from the deck's writing to the last line
of its log they took 50.0, 47.1 and 40.8 minutes for regulation_strong and 6.8 (stopped), 32.5 and 32.5 minutes for
the start, in the order of the table. CPU time was not recorded.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - fast_cold_high
     - slow_bcs_cold
     - fast_wcs_hot
   * - regulation_strong ``error_pct``
     - at most 5
     - 5.92 (VO1 1.271 V)
     - 4.05 (VO1 1.249 V)
     - 6.99 (VO1 1.284 V)
   * - regulation_strong ``stress_v``
     - at most 3.3
     - 3.19
     - 3.17
     - 3.10
   * - startup ``release_us``
     - reported
     - none: stopped at 4.004 us
     - 4.386
     - 3.669
   * - startup ``reach_us``
     - reported
     - none
     - 4.386
     - 4.236
   * - startup ``stress_v``
     - at most 3.3
     - none
     - 3.35 (MP, before release)
     - 3.19 (MP)
   * - startup verdict
     - pass
     - fail (solver stop)
     - fail (stress)
     - pass

regulation_strong misses its 5 % at fast_cold_high and fast_wcs_hot on VO1's peak, as at the four sign-off
corners (6.54 to 7.58 %), and meets it at slow_bcs_cold; its worst device is in ``fw_driver`` at every
crossing, within 3.3 V. The fast and cold crossing, where the stop current is highest, is not the worst: VO1
overshoots more at fast_wcs_hot. Both misses are the regulation_strong and regulation_fast_cold rows of
``signoff/pending``.

The start at slow_bcs_cold fails as at slow_cold and slow_hot: 7 ns before reset release, with VO2 at 2.508 V,
MN's body diode takes AC to -0.84 V at -20 C, and MP sees 3.35 V from VO2 to AC. At fast_cold_high the deck
stops with "timestep too small" on the VO1 meter at 4.004 us, 1.4 ns after reset release, while FON and S0X's
gate rise with 147 mA in MP's body diode. A hand run of the same deck with a 0.2 ns step ceiling in place of
0.5 ns ran to 10 us and passed: reset released at 4.003 us, both outputs in their windows at 4.683 us, VO1 at
most 1.252 V and VO2 at most 2.613 V after release, and 3.15 V on a device of ``fw_driver`` (3.05 V before
release). The deck was not changed, so ``make crossed_circuit`` still fails there (``doc/failures.rst``).

Both are listed under cold_start in ``signoff/pending``.

Not run
-------
The trim searches (``trim``, ``out_trim``), the ad_swing bench, mismatch samples, ``make startup_strong``, the
release and load_step decks, and the regulation_weak and pce decks were not run at these corners.

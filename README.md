# HAWDOR

HAWDOR is a 6.78 MHz dual-output regulating voltage-doubler rectifier, a hard macro for a wirelessly powered
implant in IHP SG13G2. From one parallel-tuned receive coil it delivers 1.2 V (VO1) and 2.5 V (VO2) in a single
stage, using the stacked-output doubler of the switching-mode regulating rectifier (A 92.3%-Efficiency
Switching-Mode Dual-Output Regulating Rectifier, Section II) in voltage mode. Three power switches (MP, MN and
SCM) and a freewheeling switch S0X form the power stage. Every analog block is sg13_hv MOS on VO2, and the state
selector is SystemVerilog synthesised to sg13g2_stdcell on VO1.

```
                 +--------+                      VO2 ----+---- C_O2 ----+
   coil A  AC ---+-- MP --+--------------------------->  |              |
                 +-- MN ------ VSS                       RL2           VO1 ---- C_O1 ---- VSS
                 +-- S0X ----- VO1 --- coil B                           |
   C2 --- CT --- SCM (start devices across) --- VO1                     RL1
                  gate: scm_pump from AC in reset, VDRV after

   ad_n, ad_p      common-gate active-diode comparators, trimmed on and off ladders, pre-drivers;
                   ad_p is drawn (layout/ad_p.tcl) and signed off extracted on its own
   ladder_bias     VREF across rhigh through an OTA loop, ladder current
   out_comp x2     FULL level of VO1, and of VO2 through vo2_divider, each with a 5-bit offset trim
   guard           AC past a rail by 0.4 V
   bias_por        beta multiplier, reset and over-voltage levels as ratios of VREF
   scm_pump        two-stage pump from AC onto the SCM gate until reset release or an over-voltage request
   shift_up/down   1.2 V <-> 2.5 V; shift_up holds its output low until reset release
   selector        freewheel, enables and fast-stop mode from CLK
   fw_driver       S0X drive with break-before-make interlock, over-voltage request once SCM is sensed off
```

## Results

Every figure names the run that made it and is schematic unless marked extracted or model. A 100-cycle
whole-circuit run takes 50 to 65 minutes on one thread of this machine for regulation_strong and over 75 minutes
for regulation_weak, and twelve such runs do not fit CI's time on eight cores. The sign-off in CI therefore runs
regulation_strong in full and stops regulation_weak and pce at 15 minutes, so their rows have no figure in CI and
stand in `signoff/pending`. The whole-circuit figures below come from full runs: the trial sign-off of commit
31b9f20 with 75-minute limits (marked T), and the sign-off of commit 173209e (marked P), whose circuit also differs
in bias_por, the trims and the ladder segments. Since T, power_stage, scm_pump, fw_driver and bias_por have changed
for the over-voltage freewheel before release, the start devices and the isolated wells (`doc/failures.rst`), and
the rows they bear on were run again as block benches at commit 3d32683 (marked B). The logic rows (marked L) come
from `signoff sim` runs of the selector's own benches, described in `doc/logic.rst`. Figures marked S come from
runs of one bench at one corner with `signoff sim`, after the decks were mended (`doc/failures.rst`). Figures
marked C come from the clean-clone CI run of commit f2a1197, on a machine shared with other runs. Figures marked U
come from `signoff sim` runs of commit 22d5920, whose level shifters hold their outputs low until reset release:
the start-up runs of `make startup` and the block benches that the change bears on. Figures marked D come from the
clean-clone CI run of commit 66d03e3, whose circuit is that of U, in 72 minutes on this machine.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| regulation_weak (error %) | 5 | 6.80 P, no operating point C | run stops P | 8.94 P | 6.99 P |
| regulation_strong (error %) | 5 | 6.78 D | 7.31 D | 7.58 D | 6.54 D |
| stress_weak (V) | 3.3 | 3.14 P | run stops P | 3.09 P | 3.09 P |
| stress_strong (V) | 3.3 | 3.16 D | 3.21 D | 3.21 D | 3.09 D |
| pce (%) | 70 | 37.2 P, no operating point C | 23.3 P, no operating point C | 20.2 P | run stops P |
| pce_regulation (error %) | 5 | 10.7 P | 15.1 P | 9.1 P | run stops P |
| controller_current (uA) | 180 | 121.3 P | | | |
| delay_p, drawn core alone, input through its measured threshold (codes at 7) at 10 mV/ns, power-switch gate as load (ns) | 8 at slow_cold | | 6.00 extracted | | |
| delay_n / delay_p, ad_delay block bench, input and load as above (ns) | 8 at slow_cold | | 6.29 / 4.90 S | | |
| trim_error / trim_range (mV, 20 samples) | 6 / 30 | 2.24 to 5.55 / 31.35 to 34.68 T | | | |
| full_level_vo1 / full_level_vo2 trimmed (mV, 20 samples) | 3 / 6 | -1.65 to 0.65 / -2.5 to 1.3 T | | | |
| full_delay (ns) | 3 | 2.47 T | 2.48 T | 2.91 T | 2.46 T |
| bias_startup (us), 5 us / 100 ns / ripple ramp | 5 | 0 / 0.59 / 0 B | 0 / 0.64 / 0 B | 0 / 0.73 / 0 B | 0 / 0.59 / 0 B |
| bias_current (uA, one nmos unit) | 0.5 to 2 | 1.02 B | 0.76 B | 1.05 B | 1.43 B |
| bias_rails (V past a rail) | 0.5 | 0.09 B | 0.12 B | 0.05 B | 0.04 B |
| ovp_level / release_level_vo2 / release_level_vo1 (V) | 2.55-2.65 / 2.15-2.25 / 0.95-1.05 | 2.585 / 2.195 / 0.998 B | 2.583 / 2.192 / 0.995 B | 2.584 / 2.194 / 0.997 B | 2.586 / 2.197 / 0.999 B |
| ovp_cold_start (V, project row, reported) | | 2.695 B | 2.694 B | 2.699 B | 2.692 B |
| ladder_loop_stability (deg) | 45 | 79.4 T | 98.1 T | 75.7 T | 65.4 T |
| guard_delay (ns) | 3 at slow_cold | | 2.78 T | | |
| shift_up_delay / shift_down_delay (ns) | 3 | 1.17 / 0.85 U | 1.52 / 1.09 U | 1.59 / 1.11 U | 0.98 / 0.73 U |
| shift_up_reset (V) | 0.1 | 0.038 U | 0.046 U | 0.040 U | 0.031 U |
| stop_path (ns, project row) | 3.5 | 6.45 U | operating point fails U (7.08 before the repairs) | 8.32 U | 6.12 U |
| start from empty, k = 0.05, 1 kohm: reset release / both outputs in their windows (us), `make startup` | | 3.85 / 4.54 U, from 0 V 3.84 / 4.54 U | 4.05 / 4.68 U | 3.88 / 4.54 U | 3.88 / 4.54 U |
| start from empty: stress from t = 0 (V), `make startup` | 3.3 | 3.15 U, from 0 V 3.15 U | 3.71 U, fails | 3.31 U, fails | 3.18 U |
| settle, model_agreement | | not built | | | |
| logic_failures / logic_checks | 0 / 1000 | 0 / 322264 L | | | |
| logic_reset (unknowns) | 0 | 0 L | | | |
| logic_violations / logic_setup / logic_hold (ns), worst of the flow's slow and fast corners | 0 / 0 / 0 | 0 / 42.862 / 0.348 L | | | |

At the slower V_ds of k = 0.05 with 1 kohm at slow_cold, MP's turn-off in the whole circuit takes longer than
8 ns: V_ds fell through MP's +5 mV off threshold at 7 mV/ns and MP's gate turned off 9.2 ns later, while MN's
turn-offs at 1.5 to 12.5 mV/ns took 2.0 to 4.2 ns (`make startup`, slow_cold, after reset release, commit
22d5920, schematic).

The typical regulation rows are missed after their recorded attempts (`doc/failures.rst`). stress_strong is met at
every corner (D); stress_weak_typical and the controller current were met in the last full runs (P) and have no
figure in CI. Since the repairs of the start-up path, the pce deck at slow_cold finds no operating point, and the
regulation_weak and pce decks at tt found none in the clean-clone CI of commit f2a1197 but find theirs at commit
22d5920 (`signoff/pending`). The 70 % PCE row is out of reach in this topology at the specified point: the loss
floor at one park a cycle, from the kit's devices, is about 55 % (`doc/loss_floor.rst`). A parked-tank law was
studied and built once on transistors and was not adopted (`doc/control.rst`, Parking). The drawn core passes DRC
and LVS in `signoff/ad_p.toml` (`doc/layout.rst`).

The ladder_loop bench breaks the loop at the probe resistor in front of the amplifier's input, not at its
output as the row's wording says: breaking at the output node, which drives a Miller-loaded gate, gave a phase
curve that was not understood. `benches/ad_swing.sp` (threshold error while AC swings like the tank) is run by
hand and has no row. The block benches scm_pump, start_switch and well_standin have no row, so the sign-off
lists them and does not run them; their figures come from `signoff sim` runs by hand. ovp_interlock runs for
its reported row ovp_cold_start.

Outside CI, `make startup` (k = 0.05, 1 kohm, from empty outputs) releases reset and brings both outputs into their
5 % windows within 0.7 us of release at the four corners and from 0 V at tt, but fails on stress at slow_cold and
slow_hot, where the on-threshold switch of ad_p sees 3.71 and 3.31 V before release (`signoff/pending`,
`doc/failures.rst`). `make startup_strong` (k = 0.08, 10 kohm, judged from t = 0) still fails (commit 42cbfce). The
over-voltage freewheel now holds VO2 at 2.74 V before release, against 2.87 V before, but AC peaks at 3.56 V and a
device of ad_p sees 3.73 V, and after release VO1 reaches 1.278 V (`doc/failures.rst`). At the six crossed corners
of `doc/crossed_corners.rst` every block row holds except stop_path, as at the sign-off corners, and the drawn ad_p
core is slowest at slow_bcs_cold (6.79 ns extracted, commit 2a9d4d6). Of the whole circuit, regulation_strong reads
5.92, 4.05 and 6.99 % at fast_cold_high, slow_bcs_cold and fast_wcs_hot; the start from empty outputs passes at
fast_wcs_hot, fails on stress at slow_bcs_cold and stops in the solver at fast_cold_high (`signoff/pending`). The
whole-circuit run time, the faster solver settings tried at every corner and the NaN from the gate current of the
kit's PSP103 that stops them are in `doc/failures.rst`.

## Use

Two commands set up and run everything on a fresh machine with the kit under `$PDK_ROOT`:

| what | command |
|---|---|
| main job: build, then the typical regulation run of the whole circuit | `make typical-regulation_weak` |
| tests | `make test` |

`make` builds the xschem netlists, synthesises the selector and draws the core (`build/layout/ad_p.gds` from
`layout/ad_p.tcl` in Magic). The longer runs are make targets outside CI, and their results are recorded in
`doc/`:

| target | what it runs |
|---|---|
| `make startup` | transistor start at k = 0.05 and 1 kohm from empty outputs at the four corners, and from every node at 0 V at tt, judged by `tools/startup_post.py --empty` on reset release, both outputs inside their 5 % windows together and stress from t = 0; each run prints `verdict = pass`, `fail` or `incomplete`, and the target fails unless every run passes |
| `make startup_strong` | cold start at k = 0.08 and 10 kohm, judged by `tools/startup_post.py` from t = 0; its last line reads `verdict = pass`, `fail` or `incomplete`, and a run cut short by the solver is never a pass |
| `make runtime` | every whole-circuit run at every corner on one thread each, written to `doc/runtime.rst` |
| `make crossed` | each block's shortest bench and the drawn ad_p core at the crossed corners of `benches/crossed_corners.toml` |
| `make crossed_circuit` | regulation_strong and the start from empty outputs at the three crossed corners that the whole circuit does not share with the sign-off; fails unless each start prints `verdict = pass` |
| `make benches` | regenerates the whole-circuit decks from the behavioural link model |
| `make study` | repeats the control-law study (`model/park.py` holds the parking study) |
| `make picture` | redraws `doc/ad_p_layout.png` |

The production trim (`tools/trim.py`) searches the four 4-bit active-diode codes and the two 5-bit
output-comparator codes at 27 C and ties each of the 26 trim pins high or low. The trim pins are VDDA-level
inputs: a one is tied to VDDA (VO2) and a zero to VSS. A 1.2 V high does not close the ad_n ladder switches
(one switch at the 0.65 V of its ladder node reads 0.15 to 390 Mohm with its gate at 1.2 V and 230 to 280 ohm
at 2.5 V, hand DC runs at ff 85 C, tt 27 C and ss -20 C, schematic).

The project needs `signoff`, the sign-off command of this workplace, which runs the benches over the corners
and judges every row. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything still failing is listed in `signoff/pending`. CI (`.ci/run`) runs `signoff run` on
`signoff/ad_p.toml` (the drawn core, kind analog) and `signoff/hawdor.toml` (the whole macro, kind models).

## Layout of the tree

| folder | contents |
|---|---|
| xschem | leaf cells, one schematic each |
| spice | hawdor.spice, the levels above the leaves |
| layout | the Magic script of the drawn core and its GDS post-processing |
| rtl, synth | the selector and its synthesis |
| flow | the selector's stock OpenROAD flow: configuration, constraints, run script and figures |
| benches | ngspice decks; the whole-circuit decks are generated by tools/gen_benches.py |
| model | behavioural studies of the link and control law |
| tools | measurements (PCE, stress, start-up), bench generator, production trim, run-time benchmark |
| doc | control law, loss floor, drawn core, crossed corners, design review, design failures |
| signoff | sign-off configurations, locked limits and the pending list |

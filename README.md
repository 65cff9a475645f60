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
   C2 --- CT --- SCM (start diodes across) --- VO1                      RL1
                  gate: scm_pump from AC in reset, VDRV after

   ad_n, ad_p      common-gate active-diode comparators, trimmed on and off ladders, pre-drivers;
                   ad_p is drawn (layout/ad_p.tcl) and simulated extracted in every bench
   ladder_bias     VREF across rhigh through an OTA loop, ladder current
   out_comp x2     FULL level of VO1, and of VO2 through vo2_divider, each with a 5-bit offset trim
   guard           AC past a rail by 0.4 V
   bias_por        beta multiplier, reset and over-voltage levels as ratios of VREF
   scm_pump        two-stage pump from AC onto the SCM gate until reset release
   shift_up/down   1.2 V <-> 2.5 V
   selector        freewheel, enables and fast-stop mode from CLK
   fw_driver       S0X drive with break-before-make interlock
```

## Results

Every figure names the run that made it and is schematic unless marked extracted or model. A 100-cycle
whole-circuit run takes 50 to 65 minutes on one thread of this machine for regulation_strong and over 75
minutes for regulation_weak, and twelve such runs do not fit CI's time on eight cores. The sign-off in CI
therefore runs regulation_strong in full and stops regulation_weak and pce at 30 minutes, so their rows have
no figure in CI and stand in `signoff/pending`. The whole-circuit figures below come from full runs: the
trial sign-off of commit 31b9f20 with 75-minute limits (marked T, the circuit of this tree), and the sign-off
of commit 173209e (marked P), whose circuit differs from this tree in bias_por, the trims and the ladder
segments. Figures marked S come from runs of one bench at one corner with `signoff sim`, after the decks were
mended (`doc/failures.rst`), ad_delay at commit 36666f0 and stop_path at commit 3014812.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| regulation_weak (error %) | 5 | 6.80 P | run stops P | 8.94 P | 6.99 P |
| regulation_strong (error %) | 5 | 6.86 T | 7.26 T | 7.77 T | 6.65 T |
| stress_weak (V) | 3.3 | 3.14 P | run stops P | 3.09 P | 3.09 P |
| stress_strong (V) | 3.3 | 3.15 T | 3.20 T | 3.18 T | 3.09 T |
| pce (%) | 70 | 37.2 P | 23.3 P | 20.2 P | run stops P |
| pce_regulation (error %) | 5 | 10.7 P | 15.1 P | 9.1 P | run stops P |
| controller_current (uA) | 180 | 121.3 P | | | |
| delay_p, drawn core alone (ns) | 8 at slow_cold | | 6.00 extracted | | |
| delay_n / delay_p, whole-circuit bench (ns) | 8 at slow_cold | | 6.29 / 4.90 S | | |
| trim_error / trim_range (mV, 20 samples) | 6 / 30 | 2.24 to 5.55 / 31.35 to 34.68 T | | | |
| full_level_vo1 / full_level_vo2 trimmed (mV, 20 samples) | 3 / 6 | -1.65 to 0.65 / -2.5 to 1.3 T | | | |
| full_delay (ns) | 3 | 2.47 T | 2.48 T | 2.91 T | 2.46 T |
| bias_startup (us), 5 us / 100 ns / ripple ramp | 5 | 0 / 0.61 / 0 T | 0 / 0.72 / 0.57 T | 0 / 0.77 / 0 T | 0 / 0.64 / 0 T |
| bias_current (uA, one nmos unit) | 0.5 to 2 | 1.03 T | 0.77 T | 1.06 T | 1.44 T |
| bias_rails (V past a rail) | 0.5 | 0.09 T | 0.12 T | 0.05 T | 0.04 T |
| ovp_level / release_level_vo2 / release_level_vo1 (V) | 2.55-2.65 / 2.15-2.25 / 0.95-1.05 | 2.596 / 2.199 / 0.999 T | 2.593 / 2.197 / 0.998 T | 2.595 / 2.198 / 0.999 T | 2.598 / 2.199 / 1.000 T |
| ladder_loop_stability (deg) | 45 | 79.4 T | 98.1 T | 75.7 T | 65.4 T |
| guard_delay (ns) | 3 at slow_cold | | 2.78 T | | |
| shift_up_delay / shift_down_delay (ns) | 3 | 1.12 / 0.85 T | 1.45 / 1.09 T | 1.51 / 1.11 T | 0.93 / 0.73 T |
| stop_path (ns, project row) | 3.5 | 6.44 S | 7.08 S | 8.29 S | 6.12 S |
| settle, model_agreement, logic rows | | not built | | | |

The typical regulation rows are missed after their recorded attempts (`doc/failures.rst`). stress_strong is
met at every corner; stress_weak_typical and the controller current were met in the last full runs (P) and
have no figure in CI. The 70 % PCE row is out of reach in
this topology at the specified point: the loss floor at one park a cycle, from the kit's devices, is about
55 % (`doc/loss_floor.rst`). A parked-tank law was studied and built once on transistors and was not adopted
(`doc/control.rst`, Parking). The drawn core passes DRC and LVS in `signoff/ad_p.toml` (`doc/layout.rst`).

The ladder_loop bench breaks the loop at the probe resistor in front of the amplifier's input, not at its
output as the row's wording says: breaking at the output node, which drives a Miller-loaded gate, gave a phase
curve that was not understood. `benches/ad_swing.sp` (threshold error while AC swings like the tank) and
`benches/scm_pump.sp` (SCM gate against tank amplitude) are run by hand and have no row.

Outside CI, `make startup_strong` (k = 0.08, 10 kohm, judged from t = 0) fails before reset release, with VO2
at 2.87 V and 4.23 V on a device of ad_p, because the over-voltage request still meets the SCM/S0X interlock
(commit 9b402d5). The crossed corners are in `doc/crossed_corners.rst`, and the solver settings tried for the
whole-circuit run time in `doc/failures.rst`.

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
| `make startup` | transistor cold start at k = 0.05 and 1 kohm from empty outputs, stress judged from t = 0 |
| `make startup_strong` | cold start at k = 0.08 and 10 kohm, judged by `tools/startup_post.py` from t = 0; its last line reads `verdict = pass`, `fail` or `incomplete`, and a run cut short by the solver is never a pass |
| `make runtime` | every whole-circuit run at every corner on one thread each, written to `doc/runtime.rst` |
| `make crossed` | each block's shortest bench at the crossed corners of `benches/crossed.toml` |
| `make benches` | regenerates the whole-circuit decks from the behavioural link model |
| `make study` | repeats the control-law study (`model/park.py` holds the parking study) |
| `make picture` | redraws `doc/ad_p_layout.png` |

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
| benches | ngspice decks; the whole-circuit decks are generated by tools/gen_benches.py |
| model | behavioural studies of the link and control law |
| tools | measurements (PCE, stress, start-up), bench generator, production trim, run-time benchmark |
| doc | control law, loss floor, drawn core, crossed corners, design review, design failures |
| signoff | sign-off configurations, locked limits and the pending list |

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

   ad_n, ad_p      common-gate active-diode comparators, trimmed on and off ladders, pre-drivers
   ladder_bias     VREF across rhigh through an OTA loop, ladder current
   out_comp x2     FULL and RES levels of VO1, and of VO2 through vo2_divider
   guard           AC past a rail by 0.4 V
   bias_por        beta multiplier, power-on reset, over-voltage freewheel
   scm_pump        two-stage pump from AC onto the SCM gate until reset release
   shift_up/down   1.2 V <-> 2.5 V
   selector        freewheel, enables and fast-stop mode from CLK
   fw_driver       S0X drive with break-before-make interlock
```

## Results

Figures are schematic unless marked model. Block figures come from `signoff sim signoff/hawdor.toml BENCH
--corner CORNER` on this tree; the whole-circuit figures come from `make typical-BENCH`, a hand run at tt of the
same decks at commit 40f85d6, which still had the first active-diode chains (7 to 9.5 ns). CI runs every bench at every corner but stops each whole-circuit run at 20 minutes, which is shorter
than a run, so those rows stand in `signoff/pending`. Nothing is extracted yet.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Source |
|---|---|---|---|---|---|---|
| regulation_weak (error %) | 5 | 10.40 up to 11.91 us (81 cycles), where the run stopped with "timestep too small" | not run | not run | not run | make typical-regulation_weak |
| regulation_strong (error %) | 5 | 8.45 up to 2.06 us, where the run stopped with "timestep too small" | not run | not run | not run | make typical-regulation_strong |
| stress_weak / stress_strong (V) | 3.3 | 3.33 / 3.33 over the same partial runs (3.36 in the pce run), on a logic PMOS of ad_n | not run | not run | not run | same runs |
| pce (%) | 70 | 49.3 (error 8.5 %, guard events 0) | not run | not run | not run | make typical-pce |
| controller_current (uA) | 180 | 71.8 | | | | make typical-pce |
| delay_n / delay_p (ns) | 8 at slow_cold | 5.48 / 4.34 | 6.37 / 4.91 | 6.81 / 5.96 | 4.58 / 3.93 | ad_delay |
| trim_error / trim_range (mV) | 6 / 30 | 2.14 to 5.63 / 30.98 to 34.59 (20 samples; untrimmed 2.6 to 20.9) | | | | trim, 20 samples at tt |
| bias_startup (us) | 5 | 0 | 0 | 0 | 0 | bias_startup |
| ladder_loop_stability (deg) | 45 | 79.4 | 98.1 | 75.7 | 65.4 | ladder_loop |
| guard_delay (ns) | 3 at slow_cold | 2.06 | 2.78 | 2.59 | 1.25 | guard_delay |
| shift_up_delay / shift_down_delay (ns) | 3 | 1.12 / 0.85 | 1.45 / 1.09 | 1.51 / 1.11 | 0.93 / 0.73 | shift_delay |
| full_delay (ns) | 3 | 5.69 (worst of 20 samples) | | | | out_comp_threshold |
| full_level_vo1 (mV) | +-3 | -2.2 to 3.7 (20 samples) | | | | out_comp_threshold |
| full_level_vo2 (mV at VO2) | +-6 | -3.8 to 13.9 (20 samples) | | | | out_comp_threshold |
| settle, model_agreement | 50 us, 3 points | not built | | | | |
| logic rows | | not built | | | | |

The ladder_loop bench breaks the loop at the probe resistor in front of the amplifier's input, not at its
output as the row's wording says: breaking at the output node, which drives a Miller-loaded gate, gave a phase
curve that was not understood. `benches/ad_swing.sp` (threshold error while AC swings like the tank) and
`benches/scm_pump.sp` (SCM gate against tank amplitude) are run by hand and have no row yet.

The behavioural study of the control law (model) is in `doc/control.rst`: with the built law and the block
delays aimed for, it gives 6.6 % at k = 0.03, 6.5 % and 29 % PCE at k = 0.05, and 5.8 % at k = 0.08.

## Use

Two commands set up and run everything on a fresh machine with the kit under `$PDK_ROOT`:

| what | command |
|---|---|
| main job: build, then the typical regulation run of the whole circuit | `make typical-regulation_weak` |
| tests | `make test` |

`make` builds the xschem netlists and synthesises the selector. `make startup` runs the transistor cold start
at k = 0.05 and 1 kohm from empty outputs (about an hour, not in CI). `make startup_strong` runs the cold start
at k = 0.08 and 10 kohm and judges it from reset release to the end (`tools/startup_post.py`, not in CI). Its
last line reads `verdict = pass`, `fail` or `incomplete`, and a run cut short by the solver is never a pass.
`make benches` regenerates the whole-circuit decks from the behavioural link model, and `make study` repeats
the control-law study.

The project needs `signoff`, the sign-off command of this workplace, which runs the benches over the corners
and judges every row. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything still failing is listed in `signoff/pending`. CI (`.ci/run`) runs `signoff run signoff/hawdor.toml`.

## Layout of the tree

| folder | contents |
|---|---|
| xschem | leaf cells, one schematic each |
| spice | hawdor.spice, the levels above the leaves |
| rtl, synth | the selector and its synthesis |
| benches | ngspice decks; the whole-circuit decks are generated by tools/gen_benches.py |
| model | behavioural study of the link and control law |
| tools | measurements (PCE, stress), bench generator, production trim |
| doc | control law, design review, design failures |
| signoff | sign-off configuration, locked limits and the pending list |

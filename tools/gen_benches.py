#!/usr/bin/env python3
"""Writes the whole-circuit benches with the link states of the behavioural model."""

import math
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import netlist  # noqa: E402
import stress  # noqa: E402
import study  # noqa: E402

# selector flip-flops at t = 0: freewheel reads as both halves equal
SETTLED = {"ready_q1": 1, "ready_q2": 1, "ready_q3": 1}
SELECTOR_STATE = {
    "running": {"fw_q_rise": 1, "fw_q_fall": 0, **SETTLED},
    "freewheel": {"fw_q_rise": 0, "fw_q_fall": 0, **SETTLED},
    "reset": {"fw_q_rise": 0, "fw_q_fall": 0, "ready_q1": 0, "ready_q2": 0, "ready_q3": 0},
}

BENCHES = {
    "regulation_weak": dict(k=0.03, rl=1e3, start="running",
                            title="regulation_weak: k = 0.03, 1 kohm on each output, clamped running start"),
    "regulation_strong": dict(k=0.08, rl=1e4, start="freewheel",
                              title="regulation_strong: k = 0.08, 10 kohm on each output, freewheel start"),
    "pce": dict(k=0.05, rl=1e3, start="running",
                title="pce: k = 0.05, 1 kohm on each output, clamped running start"),
}

# release levels of bias_por, with 10 mV so that reset is let go at t = 0
RELEASE_VO1 = 1.01
RELEASE_VO2 = 2.21
RELEASE_CYCLES = 30
STEP_CYCLES = 40
STEP_DOWN = 8
STEP_UP = 24
CYCLES = 100

# production trims of each process's nominal part at 27 C, found by `signoff sim signoff/hawdor.toml trim` and
# `... out_trim` with --samples 0 at tt, slow_cold and fast_hot (commit
# 8ccf018 for out_trim, schematic; commit ed8bb4a for trim, with ad_p extracted)
PRODUCTION_TRIMS = {
    "tt": dict(p_on=7, p_off=7, n_on=7, n_off=7, full1=4, full2=3),
    "ss": dict(p_on=8, p_off=8, n_on=6, n_off=6, full1=3, full2=2),
    "ff": dict(p_on=6, p_off=6, n_on=8, n_off=8, full1=5, full2=5),
}


def trim_levels(trims):
    """Pin levels in the macro's pin order: four 4-bit codes, then two sign-magnitude comparator trims."""
    levels = []
    for name in ("p_on", "p_off", "n_on", "n_off"):
        levels += [(f"trim_{name}{bit}", (trims[name] >> bit) & 1) for bit in (3, 2, 1, 0)]
    for name in ("full1", "full2"):
        value = trims[name]
        bits = [int(value > 0)] + [(abs(value) >> bit) & 1 for bit in (3, 2, 1, 0)]
        levels += [(f"trim_{name}{bit}", level) for bit, level in zip((4, 3, 2, 1, 0), bits)]
    return levels


def trim_ties():
    return " ".join(pin for pin, _ in trim_levels(PRODUCTION_TRIMS["tt"]))


def trim_tie_lines():
    """Each trim pin tied to VDDA or VSS as the production trim sets it for the corner's process."""
    per_process = {process: dict(trim_levels(trims)) for process, trims in PRODUCTION_TRIMS.items()}
    lines = ["* trim pins as the production trim ties them for this corner's part; the corner's process is told",
             "* by its supply (ss at 2.375 V, ff at 2.625 V, tt at 2.5 V) unless the corner sets process_ss and",
             "* process_ff, whose later definition wins (benches/crossed_corners.toml)",
             ".param process_ss={vdd < 2.44} process_ff={vdd > 2.56}"]
    for pin, _ in trim_levels(PRODUCTION_TRIMS["tt"]):
        level = (f"process_ss ? {per_process['ss'][pin]} : process_ff ? {per_process['ff'][pin]} : "
                 f"{per_process['tt'][pin]}")
        lines.append(f"rtie_{pin}_high {pin} vdda {{({level}) ? 1 : 1e12}}")
        lines.append(f"rtie_{pin}_low {pin} 0 {{({level}) ? 1e12 : 1}}")
    return "\n".join(lines)


def saved_nodes(extra=()):
    """Nodes the measurements read: every terminal of every sg13_hv MOS, flattened as ngspice names them."""
    cells = sorted(os.path.join(ROOT, "build", "xschem", name) for name in os.listdir(os.path.join(ROOT, "build", "xschem")))
    cells.append(os.path.join(ROOT, "build", "selector", "selector.spice"))
    with tempfile.NamedTemporaryFile("w", suffix=".sp", delete=False) as top:
        top.write("saved nodes\n")
        for path in cells + [os.path.join(ROOT, "spice", "hawdor.spice")]:
            top.write(f".include {path}\n")
        top.write(f"xdut ac ct vo1 vo2 vdda vdrv vddl 0 vref clk {trim_ties()} hawdor\n.end\n")
    try:
        nets = {net for _, _, pins in netlist.devices(top.name, stress.HV_MODELS) for net in pins[:4]}
    finally:
        os.unlink(top.name)
    nets |= {"ac", "ct", "vo1", "vo2", "clk", "xdut.trn", "xdut.trp", "xdut.full1", "xdut.full2", "xdut.fw", "xdut.gf"}
    nets |= set(extra)
    nets.discard("0")
    names = [f"v({net})" for net in sorted(nets)]
    names += ["i(vcoil)", "i(vmeter_a)", "i(vmeter_d)", "i(vmeter_l)"]
    return "\n".join(".save " + " ".join(names[i:i + 8]) for i in range(0, len(names), 8))


def link_netlist(link, k, rl, phase, c1_preset, clock):
    """Transmitter, coupled coils, outputs, loads, supply meters, reference, clock and the macro."""
    return f"""* transmitter, series tuned, source phase {math.degrees(phase):.2f} deg at t = 0
vtx tx 0 sin(0 {link.source_peak} {study.FREQ} 0 0 {math.degrees(phase):.4f})
rtx tx tx1 {link.r_source}
ltx tx1 tx2 {link.l1}
rtxs tx2 tx3 {link.r1}
vpreset_c1 tx3 tx4 pwl(0 {c1_preset:.6f} 5p 0)
ctx tx4 0 {link.c1}

* receive coil, parallel tuned; vcoil measures the coil current
lrx ac rx1 {link.l2}
rrx rx1 rx2 {link.r2}
vcoil rx2 vo1 0
kcoils ltx lrx {k}
c2 ac ct {link.c2:.6e}

* outputs and loads
co1 vo1 0 {link.c_out}
co2 vo2 vo1 {link.c_out}
rl1 vo1 0 {rl}
rl2 vo2 0 {rl}

* supplies joined on the board, with meters
vmeter_a vo2 vdda 0
vmeter_d vo2 vdrv 0
vmeter_l vo1 vddl 0

* reference and clock through their source impedance
vref_source vref_s 0 1.2
rref vref_s vref 1k
{clock}
rclk clk_s clk 50

xdut ac ct vo1 vo2 vdda vdrv vddl 0 vref clk {trim_ties()} hawdor

{trim_tie_lines()}
"""


def flip_flop_ic(start, supply):
    """Hold each selector flip-flop's master and slave at its state during the operating point."""
    lines = []
    for register, value in SELECTOR_STATE[start].items():
        node = f"xdut.xselector.x{register}_reg"
        high, low = (f"{supply:.4f}", "0") if value else ("0", f"{supply:.4f}")
        lines.append(f".ic v({node}.net5)={high} v({node}.net4)={high} v({node}.net2)={low} v({node}.net6)={low}")
    return "\n".join(lines)


def deck(name, k, rl, start, title, cycles=CYCLES, outputs=None, state=None, extra="", measures=None):
    link = study.Link(k=k, rl1=rl, rl2=rl)
    law = study.Law()
    x0, phase = study.steady_link(link, law, start)
    i1, vc1, i2, vt, vo1, v21 = x0
    if outputs:
        vo1, v21 = outputs[0], outputs[1] - outputs[0]
    period = study.PERIOD
    vs0 = link.source_peak * math.sin(phase)
    # the clock is in phase with the source: it falls where the source phase reaches pi
    t_fall = ((math.pi - phase) % (2 * math.pi)) / study.OMEGA
    t_end = cycles * period
    if measures is None:
        measures = error_measures(t_end)
    saves = saved_nodes()
    clock = (f"vclk clk_s 0 pulse({{vdd_logic}} 0 {t_fall - 0.5e-9:.6e} 1n 1n {period / 2 - 1e-9:.6e} "
             f"{period:.6e})")
    lines = f"""{title}
* generated by tools/gen_benches.py from the link states of model/study.py; edit the generator, not this deck
.include $ROOT/spice/hawdor.spice

{link_netlist(link, k, rl, phase, vs0 - vc1, clock)}
* link state at t = 0, set up in the operating point: switched sources hold the outputs, a source in
* series with the transmit capacitor charges it, and sources across the coils carry their currents;
* every preset lets go within picoseconds, which leaves the state in the capacitors and coils
vpreset_vo1 pre1 0 {vo1:.4f}
vpreset_vo2 pre2 0 {vo1 + v21:.4f}
vpreset_hold hold 0 pwl(0 1 5p 0)
spreset_vo1 pre1 vo1 hold 0 preset_switch
spreset_vo2 pre2 vo2 hold 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1m roff=1e13
ipreset_tx tx2 tx1 pwl(0 {i1:.6e} 5p 0)
ipreset_rx rx1 ac pwl(0 {-i2:.6e} 5p 0)

* selector in the state it holds at this point of regulation, forced only during the operating point
{flip_flop_ic(state or start, vo1)}
.nodeset v(xdut.xpower.bf)={vo1:.3f} v(xdut.xpower.bs)={vo1:.3f}
.nodeset v(xdut.full1)=0 v(xdut.full2)=0
{extra}
* saved: the terminals of every sg13_hv MOS for the stress figure, and the currents of the coil and supplies
{saves}

* a 0.5 ns step ceiling and looser absolute tolerances keep the solver from failing at a switch edge
.option abstol=1e-10 vntol=1e-5 chgtol=1e-15
.tran 1n {t_end:.6e} 0 0.5n
.control
set filetype=binary
run
{measures}
write run.raw
.endc
.end
"""
    return lines


def error_measures(t_end):
    return f"""meas tran vo1_max max v(vo1) from=0 to={t_end:.6e}
meas tran vo1_min min v(vo1) from=0 to={t_end:.6e}
meas tran vo2_max max v(vo2) from=0 to={t_end:.6e}
meas tran vo2_min min v(vo2) from=0 to={t_end:.6e}
let error = 100*max(max(abs(vo1_max-1.2)/1.2, abs(vo1_min-1.2)/1.2), max(abs(vo2_max-2.5)/2.5, abs(vo2_min-2.5)/2.5))
echo "error_pct = $&error\""""


def release_deck():
    t_end = RELEASE_CYCLES * study.PERIOD
    # a reset that is not let go, or that falls again, leaves a figure unset and fails the bench
    measures = f"""meas tran release when v(xdut.rstn_h)=1.2 rise=1
meas tran vo1_low min v(vo1) from=release to={t_end:.6e}
meas tran vo2_low min v(vo2) from=release to={t_end:.6e}
meas tran reset_low min v(xdut.rstn_h) from=release to={t_end:.6e}
let reset_falls = reset_low lt 1.2
echo "vo1_low_v = $&vo1_low"
echo "vo2_low_v = $&vo2_low"
echo "reset_falls = $&reset_falls\""""
    title = (f"release: k = 0.05, 1 kohm on each output, outputs at the release levels "
             f"({RELEASE_VO1} V and {RELEASE_VO2} V) with reset let go at t = 0, clamped running link")
    return deck("release", 0.05, 1e3, "running", title, cycles=RELEASE_CYCLES,
                 outputs=(RELEASE_VO1, RELEASE_VO2), state="reset", measures=measures)


def load_step_deck():
    period = study.PERIOD
    down = STEP_DOWN * period
    up = STEP_UP * period
    # 1.111 kohm across the 10 kohm load makes 1 kohm
    extra = f"""* load step: both loads from 10 kohm to 1 kohm at cycle {STEP_DOWN} and back at cycle {STEP_UP}
vstep step 0 pwl(0 0 {down:.6e} 0 {down + 1e-9:.6e} 1 {up:.6e} 1 {up + 1e-9:.6e} 0)
rstep1 vo1 nstep1 1.1111k
rstep2 vo2 nstep2 1.1111k
sstep1 nstep1 0 step 0 step_switch
sstep2 nstep2 0 step 0 step_switch
.model step_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
"""
    title = (f"load_step: k = 0.08, both loads from 10 kohm to 1 kohm at cycle {STEP_DOWN} and back at cycle "
             f"{STEP_UP}, freewheel start")
    return deck("load_step", 0.08, 1e4, "freewheel", title, cycles=STEP_CYCLES, extra=extra)


def startup_deck(k=0.05, rl=1e3, t_end=10e-6, zero=False):
    link = study.Link(k=k, rl1=rl, rl2=rl)
    clock = (f"vclk clk_s 0 pulse(0 1.2 {study.PERIOD - 0.5e-9:.6e} 1n 1n {study.PERIOD / 2 - 1e-9:.6e} "
             f"{study.PERIOD:.6e})")
    saves = saved_nodes(extra=("xdut.rstn_h", "xdut.ovp", "xdut.gscm", "xdut.fast_h"))
    if zero:
        name, start, tran_end = "startup_zero", "every node at 0 V", " uic"
    else:
        name, start, tran_end = "startup", "an operating point with empty outputs", ""
    return f"""{name}: k = {k}, {rl:g} ohm on each output, from {start} and a link at rest
* generated by tools/gen_benches.py; edit the generator, not this deck
* judged by tools/startup_post.py --empty from t = 0 to the end of the run
.include $ROOT/spice/hawdor.spice

{link_netlist(link, k, rl, 0.0, 0.0, clock)}.ic v(vo1)=0 v(vo2)=0 v(ac)=0 v(ct)=0

* saved: the terminals of every sg13_hv MOS for the stress figure, reset and the selector outputs
{saves}

* as in the regulation decks
.option abstol=1e-10 vntol=1e-5 chgtol=1e-15
.tran 2n {t_end:.6e} 0 0.5n{tran_end}
.control
set filetype=binary
run
write run.raw
.endc
.end
"""


def startup_strong_deck(k=0.08, rl=1e4, t_end=10e-6):
    link = study.Link(k=k, rl1=rl, rl2=rl)
    clock = (f"vclk clk_s 0 pulse(0 1.2 {study.PERIOD - 0.5e-9:.6e} 1n 1n {study.PERIOD / 2 - 1e-9:.6e} "
             f"{study.PERIOD:.6e})")
    saves = saved_nodes(extra=("xdut.rstn_h", "xdut.ovp", "xdut.gscm", "xdut.fast_h"))
    return f"""startup_strong: k = {k}, {rl:g} ohm on each output, from empty outputs and a link at rest
* generated by tools/gen_benches.py; edit the generator, not this deck
* judged by tools/startup_post.py from t = 0 to the end of the run
.include $ROOT/spice/hawdor.spice

{link_netlist(link, k, rl, 0.0, 0.0, clock)}.ic v(vo1)=0 v(vo2)=0 v(ac)=0 v(ct)=0

* saved: the terminals of every sg13_hv MOS for the stress figure, reset and the selector outputs
{saves}

* as in the regulation decks
.option abstol=1e-10 vntol=1e-5 chgtol=1e-15
.tran 2n {t_end:.6e} 0 0.5n
.control
set filetype=binary
run
write run.raw
.endc
.end
"""


def main():
    starts = (("startup", startup_deck()), ("startup_zero", startup_deck(zero=True)),
              ("startup_strong", startup_strong_deck()))
    for name, text in starts:
        path = os.path.join(ROOT, "benches", f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        print(f"wrote {path}")
    decks = [(name, deck(name, **case)) for name, case in BENCHES.items()]
    decks += [("release", release_deck()), ("load_step", load_step_deck())]
    for name, text in decks:
        path = os.path.join(ROOT, "benches", f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()

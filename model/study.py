#!/usr/bin/env python3
"""Behavioural study of the HAWDOR power stage and control law on the bench link.

Ideal switches with on resistance, comparators with stated delays, the selector's
rules, and the full transmitter, coupled coils, C2 and 10 nF outputs. Also gives the
steady link states that the transistor decks start from.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field

FREQ = 6.78e6
OMEGA = 2 * math.pi * FREQ
PERIOD = 1 / FREQ


@dataclass
class Link:
    k: float = 0.05
    rl1: float = 1e3
    rl2: float = 1e3
    source_peak: float = 5.0
    r_source: float = 5.0
    l1: float = 1e-6
    r1: float = 0.5
    c1: float = 551.0e-12
    l2: float = 300e-9
    r2: float = 2.0
    c2_total: float = 1836.8e-12
    c_ac: float = 17e-12
    c_out: float = 10e-9
    # negative coupling puts the tank voltage in phase with the source
    sign: float = -1.0

    @property
    def c2(self):
        return self.c2_total - self.c_ac

    @property
    def mutual(self):
        return self.sign * self.k * math.sqrt(self.l1 * self.l2)


@dataclass
class Law:
    vo1_low: float = 1.200
    vo1_high: float = 1.205
    vo2_low: float = 2.500
    vo2_high: float = 2.510
    vo1_reserve: float = 1.232
    vo2_reserve: float = 2.567
    n_on: float = -0.040
    n_off: float = -0.005
    n_stop: float = -0.063
    p_on: float = 0.040
    p_off: float = 0.005
    p_stop: float = 0.090
    rearm: float = 0.3
    guard: float = 0.4
    fast_set_cycles: int = 4
    fast_clear_cycles: int = 2
    always_fast: int = 0
    early_release: int = 0
    t_release: float = 0.0
    no_latch: int = 0
    half_stop: int = 0
    single_half: int = 0
    # light mode, single half while set
    light_set: int = 0  # rising edges in a row with both full
    light_clear: int = 0  # rising edges in a row not both full
    light_set_cycles: int = 0  # freewheel interval that sets it
    light_clear_halves: int = 0  # halves run before both full
    light_start: int = 0  # 1 set, 2 as held in regulation
    stop_at_once: int = 0
    edge_freewheel: int = 0
    # delays (s)
    t_full: float = 2e-9
    t_reserve: float = 5e-9
    t_ad_on: float = 2e-9
    t_ad_off: float = 3e-9
    t_fast_stop: float = 1.5e-9
    t_fw: float = 2e-9
    t_dead: float = 2e-9
    t_guard: float = 3e-9
    t_blank: float = 4e-9
    # switches (ohm)
    r_mn: float = 0.7
    r_mp: float = 1.0
    r_s0x: float = 0.4
    v_body: float = 0.6
    r_body: float = 0.3
    # estimated losses outside the switches
    controller_w: float = 180e-6 * 2.5
    gate_mn_j: float = 5e-12 * 2.5 ** 2
    gate_mp_j: float = 10e-12 * 2.5 ** 2
    gate_s0x_j: float = 43e-12 * 2.5 ** 2


def light_detector(law, light, count, both_full):
    """Light mode flip-flop and its counter at a rising edge."""
    if both_full == light:
        return light, 0
    count += 1
    if count >= (law.light_clear if light else law.light_set):
        return both_full, 0
    return light, count


def hysteresis(state, value, low, high):
    if value > high:
        return True
    if value < low:
        return False
    return state


class Delayed:
    """Comparator output that follows its input after it has held for a delay (fall: falling edges)."""

    def __init__(self, delay, value=False, fall=None):
        self.delay = delay
        self.fall = delay if fall is None else fall
        self.value = value
        self.raw = value
        self.since = 0.0

    def update(self, t, raw):
        if raw != self.raw:
            self.raw = raw
            self.since = t
        if self.raw != self.value and t - self.since >= (self.delay if self.raw else self.fall):
            self.value = self.raw
        return self.value


@dataclass
class State:
    i1: float = 0.0
    vc1: float = 0.0
    i2: float = 0.0
    vt: float = 0.0
    vo1: float = 1.2
    v21: float = 1.3

    def as_list(self):
        return [self.i1, self.vc1, self.i2, self.vt, self.vo1, self.v21]


def link_rates(link, t, x, phase, va, j_n, i_p, i_c2):
    """Rates of the link state for a tank voltage va (AC - VO1) and the switch currents."""
    i1, vc1, i2, vt, vo1, v21 = x
    vs = link.source_peak * math.sin(OMEGA * t + phase)
    m = link.mutual
    # coupled coils: l1 di1 + m di2 = a1, m di1 + l2 di2 = a2
    a1 = vs - (link.r_source + link.r1) * i1 - vc1
    a2 = -link.r2 * i2 - va
    det = link.l1 * link.l2 - m * m
    di1 = (a1 * link.l2 - m * a2) / det
    di2 = (link.l1 * a2 - m * a1) / det
    vo2 = vo1 + v21
    dvo1 = (j_n - vo1 / link.rl1 - vo2 / link.rl2) / link.c_out
    dv21 = (i_p - vo2 / link.rl2) / link.c_out
    return [di1, i1 / link.c1, di2, i_c2 / link.c2, dvo1, dv21]


def derivatives(link, t, x, phase, switch_current):
    i2, vt, vo1, v21 = x[2:]
    j_n, i_p, i_f = switch_current(vt, vo1, v21)
    return link_rates(link, t, x, phase, vt, j_n, i_p, i2 + j_n - i_p - i_f)


def rk4(link, t, x, dt, phase, switch_current, derivative=None):
    derivative = derivative or derivatives
    k1 = derivative(link, t, x, phase, switch_current)
    x2 = [a + 0.5 * dt * b for a, b in zip(x, k1)]
    k2 = derivative(link, t + 0.5 * dt, x2, phase, switch_current)
    x3 = [a + 0.5 * dt * b for a, b in zip(x, k2)]
    k3 = derivative(link, t + 0.5 * dt, x3, phase, switch_current)
    x4 = [a + dt * b for a, b in zip(x, k3)]
    k4 = derivative(link, t + dt, x4, phase, switch_current)
    return [a + dt / 6 * (b + 2 * c + 2 * d + e) for a, b, c, d, e in zip(x, k1, k2, k3, k4)]


def body_currents(law, vt, vo1, v21):
    ac = vo1 + vt
    vo2 = vo1 + v21
    j_n = max(0.0, (-law.v_body - ac) / law.r_body)
    i_p = max(0.0, (ac - vo2 - law.v_body) / law.r_body)
    return j_n, i_p


def steady_link(link, law, mode, cycles=120, dt=0.05e-9):
    """Run the link with outputs held until it repeats; return the state at t = 0.

    mode 'running': ideal active diodes clamp the tank at both outputs.
    mode 'freewheel': S0X holds the coil shorted and C2 discharged.
    The returned time origin is a rising clock edge for 'freewheel' and the
    upward zero crossing of the tank voltage nearest a rising edge for 'running'.
    """
    x = State().as_list()
    x[3] = 0.0
    hold_vo1, hold_v21 = 1.2, 1.3
    conducting = {"n": False, "p": False}

    def currents(vt, vo1, v21):
        ac = hold_vo1 + vt
        vo2 = hold_vo1 + hold_v21
        if mode == "freewheel":
            return 0.0, 0.0, vt / law.r_s0x
        j_n = 0.0
        i_p = 0.0
        if ac < 0.0:
            j_n = -ac / law.r_mn
        if ac > vo2:
            i_p = (ac - vo2) / law.r_mp
        return j_n, i_p, 0.0

    t = 0.0
    steps = int(cycles * PERIOD / dt)
    history = []
    for step in range(steps):
        x = rk4(link, t, x, dt, 0.0, currents)
        x[4], x[5] = hold_vo1, hold_v21
        t += dt
        if t > (cycles - 2) * PERIOD:
            history.append((t, list(x)))
    # pick the time origin in the last cycle
    if mode == "freewheel":
        edge = (cycles - 1) * PERIOD
        t0, x0 = min(history, key=lambda h: abs(h[0] - edge))
        x0[3] = 0.0
    else:
        crossings = []
        for (ta, xa), (tb, xb) in zip(history, history[1:]):
            if xa[3] < 0.0 <= xb[3]:
                frac = -xa[3] / (xb[3] - xa[3])
                crossings.append((ta + frac * (tb - ta), [a + frac * (b - a) for a, b in zip(xa, xb)]))
        edge = (cycles - 1) * PERIOD
        t0, x0 = min(crossings, key=lambda c: abs(c[0] - edge))
        x0[3] = 0.0
    phase = (OMEGA * t0) % (2 * math.pi)
    x0[4], x0[5] = hold_vo1, hold_v21
    return x0, phase


@dataclass
class Result:
    vo1_min: float = 9.0
    vo1_max: float = -9.0
    vo2_min: float = 9.0
    vo2_max: float = -9.0
    guard_events: int = 0
    s0x_entries: int = 0
    cycles: int = 100
    pce: float = 0.0
    fast_entries: int = 0
    stop_currents: list = field(default_factory=list)
    body_charge: float = 0.0
    stress: float = 0.0
    light_edges: int = 0
    light_entries: int = 0

    @property
    def error_pct(self):
        return 100 * max(abs(self.vo1_min - 1.2) / 1.2, abs(self.vo1_max - 1.2) / 1.2,
                         abs(self.vo2_min - 2.5) / 2.5, abs(self.vo2_max - 2.5) / 2.5)


def run_law(link, law, start, cycles=100, dt=0.05e-9, pce_from=40, trace=None):
    """Judged run: the control law on the link from a steady start."""
    x0, phase = steady_link(link, law, start)
    x = list(x0)
    fw_q = start == "freewheel"
    fast_q = start == "freewheel" or bool(law.always_fast)
    interval_cycles = 0
    short_intervals = 0
    hold_until = 0.0
    on_n = on_p = False
    since_n = since_p = 0.0
    armed_n = armed_p = True
    s0x_on = fw_q
    full1 = Delayed(law.t_full, x[4] > law.vo1_high)
    full2 = Delayed(law.t_full, x[4] + x[5] > law.vo2_high)
    res1 = Delayed(law.t_reserve)
    res2 = Delayed(law.t_reserve)
    cmp_n_on = Delayed(law.t_ad_on)
    cmp_n_off = Delayed(law.t_ad_off)
    cmp_p_on = Delayed(law.t_ad_on)
    cmp_p_off = Delayed(law.t_ad_off)
    fast_n = Delayed(law.t_fast_stop)
    fast_p = Delayed(law.t_fast_stop)
    fw_out = Delayed(law.t_fw, fw_q)
    gate_clear = Delayed(law.t_dead, not fw_q)
    guard_n = Delayed(law.t_guard)
    guard_p = Delayed(law.t_guard)
    full1_level = x[4] > law.vo1_high
    full2_level = x[4] + x[5] > law.vo2_high
    result = Result(cycles=cycles)
    guard_was = False
    switches = {"n": False, "p": False, "f": s0x_on}

    def currents(vt, vo1, v21):
        ac = vo1 + vt
        vo2 = vo1 + v21
        j_n, i_p = body_currents(law, vt, vo1, v21)
        if switches["n"]:
            j_n = max(j_n, -ac / law.r_mn) if ac < 0 else -ac / law.r_mn
        if switches["p"]:
            i_p = (ac - vo2) / law.r_mp
        i_f = vt / law.r_s0x if switches["f"] else 0.0
        return j_n, i_p, i_f

    released = False
    # regulation holds light mode at a freewheel start only
    light = law.light_start == 1 or (law.light_start == 2 and start == "freewheel")
    light_count = 0
    run_halves = 0
    t = 0.0
    half = 0 if start == "freewheel" else 1
    # time origin: rising clock edge (freewheel) or the tank's upward crossing near it
    clock_phase = (phase) % (2 * math.pi)
    last_half = math.floor((OMEGA * 0 + clock_phase) / math.pi)
    energy_in = energy_load = 0.0
    e_start = None
    gate_energy = 0.0
    steps = int(cycles * PERIOD / dt)
    for _ in range(steps):
        x = rk4(link, t, x, dt, phase, currents)
        t += dt
        i1, vc1, i2, vt, vo1, v21 = x
        vo2 = vo1 + v21
        ac = vo1 + vt
        cycle = t / PERIOD

        # output comparators
        full1_level = hysteresis(full1_level, vo1, law.vo1_low, law.vo1_high)
        full2_level = hysteresis(full2_level, vo2, law.vo2_low, law.vo2_high)
        f1 = full1.update(t, full1_level)
        f2 = full2.update(t, full2_level)
        r1 = res1.update(t, vo1 > law.vo1_reserve)
        r2 = res2.update(t, vo2 > law.vo2_reserve)

        # clock edges: rising starts the positive half
        half_index = math.floor((OMEGA * t + clock_phase) / math.pi)
        if half_index != last_half:
            last_half = half_index
            rising = half_index % 2 == 0
            if fw_q:
                released = False
                own = (rising and not f2) or (not rising and not f1)
                early = (rising and not f1) or (not rising and not f2)
                if own or (law.early_release and early and not fast_q):
                    fw_q = False
                    released = True
                    hold_until = t + law.t_release
                    if interval_cycles < law.fast_clear_cycles:
                        short_intervals += 1
                        if short_intervals >= 2:
                            fast_q = False
                            short_intervals = 0
                    else:
                        short_intervals = 0
                elif rising:
                    interval_cycles += 1
                    if interval_cycles >= law.fast_set_cycles and not fast_q:
                        fast_q = True
                        result.fast_entries += 1
            else:
                enter = (f1 and f2 and not law.no_latch) if fast_q else (r1 and r2)
                if (law.single_half and released) or light:
                    # one half out of freewheel, then back, so no pulse starts from a running tank
                    enter = True
                released = False
                if enter:
                    fw_q = True
                    interval_cycles = 0

            # light mode, updated after the decision as a flip-flop would be
            light_was = light
            both_full = f1 and f2
            if law.light_set and rising:
                light, light_count = light_detector(law, light, light_count, both_full)
            if law.light_set_cycles:
                if both_full:
                    run_halves = 0
                elif not fw_q:
                    run_halves += 1
                if fw_q and interval_cycles >= law.light_set_cycles:
                    light = True
                if run_halves >= law.light_clear_halves:
                    light = False
            result.light_edges += light
            result.light_entries += light and not light_was

        stop_all = fast_q and f1 and f2
        if law.half_stop:
            # the output that the present half charges also stops it, with S0X closed
            stop_all = stop_all or (fast_q and (f2 if half_index % 2 == 0 else f1))
        holding = t < hold_until
        en = not fw_q and not stop_all and not holding
        g_n = guard_n.update(t, ac < -law.guard)
        g_p = guard_p.update(t, ac > vo2 + law.guard)
        guard = (g_n and not en) or (g_p and not en)
        if guard and not guard_was:
            result.guard_events += 1
        guard_was = guard
        dump = stop_all and not law.edge_freewheel
        fw_req = fw_out.update(t, fw_q or dump or holding) or guard

        # active diodes
        n_on_now = cmp_n_on.update(t, ac < law.n_on)
        n_off_now = cmp_n_off.update(t, ac > (law.n_stop if f1 else law.n_off))
        n_fast = fast_n.update(t, (fast_q or law.stop_at_once) and f1)
        p_on_now = cmp_p_on.update(t, ac - vo2 > law.p_on)
        p_off_now = cmp_p_off.update(t, ac - vo2 < (law.p_stop if f2 else law.p_off))
        p_fast = fast_p.update(t, (fast_q or law.stop_at_once) and f2)
        if on_n and ((n_off_now and t - since_n > law.t_blank) or not en or n_fast):
            on_n = False
            armed_n = False
            if f1:
                result.stop_currents.append(-ac / law.r_mn)
        elif not on_n and armed_n and en and not switches["f"] and n_on_now:
            on_n = True
            since_n = t
            gate_energy += law.gate_mn_j
        if ac > law.rearm:
            armed_n = True
        if on_p and ((p_off_now and t - since_p > law.t_blank) or not en or p_fast):
            on_p = False
            armed_p = False
            if f2:
                result.stop_currents.append((ac - vo2) / law.r_mp)
        elif not on_p and armed_p and en and not switches["f"] and p_on_now:
            on_p = True
            since_p = t
            gate_energy += law.gate_mp_j
        if ac - vo2 < -law.rearm:
            armed_p = True

        # freewheel switch with interlock and dead time
        clear = gate_clear.update(t, not on_n and not on_p)
        if fw_req and clear and not switches["f"]:
            switches["f"] = True
            result.s0x_entries += 1
            gate_energy += law.gate_s0x_j
        elif not fw_req and switches["f"]:
            switches["f"] = False
        switches["n"] = on_n
        switches["p"] = on_p

        j_n, i_p = body_currents(law, vt, vo1, v21)
        if not on_n:
            result.body_charge += j_n * dt
        if not on_p:
            result.body_charge += i_p * dt

        if trace is not None:
            trace.append((t, vt, vo1, vo2, i2, int(on_n), int(on_p), int(switches["f"]), int(fw_q), int(fast_q), int(f1), int(f2)))
        result.stress = max(result.stress, vo2 - ac, ac)
        result.vo1_min = min(result.vo1_min, vo1)
        result.vo1_max = max(result.vo1_max, vo1)
        result.vo2_min = min(result.vo2_min, vo2)
        result.vo2_max = max(result.vo2_max, vo2)

        if cycle >= pce_from:
            if e_start is None:
                e_start = 0.5 * link.c_out * (vo1 ** 2 + v21 ** 2)
                gate_energy = 0.0
            energy_in += vt * i2 * dt
            energy_load += (vo1 ** 2 / link.rl1 + vo2 ** 2 / link.rl2) * dt

    e_end = 0.5 * link.c_out * (x[4] ** 2 + x[5] ** 2)
    duration = (cycles - pce_from) * PERIOD
    if e_start is None:
        e_start = e_end
    useful = energy_load + (e_end - e_start) - law.controller_w * duration - gate_energy
    result.pce = 100 * useful / energy_in if energy_in > 0 else 0.0
    return result


CASES = {
    "weak": dict(k=0.03, rl1=1e3, rl2=1e3, start="running"),
    "pce": dict(k=0.05, rl1=1e3, rl2=1e3, start="running"),
    "strong": dict(k=0.08, rl1=1e4, rl2=1e4, start="freewheel"),
}

# loads between the judged cases, run only by name
SPOT_CASES = {
    "pce_3k": dict(k=0.05, rl1=3e3, rl2=3e3, start="running"),
    "weak_10k": dict(k=0.03, rl1=1e4, rl2=1e4, start="freewheel"),
}


def law_arguments(description, cases, law_class, argv):
    """Command line of a study: cases, time step and law overrides."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cases", nargs="*", default=list(cases))
    parser.add_argument("--dt", type=float, default=0.05e-9)
    parser.add_argument("--cycles", type=int, default=100)
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help=f"override a {law_class.__name__} field")
    args = parser.parse_args(argv)
    law = law_class()
    for item in args.set:
        name, value = item.split("=", 1)
        if not hasattr(law, name):
            parser.error(f"no law parameter {name}")
        setattr(law, name, type(getattr(law, name))(float(value)))
    return parser, args, law


def main(argv=None):
    parser, args, law = law_arguments(__doc__, CASES, Law, argv)
    print("| case | vo1 min | vo1 max | vo2 min | vo2 max | error % | guard | s0x/cycle | pce % | switch stress V | body nC |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for name in args.cases:
        if name not in CASES and name not in SPOT_CASES:
            parser.error(f"no case {name}")
        case = CASES.get(name) or SPOT_CASES[name]
        link = Link(k=case["k"], rl1=case["rl1"], rl2=case["rl2"])
        r = run_law(link, law, case["start"], cycles=args.cycles, dt=args.dt)
        print(f"| {name} | {r.vo1_min:.4f} | {r.vo1_max:.4f} | {r.vo2_min:.4f} | {r.vo2_max:.4f} | "
              f"{r.error_pct:.2f} | {r.guard_events} | {r.s0x_entries / r.cycles:.2f} | {r.pce:.1f} | "
              f"{r.stress:.2f} | {r.body_charge * 1e9:.2f} |")
        sys.stdout.flush()


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Behavioural study of the parking law: cuts that open SCM before S0X closes.

The bench link of study.py with an SCM switch in series with C2. While SCM is open the
AC node carries only the coil current (its 17 pF is left out), so its voltage follows
from the switch that takes that current.
"""

import math
import sys
from dataclasses import dataclass, field
from functools import partial

import study

PERIOD = study.PERIOD
OMEGA = study.OMEGA


@dataclass
class ParkLaw(study.Law):
    edge_park: int = 1  # 0 never, 1 both full, 2 output of the coming half full
    tail_cut: int = 1  # a tail into a full output is cut again
    light: int = 0  # 0 never, 1 always, 2 by the detector
    light_set: int = 5
    light_clear: int = 3
    light_start: int = 2
    release: int = 1  # 0 at the edge of a low output, 1 at the edge of the parked side when an output is low
    short_park: float = 0.0  # heavy mode: a cut releases itself after this time in S0X (0 never)
    light_cut: int = 1  # light mode cuts a tail by FULL
    cut_park: int = 1  # 0: a cut only stops the diode, and the tank runs on through C2
    # delays (s) measured in the first circuit, and those of the interlock
    t_full: float = 2.5e-9
    t_ad_on: float = 5e-9
    t_ad_off: float = 5e-9
    t_stop: float = 1.5e-9  # FULL to the diode gate off
    t_cut: float = 0.5e-9  # FULL and ON to the park request
    t_scm_off: float = 1.5e-9  # request to SCM sensed off
    t_dead: float = 1e-9
    t_s0x_on: float = 1e-9  # S0X gate rise to carrying the current
    t_s0x_off: float = 1e-9  # release to S0X sensed off
    t_scm_on: float = 1.5e-9
    t_select: float = 3e-9  # clock edge to the request at the driver
    r_scm: float = 0.3
    v_body: float = 0.65
    controller_w: float = 125e-6 * 2.5
    gate_s0x_j: float = 40e-12 * 2.5 ** 2
    gate_scm_j: float = 50e-12 * 2.5 ** 2


@dataclass
class ParkResult(study.Result):
    parks: int = 0
    releases: int = 0
    cuts: int = 0
    body_loss: float = 0.0
    ct_min: float = 9.0
    ct_max: float = -9.0
    losses: dict = field(default_factory=dict)


@dataclass
class Diode:
    on: bool = False
    since: float = 0.0
    armed: bool = True

    def step(self, t, law, enable, on_now, off_now, stop, blocked):
        """One time step of an active diode; returns True when it turns on."""
        if self.on and ((off_now and t - self.since > law.t_blank) or stop):
            self.on = False
            self.armed = False
        elif not self.on and self.armed and enable and on_now and not blocked:
            self.on = True
            self.since = t
            return True
        return False


def node_currents(law, link, x, sw):
    """AC - VO1, and the currents of MN (into AC), MP (out of AC), S0X and C2."""
    i2, vc2, vo1, v21 = x[2], x[3], x[4], x[5]
    vo2 = vo1 + v21
    if sw["scm"]:
        va = vc2
        ac = vo1 + va
        j_n = max(0.0, (-law.v_body - ac) / law.r_body)
        i_p = max(0.0, (ac - vo2 - law.v_body) / law.r_body)
        if sw["mn"]:
            j_n = -ac / law.r_mn if ac < 0 else max(j_n, -ac / law.r_mn)
        if sw["mp"]:
            i_p = (ac - vo2) / law.r_mp
        i_f = va / law.r_s0x if sw["s0x"] else 0.0
        return va, j_n, i_p, i_f, i2 + j_n - i_p - i_f

    # scm open: the coil current picks its path
    if sw["s0x"]:
        return i2 * law.r_s0x, 0.0, 0.0, i2, 0.0
    if sw["mn"]:
        return i2 * law.r_mn - vo1, -i2, 0.0, 0.0, 0.0
    if sw["mp"]:
        return v21 + i2 * law.r_mp, 0.0, i2, 0.0, 0.0
    if i2 >= 0:
        return v21 + law.v_body + i2 * law.r_body, 0.0, i2, 0.0, 0.0
    return -vo1 - law.v_body + i2 * law.r_body, -i2, 0.0, 0.0, 0.0


def derivatives(link, t, x, phase, sw, law):
    va, j_n, i_p, i_f, i_c2 = node_currents(law, link, x, sw)
    return study.link_rates(link, t, x, phase, va, j_n, i_p, i_c2)


def run_park(link, law, start, cycles=100, dt=0.05e-9, pce_from=40, steps_of=None, trace=None):
    x0, phase = study.steady_link(link, study.Law(), start)
    x = list(x0)
    parked = start == "freewheel"
    sw = {"mn": False, "mp": False, "s0x": parked, "scm": not parked}
    settled_light = law.light == 1 or (law.light == 2 and (
        law.light_start == 1 or (law.light_start == 2 and start == "freewheel")))
    light = settled_light
    light_count = 0
    # side of the tank voltage that C2 was parked at: "n", "p" or None near zero
    side = None
    from_cut = False
    park_since = 0.0

    full1 = study.Delayed(law.t_full, x[4] > law.vo1_high)
    full2 = study.Delayed(law.t_full, x[4] + x[5] > law.vo2_high)
    f1_level = x[4] > law.vo1_high
    f2_level = x[4] + x[5] > law.vo2_high
    cmp_n_on = study.Delayed(law.t_ad_on)
    cmp_n_off = study.Delayed(law.t_ad_off)
    cmp_p_on = study.Delayed(law.t_ad_on)
    cmp_p_off = study.Delayed(law.t_ad_off)
    stop_n = study.Delayed(law.t_stop)
    stop_p = study.Delayed(law.t_stop)
    diode_n = Diode()
    diode_p = Diode()
    on_n = on_p = False

    # park request and the interlocked pair
    request = parked
    cut_request = study.Delayed(law.t_cut)
    edge_request = study.Delayed(law.t_select, parked)
    scm_gate = study.Delayed(law.t_scm_on, not parked, fall=law.t_scm_off)
    s0x_gate = study.Delayed(law.t_s0x_on, parked, fall=law.t_s0x_off)
    scm_clear = study.Delayed(law.t_dead, parked)
    s0x_clear = study.Delayed(law.t_dead, not parked)
    diodes_clear = study.Delayed(law.t_dead, True)

    result = ParkResult(cycles=cycles)
    clock_phase = phase % (2 * math.pi)
    last_half = math.floor(clock_phase / math.pi)
    energy_in = energy_load = 0.0
    e_start = None
    gate_energy = scm_loss = s0x_loss = diode_loss = body_loss = 0.0
    steps = int(cycles * PERIOD / dt)
    t = 0.0
    was_parked = parked
    for _ in range(steps):
        x = study.rk4(link, t, x, dt, phase, sw, derivative=partial(derivatives, law=law))
        t += dt
        i1, vc1, i2, vc2, vo1, v21 = x
        vo2 = vo1 + v21
        va, j_n, i_p, i_f, i_c2 = node_currents(law, link, x, sw)
        ac = vo1 + va

        # output comparators
        f1_level = study.hysteresis(f1_level, vo1, law.vo1_low, law.vo1_high)
        f2_level = study.hysteresis(f2_level, vo2, law.vo2_low, law.vo2_high)
        f1 = full1.update(t, f1_level)
        f2 = full2.update(t, f2_level)

        # clock edges: rising starts the positive half
        half_index = math.floor((OMEGA * t + clock_phase) / math.pi)
        if half_index != last_half:
            last_half = half_index
            rising = half_index % 2 == 0
            own_full = f2 if rising else f1
            if parked:
                matched = side is None or side == ("p" if rising else "n")
                if law.release == 0:
                    go = not own_full
                else:
                    go = matched and not (f1 and f2)
                if go:
                    parked = False
            else:
                from_cut = False
                if light and not was_parked:
                    enter = True
                elif law.edge_park == 1:
                    enter = f1 and f2
                elif law.edge_park == 2:
                    enter = own_full
                else:
                    enter = False
                if enter:
                    parked = True
                    # a tank released one half ago sits at its peak on this edge's side
                    side = ("p" if rising else "n") if light else None
            was_parked = parked

            if law.light == 2 and rising:
                light, light_count = study.light_detector(law, light, light_count, f1 and f2)
            result.light_edges += light and rising

        # cut: a full output ends its own conduction and parks the tank
        cut_n = f1 and (on_n or cmp_n_on.value)
        cut_p = f2 and (on_p or cmp_p_on.value)
        if light and not law.light_cut:
            cut_n = cut_p = False
        cut = cut_request.update(t, cut_n or cut_p)
        if parked and from_cut and law.short_park and not light and sw["s0x"] and t - park_since >= law.short_park:
            parked = False
            from_cut = False
        if cut and not parked and law.cut_park:
            from_cut = True
            park_since = t
            parked = True
            was_parked = True
            side = "n" if cut_n else "p"
            result.cuts += 1
        edge_req = edge_request.update(t, parked)
        request = edge_req or cut

        # active diodes, stopped by their own FULL and by any park request
        en = not request and not sw["s0x"]
        n_on_now = cmp_n_on.update(t, ac < law.n_on)
        n_off_now = cmp_n_off.update(t, ac > law.n_off)
        p_on_now = cmp_p_on.update(t, ac - vo2 > law.p_on)
        p_off_now = cmp_p_off.update(t, ac - vo2 < law.p_off)
        n_stop = stop_n.update(t, f1 or request)
        p_stop = stop_p.update(t, f2 or request)
        tail_ok = law.tail_cut or not sw["scm"]
        if diode_n.step(t, law, en, n_on_now, n_off_now, n_stop and tail_ok, f1 and tail_ok):
            gate_energy += law.gate_mn_j
        if diode_p.step(t, law, en, p_on_now, p_off_now, p_stop and tail_ok, f2 and tail_ok):
            gate_energy += law.gate_mp_j
        if ac > 0.3:
            diode_n.armed = True
        if ac - vo2 < -0.3:
            diode_p.armed = True
        on_n, on_p = diode_n.on, diode_p.on

        # interlock: scm opens first, s0x closes on scm and both diodes sensed off, and back
        s0x_off_sensed = s0x_clear.update(t, not sw["s0x"])
        scm_on = scm_gate.update(t, not request and s0x_off_sensed)
        scm_off_sensed = scm_clear.update(t, not sw["scm"])
        diodes_off = diodes_clear.update(t, not on_n and not on_p)
        s0x_on = s0x_gate.update(t, request and scm_off_sensed and diodes_off)
        if s0x_on and not sw["s0x"]:
            result.parks += 1
            gate_energy += law.gate_s0x_j + law.gate_scm_j
        if scm_on and not sw["scm"]:
            result.releases += 1
        sw["s0x"] = s0x_on
        sw["scm"] = scm_on
        sw["mn"] = on_n
        sw["mp"] = on_p

        # body diodes and stress
        va, j_n, i_p, i_f, i_c2 = node_currents(law, link, x, sw)
        ac = vo1 + va
        body = 0.0
        if not on_n and ac < -0.3:
            body += j_n
        if not on_p and ac > vo2 + 0.3:
            body += i_p
        result.body_charge += body * dt
        ct = ac - vc2
        result.ct_min = min(result.ct_min, ct)
        result.ct_max = max(result.ct_max, ct)
        result.stress = max(result.stress, vo2 - ac, ac, ct, vo2 - ct)
        result.vo1_min = min(result.vo1_min, vo1)
        result.vo1_max = max(result.vo1_max, vo1)
        result.vo2_min = min(result.vo2_min, vo2)
        result.vo2_max = max(result.vo2_max, vo2)
        if trace is not None:
            trace.append((t, ac, ct, vo1, vo2, i2, int(on_n), int(on_p), int(sw["s0x"]), int(sw["scm"]),
                          int(parked), int(f1), int(f2)))

        if t / PERIOD >= pce_from:
            if e_start is None:
                e_start = 0.5 * link.c_out * (vo1 ** 2 + v21 ** 2)
                gate_energy = 0.0
            energy_in += va * i2 * dt
            energy_load += (vo1 ** 2 / link.rl1 + vo2 ** 2 / link.rl2) * dt
            if sw["scm"]:
                scm_loss += i_c2 ** 2 * law.r_scm * dt
            if sw["s0x"]:
                s0x_loss += i_f ** 2 * law.r_s0x * dt
            if on_n:
                diode_loss += j_n ** 2 * law.r_mn * dt
            if on_p:
                diode_loss += i_p ** 2 * law.r_mp * dt
            body_loss += body * law.v_body * dt

    e_end = 0.5 * link.c_out * (x[4] ** 2 + x[5] ** 2)
    duration = (cycles - pce_from) * PERIOD
    if e_start is None:
        e_start = e_end
    controller = law.controller_w * duration
    # the model has no SCM resistance in the tank, so its loss is taken off the output
    useful = energy_load + (e_end - e_start) - controller - gate_energy - scm_loss
    result.pce = 100 * useful / energy_in if energy_in > 0 else 0.0
    result.losses = {name: value / duration * 1e3 for name, value in (
        ("controller", controller), ("gates", gate_energy), ("scm", scm_loss), ("s0x", s0x_loss),
        ("diodes", diode_loss), ("body", body_loss), ("load", energy_load), ("input", energy_in))}
    return result


CASES = {
    "weak": dict(k=0.03, rl1=1e3, rl2=1e3, start="running"),
    "pce": dict(k=0.05, rl1=1e3, rl2=1e3, start="running"),
    "strong": dict(k=0.08, rl1=1e4, rl2=1e4, start="freewheel"),
    # loads between the judged cases
    "pce_3k": dict(k=0.05, rl1=3e3, rl2=3e3, start="running"),
    "weak_10k": dict(k=0.03, rl1=1e4, rl2=1e4, start="freewheel"),
    "strong_3k": dict(k=0.08, rl1=3e3, rl2=3e3, start="freewheel"),
    "strong_1k": dict(k=0.08, rl1=1e3, rl2=1e3, start="running"),
}
JUDGED = ("weak", "pce", "strong")


def main(argv=None):
    parser, args, law = study.law_arguments(__doc__, JUDGED, ParkLaw, argv)
    print("| case | vo1 min | vo1 max | vo2 min | vo2 max | error % | parks/cycle | cuts | body nC | "
          "ct min | ct max | pce % | losses mW |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for name in args.cases:
        if name not in CASES:
            parser.error(f"no case {name}")
        case = CASES[name]
        link = study.Link(k=case["k"], rl1=case["rl1"], rl2=case["rl2"])
        r = run_park(link, law, case["start"], cycles=args.cycles, dt=args.dt)
        losses = " ".join(f"{key} {value:.2f}" for key, value in r.losses.items())
        print(f"| {name} | {r.vo1_min:.4f} | {r.vo1_max:.4f} | {r.vo2_min:.4f} | {r.vo2_max:.4f} | "
              f"{r.error_pct:.2f} | {r.parks / r.cycles:.2f} | {r.cuts} | {r.body_charge * 1e9:.2f} | "
              f"{r.ct_min:.2f} | {r.ct_max:.2f} | {r.pce:.1f} | {losses} |")
        sys.stdout.flush()


if __name__ == "__main__":
    main()

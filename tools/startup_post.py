#!/usr/bin/env python3
"""Judges a cold start: reset release, hv device stress from t = 0, and the outputs after release.

The strong start (k = 0.08, 10 kohm) is judged on its output peaks after release. The start from empty
outputs at k = 0.05 and 1 kohm (--empty) is judged on both outputs reaching their 5 % windows together.
"""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402
import rawfile  # noqa: E402
import stress  # noqa: E402

PERIOD = 1 / 6.78e6
RELEASE_LEVEL = 1.2
VO1_LIMIT = 1.26
VO2_LIMIT = 2.625
VO1_WINDOW = (1.14, 1.26)
VO2_WINDOW = (2.375, 2.625)
STRESS_LIMIT = 3.3
CYCLES_AFTER_RELEASE = 30
END_TOLERANCE = 1e-10

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class JudgeError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise JudgeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def tran_stop(deck):
    """Stop time of the deck's .tran line."""
    try:
        lines = open(deck, encoding="latin-1").read().splitlines()
    except OSError as error:
        raise JudgeError(f"cannot read {deck}: {error}") from error
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".tran":
            if len(words) < 3:
                raise JudgeError(f"{deck}: .tran line without a stop time")
            return spice_number(words[2])
    raise JudgeError(f"{deck}: no .tran line")


def release_time(time, rstn, level=RELEASE_LEVEL):
    """First rise of the reset line through level, interpolated, or None if it never rises."""
    if rstn[0] >= level:
        raise JudgeError(f"reset line starts at {rstn[0]:.3f} V, released before the run")
    rises = np.flatnonzero((rstn[:-1] < level) & (rstn[1:] >= level))
    if rises.size == 0:
        return None
    i = rises[0]
    fraction = (level - rstn[i]) / (rstn[i + 1] - rstn[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def falls_after(time, rstn, t_from, level=RELEASE_LEVEL):
    keep = time >= t_from
    values = rstn[keep]
    return int(np.count_nonzero((values[:-1] >= level) & (values[1:] < level)))


def reach_time(time, vo1, vo2, t_from):
    """First sample at or after t_from with both outputs inside their windows, or None."""
    inside = ((time >= t_from) & (vo1 >= VO1_WINDOW[0]) & (vo1 <= VO1_WINDOW[1])
              & (vo2 >= VO2_WINDOW[0]) & (vo2 <= VO2_WINDOW[1]))
    hits = np.flatnonzero(inside)
    return float(time[hits[0]]) if hits.size else None


def judge(vectors, devices, t_stop, empty=False):
    """Figures and verdict of a cold start; the verdict is pass, fail or incomplete."""
    time = vectors.get("time")
    if time is None or len(time) < 2 or np.any(np.diff(time) < 0):
        raise JudgeError("no usable time axis")
    vo1 = rawfile.vector(vectors, "vo1")
    vo2 = rawfile.vector(vectors, "vo2")
    rstn = rawfile.vector(vectors, "xdut.rstn_h")
    t_end = float(time[-1])
    stopped_early = t_end < t_stop - END_TOLERANCE
    release = release_time(time, rstn)

    # stress over the whole run, before release too
    volts, device = stress.worst_stress(vectors, devices)
    figures = {"run_end_us": t_end * 1e6, "run_stop_us": t_stop * 1e6, "release_us": None,
               "stress_v": volts, "stress_device": device}
    failures = []
    gaps = []
    if volts > STRESS_LIMIT:
        failures.append(f"{volts:.4f} V on {device} against {STRESS_LIMIT} V")
    if stopped_early:
        gaps.append(f"run stopped at {t_end * 1e6:.3f} us of {t_stop * 1e6:.3f} us")
    # an event missing from a whole run fails, and from a run cut short leaves it incomplete
    def missing(event):
        if stopped_early:
            gaps.append(f"{event} before the stop")
        else:
            failures.append(f"{event} in {t_end * 1e6:.3f} us")
        return figures, verdict(failures, gaps), failures + gaps

    if release is None:
        return missing("reset not released")

    # outputs from release to the end
    keep = time >= release
    before = {name: values[~keep] for name, values in vectors.items()}
    cycles = (t_end - release) / PERIOD
    figures.update(release_us=release * 1e6, cycles_after_release=cycles, vo1_max=float(np.max(vo1[keep])),
                   vo2_max=float(np.max(vo2[keep])), reset_drops=falls_after(time, rstn, release))
    if len(before["time"]):
        figures["stress_before_release_v"] = stress.worst_stress(before, devices)[0]

    if empty:
        reach = reach_time(time, vo1, vo2, release)
        figures["reach_us"] = None if reach is None else reach * 1e6
        if reach is None:
            return missing("outputs not inside their windows together")
        return figures, verdict(failures, gaps), failures + gaps

    if figures["vo1_max"] > VO1_LIMIT:
        failures.append(f"VO1 reaches {figures['vo1_max']:.4f} V against {VO1_LIMIT} V")
    if figures["vo2_max"] > VO2_LIMIT:
        failures.append(f"VO2 reaches {figures['vo2_max']:.4f} V against {VO2_LIMIT} V")
    if figures["reset_drops"]:
        failures.append(f"reset asserted again {figures['reset_drops']} times after release")
    if cycles < CYCLES_AFTER_RELEASE:
        gaps.append(f"{cycles:.1f} cycles after release, {CYCLES_AFTER_RELEASE} needed")
    return figures, verdict(failures, gaps), failures + gaps


def verdict(failures, gaps):
    if failures:
        return "fail"
    return "incomplete" if gaps else "pass"


def report(figures, outcome, reasons):
    lines = []
    for name in ("release_us", "reach_us", "run_end_us", "run_stop_us", "cycles_after_release", "vo1_max",
                 "vo2_max"):
        if name in figures:
            value = figures[name]
            lines.append(f"{name} = " + ("none" if value is None else f"{value:.4f}"))
    lines.append(f"* worst stress from t = 0 on {figures['stress_device']}")
    lines.append(f"stress_v = {figures['stress_v']:.4f}")
    if "stress_before_release_v" in figures:
        lines.append(f"stress_before_release_v = {figures['stress_before_release_v']:.4f}")
    if "reset_drops" in figures:
        lines.append(f"reset_drops = {figures['reset_drops']}")
    lines += [f"* {reason}" for reason in reasons]
    lines.append(f"verdict = {outcome}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--deck", default=os.path.join(folder, "run.sp"))
    parser.add_argument("--raw", default=os.path.join(folder, "run.raw"))
    parser.add_argument("--empty", action="store_true",
                        help="start from empty outputs, judged on both outputs reaching their windows")
    args = parser.parse_args(argv)
    try:
        t_stop = tran_stop(args.deck)
        vectors = rawfile.read(args.raw)
        devices = list(netlist.devices(args.deck, stress.HV_MODELS))
        figures, outcome, reasons = judge(vectors, devices, t_stop, empty=args.empty)
    except (JudgeError, rawfile.RawError, netlist.NetlistError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        print("verdict = error")
        return 1
    print(report(figures, outcome, reasons))
    return 0 if outcome == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())

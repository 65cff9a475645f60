#!/usr/bin/env python3
"""Figures of a whole-circuit run: stress, guard events, regulation error, and PCE."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402
import pce  # noqa: E402
import rawfile  # noqa: E402
import stress  # noqa: E402


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=os.path.join(folder, "run.sp"))
    parser.add_argument("--raw", default=os.path.join(folder, "run.raw"))
    parser.add_argument("--pce", action="store_true", help="also PCE and controller current")
    parser.add_argument("--rl1", type=float, default=1e3)
    parser.add_argument("--rl2", type=float, default=1e3)
    parser.add_argument("--cout", type=float, default=10e-9)
    parser.add_argument("--from-cycle", type=float, default=40)
    parser.add_argument("--to-cycle", type=float, default=100)
    args = parser.parse_args(argv)
    try:
        vectors = rawfile.read(args.raw)
        time = vectors["time"]
        vo1 = rawfile.vector(vectors, "vo1")
        vo2 = rawfile.vector(vectors, "vo2")
        volts, device = stress.worst_stress(vectors, list(netlist.devices(args.deck, stress.HV_MODELS)))
        vdda = np.max(vo2)
        trips = [rawfile.vector(vectors, f"xdut.{n}") for n in ("trn", "trp")]
        events = sum(pce.rising_edges(time, trip, 0.5 * vdda) for trip in trips)
        print(f"* worst stress on {device}")
        print(f"stress_v = {volts:.4f}")
        print(f"guard_events = {events}")
        if args.pce:
            t_from = args.from_cycle * pce.PERIOD
            t_to = args.to_cycle * pce.PERIOD
            v_coil = rawfile.vector(vectors, "ac") - vo1
            i_coil = -rawfile.vector(vectors, "i(vcoil)")
            efficiency = pce.pce_percent(time, v_coil, i_coil, vo1, vo2, args.rl1, args.rl2,
                                         args.cout, args.cout, t_from, t_to)
            supply = rawfile.vector(vectors, "i(vmeter_a)") + rawfile.vector(vectors, "i(vmeter_l)")
            controller = pce.average(time, supply, t_from, t_to)
            print(f"pce_pct = {efficiency:.3f}")
            print(f"controller_ua = {controller * 1e6:.2f}")
            print(f"error_pct = {pce.worst_error_pct(vo1, vo2):.3f}")
    except (rawfile.RawError, netlist.NetlistError, pce.MeasureError, KeyError) as error:
        print(f"bench_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Largest voltage between any two terminals of any sg13_hv MOS in a transient run."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402
import rawfile  # noqa: E402

HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


def node_voltage(vectors, net, length):
    if net in ("0", "gnd"):
        return np.zeros(length)
    for name in (net, f"v({net})"):
        if name in vectors:
            return vectors[name]
    raise rawfile.RawError(f"node {net} was not saved")


def worst_stress(vectors, devices):
    """Return (volts, device) for the worst terminal-to-terminal voltage."""
    length = len(vectors["time"])
    worst = (-1.0, None)
    for name, _, nets in devices:
        terminals = np.vstack([node_voltage(vectors, n, length) for n in nets[:4]])
        spread = float(np.max(terminals.max(axis=0) - terminals.min(axis=0)))
        if spread > worst[0]:
            worst = (spread, name)
    if worst[1] is None:
        raise netlist.NetlistError("no sg13_hv device in the netlist")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.sp"))
    parser.add_argument("--raw", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.raw"))
    args = parser.parse_args(argv)
    try:
        vectors = rawfile.read(args.raw)
        found = list(netlist.devices(args.deck, HV_MODELS))
        volts, device = worst_stress(vectors, found)
    except (rawfile.RawError, netlist.NetlistError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"* worst device {device} of {len(found)}")
    print(f"stress_v = {volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Comparator trim bench: production trim of both output comparators at 27 C and 2.5 V, then the
trimmed upper levels over supply and temperature, for one mismatch sample.

Run by signoff as a command bench.  out_comp comes from SIGNOFF_NETLIST and vo2_divider from its
own schematic netlist, both under the sample's header, so the divider's mismatch is included.
"""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim  # noqa: E402
from trim_bench import write_spiceinit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DIVIDER = os.path.join(ROOT, "build", "xschem", "vo2_divider.spice")

TRIM_TEMP = 27
TRIM_VDD = 2.5
CHECKS = [(temp, vdd) for temp in (-20, 27, 85) for vdd in (2.375, 2.625)]

# upper levels in volts; each sweep starts below the lower level of the farthest trim
LEVELS = {"vo1": 1.205, "vo2": 2.510}
WINDOW = {"vo1": 0.030, "vo2": 0.060}
STEP = {"vo1": 0.0001, "vo2": 0.0002}

DECK = """comparator trim bench: upper levels of both output comparators from dc sweeps
.include {header}
.include {netlist}
.include {divider}

vdda vdda 0 {vdd}
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 1k

* bias stand-ins as in out_comp_threshold
vbias vbias 0 {vdd}
ibn vbias vbn 1u
xbn vbn vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=1
ibp vbp 0 1u
xbp vbp vbp vbias vbias sg13_hv_pmos w=2u l=2u ng=1 m=1

vo1 vo1 0 {vo1_lo}
vo2 vo2 0 {vo2_lo}
xdiv vo2 0 div vo2_divider
xfull1 vo1 vref vdda 0 vbn vbp {pins_vo1} full1 out_comp
xfull2 div vref vdda 0 vbn vbp {pins_vo2} full2 out_comp
.nodeset v(full1)=0 v(full2)=0

.control
set num_threads=1
option temp={temp}

* each sweep starts below the level, so FULL is low and the hysteresis sink is on
dc vo1 {vo1_lo} {vo1_hi} {vo1_step}
meas dc up1 find v(vo1) when v(full1)={half} rise=1
let e1 = (up1 - {vo1_level}) * 1e3
set e1 = "$&e1"
dc vo2 {vo2_lo} {vo2_hi} {vo2_step}
meas dc up2 find v(vo2) when v(full2)={half} rise=1
let e2 = (up2 - {vo2_level}) * 1e3
echo "vo1 = $e1"
echo "vo2 = $&e2"
.endc
.end
"""


def pins(value):
    return " ".join("vdda" if bit else "0" for bit in trim.comparator_bits(value))


class Bench:
    def __init__(self, workdir, header, netlist):
        self.workdir = workdir
        self.header = header
        self.netlist = netlist
        self.runs = 0
        write_spiceinit(workdir)

    def measure(self, values, temp=TRIM_TEMP, vdd=TRIM_VDD):
        """Upper-level errors in mV at the sensed outputs for one pair of signed trims."""
        self.runs += 1
        sweep = {}
        for name, level in LEVELS.items():
            sweep[f"{name}_lo"] = f"{level - WINDOW[name]:.4f}"
            sweep[f"{name}_hi"] = f"{level + WINDOW[name]:.4f}"
            sweep[f"{name}_step"] = STEP[name]
            sweep[f"{name}_level"] = level
            sweep[f"pins_{name}"] = pins(values[name])
        deck = DECK.format(header=self.header, netlist=self.netlist, divider=DIVIDER, vdd=vdd, temp=temp,
                           half=vdd / 2, **sweep)
        path = os.path.join(self.workdir, f"out_trim_{self.runs:02d}.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], cwd=self.workdir, capture_output=True, text=True,
                                timeout=600)
        log = result.stdout + result.stderr
        with open(path[:-3] + ".log", "w") as handle:
            handle.write(log)
        if result.returncode != 0:
            raise trim.TrimError(f"ngspice failed on {os.path.basename(path)}")
        return trim.parse_figures(log, list(LEVELS))


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    if not os.path.exists(DIVIDER):
        raise trim.TrimError(f"{DIVIDER} not built")
    bench = Bench(workdir, header, netlist)

    # production trim
    values, table = trim.comparator_search(bench.measure)
    with open(os.path.join(workdir, "out_trim_ties.spice"), "w") as handle:
        handle.write("\n".join(trim.comparator_tie_lines(values)) + "\n")

    # trimmed levels over supply and temperature
    errors = {name: [table[name][values[name]]] for name in LEVELS}
    report = [f"# trims {values}"]
    for temp, vdd in CHECKS:
        levels = bench.measure(values, temp, vdd)
        for name in LEVELS:
            errors[name].append(levels[name])
            report.append(f"# {temp} C {vdd} V {name} {levels[name]:+.3f} mV")
    with open(os.path.join(workdir, "out_trim_table.txt"), "w") as handle:
        for name in LEVELS:
            for value in sorted(table[name]):
                handle.write(f"{name} {value} {table[name][value]:.3f}\n")
        handle.write("\n".join(report) + "\n")

    print("\n".join(report))
    for name in LEVELS:
        print(f"{name}_trimmed_mv = {trim.worst(errors[name]):.3f}")
    for name in LEVELS:
        print(f"{name}_untrimmed_mv = {table[name][0]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (trim.TrimError, subprocess.TimeoutExpired, KeyError, OSError) as failure:
        print(f"comparator trim bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

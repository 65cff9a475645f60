#!/usr/bin/env python3
"""Trim bench: production trim at 27 C and 2.5 V, then the trimmed thresholds
over supply and temperature, for one mismatch sample.

Run by signoff as a command bench.  ad_p comes from SIGNOFF_NETLIST, ad_n from
its own schematic netlist, both under the sample's header.
"""
import glob
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
AD_N = os.path.join(ROOT, "build", "xschem", "ad_n.spice")

TRIM_TEMP = 27
TRIM_VDD = 2.5
# expected thresholds are searched this far either side
WINDOW_MV = 25

CHECKS = [(temp, vdd) for temp in (-20, 27, 85) for vdd in (2.375, 2.625)]

# threshold name -> (chain prefix, code pin prefix)
PIN_SOURCES = {"n_on": "vnon", "n_off": "vnoff", "p_on": "vpon", "p_off": "vpoff"}

# the rhigh reference of the ladder current, 600 kohm
REFERENCE_LENGTH = "405.77e-6"

# an analysis that stops short is a failed run, never a threshold outside the window
STOPS = ("simulation(s) aborted", "timestep too small")

DECK = """trim bench: both active-diode chains, thresholds from dc sweeps
.include {header}
.include {netlist}
.include {ad_n}

vdda vdda 0 2.5
vdrv vdrv 0 2.5
vo2 vo2 0 2.5
rmid1 vdda mid 100k
rmid2 mid 0 100k

* ladder current: VREF across an rhigh reference, copied into the unit gates
vref vrefs 0 1.2
rref vrefs vref 1k
xrref vref iref 0 rhigh w=1e-6 l={length} m=1 b=0
viref iref 0 0
flp vlp 0 viref 1
xlp vlp vlp vdda vdda sg13_hv_pmos w=4u l=4u ng=1 m=1
fln vdda vln viref 1
xln vln vln 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* comparator bias
ibp vbp 0 1u
xbp vbp vbp vdda vdda sg13_hv_pmos w=2u l=2u ng=1 m=1
ibn vdda vbn 1u
xbn vbn vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=1

* controls
ven ens 0 2.5
ren ens en 1k
rblk blk 0 1k
rfull full 0 1k
rfast fast 0 1k

* code pins
{codes}

* sense input: ad_p sees the mirror of ad_n's input about VO2
vin acn 0 dc 0 pwl(0 1.0 20n 1.0 40n -0.12 300n -0.12 330n {ramp_lo} {ramp_end}n {ramp_hi})
eacp acp vo2 acn 0 -1

xn acn 0 vdda vdrv vlp vln vbn vbp en blk full fast vnon3 vnon2 vnon1 vnon0 vnoff3 vnoff2 vnoff1 vnoff0 drvb onn ad_n
xp acp vo2 0 vdda vdrv vlp vln vbn vbp en blk full fast vpon3 vpon2 vpon1 vpon0 vpoff3 vpoff2 vpoff1 vpoff0 drv onp ad_p

.save v(onn) v(onp) v(mid) v(xn.cmp) v(xp.cmp) v(xn.x) v(xp.x) v(acn) v(acp) v(vo2)

.control
set num_threads=1
* a 1 Tohm shunt on every node, so the cold corner's operating points converge
option rshunt=1e12
{alters}
option temp={temp}

* on: chains disabled, so the on tap is selected, read at the comparator output at dc
alter ven dc=0
dc vin {on_hi} {on_lo} -0.001
meas dc n_on_c when v(xn.cmp)=v(mid) cross=1
meas dc p_on_c when v(xp.cmp)=v(mid) cross=1
set p_coarse = "$&p_on_c"
let start = n_on_c + 0.002
let stop = n_on_c - 0.002
dc vin $&start $&stop -0.0001
meas dc n_on_v when v(xn.cmp)=v(mid) cross=1
meas dc n_trip find v(xn.x) when v(xn.cmp)=v(mid) cross=1
set n_on = "$&n_on_v"
set n_trip = "$&n_trip"
let start = $p_coarse - 0.002
let stop = $p_coarse + 0.002
dc vin $&start $&stop 0.0001
meas dc p_on_v when v(xp.cmp)=v(mid) cross=1
meas dc p_trip find v(xp.x) when v(xp.cmp)=v(mid) cross=1
let p_on_v = -p_on_v
set p_on = "$&p_on_v"
set p_trip = "$&p_trip"

* off: enabled, armed and switched on, held while the taps recover from the input step,
* then a slow ramp back; the comparator trips where its diode node x passes the level
* it had at the dc trip, which x follows closely while the switch state lags the ramp
alter ven dc={vdd}
option reltol=1e-4
tran 2n {ramp_end}n 0 0.5n
let p_ac = v(vo2) - v(acp)
meas tran n_off_t when v(xn.x)=$n_trip rise=1 td=330n
meas tran p_off_t when v(xp.x)=$p_trip fall=1 td=330n
meas tran n_off_v find v(acn) at=n_off_t
meas tran p_off_v find p_ac at=p_off_t
let p_off_v = -p_off_v
set n_off = "$&n_off_v"
set p_off = "$&p_off_v"

echo "n_on = $n_on"
echo "n_off = $n_off"
echo "p_on = $p_on"
echo "p_off = $p_off"
.endc
.end
"""


def code_sources():
    lines = []
    for source in PIN_SOURCES.values():
        for bit in (3, 2, 1, 0):
            lines.append(f"{source}{bit} {source}{bit} 0 0")
    return "\n".join(lines)


def alters(codes, vdd):
    lines = [f"alter vdda dc={vdd}", f"alter vdrv dc={vdd}", f"alter vo2 dc={vdd}", f"alter ven dc={vdd}"]
    for name, source in PIN_SOURCES.items():
        code = trim.check_code(codes[name])
        for bit in (3, 2, 1, 0):
            level = vdd if (code >> bit) & 1 else 0
            lines.append(f"alter {source}{bit} dc={level}")
    return "\n".join(lines)


def write_spiceinit(workdir):
    """ngspice in the work folder needs the kit's compact models, as signoff's own runs have."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    models = sorted(glob.glob(os.path.join(kit, "*.osdi")))
    if not models:
        raise trim.TrimError(f"no compact models in {kit}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{path}'" for path in models]
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


class Bench:
    def __init__(self, workdir, header, netlist):
        self.workdir = workdir
        self.header = header
        self.netlist = netlist
        self.runs = 0
        write_spiceinit(workdir)

    def measure(self, codes, temp=TRIM_TEMP, vdd=TRIM_VDD):
        """Thresholds in mV for one set of codes, one temperature and one supply.

        The sweeps cover the expected thresholds with room for mismatch; a threshold
        outside them is looked for again over the whole input range.  A run that
        ngspice stops is not repeated.
        """
        try:
            return self.run(codes, temp, vdd, windows(codes, WINDOW_MV))
        except OutsideWindow:
            return self.run(codes, temp, vdd, windows(codes, None))

    def run(self, codes, temp, vdd, window):
        self.runs += 1
        deck = DECK.format(header=self.header, netlist=self.netlist, ad_n=AD_N, length=REFERENCE_LENGTH,
                           codes=code_sources(), alters=alters(codes, vdd), temp=temp, vdd=vdd, **window)
        path = os.path.join(self.workdir, f"trim_{self.runs:02d}.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], cwd=self.workdir, capture_output=True, text=True,
                                timeout=600)
        log = result.stdout + result.stderr
        with open(path[:-3] + ".log", "w") as handle:
            handle.write(log)
        return read_log(log, result.returncode, os.path.basename(path))


class SimulationFailed(trim.TrimError):
    pass


class OutsideWindow(trim.TrimError):
    pass


def read_log(log, returncode, deck):
    """Thresholds in mV from one ngspice log."""
    lowered = log.lower()
    stop = next((text for text in STOPS if text in lowered), None)
    if returncode != 0 or stop:
        raise SimulationFailed(f"ngspice failed on {deck}" + (f": {stop}" if stop else ""))
    try:
        volts = trim.parse_figures(log, list(PIN_SOURCES))
    except trim.TrimError as missing:
        raise OutsideWindow(f"{deck}: {missing}")
    return {name: value * 1e3 for name, value in volts.items()}


def windows(codes, margin):
    """Sweep limits in volts of the shared input (ad_n's input, minus ad_p's input over VO2)."""
    if margin is None:
        on_lo, on_hi, off_lo, off_hi = -0.13, 0.04, -0.06, 0.08
    else:
        guess = {name: trim.TARGETS_MV[name] + (codes[name] - trim.UNTRIMMED) * trim.STEP_MV
                 for name in trim.TARGETS_MV}
        on = (guess["n_on"], -guess["p_on"])
        off = (guess["n_off"], -guess["p_off"])
        on_lo, on_hi = (min(on) - margin) * 1e-3, (max(on) + margin) * 1e-3
        off_lo, off_hi = (min(off) - margin) * 1e-3, (max(off) + margin) * 1e-3
    # the slow ramp runs at 0.2 mV/ns from 330 ns
    ramp_end = 330 + round((off_hi - off_lo) / 0.2e-3)
    return {"on_lo": f"{on_lo:.4f}", "on_hi": f"{on_hi:.4f}", "ramp_lo": f"{off_lo:.4f}",
            "ramp_hi": f"{off_hi:.4f}", "ramp_end": ramp_end}


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    if not os.path.exists(AD_N):
        raise trim.TrimError(f"{AD_N} not built")
    bench = Bench(workdir, header, netlist)

    # production trim
    codes, table = trim.search(bench.measure)
    trim.write_ties(os.path.join(workdir, "trim_ties.spice"), codes)
    untrimmed = max(abs(table[name][trim.UNTRIMMED] - target) for name, target in trim.TARGETS_MV.items())
    reach = min(trim.reach(table[name]) for name in trim.TARGETS_MV)

    # trimmed thresholds over supply and temperature
    error = max(abs(table[name][codes[name]] - target) for name, target in trim.TARGETS_MV.items())
    report = [f"# codes {codes}"]
    for temp, vdd in CHECKS:
        values = bench.measure(codes, temp, vdd)
        for name, target in trim.TARGETS_MV.items():
            error = max(error, abs(values[name] - target))
            report.append(f"# {temp} C {vdd} V {name} {values[name]:.2f} mV")
    with open(os.path.join(workdir, "trim_table.txt"), "w") as handle:
        for name in trim.TARGETS_MV:
            for code in sorted(table[name]):
                handle.write(f"{name} {code} {table[name][code]:.3f}\n")
        handle.write("\n".join(report) + "\n")

    print("\n".join(report))
    print(f"error_mv = {error:.3f}")
    print(f"range_mv = {reach:.3f}")
    print(f"untrimmed_mv = {untrimmed:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (trim.TrimError, subprocess.TimeoutExpired, KeyError, OSError) as failure:
        print(f"trim bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

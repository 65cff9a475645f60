#!/usr/bin/env python3
"""Production trim of the active-diode thresholds.

The tester sets the four 4-bit codes on the trim pins, reads each threshold on
the transistors and keeps the code that lands closest to its target.  The
measurement itself is passed in, so the same search serves the sign-off bench
and a tester.
"""
import math
import re
import sys

STEP_MV = 4.5
UNTRIMMED = 7
# a residual below this share of a step cannot be beaten by a neighbour
SURE = 0.4
CODES = range(16)

TARGETS_MV = {"n_on": -40.0, "n_off": -5.0, "p_on": 40.0, "p_off": 5.0}

PINS = {"n_on": "TRIM_N_ON", "n_off": "TRIM_N_OFF", "p_on": "TRIM_P_ON", "p_off": "TRIM_P_OFF"}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class TrimError(Exception):
    pass


def parse_figures(text, names):
    """Reads 'name = value' lines and returns the named values.

    Every name must appear exactly once with a finite number, otherwise the
    measurement is not trusted.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise TrimError(f"{name}: unreadable value {raw!r}")
        if not math.isfinite(value):
            raise TrimError(f"{name}: value {raw!r} is not finite")
        if name in found:
            raise TrimError(f"{name}: printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise TrimError("missing: " + ", ".join(missing))
    return found


def check_code(code):
    if not isinstance(code, int) or code not in CODES:
        raise TrimError(f"code {code!r} outside 0..15")
    return code


def predict_code(measured, target):
    """Code expected to hit the target, from a straight line through the measurements."""
    points = sorted((check_code(code), float(value)) for code, value in measured.items())
    if len(points) < 2:
        raise TrimError("need at least two measured codes")
    count = len(points)
    mean_code = sum(code for code, _ in points) / count
    mean_value = sum(value for _, value in points) / count
    spread = sum((code - mean_code) ** 2 for code, _ in points)
    if spread == 0:
        raise TrimError("measured codes are all the same")
    slope = sum((code - mean_code) * (value - mean_value) for code, value in points) / spread
    # a step far from 4.5 mV, or of the wrong sign, means a broken ladder or swapped pins
    if not 0.7 * STEP_MV <= slope <= 1.4 * STEP_MV:
        raise TrimError(f"step {slope:.2f} mV per code, expected about {STEP_MV} mV")
    code = round(mean_code + (target - mean_value) / slope)
    return min(max(code, 0), 15)


def best_code(measured, target):
    """Measured code closest to the target; a tie goes to the code nearer the untrimmed one."""
    if not measured:
        raise TrimError("nothing measured")
    for code, value in measured.items():
        check_code(code)
        if not math.isfinite(value):
            raise TrimError(f"code {code}: value is not finite")
    return min(measured, key=lambda code: (abs(measured[code] - target), abs(code - UNTRIMMED), code))


def reach(measured):
    """Smallest one-sided reach of the code range from the untrimmed value."""
    for code in (0, UNTRIMMED, 15):
        if code not in measured:
            raise TrimError(f"code {code} not measured")
    return min(measured[15] - measured[UNTRIMMED], measured[UNTRIMMED] - measured[0])


def search(measure, targets=TARGETS_MV):
    """Finds every code at once.

    measure takes a dict threshold -> code and returns threshold -> millivolts.
    Returns the chosen codes and every measurement, threshold -> {code: mV}.
    """
    names = list(targets)
    table = {name: {} for name in names}

    def run(codes):
        values = measure({name: check_code(codes[name]) for name in names})
        for name in names:
            if name not in values:
                raise TrimError(f"{name}: no measurement returned")
            table[name][codes[name]] = float(values[name])

    # end points and the untrimmed code
    for code in (UNTRIMMED, 0, 15):
        run({name: code for name in names})

    # predicted code
    guess = {name: predict_code(table[name], targets[name]) for name in names}
    if any(guess[name] not in table[name] for name in names):
        run(guess)

    # one neighbour on the side of the residual, unless the guess is surely the closest
    neighbour = {}
    for name in names:
        code = guess[name]
        residual = targets[name] - table[name][code]
        step = 1 if residual > 0 else -1
        neighbour[name] = min(max(code + step, 0), 15)
        if abs(residual) <= SURE * STEP_MV:
            neighbour[name] = code
    if any(neighbour[name] not in table[name] for name in names):
        run(neighbour)

    chosen = {name: best_code(table[name], targets[name]) for name in names}
    return chosen, table


def tie_lines(codes, high="VDDA", low="VSS"):
    """SPICE ties of the trim pins, one 0 V source per bit, for the top-level deck."""
    lines = []
    for name in sorted(codes):
        code = check_code(codes[name])
        lines.append(f"* {PINS[name]} = {code} ({code:04b})")
        for bit in (3, 2, 1, 0):
            rail = high if (code >> bit) & 1 else low
            pin = f"{PINS[name]}{bit}"
            lines.append(f"vtie_{pin.lower()} {pin} {rail} 0")
    return lines


def write_ties(path, codes, high="VDDA", low="VSS"):
    with open(path, "w") as handle:
        handle.write("\n".join(tie_lines(codes, high, low)) + "\n")


def read_ties(path):
    """Reads the codes back from a ties file."""
    codes = {}
    pattern = re.compile(r"^\*\s+(TRIM_[NP]_O(?:N|FF))\s*=\s*(\d+)\s+\(([01]{4})\)\s*$")
    names = {pin: name for name, pin in PINS.items()}
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                pin, code, bits = match.groups()
                if int(bits, 2) != int(code):
                    raise TrimError(f"{pin}: code {code} disagrees with bits {bits}")
                codes[names[pin]] = check_code(int(code))
    if set(codes) != set(PINS):
        raise TrimError("ties file lacks " + ", ".join(sorted(set(PINS) - set(codes))))
    return codes


# output comparators: sign-magnitude offset trim, TRIM4 set raises the upper level
COMPARATOR_LIMIT = 15
# mV per code at the sensed output, VO2's is the VO1 step through the divider
COMPARATOR_STEP_MV = {"vo1": 0.52, "vo2": 1.09}
COMPARATOR_PINS = {"vo1": "TRIM_FULL1", "vo2": "TRIM_FULL2"}


def check_value(value):
    if not isinstance(value, int) or abs(value) > COMPARATOR_LIMIT:
        raise TrimError(f"comparator trim {value!r} outside -{COMPARATOR_LIMIT}..{COMPARATOR_LIMIT}")
    return value


def comparator_bits(value):
    """Pin levels TRIM4..TRIM0 of a signed comparator trim."""
    value = check_value(value)
    magnitude = abs(value)
    return [1 if value > 0 else 0] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)]


def predict_value(measured, target, step):
    """Signed trim expected to hit the target, from a straight line through the measurements."""
    points = sorted((check_value(value), float(level)) for value, level in measured.items())
    if len(points) < 2:
        raise TrimError("need at least two measured trims")
    count = len(points)
    mean_value = sum(value for value, _ in points) / count
    mean_level = sum(level for _, level in points) / count
    spread = sum((value - mean_value) ** 2 for value, _ in points)
    if spread == 0:
        raise TrimError("measured trims are all the same")
    slope = sum((value - mean_value) * (level - mean_level) for value, level in points) / spread
    if not 0.7 * step <= slope <= 1.4 * step:
        raise TrimError(f"step {slope:.3f} mV per code, expected about {step} mV")
    value = round(mean_value + (target - mean_level) / slope)
    return min(max(value, -COMPARATOR_LIMIT), COMPARATOR_LIMIT)


def best_value(measured, target):
    """Measured trim closest to the target; a tie goes to the smaller trim."""
    if not measured:
        raise TrimError("nothing measured")
    for value, level in measured.items():
        check_value(value)
        if not math.isfinite(level):
            raise TrimError(f"trim {value}: level is not finite")
    return min(measured, key=lambda value: (abs(measured[value] - target), abs(value), value))


def comparator_search(measure, steps=COMPARATOR_STEP_MV, targets=None):
    """Finds both comparator trims at once.

    measure takes a dict comparator -> signed trim and returns comparator -> level error in mV.
    Returns the chosen trims and every measurement, comparator -> {trim: mV}.
    """
    names = list(steps)
    targets = targets or {name: 0.0 for name in names}
    table = {name: {} for name in names}

    def run(values):
        levels = measure({name: check_value(values[name]) for name in names})
        for name in names:
            if name not in levels:
                raise TrimError(f"{name}: no measurement returned")
            table[name][values[name]] = float(levels[name])

    for value in (0, -COMPARATOR_LIMIT, COMPARATOR_LIMIT):
        run({name: value for name in names})

    guess = {name: predict_value(table[name], targets[name], steps[name]) for name in names}
    if any(guess[name] not in table[name] for name in names):
        run(guess)

    neighbour = {}
    for name in names:
        value = guess[name]
        residual = targets[name] - table[name][value]
        neighbour[name] = min(max(value + (1 if residual > 0 else -1), -COMPARATOR_LIMIT), COMPARATOR_LIMIT)
        if abs(residual) <= SURE * steps[name]:
            neighbour[name] = value
    if any(neighbour[name] not in table[name] for name in names):
        run(neighbour)

    chosen = {name: best_value(table[name], targets[name]) for name in names}
    return chosen, table


def comparator_tie_lines(values, high="VDDA", low="VSS"):
    """SPICE ties of the comparator trim pins, TRIM4 (sign) first."""
    lines = []
    for name in sorted(values):
        bits = comparator_bits(values[name])
        lines.append(f"* {COMPARATOR_PINS[name]} = {values[name]:+d} ({''.join(map(str, bits))})")
        for bit, level in zip((4, 3, 2, 1, 0), bits):
            pin = f"{COMPARATOR_PINS[name]}{bit}"
            lines.append(f"vtie_{pin.lower()} {pin} {high if level else low} 0")
    return lines


def worst(values):
    """The value farthest from zero, sign kept; a tie keeps the first."""
    values = list(values)
    if not values:
        raise TrimError("no values")
    for value in values:
        if not math.isfinite(value):
            raise TrimError(f"value {value!r} is not finite")
    return max(values, key=abs)


if __name__ == "__main__":
    # a table of measurements on standard input: threshold code mV
    table = {}
    for line in sys.stdin:
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in TARGETS_MV:
            raise SystemExit(f"bad line: {line.rstrip()}")
        table.setdefault(fields[0], {})[check_code(int(fields[1]))] = float(fields[2])
    codes = {name: best_code(values, TARGETS_MV[name]) for name, values in table.items()}
    print("\n".join(tie_lines(codes)))

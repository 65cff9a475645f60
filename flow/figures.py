import re
import sys
from pathlib import Path

work = Path(sys.argv[1])
logs = work / "logs/ihp-sg13g2/selector/base"
reports = work / "reports/ihp-sg13g2/selector/base"


def last(pattern, text, what):
    found = re.findall(pattern, text)
    if not found:
        sys.exit(f"no {what} found")
    return found[-1]


def first(pattern, text, what):
    found = re.search(pattern, text)
    if not found:
        sys.exit(f"no {what} found")
    return found.group(1)


route = (logs / "5_2_route.log").read_text()
routing = int(last(r"Number of violations = (\d+)", route, "routing violation count in 5_2_route.log"))

# Density and fill rules are printed apart and left out of the count, because a macro's
# density is judged with the chip's fill, as signoff leaves it out for the drawn core.
database = (reports / "6_drc.lyrdb").read_text()
if "<items>" not in database:
    sys.exit("6_drc.lyrdb has no items section")
rules = re.findall(r"<category>'?([^<']*)'?</category>", database.split("<items>", 1)[1])
drc = int((reports / "6_drc_count.rpt").read_text().split()[0])
if drc != len(rules):
    sys.exit(f"6_drc_count.rpt gives {drc} violations, 6_drc.lyrdb {len(rules)}")
density = [rule for rule in rules if re.search(r"j/k|Fil\.|TM\d\.c/d", rule)]

slack_log = (work / "slack.log").read_text()
antennas = int(last(r"Found (\d+) net violations", slack_log, "antenna count in slack.log"))

setup = {}
hold = {}
for corner, body in re.findall(r"^corner (\w+)\n(.*?)(?=^corner |\Z)", slack_log, re.M | re.S):
    setup[corner] = float(last(r"worst slack max (-?[\d.]+)", body, f"setup slack at {corner}"))
    hold[corner] = float(last(r"worst slack min (-?[\d.]+)", body, f"hold slack at {corner}"))
if sorted(setup) != ["fast", "slow"]:
    sys.exit("slack.log lacks a corner")

if "\nstop path\n" not in slack_log:
    sys.exit("slack.log has no stop path")
stop = slack_log.split("\nstop path\n", 1)[1]
external = float(first(r"([\d.]+)\s+[\d.]+ [v^] input external delay", stop, "input delay of the stop path"))
arrival = float(first(r"([\d.]+)\s+data arrival time", stop, "arrival of the stop path"))
start = float(first(r"[\d.]+\s+([\d.]+)\s+clock clk \((?:rise|fall) edge\)", stop, "launch of the stop path"))

for corner in ("slow", "fast"):
    print(f"setup_slack_{corner}_ns = {setup[corner]:.3f}")
    print(f"hold_slack_{corner}_ns = {hold[corner]:.3f}")
print(f"stop_gate_slow_ns = {arrival - start - external:.3f}")
print(f"routing_violations = {routing}")
print(f"drc_violations = {drc}")
print(f"drc_density_violations = {len(density)}")
if rules:
    print("drc rules broken: " + " ".join(sorted(set(rules))))
print(f"antenna_violations = {antennas}")
print(f"violations = {routing + drc - len(density) + antennas}")
print(f"setup_slack_ns = {min(setup.values()):.3f}")
print(f"hold_slack_ns = {min(hold.values()):.3f}")

#!/usr/bin/env python3
"""Write a Yosys JSON netlist of standard cells as a SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys


class NetlistError(Exception):
    pass


def read_subckt_pins(text):
    pins = {}
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def spice_name(name):
    name = name.lstrip("\\")
    name = name.replace("]", "")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def is_private(name):
    return name.startswith("$")


class NetNames:
    def __init__(self, module, power, ground):
        self.power = power
        self.ground = ground
        self.names = {}
        self.used = {power, ground}
        self.count = 0

        for port, info in module["ports"].items():
            self._name_bits(port, info["bits"], from_port=True)
        for net, info in module.get("netnames", {}).items():
            if not info.get("hide_name", 0) and not is_private(net):
                self._name_bits(net, info["bits"], from_port=False)

    def _name_bits(self, base, bits, from_port):
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                if from_port:
                    raise NetlistError(f"port {base} is tied to constant {bit}; map it to a tie cell")
                continue
            if bit in self.names:
                if from_port:
                    raise NetlistError(
                        f"ports {self.names[bit]} and {base} are the same net; give one of them a buffer")
                continue
            name = spice_name(base if len(bits) == 1 else f"{base}_{index}")
            if name in self.used:
                raise NetlistError(f"net name {name} is used twice")
            self.names[bit] = name
            self.used.add(name)

    def fresh(self):
        while True:
            self.count += 1
            name = f"net{self.count}"
            if name not in self.used:
                self.used.add(name)
                return name

    def __getitem__(self, bit):
        if bit == "0":
            return self.ground
        if bit == "1":
            return self.power
        if isinstance(bit, str):
            raise NetlistError(f"undefined constant {bit} in the netlist")
        if bit not in self.names:
            self.names[bit] = self.fresh()
        return self.names[bit]


def convert(design, cell_pins, top, power="VDD", ground="VSS", supplies=("VDD", "VSS")):
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    module = modules[top]
    nets = NetNames(module, power, ground)
    supply_nets = {supplies[0]: power, supplies[1]: ground}

    port_names = []
    for port, info in module["ports"].items():
        for index in range(len(info["bits"])):
            port_names.append(nets[info["bits"][index]])

    lines = [f".subckt {top} {' '.join(port_names + [power, ground])}"]
    instances = set()
    gate_count = 0
    for name, cell in module["cells"].items():
        kind = cell["type"].lstrip("\\")
        if kind not in cell_pins:
            raise NetlistError(f"cell {kind} ({name}) is not in the kit's SPICE")
        if is_private(name):
            gate_count += 1
            instance = f"gate{gate_count}"
        else:
            instance = spice_name(name)
        if instance in instances:
            raise NetlistError(f"instance name {instance} is used twice")
        instances.add(instance)

        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        unknown = set(connections) - set(cell_pins[kind])
        if unknown:
            raise NetlistError(f"{name}: {kind} has no pin {', '.join(sorted(unknown))}")

        pins = []
        for pin in cell_pins[kind]:
            if pin in supply_nets:
                pins.append(supply_nets[pin])
            elif connections.get(pin):
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"{name}: pin {pin} has {len(bits)} bits")
                pins.append(nets[bits[0]])
            elif directions.get(pin) == "output":
                pins.append(nets.fresh())
            else:
                raise NetlistError(f"{name}: input {pin} of {kind} is not connected")
        lines.append(f"X{instance} {' '.join(pins)} {kind}")

    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("cells", help="the kit's standard-cell SPICE")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--power", default="VDD")
    parser.add_argument("--ground", default="VSS")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            design = json.load(handle)
        with open(args.cells) as handle:
            cell_pins = read_subckt_pins(handle.read())
        if not cell_pins:
            raise NetlistError(f"no .subckt lines in {args.cells}")
        text = convert(design, cell_pins, args.top, args.power, args.ground)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"stdcell_spice: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(f"* {args.top}, synthesised to sg13g2_stdcell\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

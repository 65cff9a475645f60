"""Flattens a SPICE deck into device instances with hierarchical node names."""

import os
import re


class NetlistError(Exception):
    pass


def _logical_lines(path, seen=None):
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        return
    seen.add(real)
    try:
        text = open(path, encoding="latin-1").read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    pending = None
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if pending is None:
                raise NetlistError(f"{path}: continuation without a line")
            pending += " " + line[1:]
            continue
        if pending is not None:
            yield from _expand(pending, path, seen)
        pending = line
    if pending is not None:
        yield from _expand(pending, path, seen)


def _expand(line, path, seen):
    words = line.split()
    if words[0].lower() == ".include" and len(words) > 1:
        target = words[1].strip("'\"")
        if not os.path.isabs(target):
            target = os.path.join(os.path.dirname(path), target)
        yield from _logical_lines(target, seen)
    else:
        yield line


def parse(path):
    """Return (subckts, top) where subckts maps name to (ports, lines)."""
    subckts = {}
    top = []
    current = None
    for line in _logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
            current = (words[1].lower(), ports, [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif head.startswith("."):
            continue
        elif current is not None:
            current[2].append(words)
        else:
            top.append(words)
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current[0]} has no .ends")
    return subckts, top


def _instance_parts(words):
    plain = [w.lower() for w in words[1:] if "=" not in w]
    return plain[:-1], plain[-1]


def devices(path, models):
    """Yield (instance path, model, [flattened nets]) for X instances of the given models."""
    subckts, top = parse(path)
    wanted = {m.lower() for m in models}

    def walk(lines, prefix, mapping):
        for words in lines:
            name = words[0].lower()
            if not name.startswith("x"):
                continue
            nets, model = _instance_parts(words)
            flat = [mapping.get(n, n if n == "0" else prefix + n) for n in nets]
            if model in wanted:
                yield prefix + name, model, flat
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(flat):
                    raise NetlistError(f"{prefix}{name}: {len(flat)} nets for {len(ports)} ports of {model}")
                inner = dict(zip(ports, flat))
                yield from walk(body, prefix + name + ".", inner)

    yield from walk(top, "", {})

#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one instance each.

Magic writes every finger of a multi-finger device as its own instance, which
multiplies the device evaluations of each transient step. Fingers with the same
model, nets and size become one instance with m set to their count and their
junction areas and perimeters averaged, so the totals are kept. Devices with
every terminal on one net (shorted dummies) are dropped, since they load no
other net. Wiring capacitors and resistor segments are kept as they are.
"""
import argparse
import re
import sys
from collections import OrderedDict

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
TERMINALS = {"nfet": 4, "pfet": 4, "cap_mim": 2, "res_": 3}
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def terminal_count(model):
    for key, count in TERMINALS.items():
        if key in model:
            return count
    raise NetlistError(f"unknown device model {model}")


def parse_instance(line):
    fields = line.split()
    models = [i for i, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise NetlistError(f"no single kit model in: {line}")
    at = models[0]
    model = fields[at]
    nets = fields[1:at]
    if len(nets) != terminal_count(model):
        raise NetlistError(f"{len(nets)} terminals for {model} in: {line}")
    params = OrderedDict()
    for field in fields[at + 1:]:
        name, sep, value = field.partition("=")
        if not sep:
            raise NetlistError(f"parameter without a value in: {line}")
        params[name.lower()] = value
    return model, nets, params


def merge_key(model, nets, params):
    # drain and source are interchangeable on a MOS finger
    if terminal_count(model) == 4:
        drain, gate, source, body = nets
        nets = [min(drain, source), gate, max(drain, source), body]
    size = tuple((name, spice_number(value)) for name, value in params.items() if name not in JUNCTION)
    return model, tuple(nets), size


def merge(lines):
    """Lines of one flat subcircuit body in, merged lines out."""
    groups = OrderedDict()
    others = []
    for line in lines:
        if not line.strip() or line.startswith("*"):
            others.append(line)
            continue
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        if line[0] in "Xx":
            model, nets, params = parse_instance(line)
            if len(set(nets)) == 1:
                continue
            key = merge_key(model, nets, params)
            groups.setdefault(key, []).append((nets, params))
        elif line[0] in "CcRr":
            others.append(line)
        else:
            raise NetlistError(f"unexpected line: {line}")

    merged = []
    for index, ((model, _, _), members) in enumerate(groups.items()):
        nets, params = members[0]
        values = OrderedDict(params)
        for name in JUNCTION:
            if name in params:
                total = sum(spice_number(member[1][name]) for member in members)
                values[name] = f"{total / len(members):.6g}"
        if len(members) > 1:
            values["m"] = str(len(members))
        text = " ".join(f"{name}={value}" for name, value in values.items())
        merged.append(f"X{index} {' '.join(nets)} {model} {text}")
    return merged + others


def convert(text):
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("expected exactly one flat subcircuit")
    body = merge(lines[starts[0] + 1:ends[0]])
    head = lines[:starts[0] + 1]
    return "\n".join(head + body + lines[ends[0]:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        result = convert(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())

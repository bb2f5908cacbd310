#!/usr/bin/env python3
"""Merge the parallel MOSFET fingers of an extracted flat netlist."""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def is_mosfet(model):
    return re.search(r"[np]fet", model) is not None


def parse_mosfet(fields, where):
    """Return (name, nets, model, parameters) of an X line with four nets and a MOSFET model."""
    if len(fields) < 6:
        raise NetlistError(f"{where}: a MOSFET needs four nets and a model: {' '.join(fields)}")
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = {}
    for item in fields[6:]:
        key, equals, value = item.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"{where}: cannot read parameter {item!r}")
        parameters[key.lower()] = spice_number(value)
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: {name} has no {key}")
    return name, (drain, gate, source, bulk), model, parameters


def logical_lines(text):
    """Join continuation lines, keeping the first line number of each."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def read_schematic_names(path):
    """Map (model, l, gate, bulk, drain and source) to the schematic's instance name and drain."""
    names = {}
    repeated = set()
    for number, line in logical_lines(Path(path).read_text()):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or len(fields) < 6:
            continue
        if not is_mosfet(fields[5]):
            continue
        name, nets, model, parameters = parse_mosfet(fields, f"{path}:{number}")
        key = group_key(nets, model, parameters)[0]
        if key in names:
            repeated.add(key)
        names[key] = (name, nets[0])
    for key in repeated:
        del names[key]
    return names


def group_key(nets, model, parameters):
    """Key that parallel fingers share; the flag says whether drain and source were exchanged."""
    drain, gate, source, bulk = nets
    swapped = source < drain
    ends = (source, drain) if swapped else (drain, source)
    return (model, round(parameters["l"], 6), gate, bulk, ends), swapped


def format_number(value):
    return f"{value:.6g}"


def merge(text, names=None):
    """Return the merged netlist and the MOSFET counts before and after."""
    names = names or {}
    output = []
    groups = {}
    order = []
    devices_in = 0
    inside = False
    for number, line in logical_lines(text):
        where = f"line {number}"
        if not line or line.startswith("*"):
            output.append(line)
            continue
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if inside:
                raise NetlistError(f"{where}: nested .subckt")
            inside = True
            output.append(line)
            continue
        if head == ".ends":
            for index, key in enumerate(order, start=1):
                name, drain = names.get(key, (f"Xmerged{index}", groups[key]["drain"]))
                output.append(device_line(key, groups[key], name, drain))
            groups.clear()
            order.clear()
            inside = False
            output.append(line)
            continue
        if head.startswith("."):
            output.append(line)
            continue
        if not inside:
            raise NetlistError(f"{where}: device outside a subcircuit: {line}")
        if head.startswith("c") or head.startswith("r"):
            if len(fields) < 4:
                raise NetlistError(f"{where}: cannot read {line}")
            spice_number(fields[3])
            output.append(line)
            continue
        if head.startswith("x") and len(fields) >= 6 and is_mosfet(fields[5]):
            devices_in += 1
            _, nets, model, parameters = parse_mosfet(fields, where)
            key, swapped = group_key(nets, model, parameters)
            multiplier = parameters.get("m", 1.0)
            fingers = parameters.get("nf", 1.0) * multiplier
            group = groups.get(key)
            if group is None:
                group = {"nf": 0.0, "drain": nets[0], **{name: 0.0 for name in SUMMED}}
                groups[key] = group
                order.append(key)
            group["nf"] += fingers
            group["w"] += parameters["w"] * multiplier
            drain_area, source_area = ("as", "ad") if swapped else ("ad", "as")
            drain_perimeter, source_perimeter = ("ps", "pd") if swapped else ("pd", "ps")
            group["ad"] += parameters.get(drain_area, 0.0) * multiplier
            group["as"] += parameters.get(source_area, 0.0) * multiplier
            group["pd"] += parameters.get(drain_perimeter, 0.0) * multiplier
            group["ps"] += parameters.get(source_perimeter, 0.0) * multiplier
            continue
        if head.startswith("x"):
            if len(fields) < 3:
                raise NetlistError(f"{where}: cannot read {line}")
            output.append(line)
            continue
        raise NetlistError(f"{where}: unknown element {line}")
    if inside:
        raise NetlistError("the last .subckt has no .ends")
    devices_out = sum(1 for line in output if line.lower().startswith("x") and is_mosfet_line(line))
    return "\n".join(output) + "\n", devices_in, devices_out


def is_mosfet_line(line):
    fields = line.split()
    return len(fields) >= 6 and is_mosfet(fields[5])


def device_line(key, group, name, drain):
    """Write one device, drain first as in the schematic or as its first finger had it."""
    model, length, gate, bulk, ends = key
    sizes = dict(group)
    if drain != ends[0]:
        sizes["ad"], sizes["as"] = group["as"], group["ad"]
        sizes["pd"], sizes["ps"] = group["ps"], group["pd"]
    source = ends[1] if drain == ends[0] else ends[0]
    fingers = round(group["nf"])
    values = " ".join(f"{parameter}={format_number(sizes[parameter])}" for parameter in ("ad", "pd", "as", "ps"))
    return (f"{name} {drain} {gate} {source} {bulk} {model} {values} "
            f"w={format_number(group['w'])} l={format_number(length)} nf={fingers}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat netlist from signoff extract")
    parser.add_argument("output", help="merged netlist to write")
    parser.add_argument("--schematic", help="take instance names from this schematic where the match is unique")
    args = parser.parse_args()

    source = Path(args.netlist)
    if not source.is_file():
        sys.exit(f"merge_fingers: {source} is missing, run signoff extract first")
    try:
        names = read_schematic_names(args.schematic) if args.schematic else {}
        merged, before, after = merge(source.read_text(), names)
    except NetlistError as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    if before == 0:
        sys.exit(f"merge_fingers: {source} holds no MOSFET")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(merged)
    print(f"merge_fingers: {source}: {before} MOSFETs merged into {after}, written to {args.output}")


if __name__ == "__main__":
    main()

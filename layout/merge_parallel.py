"""Parallel devices of an extraction merged"""

import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
AREAS = ("ad", "as", "pd", "ps")
SWAPPED_AREA = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
COUNTS = ("m", "mult")


class NetlistError(Exception):
    pass


def parse_device(line):
    """Instance name, nets, model and parameters of an X line."""
    fields = line.split()
    parameters = OrderedDict()
    words = []
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            if not key or not value:
                raise NetlistError(f"garbled parameter {field!r} in: {line}")
            parameters[key.lower()] = value
        elif parameters:
            raise NetlistError(f"a net after the parameters in: {line}")
        else:
            words.append(field)
    if len(words) < 2:
        raise NetlistError(f"a device needs nets and a model: {line}")
    return fields[0], words[:-1], words[-1], parameters


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def number(text, line):
    """Value of a SPICE number, with its scale suffix."""
    match = SPICE_NUMBER.match(text)
    if not match:
        raise NetlistError(f"{text!r} is not a number in: {line}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def merge_key(nets, model, parameters):
    """Devices with the same key are one device of several units.

    A transistor's drain and source are interchangeable, so they are sorted, and
    whether they were swapped is returned to swap its junction areas alike.
    """
    shape = tuple(sorted((key, value) for key, value in parameters.items() if key not in AREAS + COUNTS))
    if MOS.match(model):
        if len(nets) != 4:
            raise NetlistError(f"transistor of model {model} with {len(nets)} nets")
        drain, gate, source, bulk = nets
        swapped = source < drain
        ends = (source, drain) if swapped else (drain, source)
        return (model, ends, gate, bulk, shape), swapped
    return (model, tuple(nets), shape), False


def merge(lines):
    """Netlist lines with every group of parallel identical devices written as one, m the sum."""
    groups = OrderedDict()
    output = []
    for line in lines:
        if not line.strip().upper().startswith("X"):
            output.append(line)
            continue
        if line.rstrip().endswith("\\"):
            raise NetlistError(f"continued device line: {line}")
        name, nets, model, parameters = parse_device(line)
        key, swapped = merge_key(nets, model, parameters)
        values = {key: number(value, line) for key, value in parameters.items()}
        units = values.get("m", 1.0)
        if values.get("mult", units) != units:
            raise NetlistError(f"mult and m disagree in: {line}")
        areas = {SWAPPED_AREA[area] if swapped else area: values[area] * units for area in AREAS if area in values}
        if key not in groups:
            ordered_nets = list(nets)
            if swapped:
                ordered_nets[0], ordered_nets[2] = ordered_nets[2], ordered_nets[0]
            groups[key] = {"name": name, "nets": ordered_nets, "model": model, "parameters": parameters,
                           "units": 0.0, "areas": {}}
            output.append(key)
        group = groups[key]
        group["units"] += units
        for area, value in areas.items():
            group["areas"][area] = group["areas"].get(area, 0.0) + value

    written = []
    for item in output:
        if isinstance(item, str):
            written.append(item)
            continue
        group = groups[item]
        units = group["units"]
        if units != round(units):
            raise NetlistError(f"{group['name']} merges to a fractional count {units}")
        parameters = OrderedDict()
        for key, value in group["parameters"].items():
            if key in COUNTS:
                continue
            if key in AREAS:
                value = f"{group['areas'][key] / units:.6g}"
            parameters[key] = value
        text = " ".join([group["name"], *group["nets"], group["model"]] +
                        [f"{key}={value}" for key, value in parameters.items()])
        # The kit scales mismatch by mult, not m, so mult keeps the units' averaged mismatch
        if units > 1:
            text += f" m={int(units)} mult={int(units)}"
        written.append(text + "\n")
    return written, len(groups)


def main():
    parser = argparse.ArgumentParser(description="Merge parallel identical devices of an extracted netlist")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args()
    try:
        with open(args.extracted) as handle:
            lines = handle.readlines()
    except OSError as error:
        sys.exit(f"merge_parallel: {error}")
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_parallel: {args.extracted} holds no subcircuit")
    before = sum(1 for line in lines if line.strip().upper().startswith("X"))
    try:
        merged, after = merge(lines)
    except NetlistError as error:
        sys.exit(f"merge_parallel: {args.extracted}: {error}")
    with open(args.merged, "w") as handle:
        handle.write("* parallel devices merged by layout/merge_parallel.py\n")
        handle.writelines(merged)
    print(f"merge_parallel: {args.extracted}: {before} devices written as {after}")


if __name__ == "__main__":
    main()

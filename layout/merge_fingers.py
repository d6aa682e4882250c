#!/usr/bin/env python3
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PARAMETER = re.compile(r"^([a-z_]+)=([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(Exception):
    pass


def number(text):
    match = PARAMETER.match("x=" + text)
    if not match or match.group(3) not in SCALE:
        raise MergeError(f"unreadable value {text!r}")
    return float(match.group(2)) * SCALE[match.group(3)]


# ONE FINGER
def read_finger(line):
    """(drain, gate, source, bulk, model, parameters) of a MOS line that Magic wrote."""
    fields = line.split()
    if len(fields) < 7 or fields[5] not in MOS_MODELS:
        raise MergeError(f"not a MOS line: {line!r}")
    parameters = {}
    for field in fields[6:]:
        name, _, value = field.partition("=")
        if not value:
            raise MergeError(f"unreadable parameter {field!r} in {line!r}")
        parameters[name] = value if name == "pre_layout" else number(value)
    for name in ("w", "l"):
        if name not in parameters:
            raise MergeError(f"no {name} in {line!r}")
    return fields[1], fields[2], fields[3], fields[4], fields[5], parameters


# PARALLEL FINGERS
def merge(fingers):
    """One device for every set of fingers that share gate, bulk, model, length and the
    unordered pair of diffusion nets. Widths, finger counts and junction areas add up.
    A finger drawn the other way round has its source and drain values exchanged."""
    devices = {}
    for drain, gate, source, bulk, model, parameters in fingers:
        key = (gate, bulk, model, parameters["l"], frozenset((drain, source)))
        if key not in devices:
            devices[key] = {"drain": drain, "source": source, "gate": gate, "bulk": bulk,
                            "model": model, "l": parameters["l"], "w": 0.0, "ng": 0,
                            "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        device = devices[key]
        flipped = drain != device["drain"]
        device["w"] += parameters["w"]
        device["ng"] += int(parameters.get("ng", 1))
        for own, other in (("ad", "as"), ("pd", "ps")):
            device[own] += parameters.get(other if flipped else own, 0.0)
            device[other] += parameters.get(own if flipped else other, 0.0)
    return list(devices.values())


def format_device(index, device):
    return (f"XM{index} {device['drain']} {device['gate']} {device['source']} {device['bulk']} "
            f"{device['model']} w={device['w'] * 1e6:.4f}u l={device['l'] * 1e6:.4f}u ng={device['ng']} "
            f"ad={device['ad'] * 1e12:.5g}p as={device['as'] * 1e12:.5g}p "
            f"pd={device['pd'] * 1e6:.5g}u ps={device['ps'] * 1e6:.5g}u")


def merge_netlist(lines):
    fingers, others, body_end = [], [], None
    for number_of_line, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == ".ends":
            body_end = len(others)
        if len(fields) > 5 and fields[0].upper().startswith("X") and fields[5] in MOS_MODELS:
            fingers.append(read_finger(line))
        else:
            others.append(line.rstrip("\n"))
    if body_end is None:
        raise MergeError("no .ends in the netlist")
    if not fingers:
        raise MergeError("no MOS finger in the netlist")
    merged = [format_device(index, device) for index, device in enumerate(merge(fingers))]
    return others[:body_end] + merged + others[body_end:], len(fingers), len(merged)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    try:
        with open(argv[1]) as handle:
            lines, fingers, devices = merge_netlist(handle.readlines())
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(argv[2], "w") as handle:
        handle.write(f"* Written by layout/merge_fingers.py from {argv[1]}: {fingers} fingers merged into {devices} devices\n")
        handle.write("\n".join(lines) + "\n")
    print(f"{argv[2]}: {fingers} fingers merged into {devices} devices")


if __name__ == "__main__":
    main(sys.argv)

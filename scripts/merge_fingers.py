"""Merge parallel fingers of an extracted netlist"""

# Magic extracts each finger of a multi-finger MOS as a device of its own. Fingers that share
# gate, bulk, source and drain (in either order), model, length and finger width become one
# device with w the sum, ng the count, and the junction areas and perimeters summed on the
# side they face. Devices with every terminal on one net (shorted dummies) carry no current
# and are dropped. Every other line, the wiring capacitors and the X lines of other devices
# (a cap_cmim, for one) among them, is copied unchanged.

import argparse
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("w", "ad", "as", "pd", "ps")


def spice_number(text):
    """Value of a SPICE number such as 25u, 4.75p or 1e-6."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def is_mos(line):
    """Whether an X line instantiates a MOS model, named as the kit names them (..._nmos, ..._pmos)."""
    positional = [field for field in line.split()[1:] if "=" not in field]
    return bool(positional) and positional[-1].lower().endswith(("nmos", "pmos"))


def parse_device(line):
    """Name, terminals, model and parameters of an X line with four terminals."""
    fields = line.split()
    if len(fields) < 6 or "=" in "".join(fields[:6]):
        raise ValueError(f"not a four-terminal device: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError(f"parameter without a value in: {line}")
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"no {key} in: {line}")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "parameters": parameters}


def group_key(device):
    """Fingers with equal keys are in parallel."""
    fixed = tuple(sorted((key, value) for key, value in device["parameters"].items()
                         if key not in SUMMED and key != "ng"))
    return (device["model"].lower(), device["gate"], device["bulk"],
            frozenset((device["drain"], device["source"])), spice_number(device["parameters"]["w"]),
            fixed)


def merge(devices):
    """One device for a list of parallel fingers, oriented as the first."""
    first = devices[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    fingers = 0
    for device in devices:
        parameters = device["parameters"]
        swapped = device["drain"] != first["drain"]
        for key in SUMMED:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key) if swapped else key
            if side in parameters:
                totals[key] += spice_number(parameters[side])
        fingers += int(spice_number(parameters.get("ng", "1")))
    merged = dict(first["parameters"])
    for key in SUMMED:
        if key in first["parameters"]:
            merged[key] = f"{totals[key]:.6g}"
    merged["ng"] = str(fingers)
    return dict(first, parameters=merged)


def device_line(device):
    parameters = " ".join(f"{key}={value}" for key, value in device["parameters"].items())
    terminals = " ".join(device[key] for key in ("drain", "gate", "source", "bulk"))
    return f"{device['name']} {terminals} {device['model']} {parameters}"


def merge_netlist(lines):
    """Merged netlist lines, and the counts of fingers read, devices written, dummies dropped and other devices kept."""
    output = []
    groups = {}
    read = dropped = kept = 0
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("+"):
            raise ValueError("continuation lines are not read: " + stripped)
        if stripped[:1].upper() == "X" and not is_mos(stripped):
            kept += 1
            output.append(line.rstrip("\n"))
        elif stripped[:1].upper() == "X":
            device = parse_device(stripped)
            read += 1
            if len({device["drain"], device["gate"], device["source"], device["bulk"]}) == 1:
                dropped += 1
                continue
            key = group_key(device)
            if key not in groups:
                groups[key] = []
                output.append(key)
            groups[key].append(device)
        else:
            output.append(line.rstrip("\n"))
    if read == 0:
        raise ValueError("no devices")
    if not any(isinstance(line, str) and line.lower().startswith(".ends") for line in output):
        raise ValueError("no .ends line")
    # A group's key stands in its first finger's place.
    text = [item if isinstance(item, str) else device_line(merge(groups[item])) for item in output]
    return text, read, len(groups), dropped, kept


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as handle:
            lines = handle.readlines()
        text, read, written, dropped, kept = merge_netlist(lines)
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(f"* {arguments.netlist} with parallel fingers merged by scripts/merge_fingers.py\n")
        handle.write("\n".join(text) + "\n")
    print(f"merge_fingers: {read} fingers, {written} devices, {dropped} shorted dummies dropped, "
          f"{kept} other X lines kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())

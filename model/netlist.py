# Cell netlist reading

from dataclasses import dataclass

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}

# Follower devices by their connections: gate, the two channel ends, bulk
ROLES = {
    "M1": ("vin", {"a", "vss"}, "a"),
    "M2": ("b", {"a", "b"}, "a"),
    "M4": ("c", {"b", "c"}, "b"),
    "M3": ("c", {"fo", "vss"}, "fo"),
    "Pa": ("vbp", {"vdd", "a"}, "vdd"),
    "Po": ("vbp", {"vdd", "fo"}, "vdd"),
    "Nc": ("vbn", {"c", "vss"}, "vss"),
}


class NetlistError(Exception):
    """A netlist that does not hold what the model needs."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: str

    def instance(self, prefix, nets):
        """Device line with its nets renamed through nets, channel ends kept in their order."""
        try:
            renamed = [nets[net] for net in (self.drain, self.gate, self.source, self.bulk)]
        except KeyError as error:
            raise NetlistError(f"device {self.name} reaches net {error.args[0]}, which the fixture has no name for") from error
        return f"X{prefix}_{self.name} {' '.join(renamed)} {self.model} {self.parameters}"


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    lines: tuple


def number(text):
    """SPICE number with its scale suffix."""
    lowered = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError as error:
        raise NetlistError(f"'{text}' is not a SPICE number") from error


def joined_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Every subcircuit of a netlist by name."""
    found = {}
    current = None
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current[0]}")
            current = (words[1], tuple(words[2:]), [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found[current[0]] = Subcircuit(current[0], current[1], tuple(current[2]))
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return found


def devices(subcircuit):
    """MOS subcircuit instances (four nets and a model) of a subcircuit."""
    found = []
    for line in subcircuit.lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) != 5:
            continue
        drain, gate, source, bulk, model = positional
        parameters = " ".join(word for word in words[1:] if "=" in word)
        found.append(Device(words[0], drain, gate, source, bulk, model, parameters))
    return found


def passives(subcircuit, letter):
    """(net, net, value) of every capacitor (C) or resistor (R) line of a subcircuit."""
    found = []
    for line in subcircuit.lines:
        words = line.split()
        if words[0].upper().startswith(letter):
            if len(words) < 4:
                raise NetlistError(f"line '{line}' has no value")
            found.append((words[1], words[2], number(words[3])))
    return found


def capacitance_between(subcircuit, first, second):
    """Sum of the capacitors that join two nets."""
    return sum(value for one, two, value in passives(subcircuit, "C") if {one, two} == {first, second})


def resistance_between(subcircuit, first, second):
    """The one resistor that joins two nets."""
    found = [value for one, two, value in passives(subcircuit, "R") if {one, two} == {first, second}]
    if len(found) != 1:
        raise NetlistError(f"{subcircuit.name} has {len(found)} resistors between {first} and {second}")
    return found[0]


def follower_roles(subcircuit):
    """The follower's devices sorted into M1 to M4, Pa, Po and Nc by their connections.

    A role may hold several devices (fingers not merged); every device must take exactly one role.
    """
    roles = {role: [] for role in ROLES}
    for device in devices(subcircuit):
        matched = [role for role, (gate, ends, bulk) in ROLES.items()
                   if device.gate == gate and {device.drain, device.source} == ends and device.bulk == bulk]
        if len(matched) != 1:
            raise NetlistError(f"follower device {device.name} ({device.drain} {device.gate} {device.source} "
                               f"{device.bulk}) matches no single role")
        roles[matched[0]].append(device)
    empty = [role for role, found in roles.items() if not found]
    if empty:
        raise NetlistError(f"the follower has no device for {', '.join(empty)}")
    return roles


def read_follower(path):
    """The follower subcircuit of a cell netlist file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    found = subcircuits(text)
    if "follower" not in found:
        raise NetlistError(f"{path} holds no follower subcircuit")
    follower = found["follower"]
    expected = ("vin", "fo", "b", "vbp", "vbn", "vdd", "vss")
    if follower.ports != expected:
        raise NetlistError(f"the follower's ports are {' '.join(follower.ports)}, not {' '.join(expected)}")
    return follower

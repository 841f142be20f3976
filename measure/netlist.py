"""Kit devices of a SPICE netlist, flattened as ngspice names them, and found by the nets on their pins."""

import re
from dataclasses import dataclass

MOS_PINS = ("d", "g", "s", "b")


class NetlistError(ValueError):
    """A netlist that can't be read, or a device that isn't in it."""


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    model: str


@dataclass(frozen=True)
class Device:
    """A leaf instance: path as ngspice names it (xamp.x123), nets by full name (xamp.xota_sinkn)."""
    path: str
    nets: tuple
    model: str


def logical_lines(text):
    """Lines with continuations joined, comments dropped and everything in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip().lower()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line before any line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def instance(line):
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
    if len(words) < 3:
        raise NetlistError(f"instance without nets or subcircuit: {line}")
    return Instance(words[0], tuple(words[1:-1]), words[-1])


def read(text):
    """(subcircuits by name as (ports, instances), top-level instances). Only X instances are kept."""
    subcircuits = {}
    top = []
    current = None
    control = False
    for line in logical_lines(text):
        words = line.split()
        if words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif control:
            continue
        elif words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} inside {current[0]}")
            if len(words) < 2:
                raise NetlistError("a .subckt without a name")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif words[0].startswith("x"):
            (current[2] if current is not None else top).append(instance(line))
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def flatten(subcircuits, top):
    """Every instance of a subcircuit that the netlist does not define, i.e. every kit device."""
    devices = []

    def expand(instances, prefix, ports):
        for item in instances:
            path = prefix + item.name
            nets = tuple(ports.get(net, net if not prefix or net == "0" else prefix + net) for net in item.nets)
            if item.model not in subcircuits:
                devices.append(Device(path, nets, item.model))
                continue
            formal, body = subcircuits[item.model]
            if len(formal) != len(nets):
                raise NetlistError(f"{path}: {len(nets)} nets for the {len(formal)} ports of {item.model}")
            expand(body, path + ".", dict(zip(formal, nets)))

    expand(top, "", {})
    return devices


def same_net(full, schematic):
    """Extraction writes the schematic's net x1/n as x1_n, which ngspice then names xtop.x1_n."""
    return full.replace("/", "_").replace(".", "_") == schematic.lower().replace("/", "_").replace(".", "_")


def find_mos(devices, model, gate, channel):
    """MOS devices of this model with their gate on net gate and drain or source on net channel."""
    found = []
    for device in devices:
        if device.model != model.lower() or len(device.nets) != len(MOS_PINS):
            continue
        drain, device_gate, source, _ = device.nets
        if same_net(device_gate, gate) and (same_net(drain, channel) or same_net(source, channel)):
            found.append(device)
    if not found:
        raise NetlistError(f"no {model} with its gate on {gate} and its channel on {channel}")
    return found

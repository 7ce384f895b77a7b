"""Edits of a copied netlist for the benches that perturb single devices."""

import re


class NetlistError(ValueError):
    pass


# terminal count of the kit devices met in the bias cells
TERMINALS = {"fet": 4, "pnp": 3, "res": 3, "cap": 2}


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def kind(model):
    for name in ("nfet", "pfet"):
        if f"__{name}_" in model:
            return "fet"
    for name in ("pnp", "res", "cap"):
        if f"__{name}_" in model:
            return name
    return None


def parse_device(line):
    """Name, nodes, model and parameters of a kit device instance, or None."""
    words = line.split()
    if not words or not words[0][0] in "xX":
        return None
    for index, word in enumerate(words[1:], 1):
        if word.startswith("sky130_fd_pr__"):
            device_kind = kind(word)
            if device_kind is None or index - 1 != TERMINALS[device_kind]:
                return None
            params = dict(re.findall(r"(\w+)=('[^']*'|\S+)", " ".join(words[index + 1:])))
            return {
                "name": words[0],
                "nodes": words[1:index],
                "model": word,
                "kind": device_kind,
                "params": params,
            }
    return None


def subckt_span(lines, name):
    """Indices of the .subckt line and its .ends in a list of logical lines."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return start, index
    raise NetlistError(f"no subcircuit {name} in the netlist")


def subckt_devices(lines, name):
    start, end = subckt_span(lines, name)
    return [(index, parse_device(lines[index])) for index in range(start + 1, end) if parse_device(lines[index])]


def control_node(device):
    """Index of the node that a series source perturbs: gate of a MOSFET, base of a PNP."""
    if device["kind"] == "fet":
        return 1
    if device["kind"] == "pnp":
        return 1
    raise NetlistError(f"{device['name']} is a {device['kind']}, which has no control node")


def series_source(line, source, value="0"):
    """The device line with a source in series with its gate (or base).

    Returns the edited line and the source line. The source's positive node
    faces the device, so a positive value raises the device's own gate.
    """
    device = parse_device(line)
    if device is None:
        raise NetlistError(f"not a kit device: {line}")
    position = control_node(device)
    words = line.split()
    outer = words[1 + position]
    inner = f"{outer}_{source}"
    words[1 + position] = inner
    return " ".join(words), f"{source} {inner} {outer} {value}"


def rename_subckt(lines, name, new_name):
    start, end = subckt_span(lines, name)
    copy = list(lines[start:end + 1])
    words = copy[0].split()
    words[1] = new_name
    copy[0] = " ".join(words)
    return copy


def sanitize(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_").lower()

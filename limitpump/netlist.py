"""Kit devices of a SPICE hierarchy and the nets at their terminals."""

import re

KIT_PREFIX = "sky130_fd_pr__"

# terminals that carry a voltage, by kit device family
TERMINALS = {"fet": 4, "cap_mim": 2, "res": 3}


class NetlistError(Exception):
    """A netlist that can't be flattened."""


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, [instance lines])} of every .subckt in the text."""
    found = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            found[current][1].append(line)
    return found


def _instance(line):
    words = [word for word in line.split() if "=" not in word]
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def _terminal_count(model):
    family = model[len(KIT_PREFIX):]
    if "fet" in family:
        return TERMINALS["fet"]
    if family.startswith("cap_mim"):
        return TERMINALS["cap_mim"]
    if family.startswith("res"):
        return TERMINALS["res"]
    raise NetlistError(f"unknown kit device {model}")


def kit_devices(cells, top, path, connections):
    """[(device path, [net names])] under one instance, nets named as ngspice saves them.

    cells: from subcircuits(); top: the instance's subcircuit; path: its instance name
    (such as 'xip'); connections: {port: net} at the level above.
    """
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    ports, lines = cells[top]
    mapping = dict(connections)
    devices = []
    for line in lines:
        name, nets, model = _instance(line)
        here = [mapping.get(net, net if net in ("0", "gnd!") else f"{path}.{net}") for net in nets]
        if model.startswith(KIT_PREFIX):
            count = _terminal_count(model)
            if len(here) < count:
                raise NetlistError(f"{path}.{name}: {len(here)} nets for a {model}")
            devices.append((f"{path}.{name}", here[:count]))
        else:
            if model not in cells:
                raise NetlistError(f"{path}.{name}: no subcircuit {model}")
            child_ports = cells[model][0]
            if len(child_ports) != len(here):
                raise NetlistError(f"{path}.{name}: {len(here)} nets for {len(child_ports)} ports of {model}")
            devices += kit_devices(cells, model, f"{path}.{name}", dict(zip(child_ports, here)))
    return devices


def top_instance(text, name):
    """(nets, subcircuit) of the named instance at the top level of a deck."""
    depth = 0
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword == name.lower():
            _, nets, model = _instance(line)
            return nets, model
    raise NetlistError(f"no top-level instance {name}")


def ground_aliases(net):
    """True for the names of the ground net."""
    return re.fullmatch(r"0|gnd!?", net) is not None

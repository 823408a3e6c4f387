"""Nodes and devices of one block instance, read from the configured netlist."""

import re
from dataclasses import dataclass
from pathlib import Path

SUPPLIES = {"vdd", "vss", "vpwr", "vgnd", "vpb", "vnb", "0", "gnd"}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple

    @property
    def is_mos(self):
        return "fet" in self.model.lower()

    @property
    def is_resistor(self):
        return self.model == "r" or self.model.lower().startswith("sky130_fd_pr__res")


def read_subckts(path):
    """Every .subckt of a file as {name: (ports, element lines)}, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            name = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (ports, [])
            # the first definition wins, as in ngspice
            subckts.setdefault(name, current)
            if subckts[name] is not current:
                current = None
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current[1].append(words)
    return subckts


def _element(words, subckts):
    """Nodes and model of one element line, or None for an element that carries no device."""
    name = words[0].lower()
    kind = name[0]
    plain = [word.lower() for word in words[1:] if "=" not in word]
    if kind == "x":
        if not plain:
            raise NetlistError(f"{name}: no subcircuit named")
        return name, plain[-1], tuple(plain[:-1])
    if kind in "rc":
        return name, kind, tuple(plain[:2])
    if kind == "m":
        return name, plain[4] if len(plain) > 4 else "m", tuple(plain[:4])
    if kind == "d":
        return name, "d", tuple(plain[:2])
    return None


def flatten(subckts, cell, instance, ports):
    """Leaf devices of one instance of a cell, with nodes named as ngspice names them (instance.node)."""
    cell = cell.lower()
    if cell not in subckts:
        raise NetlistError(f"{cell} is not defined in the netlist")
    formal, body = subckts[cell]
    if len(formal) != len(ports):
        raise NetlistError(f"{instance} of {cell} has {len(ports)} nodes, the cell has {len(formal)}")
    mapping = dict(zip(formal, ports))
    devices = []
    for words in body:
        element = _element(words, subckts)
        if element is None:
            continue
        name, model, nodes = element
        nodes = tuple(mapping.get(node, f"{instance}.{node}") for node in nodes)
        if model in subckts and name.startswith("x"):
            devices += flatten(subckts, model, f"{instance}.{name}", nodes)
        else:
            devices.append(Device(f"{instance}.{name}", model, nodes))
    return devices


def internal_nodes(devices, ports):
    """Nodes of the devices that are neither ports of the instance nor supplies, in a fixed order."""
    outside = {port.lower() for port in ports} | SUPPLIES
    found = []
    for device in devices:
        for node in device.nodes:
            if node not in outside and node not in found and not re.search(r"\.(vdd|vss|vpwr|vgnd|vpb|vnb)$", node):
                found.append(node)
    return found


def drivers(devices, node):
    """Nodes that can move a node: the gates and far channel ends of the transistors whose channel touches it,
    and the far ends of resistors."""
    found = []
    for device in devices:
        if device.is_mos and len(device.nodes) >= 3:
            drain, gate, source = device.nodes[:3]
            if node == drain:
                found += [gate, source]
            elif node == source:
                found += [gate, drain]
        elif device.is_resistor and node in device.nodes[:2]:
            found += [other for other in device.nodes[:2] if other != node]
    return list(dict.fromkeys(found))

"""SPICE netlist reader"""

import re
from dataclasses import dataclass
from pathlib import Path

from . import kit

# the instance name that a bench gives the cell
INSTANCE = "xdut"
GROUND = {"0", "gnd"}
DIRECTIVES_KEPT = {".param", ".global", ".option", ".options", ".end"}


class NetlistError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    nets: dict
    rating: kit.Rating


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


def logical_lines(text):
    """Join continuation lines and drop comments, keeping the first line number of each."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in lines]


def read_subcircuits(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path} is not a text netlist: {error}") from error
    subcircuits, current, global_nets = {}, None, set()
    for number, line in logical_lines(text):
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = Subcircuit(tokens[1].lower(), ports, [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif word == ".global":
            global_nets.update(token.lower() for token in tokens[1:])
        elif word.startswith("."):
            if word not in DIRECTIVES_KEPT:
                raise NetlistError(f"{path}:{number}: the netlist reader does not read {tokens[0]}")
        elif current is None:
            raise NetlistError(f"{path}:{number}: an element outside any subcircuit: {line}")
        else:
            current.lines.append((number, tokens))
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    return subcircuits, global_nets


def split_instance(tokens):
    """Nodes and kind of an X line: the kind is the last token that is not a parameter."""
    plain = [token for token in tokens[1:] if "=" not in token]
    if len(plain) < 2:
        raise ValueError("an instance needs at least one node and a kind")
    return plain[:-1], plain[-1].lower()


def thin(kind):
    """Why a 1.8 V device kind has no rating, or nothing for another kind."""
    if kind not in kit.THIN_OXIDE:
        return ""
    documented, source = kit.THIN_OXIDE[kind]
    top = max(abs(end) for end in documented["VGS"])
    return f", documented to {top:g} V ({source}), below VDD at +10 %"


def devices(path, cell, instance=INSTANCE):
    """Every rated device under the cell, with each terminal's net as ngspice names it under
    the instance that holds the cell."""
    subcircuits, global_nets = read_subcircuits(path)
    return flatten(subcircuits, global_nets, cell, path, instance)


def flatten(subcircuits, global_nets, cell, path, instance=INSTANCE):
    """The devices of devices(), from subcircuits read already; path names the netlist in errors."""
    top = subcircuits.get(cell.lower())
    if top is None:
        raise NetlistError(f"{path} holds no subcircuit {cell}")
    found, unrated, wiring = [], {}, {"capacitors": 0, "resistors": 0}

    def walk(subcircuit, prefix, port_nets, depth):
        if depth > 20:
            raise NetlistError(f"{path}: subcircuits nest more than 20 deep under {cell}")
        mapping = {port.lower(): net for port, net in zip(subcircuit.ports, port_nets)}

        def net(name):
            name = name.lower()
            if name in GROUND:
                return "0"
            if name in mapping:
                return mapping[name]
            if name in global_nets:
                return name
            return f"{prefix}.{name}"

        for number, tokens in subcircuit.lines:
            where = f"{path}:{number}"
            letter = tokens[0][0].lower()
            name = f"{prefix}.{tokens[0].lower()}"
            if letter in "cr":
                if len(tokens) < 4:
                    raise NetlistError(f"{where}: cannot read {' '.join(tokens)}")
                wiring["capacitors" if letter == "c" else "resistors"] += 1
                continue
            if letter == "x":
                try:
                    nodes, kind = split_instance(tokens)
                except ValueError as error:
                    raise NetlistError(f"{where}: {error}: {' '.join(tokens)}") from error
            elif letter == "m":
                if len(tokens) < 6:
                    raise NetlistError(f"{where}: cannot read {' '.join(tokens)}")
                nodes, kind = tokens[1:5], tokens[5].lower()
            elif letter == "d":
                if len(tokens) < 4:
                    raise NetlistError(f"{where}: cannot read {' '.join(tokens)}")
                nodes, kind = tokens[1:3], tokens[3].lower()
            else:
                raise NetlistError(f"{where}: element {tokens[0]} is not a device the bench can rate")

            if kind in subcircuits:
                child = subcircuits[kind]
                if len(nodes) != len(child.ports):
                    raise NetlistError(f"{where}: {len(nodes)} nodes for {kind}, which has "
                                      f"{len(child.ports)} ports")
                walk(child, name, [net(node) for node in nodes], depth + 1)
                continue
            rating = kit.rating(kind)
            if rating is None:
                unrated.setdefault(kind, []).append(name)
                continue
            if len(nodes) != len(rating.terminals):
                raise NetlistError(f"{where}: {len(nodes)} nodes for {kind}, whose terminals are "
                                  f"{' '.join(rating.terminals)}")
            terminals = {terminal: net(node) for terminal, node in zip(rating.terminals, nodes)}
            found.append(Device(name, kind, terminals, rating))

    walk(top, instance, [port.lower() for port in top.ports], 0)
    if unrated:
        listed = "; ".join(f"{kind} ({len(names)}, first {names[0]}){thin(kind)}"
                           for kind, names in sorted(unrated.items()))
        raise NetlistError(f"no rating for device kind {listed}")
    if not found:
        raise NetlistError(f"{path}: no device under {cell}")
    return found, wiring


def subcircuit_ports(path, cell):
    """Port order of a cell, so that a schematic and an extraction are both instantiated by name."""
    subcircuits, _ = read_subcircuits(path)
    if cell.lower() not in subcircuits:
        raise NetlistError(f"{path} holds no subcircuit {cell}")
    return subcircuits[cell.lower()].ports

# ---------------------------------------------------------------------------
# netlist.py: flat devices and nets of a simulated deck
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

from . import MeasureError

# nodes of each primitive element, by its first letter
PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4}
GROUND = {"0", "gnd!"}


@dataclass(frozen=True)
class Device:
    """One leaf of the flattened deck: a primitive or an instance of a kit cell."""

    path: str
    kind: str
    nets: tuple
    value: float = 0.0


@dataclass
class Netlist:
    """The leaves of a deck, and each subcircuit instance's master and port nets."""

    devices: list
    instances: dict

    def ports(self, path):
        """{port: net} of the subcircuit instance at PATH."""
        if path not in self.instances:
            raise MeasureError(f"netlist: no subcircuit instance {path}")
        return self.instances[path][1]

    def local(self, path, net):
        """NET as the subcircuit at PATH names it: a port, an inner net with '_' for '.', or 0 for ground."""
        if net in GROUND:
            return "0"
        if net.startswith(path + "."):
            return net[len(path) + 1:].replace(".", "_")
        names = [port for port, outer in self.ports(path).items() if outer == net]
        if not names:
            raise MeasureError(f"netlist: {net} does not reach {path}")
        return names[0]


def logical_lines(text):
    """The deck's element and dot lines, lower case, continuations joined, comments and .control dropped.

    The first line of a deck is its title, as SPICE reads it.
    """
    lines, control = [], False
    for raw in text.splitlines()[1:]:
        line = raw.split("$")[0].rstrip()
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
            continue
        if word.startswith(".endc"):
            control = False
            continue
        if control or not word or word.startswith("*"):
            continue
        if word.startswith("+"):
            if not lines:
                raise MeasureError("netlist: a continuation line opens the deck")
            lines[-1] += " " + word[1:].strip()
        else:
            lines.append(word)
    return lines


def parse(text):
    """Subcircuit definitions and the top level: {name: (ports, lines)}, with the top under ''."""
    cells, current = {"": ([], [])}, ""
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise MeasureError(f"netlist: .subckt {words[1]} inside {current}")
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if not current:
                raise MeasureError("netlist: .ends with no .subckt open")
            current = ""
        elif not words[0].startswith("."):
            cells[current][1].append(words)
    if current:
        raise MeasureError(f"netlist: .subckt {current} is never closed")
    return cells


def _nodes(words):
    """An element line's nodes and its master (the subcircuit, or the element's letter)."""
    letter = words[0][0]
    if letter == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise MeasureError(f"netlist: instance {words[0]} has no nodes")
        return plain[:-1], plain[-1]
    if letter not in PRIMITIVE_NODES:
        raise MeasureError(f"netlist: element {words[0]} is of a kind not read here")
    count = PRIMITIVE_NODES[letter]
    if len(words) < count + 1:
        raise MeasureError(f"netlist: element {words[0]} has too few nodes")
    return words[1:count + 1], letter


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def _value(words):
    """A plain capacitor's value, as ngspice reads a number with a scale suffix."""
    if len(words) < 4:
        raise MeasureError(f"netlist: capacitor {words[0]} has no value")
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*", words[3])
    if not match:
        raise MeasureError(f"netlist: capacitor {words[0]} has a value not read here: {words[3]}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def flatten(text):
    """Every leaf device of the deck, with its path and its nets as ngspice names them."""
    cells = parse(text)
    devices, instances = [], {}

    def walk(cell, prefix, binding, depth):
        if depth > 32:
            raise MeasureError(f"netlist: {cell} nests too deep")
        for words in cells[cell][1]:
            nodes, master = _nodes(words)
            path = f"{prefix}{words[0]}"
            nets = tuple(net if net in GROUND else binding.get(net, f"{prefix}{net}") for net in nodes)
            if master in cells and words[0][0] == "x":
                ports = cells[master][0]
                if len(ports) != len(nets):
                    raise MeasureError(f"netlist: {path} gives {len(nets)} nodes to {master}'s {len(ports)} ports")
                instances[path] = (master, dict(zip(ports, nets)))
                walk(master, path + ".", dict(zip(ports, nets)), depth + 1)
            else:
                devices.append(Device(path, master, nets, _value(words) if master == "c" else 0.0))

    walk("", "", {}, 0)
    if not devices:
        raise MeasureError("netlist: no devices")
    return Netlist(devices, instances)


def expand(path, depth=0):
    """The text of the deck at PATH with its .include files put in place; .lib (the kit's models) is left out."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck")
    if depth > 16:
        raise MeasureError(f"{path}: includes nest too deep")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise MeasureError(f"{path}: unparsed include {line!r}")
            lines.append(expand(path.parent / words[1].strip("'\""), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def read_deck(path):
    return flatten(expand(path))


def extracted(text, cell):
    """Whether the deck's definition of CELL is an extraction by Magic, which heads it so."""
    lines = [line.strip().lower() for line in text.splitlines()]
    heads = [lines[number - 1] if number else "" for number, line in enumerate(lines)
             if line.split()[:2] == [".subckt", cell.lower()]]
    if not heads:
        raise MeasureError(f"netlist: no definition of {cell}")
    return all("extracted by magic" in head for head in heads)


def capacitance(netlist, instance, net):
    """Total of the plain capacitors inside INSTANCE that touch NET (as the instance names it), in farads.

    Kit capacitors are cells, not plain ones, so on an extraction this is the
    wiring that Magic found on the net.
    """
    total = 0.0
    for device in netlist.devices:
        if device.kind == "c" and device.path.startswith(instance + ".") \
                and net in {netlist.local(instance, node) for node in device.nets}:
            total += device.value
    return total


def key(path):
    """A path with '.' and '_' as one separator, so a flat extraction's x1_x2 meets x1.x2."""
    return re.sub(r"[._]", "/", path)


def owner(netlist, name):
    """The device whose path is NAME or heads it (a noise generator inside a kit cell)."""
    best = None
    for device in netlist.devices:
        if name == device.path or name.startswith(device.path + "."):
            if best is None or len(device.path) > len(best.path):
                best = device
    if best is None:
        raise MeasureError(f"netlist: no device holds {name}")
    return best


def find(netlist, kind, path):
    """The one device of KIND at PATH, written either with '.' or, as a flat extraction does, '_'."""
    found = [device for device in netlist.devices if device.kind == kind and key(device.path) == key(path)]
    if len(found) != 1:
        raise MeasureError(f"netlist: {len(found)} {kind} devices at {path}")
    return found[0]


def defined_cells(text):
    """Names of the subcircuits that TEXT defines, lower case, in order."""
    names = [line.split()[1].lower() for line in text.splitlines()
             if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"]
    if len(names) != len(set(names)):
        raise MeasureError("netlist: a subcircuit is defined twice")
    return names


def without_cells(text, names):
    """TEXT with the definitions of the subcircuits NAMES taken out, each of which must be there once.

    A command bench puts the cells that signoff gives it (the drawn core's
    extraction, the schematics of the rest) in place of the project's own.
    """
    names = {name.lower() for name in names}
    kept, dropping, dropped = [], None, []
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if dropping is None and head == ".subckt" and len(words) > 1 and words[1].lower() in names:
            dropping = words[1].lower()
            dropped.append(dropping)
            continue
        if dropping is not None:
            if head == ".ends":
                if len(words) > 1 and words[1].lower() != dropping:
                    raise MeasureError(f"netlist: .ends {words[1]} closes {dropping}")
                dropping = None
            elif head == ".subckt":
                raise MeasureError(f"netlist: {dropping} holds a nested definition")
            continue
        kept.append(line)
    if dropping is not None:
        raise MeasureError(f"netlist: {dropping} is never closed")
    missing = names - set(dropped)
    if missing or len(dropped) != len(set(dropped)):
        raise MeasureError(f"netlist: cells not defined exactly once: {', '.join(sorted(missing)) or ', '.join(dropped)}")
    return "\n".join(kept)

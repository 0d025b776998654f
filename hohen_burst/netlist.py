# ---------------------------------------------------------------------------
# netlist.py  SPICE subcircuit reader and wire-load annotation
# ---------------------------------------------------------------------------
import dataclasses
import re

GROUND = {"0", "gnd"}
WIRE_PREFIX = "cwire"
WIRE_FARADS = "0.15f"


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str
    line: str


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    elements: list
    lines: list


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.split("\n"):
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the text")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_element(line):
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            raise NetlistError(f"instance without a subcircuit: {line}")
        return Element(words[0].lower(), [word.lower() for word in plain[:-1]], plain[-1].lower(), line)
    if kind == "a":
        # XSPICE: its nets may be digital, where no capacitor can go, so none of them is listed
        return Element(words[0].lower(), [], words[-1].lower(), line)
    counts = {"n": 4, "m": 4, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4, "b": 2, "q": 3, "s": 4, "w": 2, "f": 2, "h": 2, "t": 4}
    if kind not in counts:
        raise NetlistError(f"element kind {kind!r} is not read here: {line}")
    count = counts[kind]
    if len(words) < count + 1:
        raise NetlistError(f"too few nodes: {line}")
    model = words[count + 1].lower() if len(words) > count + 1 else ""
    return Element(words[0].lower(), [word.lower() for word in words[1:count + 1]], model, line)


def read(text):
    """The subcircuits of a text, by lower-case name, and the top-level elements."""
    subckts, top, top_lines, current = {}, [], [], None
    for line in logical_lines(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            if current:
                raise NetlistError(f"nested .subckt in {current.name}")
            words = line.split()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = Subckt(words[1].lower(), ports, [], [])
        elif head == ".ends":
            if not current:
                raise NetlistError(".ends without .subckt")
            subckts[current.name] = current
            current = None
        elif head.startswith("."):
            (current.lines if current else top_lines).append(line)
        else:
            element = parse_element(line)
            (current.elements if current else top).append(element)
    if current:
        raise NetlistError(f"{current.name} has no .ends")
    return subckts, top


def nets(elements):
    return {node for element in elements for node in element.nodes}


def internal_nets(subckt):
    return sorted(nets(subckt.elements) - set(subckt.ports) - GROUND)


def wire_lines(names, wirefac="wirefac", prefix=""):
    return [f"{WIRE_PREFIX}{prefix}{index} {name} 0 {{{WIRE_FARADS}*{wirefac}}}" for index, name in enumerate(names)]


def annotate(text, wirefac="wirefac"):
    """The text with a wire load on every net inside each subcircuit, placed before its .ends.

    A port gets its load at the level where it is an inner net, so a net in the flattened circuit is loaded once.
    """
    subckts, _ = read(text)
    out, current = [], None
    for raw in text.split("\n"):
        words = raw.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
        if words and words[0].lower() == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            out += wire_lines(internal_nets(subckts[current]), wirefac)
            current = None
        out.append(raw)
    return "\n".join(out)


def flatten(subckts, top):
    """(element name, global nodes, model) of every primitive below the top-level elements."""
    flat = []

    def expand(elements, prefix, mapping):
        for element in elements:
            nodes = [node if node in GROUND else mapping.get(node, prefix + node) for node in element.nodes]
            if element.name.startswith("x"):
                if element.model not in subckts:
                    raise NetlistError(f"{prefix}{element.name}: no subcircuit {element.model}")
                child = subckts[element.model]
                if len(child.ports) != len(nodes):
                    raise NetlistError(f"{prefix}{element.name}: {len(nodes)} nodes for {len(child.ports)} ports of {child.name}")
                expand(child.elements, f"{prefix}{element.name}.", dict(zip(child.ports, nodes)))
            else:
                flat.append((prefix + element.name, nodes, element.model))

    expand(top, "", {})
    return flat

"""The MOS devices of a SPICE hierarchy, with their terminals named as ngspice names them."""

import re

MOS = re.compile(r"^sky130_fd_pr__([np])fet_01v8(_lvt)?$")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with comments dropped and continuations joined, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and instance lines of every .subckt, by name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} inside .subckt {current}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(f"{line!r} outside a .subckt")
            current = None
        elif current is not None and words[0].startswith("x"):
            found[current][1].append(words)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return found


def devices(text, top, nodes, path=""):
    """(instance path, n or p, (drain, gate, source, body)) of every MOS device below top.

    nodes maps top's ports to the names of the nets they meet; a net inside an
    instance x1 of a subcircuit x0 is named x0.x1.net, as in ngspice's vectors.
    """
    library = subcircuits(text)
    found = []

    def walk(cell, mapping, prefix):
        if cell not in library:
            raise NetlistError(f"no .subckt {cell}")
        for words in library[cell][1]:
            name = words[0]
            terminals = [word for word in words[1:] if "=" not in word]
            model, terminals = terminals[-1], terminals[:-1]
            named = [mapping.get(node, f"{prefix}{node}") for node in terminals]
            instance = f"{prefix}{name}"
            kind = MOS.match(model)
            if kind:
                if len(named) != 4:
                    raise NetlistError(f"{instance}: {len(named)} terminals on {model}")
                found.append((instance, kind.group(1), tuple(named)))
            elif model in library:
                ports = library[model][0]
                if len(ports) != len(named):
                    raise NetlistError(f"{instance}: {len(named)} nodes for the {len(ports)} ports of {model}")
                walk(model, dict(zip(ports, named)), f"{instance}.")

    ports = library.get(top, ([], []))[0]
    if set(nodes) != set(ports):
        raise NetlistError(f"ports of {top} are {ports}, not {sorted(nodes)}")
    walk(top, dict(nodes), path)
    return found

"""The model's copies of the netlists, with inner nets of the core brought out as ports.

The model injects charge into the tank and the gates, steps the slow lines and reads
their noise, so the nets that it reaches are added to the port lists of vco_core and
kaivo_vco, and the fixture ties them to top-level nets named with a leading p. Only
port lists and the inductor's centre tap change. Every device stays as extracted.
"""

import re

import numpy as np

from kaivo.netlist import logical_lines
from model import ModelError

CORE_NETS = ("tail", "vref", "gp", "gn", "vcp", "vcn", "vcas")
TOP_NETS = CORE_NETS + ("vb", "vbn")
INDUCTOR = "xind tankp_l tankn vdd inductor"
CENTRE_TAP = "xind tankp_l tankn ctap inductor\nvctap vdd ctap 0\nhctap pctap 0 vctap 1"


def _subckt_span(lines, name):
    starts = [number for number, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise ModelError(f".subckt {name} is defined {len(starts)} times, not once")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].lower().split()[:1] == [".ends"]:
            return start, end
    raise ModelError(f".subckt {name} has no .ends")


def add_ports(text, name, nets):
    """text with nets appended to the ports of .subckt name, each checked to be a net inside it."""
    lines = text.splitlines()
    start, end = _subckt_span(lines, name)
    ports = lines[start].lower().split()[2:]
    body = set()
    for line in logical_lines("\n".join(lines[start + 1:end])):
        body.update(word for word in line.split()[1:] if "=" not in word)
    for net in nets:
        if net in ports:
            raise ModelError(f"{net} is already a port of {name}")
        if net not in body:
            raise ModelError(f"no net {net} inside .subckt {name}")
    lines[start] = lines[start] + " " + " ".join(nets)
    return "\n".join(lines) + "\n"


def extend_instance(text, instance, model, nets):
    """text with nets added before the model name on the one line of instance."""
    pattern = re.compile(rf"^({re.escape(instance)}\s.*\s){re.escape(model)}\s*$", re.I | re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ModelError(f"instance {instance} of {model} is on {len(found)} lines, not one")
    return pattern.sub(lambda match: match.group(1) + " ".join(nets) + " " + model, text)


def replace_line(text, old, new):
    if text.count(old) != 1:
        raise ModelError(f"'{old}' is on {text.count(old)} lines, not one")
    return text.replace(old, new)


def probed(cells, top, fixture):
    """The model's cells, kaivo_vco and fixture texts, with the probed nets as ports."""
    cells = add_ports(cells, "vco_core", CORE_NETS)
    top = extend_instance(top, "xcore", "vco_core", CORE_NETS)
    top = add_ports(top, "kaivo_vco", TOP_NETS)
    fixture = extend_instance(fixture, "xdut", "kaivo_vco", ["p" + net for net in TOP_NETS])
    fixture = replace_line(fixture, INDUCTOR, CENTRE_TAP)
    return cells, top, fixture


# roles of the devices, for the noise breakdown

BENCH_GROUPS = (("xdut.xvbgen.", "vb generator"), ("xdut.xwvbgen.", "vb generator"),
                ("xdut.xbuf.", "buffer"), ("xdut.xwbuf.", "buffer"), ("xload.", "divider load"),
                ("xind.", "inductor"), ("rvt", "vtune filter"))


def _mos_role(drain, gate, source):
    channel = {drain, source}
    if gate in ("gp", "gn") and channel & {"tankp", "tankn"}:
        return "pair"
    if gate == "vtune":
        return "varactors"
    if gate == "fcb":
        return "gate network"
    if any(net.startswith("xtank_") for net in (drain, gate, source)):
        return "band bank"
    return "tail and references"


def _net_role(nets):
    if nets & {"gp", "gn"} and "vb" in nets:
        return "gate network"
    if nets & {"vcp", "vcn"} and "vref" in nets:
        return "varactor bias"
    if any(net.startswith("xtank_") for net in nets):
        return "band bank"
    return "tail and references"


def core_roles(cells):
    """Role of every resistor and MOS instance of vco_core, by lower-case instance name.

    A drawn resistor is cut into pieces joined by nets that the extraction named
    net_*, so the pieces of one resistor take the role of the named nets at its ends.
    """
    lines = cells.splitlines()
    start, end = _subckt_span(lines, "vco_core")
    roles, resistors = {}, []
    for line in logical_lines("\n".join(lines[start + 1:end])):
        words = [word for word in line.split() if "=" not in word]
        name, model = words[0], words[-1]
        if "fet_01v8" in model:
            if len(words) != 6:
                raise ModelError(f"vco_core: {name} has {len(words) - 2} terminals")
            roles[name] = _mos_role(*words[1:4])
        elif "res_" in model:
            resistors.append((name, words[1:3]))

    # join the pieces of a resistor through their unnamed nets
    parent = {}

    def find(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for _, (first, second) in resistors:
        for net in (first, second):
            if net.startswith("net_"):
                parent[find(net)] = find(first if first.startswith("net_") else second)
    named = {}
    for _, (first, second) in resistors:
        anchor = next((find(net) for net in (first, second) if net.startswith("net_")), None)
        if anchor is not None:
            named.setdefault(anchor, set()).update(net for net in (first, second)
                                                   if not net.startswith("net_"))
    for name, (first, second) in resistors:
        anchor = next((find(net) for net in (first, second) if net.startswith("net_")), None)
        nets = named[anchor] if anchor is not None else {first, second}
        roles[name] = _net_role(nets)
    return roles


def group_of(column, roles):
    """Group of one noise contribution, named as ngspice names it (onoise.m.xdut..., onoise_rvt)."""
    name = re.sub(r"^onoise[._]", "", column)
    path = name.split(".", 1)[1] if "." in name else name
    if path.startswith("xdut.xcore."):
        instance = path.split(".")[2]
        if instance not in roles:
            raise ModelError(f"noise source {column}: no instance {instance} in vco_core")
        return roles[instance]
    for prefix, group in BENCH_GROUPS:
        if path.startswith(prefix):
            return group
    return "bench sources"


MOS_TOTAL = re.compile(r"\.m?sky130_fd_pr__\w+$")


def is_total(column):
    """Whether a noise column is a device's total rather than one of its parts."""
    if not column.startswith("onoise") or column == "onoise_spectrum":
        return False
    if "sky130_fd_pr__" in column and "fet" in column:
        return bool(MOS_TOTAL.search(column))
    return not column.endswith(("_thermal", "_1overf"))


def grouped(columns, roles, index=None):
    """Noise power (V^2/Hz) of each group, checked against the total that ngspice gives.

    columns are the noise1 vectors by name; index picks one frequency, or all.
    """
    if "onoise_spectrum" not in columns:
        raise ModelError("the noise table has no onoise_spectrum")
    pick = (lambda values: values) if index is None else (lambda values: values[index])
    groups = {}
    for column, values in columns.items():
        if is_total(column):
            group = group_of(column, roles)
            groups[group] = groups.get(group, 0.0) + pick(values) ** 2
    total = pick(columns["onoise_spectrum"]) ** 2
    summed = sum(groups.values())
    with np.errstate(divide="ignore", invalid="ignore"):
        off = float(np.max(np.abs(np.asarray(summed) / np.asarray(total) - 1)))
    if not off <= 0.01:
        raise ModelError(f"the device contributions add up to {off:.1%} off the total noise")
    return groups


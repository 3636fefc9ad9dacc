"""Merge the parallel fingers of Magic's extracted netlist into one instance with m = N.

Coupling capacitors below a threshold between two nets that are not ground are moved to
ground on both nets, which keeps every net's total capacitance and takes their off-diagonal
terms out of the simulator's matrix.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined, comments and blanks dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def number(text, where):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def parse_mos(fields, where):
    """Drain, gate, source, body, model and parameters of one extracted finger."""
    model_at = next((i for i, field in enumerate(fields) if MOS.fullmatch(field)), None)
    if model_at != 5:
        raise NetlistError(f"{where}: a transistor needs four nets and then its model")
    parameters = {}
    for field in fields[6:]:
        match = PARAMETER.match(field)
        if not match:
            raise NetlistError(f"{where}: '{field}' is not a parameter")
        parameters[match.group(1).lower()] = match.group(2)
    for key in ("w", "l", *JUNCTION):
        if key not in parameters:
            raise NetlistError(f"{where}: transistor without {key}")
    if "m" in parameters or "nf" in parameters:
        raise NetlistError(f"{where}: a finger with m or nf is not Magic's")
    drain, gate, source, body = fields[1:5]
    return drain, gate, source, body, fields[5], parameters


def merge(text, ground="vss", small=0.0):
    """The netlist with each group of parallel fingers as one instance of m = N."""
    out, groups, grounded = [], OrderedDict(), OrderedDict()
    inside = False
    for line_number, line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        where = f"line {line_number}"
        if head == ".subckt":
            if inside:
                raise NetlistError(f"{where}: nested .subckt")
            inside = True
            out.append(("line", line))
        elif head == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends without .subckt")
            out.append(("fingers", None))
            out.append(("line", line))
            inside = False
        elif head.startswith("x") and any(MOS.fullmatch(field) for field in fields):
            drain, gate, source, body, model, parameters = parse_mos(fields, where)

            # source and drain either way round: key the pair in name order
            low, high = sorted((drain, source))
            key = (model, gate, body, low, high, number(parameters["w"], where), number(parameters["l"], where))
            areas = groups.setdefault(key, {"count": 0, "low": [0.0, 0.0], "high": [0.0, 0.0]})
            areas["count"] += 1
            for net, (area, perimeter) in ((drain, ("ad", "pd")), (source, ("as", "ps"))):
                side = areas["low"] if net == low and (net != high or area == "ad") else areas["high"]
                side[0] += number(parameters[area], where)
                side[1] += number(parameters[perimeter], where)
        elif head.startswith("c") and len(fields) == 4 and ground not in fields[1:3] \
                and number(fields[3], where) < small:
            for net in fields[1:3]:
                grounded[net] = grounded.get(net, 0.0) + number(fields[3], where)
        elif head.startswith((".", "x", "c", "r")):
            out.append(("line", line))
        else:
            raise NetlistError(f"{where}: unknown element '{fields[0]}'")
    if inside:
        raise NetlistError("the netlist ends inside a .subckt")
    if not groups:
        raise NetlistError("no transistors found")

    lines = []
    for kind, line in out:
        if kind == "line":
            lines.append(line)
            continue
        for index, ((model, gate, body, low, high, w, l), areas) in enumerate(groups.items()):
            count = areas["count"]
            ad, pd = (value / count for value in areas["low"])
            as_, ps = (value / count for value in areas["high"])
            lines.append(f"xfinger{index} {low} {gate} {high} {body} {model} w={w:.6g} l={l:.6g} m={count} "
                         f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}")
        for index, (net, value) in enumerate(grounded.items()):
            lines.append(f"cground{index} {net} {ground} {value:.6g}")
        groups, grounded = {}, {}
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="Magic's netlist from signoff extract")
    parser.add_argument("merged", help="netlist to write")
    parser.add_argument("--ground", default="vss", help="net that takes the small couplings")
    parser.add_argument("--small", type=float, default=0.0,
                        help="coupling capacitors below this many farads go to ground on both nets")
    args = parser.parse_args(argv)
    try:
        text = Path(args.extracted).read_text()
        merged = merge(text, args.ground, args.small)
    except (OSError, NetlistError) as error:
        print(f"error: {args.extracted}: {error}", file=sys.stderr)
        return 1
    Path(args.merged).parent.mkdir(parents=True, exist_ok=True)
    Path(args.merged).write_text(f"* generated by layout/merge_fingers.py from {args.extracted}\n" + merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())

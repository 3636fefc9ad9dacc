"""Figures that signoff sim prints for each run, read back by the record tools."""

import re
import subprocess
from pathlib import Path

LINE = re.compile(r"^(\w+) (\S+)((?: [\w.]+=\S+)*): (.*)$")


def runs(stdout, bench):
    """Corner, labels and figures of every run of one bench, in the order printed."""
    found = []
    for line in stdout.splitlines():
        match = LINE.match(line)
        if match and match.group(1) == bench:
            labels = dict(item.split("=", 1) for item in match.group(3).split())
            values = dict(item.split("=", 1) for item in match.group(4).split(", ") if "=" in item)
            found.append((match.group(2), labels, values))
    return found


def numbers(values, names):
    """The named figures as floats, or None where one is missing or not a number."""
    try:
        return {name: float(values[name]) for name in names}
    except (KeyError, ValueError):
        return None


def deck_param(deck, name):
    """Value of the last .param line that starts with name, as written, or None."""
    found = re.findall(rf"^\.param {name}=(\S+)", deck, re.M)
    return found[-1] if found else None


def corner_of(folder, corners):
    """The corner that names a run folder of signoff sim, or None.

    The deck's header names the process, not the corner, so the corner is read from
    the folder's name, which signoff sim starts with it.
    """
    name = Path(folder).name
    return next((corner for corner in corners if name == corner or name.startswith(corner + "_")), None)


def head_commit():
    """Short hash of the checkout's HEAD, which a record names as the commit of its runs."""
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True).stdout.strip()


def list_table(columns, rows, title=None):
    """Lines of an rst list-table with one header row."""
    lines = [".. list-table::" + (f" {title}" if title else ""), "   :header-rows: 1", ""]
    for row in [columns, *rows]:
        lines += ["   * - " + row[0]] + [f"     - {cell}" for cell in row[1:]]
    return lines


def write(path, lines):
    text = "\n".join(lines) + "\n"
    Path(path).write_text(text)
    print(text, end="")

"""ngspice runs of the model: decks from benches/model_*.sp in run folders of their own."""

import re
import shutil
import subprocess
from pathlib import Path

from model import ModelError

ROOT = Path(__file__).resolve().parents[1]
ERROR = re.compile(r"^\s*(error|fatal)\b", re.I)


class Design:
    """The netlists that every run of one corner includes, with the probed nets as ports."""

    def __init__(self, header, cells, top, fixture):
        self.files = {"header.spice": header, "cells.spice": cells, "kaivo_vco.sp": top,
                      "fixture.sp": fixture}


def deck_text(template, parameters):
    """A bench deck with $ROOT filled in and .param lines set ahead of its .control."""
    text = (ROOT / "benches" / template).read_text().replace("$ROOT", str(ROOT))
    if text.count("\n.control\n") != 1:
        raise ModelError(f"benches/{template}: not one .control section")
    lines = "".join(f".param {name}={value}\n" for name, value in parameters.items())
    return text.replace("\n.control\n", "\n" + lines + ".control\n")


def run(folder, template, parameters, design=None, extra=None, expect=(), timeout=1800):
    """Run one deck in folder (made empty first) and check that it wrote every file of expect."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, text in {**(design.files if design else {}), **(extra or {})}.items():
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(deck_text(template, parameters))

    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise ModelError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{folder}: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        raise ModelError(f"{folder}: ngspice failed (exit {result.returncode}): "
                         f"{errors[0] if errors else log.strip().splitlines()[-1:]}")
    missing = [name for name in expect if not (folder / name).is_file()]
    if missing:
        raise ModelError(f"{folder}: ngspice wrote no {', '.join(missing)}")
    return folder

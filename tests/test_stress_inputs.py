import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kaivo.netlist import NetlistError, devices
from kaivo.waveform import WaveformError, read_raw

CASES = Path(__file__).parent / "cases"
HIERARCHY = (CASES / "hierarchy.sp").read_text()


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "sine_raw.sp", folder)
    subprocess.run(["ngspice", "-b", "sine_raw.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder / "sine.raw"


def test_raw_file_of_ngspice(raw):
    t, vectors = read_raw(raw)
    assert t[0] == 0.0 and t[-1] == pytest.approx(2.1e-9)
    assert np.max(vectors["v(outp)"]) == pytest.approx(2.025, abs=0.01)
    assert np.min(vectors["v(outp)"]) == pytest.approx(1.575, abs=0.01)


def test_truncated_raw_fails(raw, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(WaveformError, match="cut.raw: .* values where the header gives"):
        read_raw(cut)


def test_raw_without_binary_section_fails(tmp_path):
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n")
    with pytest.raises(WaveformError, match="no binary section"):
        read_raw(text)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_raw(tmp_path / "none.raw")


def test_devices_named_down_the_hierarchy():
    found = devices(HIERARCHY, "top", {"a": "in", "y": "out", "vdd": "vdd", "vss": "0"}, "xdut.")
    assert [name for name, _, _ in found] == ["xdut.xi1.xmp", "xdut.xi1.xmn", "xdut.xi2.xmp", "xdut.xi2.xmn",
                                             "xdut.xcap"]
    assert found[0] == ("xdut.xi1.xmp", "p", ("xdut.mid", "in", "vdd", "vdd"))
    assert found[3] == ("xdut.xi2.xmn", "n", ("out", "xdut.mid", "0", "0"))
    assert found[4][2] == ("0", "xdut.mid", "0", "0")


def test_wrong_port_count_fails():
    broken = HIERARCHY.replace("xi2 mid y vdd vss inv", "xi2 mid y vdd inv")
    with pytest.raises(NetlistError, match="xi2: 3 nodes for the 4 ports of inv"):
        devices(broken, "top", {"a": "in", "y": "out", "vdd": "vdd", "vss": "0"})


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="no .subckt missing_top"):
        devices(HIERARCHY, "missing_top", {})


def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError, match="has no .ends"):
        devices(HIERARCHY.replace(".ends top", ""), "top", {"a": "in", "y": "out", "vdd": "vdd", "vss": "0"})

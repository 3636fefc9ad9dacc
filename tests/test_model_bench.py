import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import ModelError
from model.amplitude import describing_conductance, phasor, steady_amplitude
from model.bench import injections_text, series_of, tank_capacitance
from model.isf import excess_phase
from model.pair import (conduction, cycle_mean, cycle_phase, load_finger, pair_current,
                        tail_split)
from model.probe import add_ports, core_roles, extend_instance, group_of, grouped, is_total, probed

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "model"


# the model's copies of the netlists

def test_ports_are_added_through_the_hierarchy():
    cells = (CASES / "probe_core.sp").read_text()
    widened = add_ports(cells, "vco_core", ["tail", "gp", "vref"])
    assert ".subckt vco_core tankp tankn vtune vb vdd vss tail gp vref\n" in widened
    with pytest.raises(ModelError, match="no net vcn inside .subckt vco_core"):
        add_ports(cells, "vco_core", ["vcn"])
    with pytest.raises(ModelError, match="already a port"):
        add_ports(cells, "vco_core", ["vb"])
    with pytest.raises(ModelError, match="defined 0 times"):
        add_ports(cells, "nokit_core", ["tail"])

    top = "xcore a b c vco_core\nxother a b vco_core_copy\n"
    assert extend_instance(top, "xcore", "vco_core", ["tail"]) == \
        "xcore a b c tail vco_core\nxother a b vco_core_copy\n"
    with pytest.raises(ModelError, match="on 0 lines"):
        extend_instance(top, "xcore", "buffer", ["tail"])


def test_project_netlists_take_the_probes():
    fixture = (ROOT / "benches" / "fixture.sp").read_text()
    top = (ROOT / "cells" / "kaivo_vco.sp").read_text()
    core = ".subckt vco_core a\nx1 tail vref gp gn vcp vcn vcas r\n.ends\n"
    _, top, fixture = probed(core, top, fixture)
    assert "ptail pvref pgp pgn pvcp pvcn pvcas pvb pvbn kaivo_vco" in fixture
    assert "vctap vdd ctap 0" in fixture and "xind tankp_l tankn ctap inductor" in fixture
    assert "tail vref gp gn vcp vcn vcas vb vbn\n" in top
    with pytest.raises(ModelError, match="'xind tankp_l tankn vdd inductor' is on 0 lines"):
        probed(core, (ROOT / "cells" / "kaivo_vco.sp").read_text(), fixture)


def test_roles_follow_the_nets():
    roles = core_roles((CASES / "probe_core.sp").read_text())
    assert roles["xfinger1"] == roles["xfinger2"] == "pair"
    assert roles["x10"] == roles["x11"] == roles["x12"] == roles["x20"] == "gate network"
    assert roles["xvar"] == "varactors"
    assert roles["x30"] == "varactor bias"
    assert roles["xsw"] == "band bank"
    assert roles["xmirror"] == roles["x40"] == roles["x41"] == "tail and references"
    assert "xcb" not in roles

    assert group_of("onoise.m.xdut.xcore.xfinger1.msky130_fd_pr__nfet_01v8", roles) == "pair"
    assert group_of("onoise_r.xdut.xcore.x11.x0.rbody", roles) == "gate network"
    assert group_of("onoise_r.xind.rs1", roles) == "inductor"
    assert group_of("onoise_rvt", roles) == "vtune filter"
    assert group_of("onoise_ren", roles) == "bench sources"
    with pytest.raises(ModelError, match="no instance x99"):
        group_of("onoise_r.xdut.xcore.x99.x0.rbody", roles)


def test_noise_groups_add_up_to_the_total():
    roles = core_roles((CASES / "probe_core.sp").read_text())
    columns = {
        "onoise.m.xdut.xcore.xfinger1.msky130_fd_pr__nfet_01v8": np.array([3.0]),
        "onoise.m.xdut.xcore.xfinger1.msky130_fd_pr__nfet_01v8.id": np.array([2.9]),
        "onoise_r.xdut.xcore.x30.x0.rbody": np.array([4.0]),
        "onoise_r.xdut.xcore.x30.x0.rbody_thermal": np.array([4.0]),
        "onoise_spectrum": np.array([5.0]),
    }
    assert not is_total("onoise.m.xdut.xcore.xfinger1.msky130_fd_pr__nfet_01v8.1overf")
    assert is_total("onoise_rvt") and not is_total("onoise_rvt_thermal")
    groups = grouped(columns, roles)
    assert groups["pair"] == pytest.approx([9.0]) and groups["varactor bias"] == pytest.approx([16.0])

    columns["onoise_spectrum"] = np.array([2.5])
    with pytest.raises(ModelError, match="add up to"):
        grouped(columns, roles)


# the pair

def square_law(gate_source, drain_source, source):
    threshold = 0.4 + 0.1 * source
    overdrive = np.maximum(gate_source - threshold, 0.0)
    saturated = np.minimum(drain_source, overdrive)
    return 1e-3 * (2 * overdrive * saturated - saturated ** 2) * (1 + 0.05 * drain_source)


@pytest.fixture(scope="module")
def finger(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    gates = np.arange(-0.4, 2.6001, 0.02)
    drains = np.arange(-0.2, 3.6001, 0.05)
    for source in (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0):
        drain, gate = np.meshgrid(drains, gates, indexing="ij")
        rows = ["v-sweep id vgs vds"]
        for index, (d, g) in enumerate(zip(drain.ravel(), gate.ravel())):
            rows.append(f"{index:.6e} {square_law(g, d, source):.9e} {g:.6e} {d:.6e}")
        (folder / f"pair_s{source:g}.dat").write_text("\n".join(rows) + "\n")
    return load_finger(folder)


def test_table_reads_back_the_device(finger):
    gate, drain, source = 1.2, 1.5, 0.35
    assert float(finger.id(gate, drain, source)) == pytest.approx(
        square_law(gate - source, drain - source, source), rel=2e-3)
    overdrive = gate - source - (0.4 + 0.1 * source)
    assert float(finger.gm(gate, drain, source)) == pytest.approx(
        2e-3 * overdrive * (1 + 0.05 * (drain - source)), rel=0.03)
    with pytest.raises(ModelError, match="leave the pair table"):
        finger.id(3.5, 1.0, 0.3)
    with pytest.raises(ModelError, match="source voltage"):
        finger.id(1.2, 1.5, 1.3)


def test_bad_pair_table_is_rejected(tmp_path, finger):
    with pytest.raises(ModelError, match="no such file"):
        load_finger(tmp_path)
    (tmp_path / "pair_s0.1.dat").write_text("v-sweep id vgs vds\n" + "0 1e-3 0.5\n" * 200)
    with pytest.raises(ModelError, match="truncated row"):
        load_finger(tmp_path)


def test_pair_limits_at_the_tail_current(finger):
    tail = 2e-3
    # a hard-switched pair drives (4 / pi) (I / 2) at the fundamental
    current = pair_current(finger, 10, 1.4, 1.2, 2.4, tail, 1e-18, 2e9)
    large = describing_conductance(current, 1.6, tap=1.4) * 1.6
    assert large == pytest.approx(2 / math.pi * tail, rel=0.05)
    assert not large == pytest.approx(4 / math.pi * tail, rel=0.05)

    # the tail node's capacitance lets the pair's current peak above the tail current
    held = pair_current(finger, 10, 1.4, 1.2, 2.4, tail, 3e-12, 2e9)
    assert describing_conductance(held, 1.6, tap=1.4) * 1.6 > 1.05 * large

    # a loss that falls with the swing gives a larger steady swing than a fixed one
    fixed = steady_amplitude(current, 0.8e-3, tap=1.4, lowest=1e-3, highest=1.85, grid=48,
                             iterations=30)
    falling = steady_amplitude(current, lambda amplitude: 0.8e-3 * (1.1 - 0.1 * amplitude),
                               tap=1.4, lowest=1e-3, highest=1.85, grid=48, iterations=30)
    assert fixed == pytest.approx(2 / math.pi * tail / 0.8e-3, rel=0.05)
    assert falling > 1.03 * fixed


def test_conduction_and_tail_split(finger):
    phase = 2 * np.pi * np.arange(256) / 256
    swing = 0.8 * np.cos(phase)
    gates = (1.2 - swing / 2, 1.2 + swing / 2)
    drains = (1.8 + 0.7 * swing, 1.8 - 0.7 * swing)
    source = np.full(phase.size, 0.5)

    split = tail_split(finger, gates, drains, source)
    # with the tank high, m1's gate is low, so the step goes to m2 and out of tankn
    assert split[0] > 0.4 and split[128] < -0.4
    assert np.all(np.abs(split) <= 0.5 + 1e-12)

    ratio = conduction(finger, (gates[0], drains[0], source), (1.2, 1.8, 0.5))
    assert ratio[64] == pytest.approx(1.0, abs=0.02)
    assert ratio[0] < 0.5 < 1.2 < ratio[128]
    with pytest.raises(ModelError, match="no transconductance"):
        conduction(finger, (gates[0], drains[0], source), (0.3, 1.8, 0.5))


# cycles, phasors and the tank

def test_phase_and_mean_over_whole_cycles():
    frequency = 2e9
    t = np.arange(0, 10e-9, 1e-12)
    v = np.sin(2 * np.pi * frequency * t)
    marks = np.arange(1, 20) / frequency
    inside, phase = cycle_phase(t, marks)
    assert phase[0] == pytest.approx(1.5 * np.pi, abs=0.02)
    assert cycle_mean(t, np.cos(phase) ** 2, inside) == pytest.approx(0.5, rel=1e-3)
    assert cycle_mean(t, v[inside] ** 2, inside) == pytest.approx(0.5, rel=1e-3)

    wave = 0.8 * np.cos(2 * np.pi * frequency * t + 0.3)
    value = phasor(t, wave, frequency, 2e-9, 8e-9)
    assert abs(value) == pytest.approx(0.8, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.3, abs=1e-3)
    assert abs(phasor(t, 2 * wave, frequency, 2e-9, 8e-9)) != pytest.approx(0.8, rel=0.1)
    with pytest.raises(ModelError, match="fewer than two cycles"):
        phasor(t, wave, frequency, 2e-9, 2.6e-9)


def test_tank_capacitance_of_a_known_tank():
    inductance, capacitance, conductance = 3e-9, 2e-12, 2.5e-3
    frequency = np.linspace(1.0e9, 3.0e9, 101)
    omega = 2 * np.pi * frequency
    admittance = conductance + 1j * (omega * capacitance - 1 / (omega * inductance))
    carrier = 2.0e9
    assert tank_capacitance(frequency, admittance, carrier) == pytest.approx(
        1 / ((2 * np.pi * carrier) ** 2 * inductance), rel=0.01)
    with pytest.raises(ModelError, match="resonances"):
        tank_capacitance(frequency[:20], admittance[:20], carrier)


def test_charge_pulses():
    text = injections_text([("itankinj", 40e-9, 20e-15), ("igateinj", 47e-9, 20e-15)])
    tank, gate = text.splitlines()
    assert tank == ("itankinj tankn tankp pwl(0 0 3.999200e-08 0 4.000000e-08 2.500000e-03 "
                    "4.000800e-08 0)")
    assert "4.7" not in tank and "4.700000e-08" in gate
    assert injections_text([]) == "itankinj tankn tankp 0\nigateinj pgn pgp 0\n"


def test_chirp_fit_takes_a_drifting_period():
    period, rate, step = 0.5e-9, 2e-15, 1.5e-12
    cycles = np.arange(0, 60)
    times = 10e-9 + cycles * period + rate * cycles ** 2
    times[cycles >= 30] -= step
    # a sine through those crossings, sampled finely
    t = np.arange(9e-9, times[-1] + 0.2e-9, 1e-12)
    phase = np.interp(t, times, 2 * np.pi * cycles)
    v = -np.cos(phase + np.pi / 2)
    moment = times[29] + 0.1e-9
    found = excess_phase(t, v, moment, 12e-9, 1e-9, chirp=True)
    assert found.excess_phase == pytest.approx(2 * np.pi * step / period, rel=0.02)
    plain = excess_phase(t, v, moment, 12e-9, 1e-9)
    assert plain.residual > 100 * found.residual


def test_bench_without_its_inputs_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench", "--folder", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode != 0 and "SIGNOFF_HEADER is not set" in result.stderr

    environment.update(SIGNOFF_HEADER=str(tmp_path / "missing.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "missing.spice"))
    result = subprocess.run([sys.executable, "-m", "model.bench", "--folder", str(tmp_path),
                             "--modes", "hp,nokit"], cwd=ROOT, capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0 and "modes" in result.stderr


def test_isf_series_takes_fewer_harmonics_where_phases_bunch():
    phases = np.array([0.1, 0.11, 0.12, 0.13, 1.6, 1.61, 1.62, 1.63])
    series = series_of(phases, -np.sin(phases))
    assert 1 <= len(series.amplitudes) < 5
    assert series.amplitudes[0] == pytest.approx(1.0, rel=1e-6)
    spread = np.pi * np.arange(8) / 8 + 0.1
    assert len(series_of(spread, -np.sin(spread)).amplitudes) == 5
    with pytest.raises(ModelError, match="do not spread"):
        series_of(np.full(8, 0.3), np.ones(8))

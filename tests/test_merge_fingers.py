from pathlib import Path

import pytest

from layout.merge_fingers import NetlistError, main, merge

CASES = Path(__file__).parent / "cases"


def instances(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("xfinger"):
            found[tuple(fields[1:6])] = dict(field.split("=") for field in fields[6:])
    return found


def test_fingers_either_way_round_merge_into_one():
    merged = instances(merge((CASES / "extracted_fingers.spice").read_text()))
    nfet = merged["D", "G", "S", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert nfet["m"] == "2"
    assert float(nfet["w"]) == 2 and float(nfet["l"]) == 0.25

    # every finger's drain-side area counts on the same net
    assert float(nfet["ad"]) == pytest.approx(0.58)
    assert float(nfet["as"]) == pytest.approx(0.29)


def test_tied_source_and_drain_keep_their_total_area():
    merged = instances(merge((CASES / "extracted_fingers.spice").read_text()))
    varactor = merged["SD", "G", "SD", "VDD", "sky130_fd_pr__pfet_01v8"]
    assert int(varactor["m"]) * (float(varactor["ad"]) + float(varactor["as"])) == pytest.approx(2.61)


def test_capacitors_and_other_devices_are_kept():
    merged = merge((CASES / "extracted_fingers.spice").read_text())
    assert "C0 D VSS 1.2f" in merged
    assert "X4 D VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in merged


def test_different_lengths_stay_apart():
    text = (CASES / "extracted_fingers.spice").read_text().replace("w=2 l=0.25\nX1", "w=2 l=0.3\nX1")
    merged = merge(text)
    assert sum(line.startswith("xfinger") for line in merged.splitlines()) == 3


@pytest.mark.parametrize("broken, message", [
    ("X0 D G S sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.25", "four nets"),
    ("X0 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 w=2 l=0.25", "without ps"),
    ("X0 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.25 nf=2", "m or nf"),
    ("X0 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=oops ps=2.29 w=2 l=0.25", "not a number"),
    ("Q0 D G S npn", "unknown element"),
])
def test_garbled_lines_fail(broken, message):
    text = (CASES / "extracted_fingers.spice").read_text().splitlines()
    text[2] = broken
    with pytest.raises(NetlistError, match=message):
        merge("\n".join(text))


def test_truncated_netlist_fails():
    text = (CASES / "extracted_fingers.spice").read_text()
    with pytest.raises(NetlistError, match="ends inside"):
        merge(text[:text.index(".ends")])


def test_missing_file_fails_with_a_message(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_small_couplings_go_to_ground_on_both_nets():
    text = (CASES / "extracted_fingers.spice").read_text().replace(
        "C0 D VSS 1.2f", "C0 D VSS 1.2f\nC1 D G 0.4f\nC2 G S 3f\nC3 S D 0.2f")
    merged = merge(text, "VSS", 1e-15).splitlines()
    assert "C2 G S 3f" in merged
    assert not any(line.startswith(("C1 ", "C3 ")) for line in merged)
    grounded = {line.split()[1]: float(line.split()[3]) for line in merged if line.startswith("cground")}
    assert grounded == pytest.approx({"D": 0.6e-15, "G": 0.4e-15, "S": 0.2e-15})
    assert all(line.split()[2] == "VSS" for line in merged if line.startswith("cground"))


def test_no_threshold_keeps_every_coupling():
    text = (CASES / "extracted_fingers.spice").read_text().replace("C0 D VSS 1.2f", "C0 D VSS 1.2f\nC1 D G 0.4f")
    assert "C1 D G 0.4f" in merge(text)

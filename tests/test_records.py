from kaivo.records import corner_of, deck_param, head_commit, list_table, numbers, runs

OUTPUT = """varactor_charge tt rtol=0.001 tstep=1.4e-11: vref_1us=1.4478, drift_mv_us=5.511
pushing ss_cold grow=0.1 hp=1: f_mhz=2012.5, itail_ma=2.94
pushing ss_cold grow=0 hp=0: error: no column itail
Not a sign-off. Configured netlists; runs in build/charge/spec
"""


def test_runs_of_one_bench_with_their_labels():
    found = runs(OUTPUT, "pushing")
    assert [corner for corner, _, _ in found] == ["ss_cold", "ss_cold"]
    assert found[0][1] == {"grow": "0.1", "hp": "1"}
    assert numbers(found[0][2], ("f_mhz", "itail_ma")) == {"f_mhz": 2012.5, "itail_ma": 2.94}


def test_a_run_without_figures_gives_none():
    _, _, values = runs(OUTPUT, "pushing")[1]
    assert numbers(values, ("f_mhz",)) is None


def test_a_garbled_figure_gives_none():
    assert numbers({"f_mhz": "2012.5x"}, ("f_mhz",)) is None


def test_other_benches_and_summary_lines_are_left_out():
    assert len(runs(OUTPUT, "varactor_charge")) == 1
    assert runs(OUTPUT, "osc") == []


DECK = """* run at ss, 1.62 V, -40 C, res high, cap high
.param band=3.0
.param band=4 vtune=0.9 hp=1
.param hp=1 band=0 vtune=0.2
.param band=5.0
"""


def test_deck_param_is_the_last_line_that_starts_with_it():
    assert deck_param(DECK, "band") == "5.0"
    assert deck_param(DECK, "hp") == "1"
    assert deck_param(DECK, "vtune") is None


def test_corner_from_the_run_folder_with_underscores_in_names():
    corners = ["ss_hot", "ss_cold", "tt"]
    assert corner_of("build/slope/spec/slope/ss_cold_band_1.0_hp_1.0", corners) == "ss_cold"
    assert corner_of("runs/tt", corners) == "tt"
    assert corner_of("runs/ss_band_1.0", corners) is None


def test_list_table_writes_header_and_rows():
    lines = list_table(["Band", "HP"], [["0", "-115.6"], ["7", "-122.5"]], "Map")
    assert lines == [".. list-table:: Map", "   :header-rows: 1", "",
                     "   * - Band", "     - HP", "   * - 0", "     - -115.6",
                     "   * - 7", "     - -122.5"]
    assert list_table(["Row"], [])[0] == ".. list-table::"


def test_head_commit_is_a_short_hash():
    commit = head_commit()
    assert len(commit) >= 7 and all(char in "0123456789abcdef" for char in commit)

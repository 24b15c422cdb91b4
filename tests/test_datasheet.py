"""Datasheet generator and temperature drift bench"""

import importlib.util
import os
import shutil

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
RUN = os.path.join(CASE, "run")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


datasheet = load("datasheet", "tools/datasheet.py")


def known_records():
    """The records of the small known run, by row name."""
    _, rows = datasheet.config_rows(os.path.join(CASE, "config.toml"))
    table = datasheet.read_table(os.path.join(RUN, "spec", "table.md"))
    values = datasheet.read_values(os.path.join(RUN, "spec", "values.csv"))
    pending, _ = datasheet.read_pending(os.path.join(CASE, "pending"))
    records = datasheet.result_rows("ophlo", rows, table, values, pending)
    return {record["name"]: record for record in records}, records


# ---- the results table

def test_rows_follow_the_configuration_and_the_locked_rows_name_their_item():
    print("datasheet: rows and items of the known run")
    by_name, records = known_records()
    names = [record["name"] for record in records]
    assert names[:7] == ["psrr_dc", "clock_swing", "phase_noise", "supply_current", "psrr_ends",
                         "duty_mismatch", "model_row"]
    assert by_name["psrr_dc"]["item"] == "R3"
    assert by_name["clock_swing"]["item"] == "function"
    assert by_name["phase_noise"]["item"] == "S1"
    assert by_name["psrr_ends"]["item"] == "own"


def test_a_missed_row_is_shown_missed_whether_its_failing_corner_comes_first_or_last():
    print("datasheet: failing corner first (psrr_dc) and last (clock_swing)")
    by_name, _ = known_records()
    first = by_name["psrr_dc"]
    assert first["cells"] == {"tt": "41.25", "ss_cold": "25.50", "ff_hot": "35.50"}
    assert first["status"] == "**missed**"
    last = by_name["clock_swing"]
    assert last["cells"] == {"tt": "95.50", "ss_cold": "94.25", "ff_hot": "88.50"}
    assert last["status"] == "**missed**"
    assert by_name["supply_current"]["status"] == "met"


def test_a_pending_row_and_a_row_not_in_the_run_are_said_plainly():
    print("datasheet: pending and absent rows")
    by_name, _ = known_records()
    noise = by_name["phase_noise"]
    assert noise["status"] == ("not measured in this run (stretch), pending (not built yet: "
                               "the noise bench)")
    assert set(noise["cells"].values()) == {"not measured"}
    absent = by_name["model_row"]
    assert absent["status"] == "not in this run"
    assert set(absent["cells"].values()) == {"not in this run"}
    for record in by_name.values():
        for cell in [*record["cells"].values(), record["status"]]:
            assert cell.strip() not in ("", "0")


def test_supply_ends_are_given_low_then_high_and_samples_as_a_range():
    print("datasheet: supply ends and samples")
    by_name, _ = known_records()
    # values.csv holds tt's 1.32 V figure before its 1.14 V one
    assert by_name["psrr_ends"]["cells"]["tt"] == "59.50 / 54.50"
    assert by_name["psrr_ends"]["cells"]["ss_cold"] == "31.50 / 64.25"
    duty = by_name["duty_mismatch"]["cells"]
    assert duty["tt"] == "49.25 to 50.50 (2 runs)"
    assert duty["ss_cold"] == "48.50 to 54.25 (2 runs)"
    assert duty["ff_hot"] == "(tt, ss_cold only)"
    assert by_name["supply_current"]["cells"]["ss_cold"] == "(tt only)"


def test_a_row_that_only_the_run_has_is_kept_with_its_bar():
    print("datasheet: a row of the run outside the configuration")
    _, records = known_records()
    extra = [record for record in records if record["about"] == "a | row that only the run has"]
    assert len(extra) == 1
    assert extra[0]["status"].startswith("met")
    markdown = datasheet.results_markdown(records)
    assert "a \\| row that only the run has" in markdown


def test_limits_carry_their_unit():
    by_name, _ = known_records()
    assert by_name["duty_mismatch"]["limit"] == "at least 40, at most 60 %"
    assert by_name["model_row"]["limit"] == "at most 0.5 %"


def test_figures_keep_four_digits_without_exponents():
    assert datasheet.fmt(1199.0471) == "1199"
    assert datasheet.fmt(0.0181526) == "0.01815"
    assert datasheet.fmt(-56.6496) == "-56.65"
    assert datasheet.fmt(12345.6) == "12346"


# ---- garbled inputs

def test_an_unknown_status_fails(tmp_path):
    print("datasheet: unknown status")
    text = open(os.path.join(RUN, "spec", "table.md"), encoding="utf-8").read()
    path = tmp_path / "table.md"
    path.write_text(text.replace("met on the schematic |\n| rejection at DC at",
                                 "passed |\n| rejection at DC at"), encoding="utf-8")
    with pytest.raises(datasheet.DatasheetError, match="unknown status"):
        datasheet.read_table(str(path))


@pytest.mark.parametrize("line, message", [
    ("psrr_dc,tt,high,dB,schematic", "not a number"),
    ("psrr_dc,tt,nan,dB,schematic", "not finite"),
    ("psrr_dc,tt,41.25,dB", "4 fields"),
])
def test_a_garbled_value_fails(tmp_path, line, message):
    print(f"datasheet: garbled value {line!r}")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + line + "\n", encoding="utf-8")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(str(path))


def test_a_table_with_other_columns_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit |\n|---|---|\n| a | b |\n", encoding="utf-8")
    with pytest.raises(datasheet.DatasheetError, match="no table with the columns"):
        datasheet.read_table(str(path))


def make_outputs(tmp_path):
    figures = tmp_path / "doc"
    figures.mkdir()
    for cell in datasheet.LAYOUT_CELLS:
        (figures / f"layout_{cell}.png").write_bytes(b"png")
    return figures, tmp_path / "doc" / "datasheet.md"


def run_generator(tmp_path, run_dir, extra=()):
    figures, out = make_outputs(tmp_path)
    code = datasheet.main(["--run", "signoff run of a test", "--signoff", str(run_dir),
                           "--figures", str(figures), "--out", str(out),
                           "--work", str(tmp_path / "work"), *extra])
    written = sorted(p.name for p in figures.iterdir() if not p.name.startswith("layout_"))
    return code, written


@pytest.mark.parametrize("missing", ["spec/table.md", "spec/values.csv", "report.json"])
def test_a_missing_input_fails_and_writes_nothing(tmp_path, capsys, missing):
    print(f"datasheet: run without {missing}")
    run_dir = tmp_path / "run"
    shutil.copytree(RUN, run_dir)
    os.remove(run_dir / missing)
    code, written = run_generator(tmp_path, run_dir)
    assert code == 1
    assert written == []
    assert os.path.basename(missing) in capsys.readouterr().err


def test_a_run_without_its_bench_logs_fails_and_writes_nothing(tmp_path, capsys):
    print("datasheet: run without the trim bench's logs")
    code, written = run_generator(tmp_path, RUN)
    assert code == 1
    assert written == []
    assert "command.log" in capsys.readouterr().err


def test_an_unnamed_run_fails(tmp_path, capsys):
    code, written = run_generator(tmp_path, RUN, ["--run", " "])
    assert code == 1
    assert written == []
    assert "name the sign-off run" in capsys.readouterr().err


def test_a_path_of_this_machine_is_refused():
    with pytest.raises(datasheet.DatasheetError, match="path of this machine"):
        datasheet.check_paths("from /tmp/run/spec/table.md", "the datasheet")
    datasheet.check_paths("from spec/trim/tt/command.log", "the datasheet")


# ---- CLK from enable

def square(t, t_start, period, high_before):
    """A 0/1.2 V clock: held high or low from 0 to t_start, then a square wave."""
    phase = ((t - t_start) / period) % 1.0
    running = np.where(phase < 0.5, 1.2, 0.0)
    return np.where(t < t_start, 1.2 if high_before else 0.0, running)


def test_clock_start_finds_a_long_first_high_phase():
    print("datasheet: CLK held high, then a 1 ns clock from 30 ns")
    t = np.arange(0, 200e-9, 5e-12)
    clk = square(t, 30e-9, 1e-9, True)
    clk[t < 10e-9] = 0.0
    start = datasheet.clock_start(t, clk, 1.2, 10e-9)
    assert start["high_at_enable"]
    assert start["first_fall_ns"] == pytest.approx(20.5, abs=0.02)
    assert start["regular_ns"] == pytest.approx(21.0, abs=0.02)


def test_clock_start_with_clk_low_until_the_tank_grows():
    print("datasheet: CLK low, then a 2 ns clock from 40 ns")
    t = np.arange(0, 300e-9, 5e-12)
    clk = square(t, 40e-9, 2e-9, False)
    start = datasheet.clock_start(t, clk, 1.2, 10e-9)
    assert not start["high_at_enable"]
    assert start["regular_ns"] == pytest.approx(30.0, abs=0.02)
    assert start["first_fall_ns"] == pytest.approx(31.0, abs=0.02)


def test_clock_start_without_edges_fails():
    t = np.arange(0, 100e-9, 5e-12)
    with pytest.raises(datasheet.DatasheetError, match="fewer than ten edges"):
        datasheet.clock_start(t, np.full_like(t, 1.2), 1.2, 10e-9)


# ---- source state of the make target's runs

def test_the_recorded_source_state_names_a_commit(tmp_path):
    print("datasheet: record the source state, then read it back")
    path = tmp_path / "source.txt"
    assert datasheet.main(["--record-source", str(path)]) == 0
    text = path.read_text(encoding="utf-8").strip()
    assert text.startswith("commit ")
    assert datasheet.runs_source(str(path)) == text


def test_a_garbled_source_record_fails(tmp_path):
    path = tmp_path / "source.txt"
    path.write_text("\n", encoding="utf-8")
    with pytest.raises(datasheet.DatasheetError, match="no recorded commit"):
        datasheet.runs_source(str(path))


# ---- the coil's temperature coefficient (read by the coil package's reader)

CASES = os.path.join(ROOT, "tests", "cases")


@pytest.mark.parametrize("case", ["coil_model_tc.spice", "coil_inline_tc.spice"])
def test_a_coil_with_its_coefficient_says_so(case):
    assert "carries" in datasheet.coil_text(os.path.join(CASES, case))


def test_a_coil_without_a_coefficient_says_so():
    assert "has no temperature coefficient" in datasheet.coil_text(
        os.path.join(CASES, "coil_no_tc.spice"))


@pytest.mark.parametrize("case", ["coil_mixed_tc.spice", "coil_no_inductor.spice",
                                  "no_such_coil.spice"])
def test_a_coil_that_cannot_be_read_fails(case):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.coil_text(os.path.join(CASES, case))


def test_the_committed_coil_carries_its_coefficient():
    assert "carries" in datasheet.coil_text()


# the macro's LEF abstract

def test_lef_size_and_pins_with_their_edges():
    print("reading tests/cases/datasheet/macro_lef.txt")
    size, pins = datasheet.read_lef(os.path.join(CASE, "macro_lef.txt"))
    assert size == (500.0, 200.0)
    assert [pin["name"] for pin in pins] == ["VDD", "TP", "VREF"]
    # a pin's first port rectangle and layer, not a later one
    assert pins[0]["layer"] == "Metal4"
    assert pins[0]["rect"] == (349.5, 0.0, 350.5, 7.55)
    assert [datasheet.pin_edge(pin["rect"], size) for pin in pins] == ["bottom", "right", "left"]
    table = datasheet.pins_markdown(size, pins)
    assert "| TP | TopMetal2 | right | 480.00 | 141.10 | 500.00 | 152.40 |" in table


def test_a_pin_inside_the_macro_fails():
    with pytest.raises(datasheet.DatasheetError, match="on no edge"):
        datasheet.pin_edge((10.0, 10.0, 20.0, 20.0), (500.0, 200.0))


@pytest.mark.parametrize("old, new, message", [
    ("SIZE 500.000 BY 200.000 ;", "", "no SIZE"),
    ("RECT 0.000 52.150 33.500 52.650 ;", "RECT 0.000 52.150 x 52.650 ;", "unreadable"),
    ("      LAYER Metal3 ;\n        RECT 0.000 52.150 33.500 52.650 ;\n", "", "no layer"),
    ("  END VREF\n", "", "unreadable"),
])
def test_a_garbled_lef_fails(tmp_path, old, new, message):
    text = open(os.path.join(CASE, "macro_lef.txt"), encoding="ascii").read()
    assert old in text
    path = tmp_path / "macro_lef.txt"
    path.write_text(text.replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_lef(str(path))


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_lef(str(tmp_path / "none.lef"))


# ---- the accuracy bench's figures

def test_accuracy_figures_are_read_by_temperature_and_supply(tmp_path):
    folder = tmp_path / "spec" / "accuracy" / "tt"
    folder.mkdir(parents=True)
    lines = ["code = 7", "fine_code = 19", "drift_ppm = 1234.5", "accuracy_pct = 0.2100"]
    for temp in datasheet.ACCURACY_TEMPS:
        for vdd in datasheet.ACCURACY_VDDS:
            value = 1200 + temp / 100 + (vdd - 1.2)
            lines.append(f"f_{datasheet.temp_tag(temp)}_{int(round(vdd * 100))}_mhz = {value:.5f}")
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    acc = datasheet.accuracy_figures(str(tmp_path), "tt")
    assert (acc["code"], acc["fine"]) == (7, 19)
    assert acc["freqs"][(-40, 1.14)] == pytest.approx(1199.54)
    assert acc["freqs"][(85, 1.32)] == pytest.approx(1200.97)
    assert acc["drift_ppm"] == pytest.approx(1234.5)
    # one grid point missing
    (folder / "command.log").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.accuracy_figures(str(tmp_path), "tt")

"""tools/spurcheck.py on written model and ripple logs: the difference and its verdict, either
sign, and missing or garbled logs."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "spurcheck.py")


def write_logs(folder, model_spur, ripple_spur, corner="tt", drop=None, garble=None,
               ripple_run=None):
    model = {"code": 12, "fine_code": 19, "spur_dbc": model_spur, "lower_dbc": model_spur - 1.6,
             "upper_dbc": model_spur, "am_dbc": -87.6, "fm_dbc": -70.7, "amp_model_mv": 616.7,
             "f_model_mhz": 1200.9}
    ripple = {"spur_dbc": ripple_spur, "lower_dbc": ripple_spur - 0.5, "upper_dbc": ripple_spur,
              "am_dbc": -69.4, "fm_dbc": -69.4, "amp_mv": 637.0, "fout_mhz": 1199.4}
    for name, figures, path in [
            ("model", model, os.path.join("model", "spec", "model", corner, "command.log")),
            ("ripple", ripple, os.path.join("ripple", "spec", "ripple", ripple_run or corner,
                                            "post.log"))]:
        lines = [f"{key} = {value}" for key, value in figures.items() if key != drop]
        if garble == name:
            lines = [line if not line.startswith("spur_dbc ") else "spur_dbc = -6x.2"
                     for line in lines]
        full = folder / path
        full.parent.mkdir(parents=True, exist_ok=True)
        full.write_text("\n".join(lines) + "\n", encoding="utf-8")


def run(folder, corner="tt"):
    return subprocess.run([sys.executable, TOOL, str(folder), corner], capture_output=True,
                          text=True, check=False, cwd=ROOT)


@pytest.mark.parametrize("model_spur, ripple_spur, difference, verdict", [
    # the record of doc/notes.md: the model 3.6 dB under the transistors
    (-69.9, -66.3, "-3.60", "outside"),
    # the same gap the other way round
    (-66.3, -69.9, "+3.60", "outside"),
    # 1.8 dB, either way
    (-69.9, -68.1, "-1.80", "within"),
    (-68.1, -69.9, "+1.80", "within"),
    # 2.5 dB, either way
    (-69.9, -67.4, "-2.50", "outside"),
    (-67.4, -69.9, "+2.50", "outside"),
])
def test_difference_and_verdict(tmp_path, model_spur, ripple_spur, difference, verdict):
    write_logs(tmp_path, model_spur, ripple_spur)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    last = done.stdout.strip().splitlines()[-1]
    assert f"lies {verdict} 2 dB" in last
    assert f"({difference} dB)" in last


@pytest.mark.parametrize("drop", ["spur_dbc", "amp_mv"])
def test_a_missing_figure_fails(tmp_path, drop):
    write_logs(tmp_path, -69.9, -66.3, drop=drop)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "no " in done.stderr


@pytest.mark.parametrize("which", ["model", "ripple"])
def test_a_garbled_figure_fails(tmp_path, which):
    write_logs(tmp_path, -69.9, -66.3, garble=which)
    assert run(tmp_path).returncode != 0


def test_a_missing_log_fails(tmp_path):
    write_logs(tmp_path, -69.9, -66.3)
    assert run(tmp_path, corner="ss_cold").returncode != 0


def test_the_ripple_bench_runs_at_the_models_codes(tmp_path):
    # code 12 = 1100, fine code 19 = 10011
    write_logs(tmp_path, -69.9, -66.3)
    done = subprocess.run([sys.executable, TOOL, "--at", str(tmp_path), "tt"],
                          capture_output=True, text=True, check=False, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["--at", "tb0=0", "--at", "tb1=0", "--at", "tb2=1", "--at",
                                   "tb3=1", "--at", "tf0=1", "--at", "tf1=1", "--at", "tf2=0",
                                   "--at", "tf3=0", "--at", "tf4=1"]
    assert "code 12, fine code 19" in run(tmp_path).stdout


def test_codes_without_a_model_log_fail(tmp_path):
    done = subprocess.run([sys.executable, TOOL, "--at", str(tmp_path), "tt"],
                          capture_output=True, text=True, check=False, cwd=ROOT)
    assert done.returncode != 0


def test_the_ripple_run_named_after_its_codes_is_read(tmp_path):
    write_logs(tmp_path, -69.9, -68.1, ripple_run="tt_tb0_0.0_tb1_0.0_tb2_1.0_tb3_1.0_tf0_1.0")
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "(-1.80 dB)" in done.stdout


def test_two_ripple_runs_at_one_corner_fail(tmp_path):
    write_logs(tmp_path, -69.9, -68.1, ripple_run="tt_tb0_0.0")
    write_logs(tmp_path, -69.9, -68.1, ripple_run="tt_tb0_1.0")
    assert run(tmp_path).returncode != 0

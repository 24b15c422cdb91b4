"""The bufcap bench's measure (its .control block, run as it stands in benches/bufcap.sp) on
inputs of known capacitance, and on an input that gives it nothing to measure."""

import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def control_block():
    with open(os.path.join(ROOT, "benches", "bufcap.sp"), encoding="ascii") as handle:
        text = handle.read()
    m = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert m, "benches/bufcap.sp has no .control block"
    return m.group(0)


def run(tmp_path, circuit):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is required by this test"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text(circuit + "\n.save i(vtp)\n" + control_block() + "\n.end\n")
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120, check=False)
    values = dict(re.findall(r"^(cin_\w+) = (\S+)$", done.stdout, re.M))
    return done, {k: float(v) for k, v in values.items()}


def known(tmp_path):
    with open(os.path.join(ROOT, "tests", "cases", "bufcap_known.cir"), encoding="ascii") as h:
        return h.read()


def test_known_capacitance_at_both_supplies(tmp_path):
    done, fig = run(tmp_path, known(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert abs(fig["cin_1v14_ff"] - 10.0) < 0.1
    assert abs(fig["cin_1v32_ff"] - 20.0) < 0.2
    assert abs(fig["cin_change_ff"] - 10.0) < 0.2


def test_falling_capacitance_gives_a_positive_change(tmp_path):
    # 20 fF at 1.14 V falling to 10 fF at 1.32 V: the change is the size, whatever its sign
    text = known(tmp_path).replace("(1.32 - v(vdd))", "(v(vdd) - 1.14)")
    done, fig = run(tmp_path, text)
    assert done.returncode == 0, done.stdout + done.stderr
    assert abs(fig["cin_1v14_ff"] - 20.0) < 0.2
    assert abs(fig["cin_1v32_ff"] - 10.0) < 0.1
    assert abs(fig["cin_change_ff"] - 10.0) < 0.2


def test_resistor_alone_reads_no_capacitance(tmp_path):
    text = re.sub(r"(?m)^(Cfix|Cvar|Bfar) .*$", "", known(tmp_path))
    done, fig = run(tmp_path, text)
    assert done.returncode == 0, done.stdout + done.stderr
    assert abs(fig["cin_1v14_ff"]) < 0.05 and abs(fig["cin_1v32_ff"]) < 0.05


def test_missing_drive_fails(tmp_path):
    # no source on TP, so no current to measure: the bench must stop, not print a figure
    text = re.sub(r"(?m)^Vtp .*$", "Rtp tp 0 1k", known(tmp_path))
    done, fig = run(tmp_path, text)
    assert "cin_change_ff" not in fig
    assert "cin_1v14_ff" not in fig

"""tools/fingers.py on small extracted netlists with known merges, and on broken ones."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import fingers  # noqa: E402

# four fingers of one device, drain and source swapping place, the two end ones with larger
# source areas; a device on another gate; a longer one; a shorted dummy; a capacitor
EXTRACTED = """* cell, extracted
.subckt cell D G G2 S B
X0 D G S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 S G D B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 D G S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 S G D B sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 D G2 S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 D G S B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X6 B B B B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
C0 D B 1.5f
.ends cell
"""


def params(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_fingers_merge_with_their_areas_per_net():
    text, count, kept = fingers.merge(EXTRACTED)
    assert (count, kept) == (7, 3)
    merged = [line for line in devices(text) if " G " in line and "l=0.13u" in line]
    assert len(merged) == 1
    p = params(merged[0])
    assert p["m"] == "4" and p["w"] == "2u"
    # net D holds 4 x 0.38 um2 and 4 x 2.38 um; net S the two wide ends, 2 x 0.68 + 2 x 0.38 um2
    # and 2 x 4.68 + 2 x 2.38 um
    d, s = merged[0].split()[1], merged[0].split()[3]
    assert {d, s} == {"D", "S"}
    area = {d: fingers.number(p["ad"]), s: fingers.number(p["as"])}
    assert area["D"] * 4 == pytest.approx(1.52e-12, rel=1e-6, abs=0)
    assert area["S"] * 4 == pytest.approx(2.12e-12, rel=1e-6, abs=0)
    perimeter = {d: fingers.number(p["pd"]), s: fingers.number(p["ps"])}
    assert perimeter["D"] * 4 == pytest.approx(9.52e-6, rel=1e-6, abs=0)
    assert perimeter["S"] * 4 == pytest.approx(14.12e-6, rel=1e-6, abs=0)


def test_unequal_areas_stay_with_their_net():
    # one finger's drain made 1 um2 wider: the extra area must land on D, not on S
    text = EXTRACTED.replace("X0 D G S B sg13_lv_nmos ad=0.38p", "X0 D G S B sg13_lv_nmos ad=1.38p")
    merged = [line for line in devices(fingers.merge(text)[0]) if " G " in line and "l=0.13u" in line]
    words, p = merged[0].split(), params(merged[0])
    area = {words[1]: fingers.number(p["ad"]), words[3]: fingers.number(p["as"])}
    assert area["D"] * 4 == pytest.approx(2.52e-12, rel=1e-6, abs=0)
    assert area["S"] * 4 == pytest.approx(2.12e-12, rel=1e-6, abs=0)


def test_other_gate_and_length_stay_apart_and_dummy_goes():
    text = fingers.merge(EXTRACTED)[0]
    assert any(" G2 " in line for line in devices(text))
    assert any("l=0.26u" in line for line in devices(text))
    assert not any(line.split()[1:5] == ["B"] * 4 for line in devices(text))
    assert "C0 D B 1.5f" in text


def test_line_without_width_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge(EXTRACTED.replace(" w=2u l=0.26u", " l=0.26u"))


def test_device_with_three_nets_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge(EXTRACTED.replace("X4 D G2 S B", "X4 D G2 S"))


def test_command_writes_and_refuses_a_missing_file(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(EXTRACTED)
    out = tmp_path / "out.spice"
    tool = os.path.join(ROOT, "tools", "fingers.py")
    done = subprocess.run([sys.executable, tool, str(source), str(out)], capture_output=True,
                          text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert "7 fingers into 3 devices" in done.stdout
    assert len(devices(out.read_text())) == 3
    done = subprocess.run([sys.executable, tool, str(tmp_path / "none.spice"), str(out)],
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0


# the same cell as a resistance extraction gives it: nets in pieces joined by wire resistors
EXTRACTED_RC = """* cell, extracted with resistance
.subckt cell D G G2 S B
X0 D__a_1t0 G S__a_2t0 B sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 S__a_2t1 G__a_3t0 D__a_1t1 B__a_4t0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 D G2 S B rhigh l=35u w=0.5u
Rw0 D D__a_1t0 0.1
Rw1 D__a_1t0 D__a_1t1 0.2
Rw2 S S__a_2t0 0.1
Rw3 S__a_2t0 S__a_2t1 0.3
Rw4 G G__a_3t0 5
Rw5 B B__a_4t0 1
Cw0 D__a_1t1 S__a_2t1 0.5f
Cw1 D__a_1t0 D__a_1t1 0.1f
Rfloat0 D 0 1e15
.ends cell
"""


def test_wire_resistors_are_shorted_back_into_nets():
    text, count, kept = fingers.merge(EXTRACTED_RC)
    assert (count, kept) == (2, 1)
    assert not any(line.startswith("Rw") for line in text.splitlines())
    assert "__" not in text
    merged = [line for line in devices(text) if "sg13_lv_nmos" in line]
    assert merged[0].split()[1:5] in (["D", "G", "S", "B"], ["S", "G", "D", "B"])
    assert merged[0].split()[5] == "sg13_lv_nmos" and params(merged[0])["m"] == "2"
    assert "X2 D G2 S B rhigh l=35u w=0.5u" in text
    assert "Cw0 D S 0.5f" in text
    assert not any(line.startswith("Cw1") for line in text.splitlines())
    assert "Rfloat0 D 0 1e15" in text


def test_wire_resistor_between_two_nets_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge(EXTRACTED_RC.replace("Rw5 B B__a_4t0 1", "Rw5 G B__a_4t0 1"))


def test_parallel_capacitors_are_summed_in_either_order():
    text = ("* caps\n.subckt cell A B C\nC1 A B 1f\nC2 B A 2f\nC3 A C 0.5f\nC4 A B 4e-15\n"
            "X0 A B C C sg13_lv_nmos w=1u l=0.13u\n.ends cell\n")
    out = fingers.merge(text)[0]
    caps = [line for line in out.splitlines() if line.startswith("C")]
    assert caps == ["C1 A B 7e-15", "C3 A C 0.5f"]


def test_capacitors_of_two_cells_stay_apart():
    text = ("* two\n.subckt one A B\nC1 A B 1f\nX0 A B B B sg13_lv_nmos w=1u l=0.13u\n.ends one\n"
            ".subckt two A B\nC1 A B 2f\nC2 A B 3f\nX0 A B B B sg13_lv_nmos w=1u l=0.13u\n"
            ".ends two\n")
    caps = [line for line in fingers.merge(text)[0].splitlines() if line.startswith("C")]
    assert caps == ["C1 A B 1f", "C1 A B 5e-15"]

"""Tests of ophlo.wave: reading wrdata files, and refusing bad ones."""

import pytest

from ophlo import wave

GOOD = """ time v(a) v(b)
 0.0 1.0 2.0
 1.0e-9 1.5 2.5
 2.0e-9 2.0 3.0
"""


def write(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    return p


def test_reads_columns(tmp_path):
    d = wave.read_wrdata(write(tmp_path, GOOD), ["v(b)", "v(a)"])
    assert d["scale"] == [0.0, 1e-9, 2e-9]
    assert d["v(a)"] == [1.0, 1.5, 2.0]
    assert d["v(b)"] == [2.0, 2.5, 3.0]


def test_missing_file(tmp_path):
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_missing_vector(tmp_path):
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(write(tmp_path, GOOD), ["v(c)"])


def test_garbled_line(tmp_path):
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(write(tmp_path, GOOD + " 3e-9 x 1\n"), ["v(a)"])
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(write(tmp_path, GOOD + " 3e-9 1\n"), ["v(a)"])
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(write(tmp_path, GOOD + " 3e-9 nan 1\n"), ["v(a)"])


def test_too_short(tmp_path):
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(write(tmp_path, " time v(a)\n 0 1\n"), ["v(a)"])


def test_repeated_time_keeps_later_row(tmp_path):
    d = wave.read_wrdata(write(tmp_path, GOOD + " 2.0e-9 2.2 3.3\n"), ["v(a)", "v(b)"])
    assert d["scale"] == [0.0, 1e-9, 2e-9]
    assert d["v(a)"] == [1.0, 1.5, 2.2]
    assert d["v(b)"] == [2.0, 2.5, 3.3]


def test_time_going_back_is_kept_for_the_measure_to_refuse(tmp_path):
    d = wave.read_wrdata(write(tmp_path, GOOD + " 1.5e-9 2.2 3.3\n"), ["v(a)"])
    assert d["scale"] == [0.0, 1e-9, 2e-9, 1.5e-9]

"""Tests of ophlo.bank: parsing the codes' resonances and the step figures."""

import pytest

from ophlo import bank


def record(freqs):
    return "\n".join(f"f_code{k} = {f}" for k, f in enumerate(freqs)) + "\n"


EVEN = [1000.0 * (1.01 ** k) for k in range(16)]  # every step exactly 1 %


def test_parse_and_steps_known():
    freqs = bank.parse_codes("noise line\n" + record(EVEN))
    figs = bank.figures(freqs)
    assert figs["max_step_pct"] == pytest.approx(1.0)
    assert figs["min_step_pct"] == pytest.approx(1.0)
    assert figs["range_pct"] == pytest.approx(100 * (1.01 ** 15 - 1) / 1.01 ** 8)


def test_widest_step_found_in_both_orders():
    freqs = list(EVEN)
    freqs[12] *= 1.02  # step 11->12 widens, 12->13 narrows
    up = bank.figures(freqs)["max_step_pct"]
    down = bank.figures(freqs[::-1])["max_step_pct"]
    assert up == pytest.approx(100 * (1.01 * 1.02 - 1))
    assert down > 2.0  # the same wide step, seen from above
    assert bank.figures(freqs)["min_step_pct"] < 1.0


def test_missing_code_fails():
    with pytest.raises(bank.BankError):
        bank.parse_codes(record(EVEN[:15]))


def test_failed_measure_fails():
    text = record(EVEN).replace("f_code3 = ", "f_code3 = none #")
    with pytest.raises(bank.BankError):
        bank.parse_codes(text)


def test_repeated_code_fails():
    with pytest.raises(bank.BankError):
        bank.parse_codes(record(EVEN) + "f_code3 = 1000\n")


def test_non_positive_fails():
    with pytest.raises(bank.BankError):
        bank.parse_codes(record([0.0] + EVEN[1:]))


def test_fine_codes_by_count():
    # the fine bank's 32 codes
    fine = [1200.0 + k for k in range(32)]
    assert bank.parse_codes(record(fine), count=32) == fine
    with pytest.raises(bank.BankError):
        bank.parse_codes(record(fine[:31]), count=32)
    # a 32-code record is not a coarse record
    with pytest.raises(bank.BankError):
        bank.parse_codes(record(fine))


# ---- fine bench: codes from each bit alone

def resonance(c):
    return 1.0 / c ** 0.5


def test_codes_add_the_bits_capacitance():
    # base capacitance 1, bits take 0.01, 0.02, 0.04: code 5 (bits 0 and 2) leaves 0.95
    base = resonance(1.0)
    bits = [resonance(1.0 - d) for d in (0.01, 0.02, 0.04)]
    freqs = bank.codes_from_bits(base, bits)
    assert len(freqs) == 8
    assert freqs[0] == pytest.approx(1.0)
    assert freqs[5] == pytest.approx(resonance(0.95))
    assert freqs[6] == pytest.approx(resonance(0.94))
    assert freqs[1] == pytest.approx(bits[0])
    assert freqs[4] == pytest.approx(bits[2])


def test_codes_refuse_bad_input():
    with pytest.raises(bank.BankError):
        bank.codes_from_bits(1.0, [])
    with pytest.raises(bank.BankError):
        bank.codes_from_bits(1.0, [float("nan"), 1.01])
    # two bits that each take more than half the capacitance
    with pytest.raises(bank.BankError):
        bank.codes_from_bits(1.0, [resonance(0.4), resonance(0.4)])


def fine_runs(coarse_lsb, fine_lsb_low, fine_lsb_high):
    """The 12 runs of a bank whose units take the given capacitances (total 1 at code 0)."""
    runs = [resonance(1.0)]
    runs += [resonance(1.0 - coarse_lsb * (1 << b)) for b in range(4)]
    runs += [resonance(1.0 - 31 * fine_lsb_low)]
    top = 1.0 - 15 * coarse_lsb
    runs += [resonance(top)]
    runs += [resonance(top - fine_lsb_high * (1 << b)) for b in range(5)]
    return runs


def test_fine_figures_known_bank():
    figs = bank.fine_figures(fine_runs(0.02, 0.0015, 0.0015))
    # the widest coarse step is the top one: 1 - 14 x 0.02 to 1 - 15 x 0.02
    assert figs["coarse_step_max_pct"] == pytest.approx(100 * ((0.72 / 0.70) ** 0.5 - 1))
    # the fine range at code 0: 31 x 0.0015 off a capacitance of 1
    assert figs["fine_range_pct"] == pytest.approx(100 * ((1 / (1 - 0.0465)) ** 0.5 - 1))
    assert figs["overlap"] == pytest.approx(figs["fine_range_pct"] / figs["coarse_step_max_pct"])
    # the widest fine step lies at the top of the fine codes, on code 15's smaller capacitance
    assert figs["fine_lsb_max_pct"] == pytest.approx(
        100 * (((0.70 - 0.0015 * 30) / (0.70 - 0.0015 * 31)) ** 0.5 - 1), rel=1e-6)
    assert figs["fine_lsb_min_pct"] < figs["fine_lsb_max_pct"]


def test_fine_figures_see_the_wide_steps_and_the_small_range():
    base = bank.fine_figures(fine_runs(0.02, 0.0015, 0.0015))
    # a fine bank twice as coarse at code 15: twice the LSB, the same range
    wide = bank.fine_figures(fine_runs(0.02, 0.0015, 0.003))
    assert wide["fine_lsb_max_pct"] > 1.9 * base["fine_lsb_max_pct"]
    assert wide["fine_range_pct"] == pytest.approx(base["fine_range_pct"])
    # half the fine range at code 0 halves the overlap
    narrow = bank.fine_figures(fine_runs(0.02, 0.00075, 0.0015))
    assert narrow["overlap"] == pytest.approx(base["overlap"] / 2, rel=0.02)
    # a wider coarse step lowers it too
    assert bank.fine_figures(fine_runs(0.025, 0.0015, 0.0015))["overlap"] < base["overlap"]


def test_fine_runs_parse_and_refuse():
    text = "".join(f"f_run{k} = {1000.0 * k:.3f}\n" for k in range(16))
    runs = bank.parse_runs("noise\n" + text, 16)
    assert runs[3] == pytest.approx(1.003e9)
    with pytest.raises(bank.BankError):
        bank.parse_runs(text.replace("f_run7 = 7000.000", "f_run7 = none"), 16)
    with pytest.raises(bank.BankError):
        bank.parse_runs(text + "f_run2 = 5\n", 16)
    with pytest.raises(bank.BankError):
        bank.parse_runs(text, 17)
    with pytest.raises(bank.BankError):
        bank.fine_figures(runs[:11])

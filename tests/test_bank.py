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

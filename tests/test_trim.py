from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from klavo import trim
from klavo.trim import TrimError, fit_law, pick, search

CASES = Path(__file__).parent / "cases"
CODES = np.arange(128)


class Counted:
    """A code -> f0 table that records the order of its calls."""

    def __init__(self, table):
        self.table = table
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.table[code]


def law_table(a, b, p):
    return dict(zip(CODES.tolist(), (a * (CODES + b) ** p).tolist()))


def closest(table, target):
    return min(table, key=lambda code: (abs(table[code] - target), code))


# the law and the search

@pytest.mark.parametrize("b, p", [(2, 0.92), (3, 0.88)])
@pytest.mark.parametrize("target", [0.4e6, 1e6, 2e6])
def test_search_picks_the_closest_code(b, p, target):
    table = law_table(1e6 / 20**p, b, p)
    measure = Counted(table)
    result = search(measure, target)
    assert result.code == closest(table, target)
    assert result.settled
    assert len(measure.calls) <= trim.MAX_RUNS
    assert result.error_pct == pytest.approx(100 * (table[result.code] - target) / target)


@pytest.mark.parametrize("b, p", [(2, 0.92), (3, 0.88)])
def test_law_is_recovered(b, p):
    table = law_table(55e3, b, p)
    law = fit_law({code: table[code] for code in (0, 18, 40, 127)})
    assert law.b == pytest.approx(b, abs=1e-3)
    assert law.p == pytest.approx(p, abs=1e-4)
    assert law.a == pytest.approx(55e3, rel=1e-3)


def test_law_with_b_two_has_a_known_code():
    # 1 MHz = 50 kHz (code + 2), so code 18 is exact
    result = search(Counted(law_table(50e3, 2, 1.0)), 1e6)
    assert result.code == 18
    assert result.error_pct == pytest.approx(0, abs=1e-9)


def test_law_with_b_three_has_a_known_code():
    # 1 MHz = 50 kHz (code + 3), so code 17 is exact and 18 is 5% high
    result = search(Counted(law_table(50e3, 3, 1.0)), 1e6, typical_code=18)
    assert result.code == 17
    assert result.spread_pct == pytest.approx(5.0)


def test_search_with_uneven_steps():
    rng = np.random.default_rng(11)
    table = law_table(1e6 / 20**0.9, 2, 0.9)
    table = {code: f0 * (1 + rng.uniform(-0.01, 0.01)) for code, f0 in table.items()}
    for target in (0.6e6, 1e6, 1.7e6):
        assert search(Counted(table), target).code == closest(table, target)


def test_targets_outside_the_range_go_to_the_ends():
    table = law_table(1e6 / 20**0.9, 2, 0.9)
    assert search(Counted(table), 50e6).code == 127
    assert search(Counted(table), 1e3).code == 0


def test_spread_is_taken_at_the_typical_code():
    table = law_table(1e6 / 20**0.9, 3, 0.9)
    result = search(Counted(table), 1e6, typical_code=25)
    assert result.typical_f0 == table[25]
    assert result.spread_pct == pytest.approx(100 * (table[25] - 1e6) / 1e6)


# ties

def tie_table():
    table = law_table(1e6 / 20.5**0.9, 0.5, 0.9)
    table[20], table[21] = 990e3, 1010e3
    return table


def test_tie_goes_to_the_lower_code_in_both_orders():
    table = tie_table()
    assert pick({20: table[20], 21: table[21]}, 1e6) == 20
    assert pick({21: table[21], 20: table[20]}, 1e6) == 20


def test_tie_in_the_search_whatever_the_order():
    table = tie_table()
    forward, backward = Counted(table), Counted(table)
    first = search(forward, 1e6, probes=(0, 40, 127))
    second = search(backward, 1e6, probes=(127, 40, 0))
    assert forward.calls != backward.calls
    assert first.code == second.code == 20
    assert first.measured == second.measured


def test_unequal_errors_in_both_orders():
    assert pick({10: 1.02e6, 11: 0.97e6}, 1e6) == 10
    assert pick({11: 0.97e6, 10: 1.02e6}, 1e6) == 10
    assert pick({10: 0.97e6, 11: 1.02e6}, 1e6) == 11
    assert pick({11: 1.02e6, 10: 0.97e6}, 1e6) == 11


# failures

def test_cap_on_measurements():
    measure = Counted(law_table(1e6 / 20**0.9, 2, 0.9))
    with pytest.raises(TrimError, match="cap of 5"):
        search(measure, 1e6, max_runs=5)
    assert len(measure.calls) == 5


def test_falling_law_fails():
    table = {code: 1e6 / (code + 2) for code in range(128)}
    with pytest.raises(TrimError, match="does not rise"):
        search(Counted(table), 1e5)


def test_bad_measurement_fails():
    table = law_table(1e6 / 20**0.9, 2, 0.9)
    table[40] = float("nan")
    with pytest.raises(TrimError, match="code 40"):
        search(Counted(table), 1e6)


# the command against the stand-in fixture

def stub_cutoff(code):
    f0 = 66e3 * (code + 2) ** 0.92 * 0.97

    def level_db(frequency):
        s = 1j * frequency / f0
        return 20 * np.log10(np.abs(1 / (s**2 + s / 0.7 + 1)))

    return brentq(lambda frequency: level_db(frequency) - level_db(50e3) + 3, 50e3, 100 * f0, xtol=1e-3)


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    # the stand-in holds no kit device, so its header needs no models
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TARGET", raising=False)
    return tmp_path


@pytest.mark.ngspice
def test_command_against_the_stub(signoff_run, capsys):
    assert trim.main(["--target", "1e6", "--fixture", str(CASES / "fixture_ac_stub.inc")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    table = {code: stub_cutoff(code) for code in range(10, 30)}
    expected = closest(table, 1e6)
    assert int(printed["code"]) == expected
    assert float(printed["error_pct"]) == pytest.approx(100 * (table[expected] / 1e6 - 1), abs=0.05)
    assert float(printed["spread_pct"]) == pytest.approx(100 * (table[18] / 1e6 - 1), abs=0.05)


@pytest.mark.ngspice
def test_target_from_signoff(signoff_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TARGET", "2000000.0")
    assert trim.main(["--target", "1e6", "--fixture", str(CASES / "fixture_ac_stub.inc")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    table = {code: stub_cutoff(code) for code in range(30, 60)}
    assert float(printed["target_khz"]) == 2000
    assert int(printed["code"]) == closest(table, 2e6)


@pytest.mark.parametrize("missing", trim.SIGNOFF_INPUTS)
def test_command_needs_signoff(signoff_run, monkeypatch, capsys, missing):
    monkeypatch.delenv(missing)
    assert trim.main(["--target", "1e6"]) == 1
    assert f"{missing} not set" in capsys.readouterr().err


def test_target_must_be_a_number(signoff_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TARGET", "one megahertz")
    assert trim.main(["--target", "1e6"]) == 1
    assert "not a frequency" in capsys.readouterr().err


@pytest.mark.ngspice
def test_command_fails_with_the_simulation(signoff_run, capsys):
    broken = signoff_run / "broken.inc"
    broken.write_text((CASES / "fixture_ac_stub.inc").read_text() + "xload outp outn klavo_missing\n")
    assert trim.main(["--target", "1e6", "--fixture", str(broken)]) == 1
    assert "unknown subckt" in capsys.readouterr().err

from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from klavo import spice, trim
from klavo.trim import TrimError, fit_law, pick, search

CASES = Path(__file__).parent / "cases"
CODES = np.arange(128)


class Counted:
    """A (band, code) -> f0 table that records the order of its calls."""

    def __init__(self, table):
        self.table = table
        self.calls = []

    def __call__(self, band, code):
        self.calls.append((band, code))
        return self.table[band, code]


def law_table(a, b, p, low=None):
    """f0 = a (code + b)^p in band 0, and low times that in band 1 (a quarter of the current by default)."""
    low = 0.25**p if low is None else low
    f0 = a * (CODES + b) ** p
    table = {(0, code): value for code, value in zip(CODES.tolist(), f0.tolist())}
    table.update({(1, code): low * value for code, value in zip(CODES.tolist(), f0.tolist())})
    return table


def band_of(table, target):
    return 1 if target <= table[1, 127] else 0


def closest(table, target, band=None):
    band = band_of(table, target) if band is None else band
    codes = [code for at, code in table if at == band]
    return min(codes, key=lambda code: (abs(table[band, code] - target), code))


# the law and the search

@pytest.mark.parametrize("b, p", [(2, 0.92), (3, 0.88)])
@pytest.mark.parametrize("target", [0.4e6, 1e6, 2e6])
def test_search_picks_the_closest_code(b, p, target):
    table = law_table(1e6 / 20**p, b, p)
    measure = Counted(table)
    result = search(measure, target)
    assert result.band == band_of(table, target)
    assert result.code == closest(table, target)
    assert result.settled
    assert len(measure.calls) <= trim.MAX_RUNS
    assert measure.calls[0] == (1, 127)
    assert result.error_pct == pytest.approx(100 * (table[result.band, result.code] - target) / target)


def test_both_bands_are_searched_across_the_targets():
    table = law_table(1e6 / 20**0.92, 2, 0.92)
    assert [search(Counted(table), target).band for target in (0.4e6, 1e6, 2e6)] == [1, 1, 0]


@pytest.mark.parametrize("b, p", [(2, 0.92), (3, 0.88)])
def test_law_is_recovered(b, p):
    table = law_table(55e3, b, p)
    law = fit_law({code: table[0, code] for code in (0, 18, 40, 127)})
    assert law.b == pytest.approx(b, abs=1e-3)
    assert law.p == pytest.approx(p, abs=1e-4)
    assert law.a == pytest.approx(55e3, rel=1e-3)


def test_law_with_b_two_has_a_known_code():
    # 1 MHz = 12.5 kHz (code + 2) in band 1, so code 78 is exact; 2 MHz = 50 kHz (code + 2) in band 0, code 38
    table = law_table(50e3, 2, 1.0)
    result = search(Counted(table), 1e6)
    assert (result.band, result.code) == (1, 78)
    assert result.error_pct == pytest.approx(0, abs=1e-9)
    result = search(Counted(table), 2e6)
    assert (result.band, result.code) == (0, 38)
    assert result.error_pct == pytest.approx(0, abs=1e-9)


def test_law_with_b_three_has_a_known_code():
    # 1 MHz = 12.5 kHz (code + 3) in band 1, so code 77 is exact, and band 0's code 18 is 5% high
    result = search(Counted(law_table(50e3, 3, 1.0)), 1e6, typical_codes={0: 18, 1: 78})
    assert (result.band, result.code) == (1, 77)
    assert result.spread_pct == pytest.approx(5.0)


def test_search_with_uneven_steps():
    rng = np.random.default_rng(11)
    table = law_table(1e6 / 20**0.9, 2, 0.9)
    # jitter in proportion to each band's step, so the law stays monotonic
    table = {(band, code): f0 * (1 + rng.uniform(-0.01, 0.01) / (1 + 3 * band))
             for (band, code), f0 in table.items()}
    for target in (0.6e6, 1e6, 1.7e6):
        result = search(Counted(table), target)
        assert (result.band, result.code) == (band_of(table, target), closest(table, target))


def test_targets_outside_the_range_go_to_the_ends():
    table = law_table(1e6 / 20**0.9, 2, 0.9)
    result = search(Counted(table), 50e6)
    assert (result.band, result.code) == (0, 127)
    result = search(Counted(table), 1e3)
    assert (result.band, result.code) == (1, 0)


def test_spread_is_taken_at_the_typical_code_of_band_0():
    table = law_table(1e6 / 20**0.9, 3, 0.9)
    result = search(Counted(table), 1e6, typical_codes={0: 25, 1: 78})
    assert result.band == 1
    assert result.typical_f0 == table[0, 25]
    assert result.spread_pct == pytest.approx(100 * (table[0, 25] - 1e6) / 1e6)


def test_each_band_probes_its_own_typical_code():
    table = law_table(1e6 / 20**0.9, 2, 0.9)
    measure = Counted(table)
    search(measure, 1e6, typical_codes={0: 18, 1: 70})
    assert measure.calls[:5] == [(1, 127), (1, 0), (1, 40), (1, 70), (0, 18)]
    measure = Counted(table)
    search(measure, 2e6, typical_codes={0: 18, 1: 70})
    assert measure.calls[:5] == [(1, 127), (0, 0), (0, 40), (0, 127), (0, 18)]


# the band

@pytest.mark.parametrize("scale, band", [(1 - 1e-6, 1), (1.0, 1), (1 + 1e-6, 0)])
def test_band_at_the_top_of_the_low_band(scale, band):
    table = law_table(1e6 / 20**0.92, 2, 0.92)
    top = table[1, 127]
    result = search(Counted(table), top * scale)
    assert result.band == band
    assert result.low_band_top_f0 == top
    assert result.code == closest(table, top * scale, band)
    if band == 1:
        assert result.code == 127


def test_band_tie_goes_to_the_low_band():
    # the target is met exactly in both bands: the low band's top and band 0's code 60
    table = law_table(1e6 / 20**0.92, 2, 0.92)
    target = table[0, 60]
    scale = target / table[1, 127]
    table.update({(1, code): table[1, code] * scale for code in range(128)})
    assert table[1, 127] == target
    result = search(Counted(table), target)
    assert (result.band, result.code) == (1, 127)
    assert result.error_pct == 0


@pytest.mark.parametrize("top, target, band", [(1e6, 1e6, 1), (1e6, 1e6 + 1, 0), (1e6 + 1, 1e6, 1)])
def test_band_rule(top, target, band):
    assert trim.choose_band(top, target) == band


def test_typical_code_for_each_band():
    with pytest.raises(TrimError, match="each of the bands"):
        search(Counted(law_table(1e6 / 20**0.9, 2, 0.9)), 1e6, typical_codes={0: 18})


# ties

def tie_table(band):
    """990 and 1010 kHz at codes 20 and 21 of the chosen band, whose top lies above 1 MHz."""
    table = law_table(1e6 / 20.5**0.9, 0.5, 0.9, low=0.1 if band == 0 else 1.0)
    table[band, 20], table[band, 21] = 990e3, 1010e3
    return table


def test_tie_goes_to_the_lower_code_in_both_orders():
    table = tie_table(0)
    assert pick({20: table[0, 20], 21: table[0, 21]}, 1e6) == 20
    assert pick({21: table[0, 21], 20: table[0, 20]}, 1e6) == 20


@pytest.mark.parametrize("band", [0, 1])
def test_tie_in_the_search_whatever_the_order(band):
    table = tie_table(band)
    forward, backward = Counted(table), Counted(table)
    first = search(forward, 1e6, probes=(0, 40, 127))
    second = search(backward, 1e6, probes=(127, 40, 0))
    assert forward.calls != backward.calls
    assert first.band == second.band == band
    assert first.code == second.code == 20
    assert first.measured == second.measured


def test_unequal_errors_in_both_orders():
    assert pick({10: 1.02e6, 11: 0.97e6}, 1e6) == 10
    assert pick({11: 0.97e6, 10: 1.02e6}, 1e6) == 10
    assert pick({10: 0.97e6, 11: 1.02e6}, 1e6) == 11
    assert pick({11: 1.02e6, 10: 0.97e6}, 1e6) == 11


# failures

@pytest.mark.parametrize("band", [0, 1])
def test_cap_on_measurements(band):
    table = law_table(1e6 / 20**0.9, 2, 0.9, low=0.25**0.9 if band else 0.1)
    measure = Counted(table)
    with pytest.raises(TrimError, match="cap of 5"):
        search(measure, 1e6, max_runs=5)
    assert len(measure.calls) == 5
    assert {at for at, _ in measure.calls[1:4]} == {band}


def test_falling_law_fails():
    table = {(band, code): 1e6 / (code + 2) / (1 + 3 * band) for band in (0, 1) for code in range(128)}
    with pytest.raises(TrimError, match="does not rise"):
        search(Counted(table), 1e5)


@pytest.mark.parametrize("setting", [(1, 127), (0, 40), (1, 40)])
@pytest.mark.parametrize("bad", [float("nan"), float("inf"), 0.0, -1e6])
def test_bad_measurement_fails(setting, bad):
    table = law_table(1e6 / 20**0.9, 2, 0.9)
    target = 1e6 if setting[0] == 1 else 2e6
    table[setting] = bad
    with pytest.raises(TrimError, match=f"band {setting[0]}, code {setting[1]} gave"):
        search(Counted(table), target)


@pytest.mark.parametrize("garbled", ["1.2e6 Hz", "", None, [1e6]])
def test_garbled_measurement_fails(garbled):
    table = law_table(1e6 / 20**0.9, 2, 0.9)
    table[1, 127] = garbled
    with pytest.raises(TrimError, match="not a cutoff"):
        search(Counted(table), 1e6)


def test_failing_measurement_stops_the_search():
    table = law_table(1e6 / 20**0.9, 2, 0.9)

    def measure(band, code):
        if (band, code) == (1, 78):
            raise spice.SpiceError("ngspice reported on trim_band1_code_078.sp: Timestep too small")
        return table[band, code]

    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        search(measure, 1e6)


# the command against the stand-in fixture

def stub_cutoff(band, code):
    f0 = 66e3 * ((code + 2) / (1 + 3 * band)) ** 0.92 * 0.97

    def level_db(frequency):
        s = 1j * frequency / f0
        return 20 * np.log10(np.abs(1 / (s**2 + s / 0.7 + 1)))

    return brentq(lambda frequency: level_db(frequency) - level_db(50e3) + 3, 50e3, 100 * f0, xtol=1e-3)


def stub_table(band, codes):
    return {(band, code): stub_cutoff(band, code) for code in codes}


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
    # the stand-in's low band reaches 1.5 MHz, so 1 MHz is trimmed in band 1
    assert trim.main(["--target", "1e6", "--fixture", str(CASES / "fixture_ac_stub.inc")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    table = stub_table(1, range(60, 100))
    expected = closest(table, 1e6, band=1)
    assert float(printed["low_band_top_khz"]) == pytest.approx(stub_cutoff(1, 127) / 1e3, rel=5e-4)
    assert int(printed["band"]) == 1
    assert int(printed["code"]) == expected
    assert float(printed["error_pct"]) == pytest.approx(100 * (table[1, expected] / 1e6 - 1), abs=0.05)
    assert float(printed["spread_pct"]) == pytest.approx(100 * (stub_cutoff(0, 18) / 1e6 - 1), abs=0.05)
    decks = sorted(path.name for path in signoff_run.glob("trim_band*_code_*.sp"))
    assert "trim_band1_code_127.sp" in decks and "trim_band0_code_018.sp" in decks
    assert len(decks) <= trim.MAX_RUNS
    assert ".param code=127 band=1 adc_sw=1" in (signoff_run / "trim_band1_code_127.sp").read_text()


@pytest.mark.ngspice
def test_target_from_signoff(signoff_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TARGET", "2000000.0")
    assert trim.main(["--target", "1e6", "--fixture", str(CASES / "fixture_ac_stub.inc")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    table = stub_table(0, range(30, 60))
    assert float(printed["target_khz"]) == 2000
    assert int(printed["band"]) == 0
    assert int(printed["code"]) == closest(table, 2e6, band=0)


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

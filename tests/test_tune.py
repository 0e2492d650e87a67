import numpy as np
import pytest

from klavo import tune


def test_periods_for_the_three_targets():
    assert [tune.periods_for(target) for target in (400e3, 1e6, 2e6)] == [20, 8, 4]
    with pytest.raises(tune.TuneError):
        tune.periods_for(3e6)
    with pytest.raises(tune.TuneError):
        tune.periods_for(8e6)


def test_search_time_covers_every_trial():
    # ten trials of 512 + 8 + 6 cycles and the final settle, at 8 MHz
    assert tune.search_time(8) == pytest.approx((10 * 526 + 512 + 16) / 8e6)


def test_word_from_the_pins():
    levels = {f"end_{pin}": 0.0 for pin in tune.PINS}
    levels.update(end_band=1.2, end_d6=1.2, end_d2=1.19, end_d0=1.2, end_range_flag=1.1)
    assert tune.word(levels, 1.2) == (1, 64 + 4 + 1, 0, 1)


def record(path, rows):
    """A trial record as the deck's wrdata writes it: a time column before every vector."""
    table = []
    for time, values in rows:
        line = []
        for value in values:
            line += [time, value]
        table.append(line)
    np.savetxt(path, np.array(table))


def test_trials_read_each_decision(tmp_path):
    high, low = 1.2, 0.0
    # comp_clk, comp_out, m_centre, band, d6 ... d0: code 77 = 1001101
    code77 = [high, low, low, high, high, low, high]
    rows = [(0.0, [low, low, low, high] + code77),
            (1e-6, [high, low, low, high] + code77),
            (1.05e-6, [high, high, low, high] + code77),
            (1.2e-6, [low, high, low, high] + code77),
            (2e-6, [high, high, high, high] + code77),
            (2.2e-6, [high, low, high, high] + code77)]
    record(tmp_path / "trials.txt", rows)
    found = tune.trials(tmp_path / "trials.txt", 1.2, delay=100e-9)
    assert found == [(1e-6, 1, 77, 0, 1), (2e-6, 1, 77, 1, 0)]


def test_trials_refuse_a_short_record(tmp_path):
    (tmp_path / "trials.txt").write_text("0 0 0 0\n")
    with pytest.raises(tune.TuneError):
        tune.trials(tmp_path / "trials.txt", 1.2)


def test_short_time_reversals_of_the_shim_are_notes():
    short = "Error: time reversal (0.000412256061->0.0004122557766) in Icarus Shim VPI!"
    long = "Error: time reversal (0.000412256061->0.0004122) in Icarus Shim VPI!"
    assert tune.reversal(short) == pytest.approx(2.844e-10, rel=1e-3)
    assert tune.short_reversal(short)
    assert not tune.short_reversal(long)
    assert not tune.short_reversal("Error: no such vector v(busy)")

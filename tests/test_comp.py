"""The comparator's offset spread on a small tree of sample logs with a known answer."""

from pathlib import Path

import pytest

from klavo import comp
from klavo.corners import CornerError


def sample_tree(out, logs):
    for name, text in logs.items():
        folder = out / "spec" / "comp" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return out


LOGS = {
    "typ": "offset_mv = 9.0\n",
    "typ_sample_1": "noise\noffset_mv = -1.0\n",
    "typ_sample_2": "offset_mv = 0.5\n",
    "typ_sample_3": "offset_mv = 2.0\n",
    "typ_sample_4": "offset_mv = -0.5\n",
    "slow_cold_sample_1": "offset_mv = 0.25\n",
    "slow_cold_sample_2": "offset_mv = -0.25\n",
    "slow_cold_sample_3": "doAnalyses: TRAN:  Timestep too small\n",
}


def test_spread_of_each_corner(tmp_path):
    values, failed = comp.samples(sample_tree(tmp_path, LOGS))
    count, mean, sigma, worst = comp.spread(values["typ"])
    assert count == 4
    assert mean == pytest.approx(0.25)
    assert sigma == pytest.approx(1.3229, abs=1e-4)
    assert worst == 2.0
    assert comp.spread(values["slow_cold"]) == pytest.approx((2, 0.0, 0.35355, 0.25), abs=1e-5)
    assert failed == {"slow_cold": [3]}


def test_corner_runs_are_not_samples(tmp_path):
    with pytest.raises(CornerError, match="no mismatch sample"):
        comp.samples(sample_tree(tmp_path, {"typ": "offset_mv = 0.1\n"}))


def test_report_names_the_wide_spread_and_the_failed_sample(tmp_path, capsys):
    assert comp.main([str(sample_tree(tmp_path, LOGS))]) == 0
    printed = capsys.readouterr().out
    assert "typ" in printed and "slow_cold" in printed
    assert "missed: typ reaches 5.54 mV; slow_cold samples 3 printed no offset_mv" in printed

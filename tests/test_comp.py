"""The comparator's offset spread on a small values file with a known answer."""

import shutil
from pathlib import Path

import pytest

from klavo import comp
from klavo.corners import CornerError, read_values

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, case="comp_values.csv"):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / case, tmp_path / "spec" / "values.csv")
    return tmp_path


def test_spread_of_each_corner(tmp_path):
    table = comp.spread(read_values(run_folder(tmp_path)))
    count, mean, sigma, worst = table["typ"]
    assert count == 4
    assert mean == pytest.approx(0.25)
    assert sigma == pytest.approx(1.3229, abs=1e-4)
    assert worst == 2.0
    assert table["slow_cold"] == pytest.approx((2, 0.0, 0.35355, 0.25), abs=1e-5)


def test_corner_runs_are_not_samples(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                  "comp_offset,typ,0.1,mV,schematic\n")
    with pytest.raises(CornerError, match="no mismatch sample"):
        comp.spread(read_values(tmp_path))


def test_report_flags_a_wide_spread(tmp_path, capsys):
    assert comp.main([str(run_folder(tmp_path))]) == 0
    printed = capsys.readouterr().out
    assert "typ" in printed and "slow_cold" in printed
    assert "missed: |mean| + 4 sigma above 3 mV" in printed

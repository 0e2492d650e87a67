import shutil
from pathlib import Path

import pytest

from klavo.tables import TableError, lookup

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def tables(tmp_path):
    (tmp_path / "typ").mkdir()
    shutil.copy(CASES / "tables_small.csv", tmp_path / "typ" / "nmos.csv")
    return tmp_path


def test_table_point(tables):
    point = lookup("nmos", "typ", 1, 15, tables)
    assert point["id_w"] == pytest.approx(1e-6, rel=1e-9)
    assert point["gm_gds"] == pytest.approx(30, rel=1e-9)
    assert point["ft"] == pytest.approx(1e9, rel=1e-9)


def test_between_gm_id(tables):
    point = lookup("nmos", "typ", 1, 12.5, tables)
    assert point["id_w"] == pytest.approx(10 ** -5.5, rel=1e-6)
    assert point["gm_gds"] == pytest.approx(25, rel=1e-6)
    assert point["ft"] == pytest.approx(10 ** 9.5, rel=1e-6)


def test_weak_inversion_branch_is_skipped(tables):
    # gm/ID 18 also occurs below the peak at VGS = 0, which must not be taken
    point = lookup("nmos", "typ", 1, 18, tables)
    assert point["id_w"] == pytest.approx(10 ** -6.6, rel=1e-6)
    assert point["gm_gds"] == pytest.approx(36, rel=1e-6)


def test_between_lengths(tables):
    point = lookup("nmos", "typ", 2, 12.5, tables)
    assert point["id_w"] == pytest.approx(10 ** -5.5 / 2, rel=1e-6)
    assert point["gm_gds"] == pytest.approx(50, rel=1e-6)
    assert point["ft"] == pytest.approx(10 ** 9.5 / 4, rel=1e-6)


@pytest.mark.parametrize("length, gm_id", [(1, 25), (1, 4), (4, 24.5), (0.5, 12), (5, 12)])
def test_out_of_range(tables, length, gm_id):
    with pytest.raises(ValueError):
        lookup("nmos", "typ", length, gm_id, tables)


def test_unknown_device(tables):
    with pytest.raises(ValueError):
        lookup("npn", "typ", 1, 12, tables)


def test_missing_table(tables):
    with pytest.raises(TableError):
        lookup("pmos", "typ", 1, 12, tables)
    with pytest.raises(TableError):
        lookup("nmos", "slow_cold", 1, 12, tables)

"""The logic bench's summary parser, and the benches themselves in Icarus."""

from pathlib import Path

import pytest

from klavo import logic

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def case(name):
    return (CASES / name).read_text()


# summary parser

def test_check_summary_counts():
    summary = logic.parse_summary(case("logic_check_known.txt"), logic.CHECK_TOP, logic.CHECK_KEYS)
    assert (summary["n_settle"], summary["cycles"], summary["checks"]) == (3, 12, 14)
    assert (summary["failures"], summary["holes"]) == (2, 6)


def test_reset_summary_counts():
    summary = logic.parse_summary(case("logic_reset_known.txt"), logic.RESET_TOP, logic.RESET_KEYS)
    assert (summary["samples"], summary["unknowns"], summary["mismatches"]) == (27, 6, 26)


def test_reset_summary_without_reset_values_fails():
    text = "summary klavo_ctrl_reset_tb n_settle 3 samples 27 unknowns 6\n"
    with pytest.raises(logic.LogicError, match="lacks mismatches"):
        logic.parse_summary(text, logic.RESET_TOP, logic.RESET_KEYS)


def test_summary_of_the_other_bench_is_not_taken():
    with pytest.raises(logic.LogicError, match="no summary"):
        logic.parse_summary(case("logic_reset_known.txt"), logic.CHECK_TOP, logic.CHECK_KEYS)


def test_garbled_summary_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_summary(case("logic_check_garbled.txt"), logic.CHECK_TOP, logic.CHECK_KEYS)


@pytest.mark.parametrize("name, top, keys", [
    ("logic_check_truncated.txt", logic.CHECK_TOP, logic.CHECK_KEYS),
    ("logic_reset_truncated.txt", logic.RESET_TOP, logic.RESET_KEYS),
])
def test_truncated_summary_fails(name, top, keys):
    with pytest.raises(logic.LogicError, match="no summary"):
        logic.parse_summary(case(name), top, keys)


@pytest.mark.parametrize("text", [case("logic_check_missing.txt"), ""])
def test_missing_summary_fails(text):
    with pytest.raises(logic.LogicError, match="no summary"):
        logic.parse_summary(text, logic.CHECK_TOP, logic.CHECK_KEYS)


def test_two_summaries_fail():
    text = case("logic_check_known.txt")
    with pytest.raises(logic.LogicError, match="2 summary lines"):
        logic.parse_summary(text + text, logic.CHECK_TOP, logic.CHECK_KEYS)


# whole bench

def test_missing_icarus_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--out", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "iverilog is not on PATH" in captured.err
    assert "failures =" not in captured.out


def test_missing_vvp_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    compiler = tmp_path / "iverilog"
    compiler.write_text("#!/bin/sh\necho 'Icarus Verilog version 13.0'\n")
    compiler.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--out", str(tmp_path / "run")]) == 1
    assert "vvp is not on PATH" in capsys.readouterr().err


def test_benches_pass_on_the_rtl(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert logic.main(["--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["failures = 0", "reset_unknowns = 0"]

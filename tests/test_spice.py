import sys
from pathlib import Path

import numpy as np
import pytest

from klavo import spice
from klavo.measure import cutoff
from klavo.spice import SpiceError

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / name).read_text()


# printed figures

def test_values_of_a_whole_run():
    assert spice.values(log("ngspice_ac.log"), ["trim_points"]) == {"trim_points": 401.0}
    assert spice.errors(log("ngspice_ac.log")) == []


def test_truncated_run_fails():
    with pytest.raises(SpiceError, match="trim_points is missing"):
        spice.values(log("ngspice_truncated.log"), ["trim_points"])


def test_garbled_value_fails():
    with pytest.raises(SpiceError, match="not a number"):
        spice.values(log("ngspice_garbled.log"), ["trim_points"])


def test_failed_measure_fails():
    text = log("ngspice_meas_failed.log")
    assert spice.values(text, ["f3db"])["f3db"] == pytest.approx(1.587781e5)
    with pytest.raises(SpiceError, match="f200db failed"):
        spice.values(text, ["f3db", "f200db"])
    assert any("measure failed" in line for line in spice.errors(text))


def test_figures_after_a_failed_analysis_are_refused():
    # written by spice.run from ngspice_failed_analysis.spice: the second ac
    # aborts, and its echo prints the first setting's cutoff again
    text = log("ngspice_failed_analysis.log")
    assert "f0_setting1_khz = 158.778" in text
    with pytest.raises(SpiceError, match=r"analysis failed.*figures were printed after it \(f3db, f0_setting1_khz\)"):
        spice.values(text, ["f0_setting0_khz"])
    assert any(line.startswith("an analysis failed") for line in spice.errors(text))


def test_failed_analysis_lines_of_ngspice():
    for line in ("doAnalyses: Too many iterations without convergence", "tran simulation(s) aborted",
                 "Error: The operating point could not be simulated successfully.", "DC solution failed -",
                 "NOISE operating point failed -", "Error: Transient op failed, timestep too small"):
        assert spice.failed_analyses(f"x = 1\n{line}\n") == [(1, line)]
    assert spice.failed_analyses(log("ngspice_ac.log")) == []


def test_log_of_a_run_is_checked(tmp_path):
    with pytest.raises(SpiceError, match="does not exist"):
        spice.check_log(tmp_path / "run.log")
    (tmp_path / "run.log").write_text(log("ngspice_failed_analysis.log"))
    with pytest.raises(SpiceError, match="analysis failed"):
        spice.check_log(tmp_path / "run.log")
    (tmp_path / "run.log").write_text(log("ngspice_ac.log"))
    assert "trim_points" in spice.check_log(tmp_path / "run.log")


def test_log_with_an_error_line_is_refused(tmp_path):
    (tmp_path / "run.log").write_text(log("ngspice_ac.log") + "\nError: no such vector v(busy)\n")
    with pytest.raises(SpiceError, match="no such vector"):
        spice.check_log(tmp_path / "run.log")


def test_error_lines_are_found():
    found = spice.errors(log("ngspice_error.log"))
    assert found and "unknown subckt" in found[0]


def test_value_names_ignore_case():
    assert spice.values("F0 = 1.5e+06\n", ["f0"]) == {"f0": 1.5e6}


def test_last_value_wins():
    assert spice.values("gain = 1\ngain = 2\n", ["gain"]) == {"gain": 2.0}


# wrdata files

def test_read_ac():
    frequency, response = spice.read_ac(CASES / "wrdata_ac.txt")
    assert frequency[0] == 1e4 and len(frequency) == 5
    assert response[0] == pytest.approx(9.9989746151e-01 - 1.4178717309e-02j)


def test_truncated_wrdata_fails():
    with pytest.raises(SpiceError, match="2 columns where 3"):
        spice.read_ac(CASES / "wrdata_truncated.txt")


def test_garbled_wrdata_fails():
    with pytest.raises(SpiceError, match="line 3.*not a row of numbers"):
        spice.read_ac(CASES / "wrdata_garbled.txt")


def test_short_wrdata_fails():
    with pytest.raises(SpiceError, match="5 rows, fewer than the 401"):
        spice.read_ac(CASES / "wrdata_ac.txt", min_rows=401)


def test_wrdata_column_count_is_checked():
    with pytest.raises(SpiceError, match="3 columns where 2"):
        spice.read_tran(CASES / "wrdata_ac.txt")


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(SpiceError, match="never written"):
        spice.read_ac(tmp_path / "none.ac")


def test_number_cut_inside_a_row_fails(tmp_path):
    path = tmp_path / "cut.ac"
    path.write_text(" 1.0000000000e+04  9.9989746151e-01 -1.4178717309e-02 \n"
                    " 1.0232929923e+04  9.9989262856e-01 -1.45089\n")
    with pytest.raises(SpiceError, match="line 2"):
        spice.read_ac(path)


# runs, with stand-in programs

def test_timeout_fails(tmp_path):
    deck = tmp_path / "slow.sp"
    deck.write_text("* slow\n")
    program = (sys.executable, "-c", "import time; time.sleep(20)")
    with pytest.raises(SpiceError, match="ran past 0.5 s"):
        spice.run(deck, timeout=0.5, program=program)


def test_exit_code_fails(tmp_path):
    deck = tmp_path / "exit.sp"
    deck.write_text("* exit\n")
    program = (sys.executable, "-c", "import sys; print('x = 1'); sys.exit(3)")
    with pytest.raises(SpiceError, match="exited with code 3"):
        spice.run(deck, program=program)


def test_error_line_fails_despite_exit_zero(tmp_path):
    deck = tmp_path / "error.sp"
    deck.write_text("* error\n")
    program = (sys.executable, "-c", "import sys; print('x = 1'); print('Error: no such vector y', file=sys.stderr)")
    with pytest.raises(SpiceError, match="no such vector"):
        spice.run(deck, program=program)
    assert "no such vector" in (tmp_path / "error.log").read_text()


def test_spiceinit_loads_every_osdi(tmp_path):
    osdi = tmp_path / "kit/ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi.mkdir(parents=True)
    for name in ("psp103.osdi", "r3_cmc.osdi"):
        (osdi / name).write_text("")
    lines = spice.write_spiceinit(tmp_path, pdk_root=tmp_path / "kit").read_text().splitlines()
    assert f"osdi '{osdi / 'psp103.osdi'}'" in lines
    assert f"osdi '{osdi / 'r3_cmc.osdi'}'" in lines
    assert "set num_threads=1" in lines


def test_spiceinit_without_osdi_fails(tmp_path):
    with pytest.raises(SpiceError, match="no OSDI"):
        spice.write_spiceinit(tmp_path, pdk_root=tmp_path / "nokit")


@pytest.mark.ngspice
def test_ngspice_rc_lowpass(tmp_path):
    spice.write_spiceinit(tmp_path)
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc low-pass\nv1 in 0 dc 0 ac 1\nr1 in out 1k\nc1 out 0 1n\n.control\n"
                    "ac dec 100 10k 100meg\nwrdata rc.ac v(out)\nlet points = length(frequency)\nprint points\n"
                    ".endc\n.end\n")
    text = spice.run(deck, timeout=60)
    frequency, response = spice.read_ac(tmp_path / "rc.ac")
    assert len(frequency) == spice.values(text, ["points"])["points"]

    # one pole: the 3 dB point relative to 50 kHz sits slightly above 1 / (2 pi R C)
    corner = 1 / (2 * np.pi * 1e3 * 1e-9)
    level = 10 ** (-3 / 20) / np.sqrt(1 + (50e3 / corner) ** 2)
    expected = corner * np.sqrt(1 / level**2 - 1)
    assert cutoff(frequency, response) == pytest.approx(expected, rel=1e-3)


@pytest.mark.ngspice
def test_ngspice_failed_analysis_fails(tmp_path):
    spice.write_spiceinit(tmp_path)
    deck = tmp_path / "failed.sp"
    deck.write_text((CASES / "ngspice_failed_analysis.spice").read_text())
    with pytest.raises(SpiceError, match="an analysis failed"):
        spice.run(deck, timeout=60)
    assert "f0_setting1_khz" in (tmp_path / "failed.log").read_text()

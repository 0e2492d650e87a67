from pathlib import Path

import pytest

from klavo import corners, typ
from klavo.corners import CornerError

ROOT = Path(__file__).parents[1]
HEADER = "row,where,value,unit,netlist\n"


def values_file(out, text):
    (out / "spec").mkdir(parents=True, exist_ok=True)
    (out / "spec" / "values.csv").write_text(text)
    return out


# corner table

def test_header_at_slow_cold(tmp_path):
    corner = corners.find("slow_cold", ROOT / "signoff/klavo.limits.toml")
    header = corners.write_header(corner, tmp_path / "header.spice", pdk_root="/kit")
    assert header.read_text().splitlines() == [
        "* slow_cold",
        ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss",
        ".temp -20",
        ".param vdd=1.08",
    ]


def test_unknown_corner_fails():
    with pytest.raises(CornerError, match="no corner 'nokit_tt'"):
        corners.find("nokit_tt", ROOT / "signoff/klavo.limits.toml")


def test_crossings_are_defined():
    crossings = corners.load(ROOT / corners.CROSSINGS)
    assert [(corner.process, corner.vdd, corner.temp, corner.passives) for corner in crossings.values()] == [
        ("ss", 1.32, -20, "wcs"), ("ff", 1.08, 85, "bcs"), ("ff", 1.2, 27, "wcs"), ("ss", 1.2, 27, "bcs"),
        ("ss", 1.32, -20, "bcs"), ("sf", 1.08, -20, "wcs"), ("ff", 1.08, 85, "wcs"), ("sf", 1.08, 85, "wcs"),
        ("fs", 1.08, 85, "wcs")]


# values.csv

def test_values_are_read(tmp_path):
    out = values_file(tmp_path, HEADER + "q_1mhz,typ adc_sw=1,0.72,,schematic\nthd,typ,-63.9,dB,schematic\n")
    values = corners.read_values(out)
    assert corners.one(values, "q_1mhz", "typ adc_sw=1") == 0.72
    assert corners.one(values, "thd", "typ") == -63.9
    assert corners.netlists(values) == "schematic"


def test_missing_file_fails(tmp_path):
    with pytest.raises(CornerError, match="does not exist"):
        corners.read_values(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("", "does not begin"),
    ("row,where,value\n", "does not begin"),
    (HEADER, "holds no figure"),
    (HEADER + "thd,typ,-63.9,dB\n", "can't read"),
    (HEADER + "thd,typ,low,dB,schematic\n", "can't read"),
    (HEADER + "thd,typ,nan,dB,schematic\n", "no finite figure"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(CornerError, match=message):
        corners.read_values(values_file(tmp_path, text))


def test_missing_figure_fails(tmp_path):
    values = corners.read_values(values_file(tmp_path, HEADER + "thd,typ,-63.9,dB,schematic\n"))
    with pytest.raises(CornerError, match="no value of the row noise"):
        corners.one(values, "noise", "typ")
    with pytest.raises(CornerError, match="no value of the row thd at slow_cold"):
        corners.one(values, "thd", "slow_cold")


def test_figure_from_a_run_log(tmp_path):
    folder = tmp_path / "spec" / "ac" / "typ_adc_sw_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("f0_edge = 1.2e6\nf0_code64_khz = 1234.5\ncode_1mhz = 18\n")
    assert corners.logged(tmp_path, "ac", "typ adc_sw=1", "f0_code64_khz") == 1234.5
    with pytest.raises(CornerError, match="print f0_code0_khz 0 times"):
        corners.logged(tmp_path, "ac", "typ adc_sw=1", "f0_code0_khz")
    (folder / "post.log").write_text("q_400khz = 0.538\nf0_code64_khz = 1234.5\n")
    assert corners.logged(tmp_path, "ac", "typ adc_sw=1", "q_400khz") == 0.538
    with pytest.raises(CornerError, match="print f0_code64_khz 2 times"):
        corners.logged(tmp_path, "ac", "typ adc_sw=1", "f0_code64_khz")
    with pytest.raises(CornerError, match="does not exist .runs there: typ_adc_sw_1"):
        corners.logged(tmp_path, "ac", "typ adc_sw=0", "code_1mhz")


# tables

def crossing_lines(corner, node_mv, error_pct, q=(0.70, 0.69)):
    lines = [f"node_dc,{corner} sample {seed},{node_mv - seed},mV,schematic" for seed in range(1, 4)]
    lines += [f"q_1mhz,{corner} adc_sw={switch},{value},,schematic" for switch, value in enumerate(q)]
    lines += [f"fg_corner,{corner},1.2,kHz,schematic", f"cmfb_pm,{corner},110,deg,schematic",
              f"noise,{corner},150,uVrms,schematic", f"trim_code,{corner},17,,schematic",
              f"trim_error,{corner},{error_pct},%,schematic", f"trim_spread,{corner},12,%,schematic",
              f"op_converged,{corner},12,,schematic"]
    return lines


def test_crossings_table(tmp_path, capsys):
    names = list(corners.load(ROOT / corners.CROSSINGS))
    lines = []
    for name, error_pct in zip(names, (1.5, -4.5, 0.2, 2.0, 1.0, -1.0, 0.4, -0.6, 3.9), strict=True):
        lines += crossing_lines(name, 40, error_pct)
    out = values_file(tmp_path, HEADER + "\n".join(lines) + "\n")
    missed = corners.crossings(out, ROOT / corners.CROSSINGS, ROOT / corners.LIMITS)
    assert missed == [f"{names[1]} trim error (%) -4.5"]
    printed = capsys.readouterr().out
    assert "39" in printed and "-4.5 (missed)" in printed


def test_crossings_table_flags_q_at_either_end(tmp_path, capsys):
    names = list(corners.load(ROOT / corners.CROSSINGS))
    lines = []
    for name, q in zip(names, ((0.70, 0.69), (0.81, 0.79), (0.61, 0.59), (0.65, 0.66), (0.70, 0.71), (0.72, 0.73),
                                     (0.62, 0.63), (0.68, 0.67), (0.78, 0.79)),
                       strict=True):
        lines += crossing_lines(name, 40, 1.5, q)
    out = values_file(tmp_path, HEADER + "\n".join(lines) + "\n")
    missed = corners.crossings(out, ROOT / corners.CROSSINGS, ROOT / corners.LIMITS)
    assert missed == [f"{names[1]} Q, switch open and closed 0.81", f"{names[2]} Q, switch open and closed 0.59"]
    assert "0.65 to 0.66" in capsys.readouterr().out


def test_crossings_table_needs_every_row(tmp_path):
    names = list(corners.load(ROOT / corners.CROSSINGS))
    lines = [line for name in names for line in crossing_lines(name, 40, 1.5) if not line.startswith("fg_corner")]
    with pytest.raises(CornerError, match="no value of the row fg_corner"):
        corners.crossings(values_file(tmp_path, HEADER + "\n".join(lines) + "\n"), ROOT / corners.CROSSINGS,
                          ROOT / corners.LIMITS)


def test_mismatch_table(tmp_path, capsys):
    lines = [f"node_dc,slow_cold sample {seed},{30 + 20 * seed},mV,schematic" for seed in range(1, 5)]
    lines += [f"mc_trim_code,slow_cold sample {seed},{14 + seed % 2},,schematic" for seed in range(1, 5)]
    lines += [f"mc_trim_error,slow_cold sample {seed},{seed - 2.5},%,schematic" for seed in range(1, 5)]
    lines += ["trim_error,slow_cold,0.5,%,schematic"]
    missed = corners.mismatch(values_file(tmp_path, HEADER + "\n".join(lines) + "\n"), ROOT / corners.LIMITS)
    assert missed == ["node DC (mV): 1 of 4 samples"]
    printed = capsys.readouterr().out
    assert "110" in printed and "-1.5" in printed


# what make typ says it simulated

def typ_logs(folder, closing):
    for bench in typ.BENCHES:
        (folder / f"{bench}.log").write_text(f"{bench} typ: x=1\n{closing}\n")


def test_typ_names_the_extracted_core_and_dac(tmp_path):
    typ_logs(tmp_path, "Not a sign-off. Schematic of klavo_bias, klavo_cmfb; runs in build/typ/x/spec")
    assert typ.simulated_from(tmp_path) == (
        "klavo_core from its extraction; klavo_dac from its extraction; klavo_bias, klavo_cmfb from their schematics")


def test_typ_names_the_extracted_core(tmp_path):
    typ_logs(tmp_path, "Not a sign-off. Schematic of klavo_dac, klavo_bias, klavo_cmfb; runs in build/typ/x/spec")
    assert typ.simulated_from(tmp_path) == (
        "klavo_core from its extraction; klavo_bias, klavo_cmfb, klavo_dac from their schematics")


def test_typ_names_a_schematic_core(tmp_path):
    typ_logs(tmp_path, "Not a sign-off. Schematic of klavo_core, klavo_dac, klavo_bias, klavo_cmfb; runs in build/typ/x/spec")
    assert typ.simulated_from(tmp_path) == "klavo_bias, klavo_cmfb, klavo_core, klavo_dac from their schematics"


def test_typ_names_every_block_extracted(tmp_path):
    typ_logs(tmp_path, "Not a sign-off. Configured netlists; runs in build/typ/x/spec")
    assert typ.simulated_from(tmp_path) == (
        "klavo_core from its extraction; klavo_dac from its extraction; klavo_bias from its extraction; "
        "klavo_cmfb from its extraction")


def test_typ_log_without_the_closing_line_fails(tmp_path):
    typ_logs(tmp_path, "")
    with pytest.raises(CornerError, match="does not say"):
        typ.simulated_from(tmp_path)

"""The benches' post-processing on signals with a known answer."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from klavo import benchpost, measure, spice

CASES = Path(__file__).parent / "cases"
BENCHES = Path(__file__).parent.parent / "benches"


# floating-gate corner

def highpass(frequency, corner, gain=0.45):
    s = 1j * frequency / corner
    return gain * s / (1 + s)


def test_corner_of_a_first_order_highpass():
    frequency = np.logspace(0, 6, 121)
    node = np.ones_like(frequency, dtype=complex)
    found = benchpost.highpass_corner(frequency, highpass(frequency, 300.0), node)
    assert found == pytest.approx(300.0, rel=0.01)


def test_corner_ignores_points_where_the_node_is_silent():
    frequency = np.logspace(0, 6, 121)
    node = np.where(frequency < 3, 1e-6, 1.0).astype(complex)
    gate = highpass(frequency, 300.0) * node
    gate[frequency < 3] = 0.45  # another path, which must not count as coupling
    assert benchpost.highpass_corner(frequency, gate, node) == pytest.approx(300.0, rel=0.01)


def test_corner_already_passed_fails():
    frequency = np.logspace(2, 6, 81)
    node = np.ones_like(frequency, dtype=complex)
    with pytest.raises(measure.MeasureError, match="already within 3 dB"):
        benchpost.highpass_corner(frequency, highpass(frequency, 10.0), node)


# gate probes typed into the fg and startup decks

def load_generator():
    found = importlib.util.spec_from_file_location("gen_probes", BENCHES / "gen_probes.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


GEN_PROBES = load_generator()


@pytest.mark.parametrize("deck", sorted(GEN_PROBES.PROBES))
def test_typed_probes_are_up_to_date(deck):
    text = (BENCHES / deck).read_text()
    assert GEN_PROBES.typed(deck, text) == text, "run python3 benches/gen_probes.py"


def test_typed_probes_are_the_gates_that_benchpost_reads():
    assert sorted(GEN_PROBES.CELLS) == sorted(benchpost.INPUTS)
    assert sorted(GEN_PROBES.INVERTERS) == sorted(benchpost.INVERTER_INPUT)


def test_typed_probes_need_an_end_line():
    with pytest.raises(ValueError, match="no end line"):
        GEN_PROBES.typed("fg.spice", GEN_PROBES.BEGIN + "\nwrdata stale.txt v(ap)\n")


# start-up: supply ramp, release and three loads

SETTLE_S = 512 * 100e-9


def startup_run(folder, gate_offset=0.003, late_span_s=None):
    """Files of a start-up run on the deck's 0.5 us grid, with every gate gate_offset from its line.

    In late_span_s (start, stop) one node sits 200 mV off mid-supply.
    """
    time = np.arange(0, benchpost.LOADS_S[-1] + 100.5e-6, 0.5e-6)
    supply = np.clip(time / benchpost.SUPPLY_UP_S, 0, 1) * 1.2
    half = supply / 2
    settle = np.where(time < 20e-6 + SETTLE_S, supply, 0.0)
    load = np.zeros_like(time)
    nodes = [half.copy() for _ in range(4)]
    for start in benchpost.LOADS_S:
        settle[(time > start) & (time < start + SETTLE_S)] = 1.2
        load[(time > start) & (time < start + 0.1e-6)] = 1.2
        nodes[0][(time > start) & (time <= start + 2e-6)] += 0.3
    if late_span_s is not None:
        nodes[1][(time >= late_span_s[0]) & (time < late_span_s[1])] += 0.2
    np.savetxt(folder / "startup-nodes.txt", np.column_stack([time, supply, half, settle, load, *nodes]))
    vbn = np.full_like(time, 0.4)
    vbp = np.full_like(time, 0.7)
    for cell in benchpost.INPUTS:
        for inverter in benchpost.INVERTER_INPUT:
            np.savetxt(folder / f"startup-{cell}-{inverter}.txt",
                       np.column_stack([time, vbn, vbn + gate_offset, vbp, vbp - gate_offset]))


def test_startup_figures(tmp_path):
    startup_run(tmp_path)
    figures = benchpost.startup(tmp_path)
    assert figures["settle_ms"] == pytest.approx(0, abs=1e-3)
    for name in ("0", "127", "18"):
        assert figures[f"step_{name}_us"] == pytest.approx(2, abs=0.5)
    assert figures["gate_release_mv"] == pytest.approx(3)


def test_startup_late_excursion_counts(tmp_path):
    start = benchpost.LOADS_S[1] + 79.8e-6
    startup_run(tmp_path, late_span_s=(start, start + 0.5e-6))
    assert benchpost.startup(tmp_path)["step_127_us"] == pytest.approx(80, abs=0.5)


def test_startup_window_ending_outside_the_band_fails(tmp_path):
    startup_run(tmp_path, late_span_s=(benchpost.LOADS_S[2] - 5e-6, benchpost.LOADS_S[2] + 5e-6))
    with pytest.raises(measure.MeasureError, match="where its window ends"):
        benchpost.startup(tmp_path)


def pwl_edges(deck, source):
    """Times at which a pwl source of the deck rises from 0, in seconds."""
    text = re.sub(r"\n\+", " ", (BENCHES / deck).read_text())
    line = next(line for line in text.splitlines() if line.split()[:1] == [source])
    words = re.search(r"pwl\((.*)\)", line).group(1).split()
    points = [(float(time.rstrip("u")) * 1e-6, value) for time, value in zip(words[::2], words[1::2])]
    return [time for (_, before), (time, after) in zip(points, points[1:]) if before == "0" and after != "0"]


def test_startup_loads_are_where_benchpost_looks():
    edges = pwl_edges("startup.spice", "VLOAD")
    assert len(edges) == len(benchpost.LOADS_S)
    for edge, start in zip(edges, benchpost.LOADS_S):
        assert 0 <= edge - start < 1e-6


# common-mode loop gain from two injections

def injections(frequency, gain, return_admittance, diode_admittance):
    """The two runs of the cmfb bench for a loop with a Norton output and a known load."""
    run_v = []
    run_i = []
    for g, y_x, y_y in zip(gain, return_admittance, diode_admittance):
        # series 1 V (diode side minus return side): y_y v_y + y_x v_x - g v_y = 0, v_y = v_x + 1
        v_x = (g - y_y) / (y_x + y_y - g)
        v_y = v_x + 1
        series = -(y_y * v_y)  # source current, diode side to return side
        run_v.append((v_x, v_y, series))
        # 1 A into the diode side, series source shorted
        v = 1 / (y_x + y_y - g)
        run_i.append((v, v, -(y_y * v - 1)))
    return [np.array(column) for column in zip(*run_v)], [np.array(column) for column in zip(*run_i)]


def test_loop_gain_is_recovered():
    frequency = np.logspace(0, 8, 161)
    s = 2j * np.pi * frequency
    gain = -1e-5 / (1 + s / (2 * np.pi * 1e3))
    return_admittance = 1e-9 + s * 1e-15
    diode_admittance = 1e-7 + s * 1e-12
    run_v, run_i = injections(frequency, gain, return_admittance, diode_admittance)
    expected = -gain / (return_admittance + diode_admittance)
    assert np.allclose(benchpost.loop_gain(run_v, run_i), expected, rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 9, 901)
    s = 2j * np.pi * frequency
    loop = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))
    margin, crossing = benchpost.phase_margin(frequency, loop)
    # unity near 786 kHz, where the second pole takes 38 degrees
    assert margin == pytest.approx(51.8, abs=0.5)
    assert crossing == pytest.approx(786e3, rel=0.02)


def test_phase_margin_rejects_positive_feedback():
    frequency = np.logspace(0, 9, 901)
    s = 2j * np.pi * frequency
    loop = -1000 / (1 + s / (2 * np.pi * 1e3))
    with pytest.raises(measure.MeasureError, match="negatively"):
        benchpost.phase_margin(frequency, loop)


# tones and spectra

def test_tone_amplitude():
    time = np.linspace(0, 20e-6, 4001)
    value = 0.3 * np.sin(2 * np.pi * 100e3 * time + 0.4) + 0.01 * np.sin(2 * np.pi * 4e6 * time)
    assert benchpost.tone_amplitude(time, value, 100e3, 1) == pytest.approx(0.3, rel=1e-3)
    assert benchpost.tone_amplitude(time, value, 4e6, 40) == pytest.approx(0.01, rel=1e-2)


def test_tone_amplitude_needs_the_periods():
    time = np.linspace(0, 5e-6, 1001)
    with pytest.raises(measure.MeasureError, match="shorter"):
        benchpost.tone_amplitude(time, np.sin(2 * np.pi * 100e3 * time), 100e3, 1)


# noise breakdown

def test_noise_breakdown_sums_device_totals(tmp_path):
    (tmp_path / "noise_breakdown.txt").write_text((CASES / "noise_breakdown.txt").read_text())
    figures = benchpost.noise(tmp_path)
    assert figures["noise_total_uvrms"] == pytest.approx(5.0)
    assert figures["noise_transconductors_uvrms"] == pytest.approx(4.0)
    assert figures["noise_pseudo_resistors_uvrms"] == pytest.approx(3.0)
    assert figures["noise_devices_uvrms"] == pytest.approx(5.0)


def test_noise_breakdown_garbled_fails(tmp_path):
    text = (CASES / "noise_breakdown.txt").read_text().replace("3.0e-06", "3.0e-0x")
    (tmp_path / "noise_breakdown.txt").write_text(text)
    with pytest.raises(spice.SpiceError, match="not a figure"):
        benchpost.noise(tmp_path)


def test_noise_breakdown_missing_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="never written"):
        benchpost.noise(tmp_path)


def test_noise_breakdown_counts_both_devices_of_each_pair(tmp_path):
    (tmp_path / "noise_breakdown.txt").write_text(
        "inoise_total = 5.0e-06\n"
        "inoise_total_n.xdut.xcore.xgm1.x1.xrnc.nsg13_lv_pmos = 2.0e-06\n"
        "inoise_total_n.xdut.xcore.xgm1.x1.xrpc.nsg13_lv_nmos = 2.0e-06\n"
        "inoise_total_n.xdut.xcore.xgm1.x1.xrn.nsg13_lv_nmos = 1.0e-06\n"
        "inoise_total_n.xdut.xcore.xgm1.x1.xmn.nsg13_lv_nmos = 4.0e-06\n")
    figures = benchpost.noise(tmp_path)
    assert figures["noise_pseudo_resistors_uvrms"] == pytest.approx(3.0)
    assert figures["noise_transconductors_uvrms"] == pytest.approx(4.0)


def test_noise_breakdown_finds_extracted_pseudo_resistors(tmp_path):
    (tmp_path / "noise_breakdown.txt").write_text(
        "inoise_total = 5.0e-06\n"
        "inoise_total_n.xdut.xcore.x7.nsg13_lv_nmos = 3.0e-06\n"
        "inoise_total_n.xdut.xcore.x8.nsg13_lv_nmos = 4.0e-06\n")
    (tmp_path / "cells.spice").write_text(
        ".subckt klavo_core a b\n"
        "X7 a b b b sg13_lv_nmos w=0.3u l=36u\n"
        "X8 a b b b sg13_lv_nmos w=1.875u l=3u\n"
        ".ends klavo_core\n"
        "X9 a b b b sg13_lv_nmos w=0.3u l=36u\n")
    figures = benchpost.noise(tmp_path)
    assert figures["noise_pseudo_resistors_uvrms"] == pytest.approx(3.0)
    assert figures["noise_transconductors_uvrms"] == pytest.approx(4.0)


# one cell under the rated tone

def rectify_run(folder, shift, start=3e-3, stop=8e-3, log=True):
    """rectify.txt of a cell whose g rises by the fraction shift after the tone starts, with its gates
    walking 5 mV to their quiescent point before it, and run.log with the tone's start. Over the last
    millisecond the samples crowd on the rising half of each period, as a solver's time steps can."""
    coarse = np.arange(0, stop, 100e-9)
    rising = (np.sin(2 * np.pi * 100e3 * coarse) > 0) & (coarse > stop - 1e-3)
    crowded = coarse[rising][:, None] + np.arange(1, 10)[None, :] * 10e-9
    time = np.unique(np.concatenate((coarse, crowded.ravel(), [stop])))
    on = time >= start
    voltage = np.where(on, 0.5 * np.sin(2 * np.pi * 100e3 * (time - start)), 0.0)
    rise = np.where(on, 1 - np.exp(-(time - start) / 0.5e-3), 0.0)
    swing = 0.02 * np.sin(2 * np.pi * 100e3 * time)
    current = 40e-6 * (1 + shift * rise) * voltage
    walk = -5e-3 * (1 - np.exp(-time / 0.5e-3))
    np.savetxt(folder / "rectify.txt", np.column_stack([time, current, voltage, walk + 2e-3 * rise + swing,
                                                         -walk - 1e-3 * rise - swing]))
    if log:
        (folder / "run.log").write_text(f"tone_start_ms = {start * 1e3:g}\n")


@pytest.mark.parametrize("shift", [0.03, -0.02])
def test_rectify_shift_from_the_tone_start(tmp_path, shift):
    rectify_run(tmp_path, shift)
    figures = benchpost.rectify(tmp_path)
    assert figures["g_shift_pct"] == pytest.approx(100 * shift, abs=0.05)
    assert figures["gate_n_shift_mv"] == pytest.approx(2.0, abs=0.05)
    assert figures["gate_p_shift_mv"] == pytest.approx(-1.0, abs=0.05)


def test_rectify_needs_the_tone_start(tmp_path):
    rectify_run(tmp_path, 0.03, log=False)
    with pytest.raises(spice.SpiceError):
        benchpost.rectify(tmp_path)


def test_rectify_tone_too_short_fails(tmp_path):
    rectify_run(tmp_path, 0.03, start=3e-3, stop=3.1e-3)
    with pytest.raises(measure.MeasureError, match="too short"):
        benchpost.rectify(tmp_path)


# cutoff under the rated tone

def biquad(frequency, f0, q=0.7):
    s = 1j * frequency / f0
    return 1 / (s**2 + s / q + 1)


def tone_run(path, tones, amplitudes, f0_start, f0_end):
    """Output and source of a filter whose cutoff steps from f0_start to f0_end at 1 ms."""
    time = np.linspace(0, 2e-3, 160001)
    source = sum(a * np.sin(2 * np.pi * f * time) for a, f in zip(amplitudes, tones))
    output = np.zeros_like(time)
    for f0, span in ((f0_start, time < 1e-3), (f0_end, time >= 1e-3)):
        gain = biquad(tones, f0)
        output[span] = sum(a * np.abs(g) * np.sin(2 * np.pi * f * time[span] + np.angle(g))
                           for a, f, g in zip(amplitudes, tones, gain))
    np.savetxt(path, np.column_stack([time, output, source]))


def rectify_filter_run(folder, f0_small, f0_rated, f0_reference=None, probes=(705e3, 1405e3), log=True):
    """Files of a rectify-filter run: .ac at f0_small, probes alone at f0_reference, and the tone's run
    stepping from f0_small to f0_rated at 1 ms."""
    tones = np.array([benchpost.RATED_HZ, *probes])
    frequency = np.logspace(4, np.log10(3e7), 301)
    h = biquad(frequency, f0_small)
    np.savetxt(folder / "rectify_filter_ac.txt", np.column_stack([frequency, h.real, h.imag]))
    reference = f0_small if f0_reference is None else f0_reference
    tone_run(folder / "rectify_filter_reference.txt", tones, [0.0, 0.02, 0.02], f0_small, reference)
    tone_run(folder / "rectify_filter.txt", tones, [0.25, 0.02, 0.02], f0_small, f0_rated)
    lines = [f"probe_low_hz = {probes[0]:g}", f"probe_high_hz = {probes[1]:g}"] if log else []
    (folder / "run.log").write_text("\n".join(["code_1mhz = 17", *lines, ""]))


@pytest.mark.parametrize("f0_small, f0_rated", [(1e6, 1.05e6), (1.05e6, 1e6)])
def test_rectify_filter_shift(tmp_path, f0_small, f0_rated):
    rectify_filter_run(tmp_path, f0_small, f0_rated)
    figures = benchpost.rectify_filter(tmp_path)
    assert figures["f0_shift_pct"] == pytest.approx(100 * (f0_rated / f0_small - 1), abs=0.05)
    assert figures["f0_shift_early_pct"] == pytest.approx(0, abs=0.05)
    assert figures["f0_rated_early_khz"] == pytest.approx(figures["f0_small_fit_khz"], rel=1e-3)
    assert figures["f0_small_khz"] == pytest.approx(figures["f0_small_fit_khz"], rel=2e-3)


def test_rectify_filter_shift_is_taken_against_the_probes_alone(tmp_path):
    rectify_filter_run(tmp_path, 1e6, 1.06e6, f0_reference=1.02e6)
    figures = benchpost.rectify_filter(tmp_path)
    assert figures["f0_shift_pct"] == pytest.approx(100 * (1.06 / 1.02 - 1), abs=0.05)
    assert figures["f0_reference_khz"] / figures["f0_small_fit_khz"] == pytest.approx(1.02, rel=1e-3)


def test_rectify_filter_probe_on_a_harmonic_fails(tmp_path):
    rectify_filter_run(tmp_path, 1e6, 1e6, probes=(700e3, 1405e3))
    with pytest.raises(measure.MeasureError, match="harmonic"):
        benchpost.rectify_filter(tmp_path)


def test_rectify_filter_needs_its_probes(tmp_path):
    rectify_filter_run(tmp_path, 1e6, 1e6, log=False)
    with pytest.raises(spice.SpiceError, match="probe_low_hz is missing"):
        benchpost.rectify_filter(tmp_path)


def test_rectify_filter_truncated_run_fails(tmp_path):
    rectify_filter_run(tmp_path, 1e6, 1e6)
    lines = (tmp_path / "rectify_filter.txt").read_text().splitlines()
    (tmp_path / "rectify_filter.txt").write_text("\n".join(lines[:50]) + "\n")
    with pytest.raises((spice.SpiceError, measure.MeasureError)):
        benchpost.rectify_filter(tmp_path)


def fg_run(folder, corner_hz, high=None, low=None):
    """fg files in which every gate has corner_hz, one gate high[2] at high[0..1] and one low likewise."""
    frequency = np.logspace(1, 7, 241)
    nodes = np.ones((len(benchpost.NODES), frequency.size), dtype=complex)
    for label in ("0", "127", "setting"):
        columns = [frequency] + [part for node in nodes for part in (node.real, node.imag)]
        np.savetxt(folder / f"fg-{label}-nodes.txt", np.column_stack(columns))
        for cell in benchpost.INPUTS:
            for inverter in benchpost.INVERTER_INPUT:
                corners = [corner_hz, corner_hz]
                for case in (high, low):
                    if case and (label, cell, inverter) == case[:3]:
                        corners[0] = case[3]
                gate_n, gate_p = (highpass(frequency, corner) for corner in corners)
                np.savetxt(folder / f"fg-{label}-{cell}-{inverter}.txt",
                           np.column_stack([frequency, gate_n.real, gate_n.imag, gate_p.real, gate_p.imag]))


def test_fg_gives_the_highest_and_the_lowest_corner(tmp_path):
    fg_run(tmp_path, 400.0, high=("127", "xgm2", "x4", 2500.0), low=("0", "xgm4", "x1", 120.0))
    figures = benchpost.fg(tmp_path)
    assert figures["corner_khz"] == pytest.approx(2.5, rel=0.02)
    assert figures["corner_127_khz"] == pytest.approx(2.5, rel=0.02)
    assert figures["corner_setting_khz"] == pytest.approx(0.4, rel=0.02)
    assert figures["corner_lowest_khz"] == pytest.approx(0.12, rel=0.02)


def ac_run(folder, settings):
    frequency = np.logspace(np.log10(5e3), np.log10(30e6), 300)
    for label, (f0, q, gain) in settings.items():
        s = 1j * frequency / f0
        h = gain / (s**2 + s / q + 1)
        np.savetxt(folder / f"ac_{label}.txt", np.column_stack([frequency, h.real, h.imag]))


def test_ac_gives_q_and_gain_at_each_setting(tmp_path):
    ac_run(tmp_path, {"1mhz": (1e6, 0.70, 1.0), "400khz": (4e5, 0.53, 0.86), "2mhz": (2e6, 0.79, 1.04)})
    figures = benchpost.ac(tmp_path)
    assert figures["q_1mhz"] == pytest.approx(0.70, rel=1e-3)
    assert figures["q_400khz"] == pytest.approx(0.53, rel=1e-3)
    assert figures["q_2mhz"] == pytest.approx(0.79, rel=1e-3)
    # |H| at 10 kHz, where the 400 kHz response has barely begun to fall
    at_reference = lambda f0, q, gain: 20 * np.log10(abs(gain / (1 - (10e3 / f0) ** 2 + 1j * 10e3 / f0 / q)))
    assert figures["gain_400khz_db"] == pytest.approx(at_reference(4e5, 0.53, 0.86), abs=0.01)
    assert figures["gain_2mhz_db"] == pytest.approx(at_reference(2e6, 0.79, 1.04), abs=0.01)
    assert figures["f0_fit_400khz_khz"] == pytest.approx(400, rel=1e-3)


def test_ac_needs_every_setting(tmp_path):
    ac_run(tmp_path, {"1mhz": (1e6, 0.70, 1.0), "400khz": (4e5, 0.53, 0.86)})
    with pytest.raises(spice.SpiceError):
        benchpost.ac(tmp_path)


def shape_run(folder, law, settings=None):
    count = len(benchpost.SHAPE_BANDS) * len(benchpost.SHAPE_CODES) if settings is None else settings
    (folder / "run.log").write_text(f"settings = {count}\n")
    frequency = np.logspace(np.log10(5e3), np.log10(30e6), 300)
    for band in benchpost.SHAPE_BANDS:
        for code in benchpost.SHAPE_CODES:
            f0, q, gain = law(band, code)
            s = 1j * frequency / f0
            h = gain / (s**2 + s / q + 1)
            np.savetxt(folder / f"shape_band{band}_code{code}.txt", np.column_stack([frequency, h.real, h.imag]))


def shape_law(band, code):
    # cutoff rises with the code, four times the current in band 0; Q and gain follow the cutoff
    f0 = 60e3 * ((2 + code) * (4 if band == 0 else 1) / 2) ** 0.7
    return f0, 0.5 + 0.1 * np.log10(f0 / 400e3), 10 ** ((-1.5 + 2.5 * np.log10(f0 / 400e3)) / 20)


def test_shape_finds_the_extremes_inside_the_range(tmp_path):
    shape_run(tmp_path, shape_law)
    figures = benchpost.shape(tmp_path)
    rows = [line.split(",") for line in (tmp_path / "shape.csv").read_text().splitlines()[1:]]
    inside = [(float(q), float(gain)) for _, _, f0, q, gain in rows if 400e3 <= float(f0) <= 2e6]
    assert figures["settings_inside"] == len(inside) > 4
    assert figures["q_min"] == pytest.approx(min(q for q, _ in inside), rel=1e-4)
    assert figures["q_max"] == pytest.approx(max(q for q, _ in inside), rel=1e-4)
    assert figures["q_min"] < 0.52 < 0.55 < figures["q_max"]
    assert figures["gain_min_db"] < -1.0 < 0 < figures["gain_max_db"]


def test_shape_refuses_a_deck_with_other_codes(tmp_path):
    shape_run(tmp_path, shape_law, settings=36)
    with pytest.raises(measure.MeasureError, match="code lists differ"):
        benchpost.shape(tmp_path)


def test_shape_needs_every_setting(tmp_path):
    shape_run(tmp_path, shape_law)
    (tmp_path / "shape_band0_code64.txt").unlink()
    with pytest.raises(spice.SpiceError):
        benchpost.shape(tmp_path)


def test_post_refuses_a_run_whose_analysis_failed(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text((CASES / "ngspice_failed_analysis.log").read_text())
    assert benchpost.main(["ac"]) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "analysis failed" in printed.err


def test_post_needs_the_log_of_its_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchpost.main(["ac"]) == 1
    assert "run.log does not exist" in capsys.readouterr().err

"""The benches' post-processing on signals with a known answer."""

from pathlib import Path

import numpy as np
import pytest

from klavo import benchpost, measure, spice

CASES = Path(__file__).parent / "cases"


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

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from klavo import model, modelbench, trim
from klavo.model import Biquad, Filter, ModelError
from klavo.modelbench import BenchError

CASES = Path(__file__).parent / "cases"

# |H| of a Butterworth pair is 3 dB down (not 3.01) at f0 (10^0.3 - 1)^(1/4),
# within a few ppm of where it falls 3 dB below its level at 50 kHz
BUTTERWORTH_3DB = (10 ** 0.3 - 1) ** 0.25


def ideal(f0=1e6, c_b=14e-12, ratio=0.5):
    """A biquad with no node conductance: Q = sqrt(C_A / C_B)."""
    c_a = ratio * c_b
    g = 2 * math.pi * f0 * math.sqrt(c_a * c_b)
    return Biquad(g1=g, g2=g, g3=g, g4=g, c_a=c_a, c_b=c_b, g_a=0.0, g_b=0.0)


def params(name="model_params_ideal.json"):
    return json.loads((CASES / name).read_text())


# the biquad's equations

def test_butterworth_cutoff_and_q():
    biquad = ideal()
    assert biquad.q() == pytest.approx(math.sqrt(0.5), rel=1e-9)
    assert biquad.ideal_f0() == pytest.approx(1e6, rel=1e-9)
    assert biquad.f0() == pytest.approx(1e6 * BUTTERWORTH_3DB, rel=1e-5)
    assert abs(biquad.response(1e3)) == pytest.approx(1.0, rel=1e-6)


def test_twice_the_transconductance_doubles_the_cutoff():
    biquad = ideal()
    doubled = dataclasses.replace(biquad, g1=2 * biquad.g1, g2=2 * biquad.g2, g3=2 * biquad.g3, g4=2 * biquad.g4)
    assert doubled.f0() == pytest.approx(2e6 * BUTTERWORTH_3DB, rel=1e-5)


def test_swapped_capacitors_move_q_and_the_cutoff():
    biquad = ideal()
    swapped = dataclasses.replace(biquad, c_a=biquad.c_b, c_b=biquad.c_a)
    assert swapped.q() == pytest.approx(math.sqrt(2), rel=1e-9)
    assert swapped.ideal_f0() == pytest.approx(1e6, rel=1e-9)
    # Q = 1.41 peaks: |H| at 50 kHz is 0.0163 dB up, and 3 dB below that lies at f0 sqrt(1.995107)
    assert swapped.f0() / 1e6 == pytest.approx(1.412482, abs=1e-5)


def test_node_conductance_lowers_q_and_the_passband():
    biquad = dataclasses.replace(ideal(), g_a=0.2 * ideal().g1)
    assert biquad.q() < 0.6
    assert abs(biquad.response(1e3)) == pytest.approx(1.0, rel=1e-6)
    loaded = dataclasses.replace(ideal(), g_b=0.1 * ideal().g1)
    g = loaded.g1
    assert abs(loaded.response(1.0)) == pytest.approx(g ** 2 / (g ** 2 + 0.1 * g * g), rel=1e-6)


def test_noise_at_low_frequency_is_four_cells_over_g_squared():
    biquad = ideal()
    density = biquad.input_noise_density(np.array([1.0]), 1e-22, 0.0, 0.0, 300.0)
    assert density[0] == pytest.approx(4e-22 / biquad.g1 ** 2, rel=1e-6)
    with_sense = biquad.input_noise_density(np.array([1.0]), 0.0, 1e-5, 0.0, 300.0)
    assert with_sense[0] == pytest.approx(8 * model.BOLTZMANN * 300.0 * 1e-5 / biquad.g1 ** 2, rel=1e-6)


def test_hd3_rises_12_db_for_twice_the_amplitude():
    biquad = ideal()
    g3 = -2.0 * biquad.g1
    low = biquad.hd3(300e3, 0.05, g3)
    high = biquad.hd3(300e3, 0.1, g3)
    assert high - low == pytest.approx(20 * math.log10(4), abs=0.01)


def test_hd3_matches_a_time_domain_solution():
    biquad = dataclasses.replace(ideal(), g_a=0.05 * ideal().g1)
    g, g3 = biquad.g1, -3.0 * biquad.g1
    frequency, amplitude = 300e3, 0.1

    def cell(x):
        return g * x + g3 * x ** 3

    def slope(t, state):
        a, b = state
        u = amplitude * math.cos(2 * math.pi * frequency * t)
        into_a = cell(u) + cell(-a) + cell(-b) - biquad.g_a * a
        return [into_a / biquad.c_a, cell(a) / biquad.c_b]

    period = 1 / frequency
    periods = 40
    solution = solve_ivp(slope, (0, periods * period), [0.0, 0.0], method="DOP853", rtol=1e-11, atol=1e-14,
                         max_step=period / 50, dense_output=True)
    time = (periods - 8) * period + 8 * period * np.arange(4096) / 4096
    spectrum = np.abs(np.fft.rfft(solution.sol(time)[1]))
    simulated = 20 * math.log10(spectrum[24] / spectrum[8])
    assert biquad.hd3(frequency, amplitude, g3) == pytest.approx(simulated, abs=0.3)


# fits of block data

def test_gain_law_recovers_a_known_law():
    current = 62.5e-9 * np.array([2, 3, 4, 6, 10, 18, 34, 66, 129])
    x = np.log(current / 1e-6)
    g = current * np.exp(3.9 - 0.3 * x - 0.02 * x ** 2 + 0.001 * x ** 3)
    coefficients = model.fit_gain_law(current, g)
    assert coefficients == pytest.approx([3.9, -0.3, -0.02, 0.001], abs=1e-9)
    assert model.gain_law(coefficients, 2e-6) == pytest.approx(
        2e-6 * math.exp(3.9 - 0.3 * math.log(2) - 0.02 * math.log(2) ** 2 + 0.001 * math.log(2) ** 3), rel=1e-9)


@pytest.mark.parametrize("current, g", [([1e-7, 2e-7], [1e-5, 2e-5]), ([1e-7, 2e-7, 3e-7, 4e-7, -1e-7], [1e-5] * 5),
                                        ([1e-7, 1e-7, 2e-7, 3e-7, 4e-7], [1e-5] * 5)])
def test_gain_law_refuses_bad_data(current, g):
    with pytest.raises(ModelError):
        model.fit_gain_law(current, g)


def test_polynomial_fit_recovers_its_coefficients():
    current = np.array([1e-7, 3e-7, 1e-6, 3e-6, 8e-6])
    x = np.log(current / 1e-6)
    y = -3e-6 + 1e-6 * x - 2e-7 * x ** 2
    assert model.fit_poly(current, y) == pytest.approx([-3e-6, 1e-6, -2e-7, 0.0], abs=1e-15)
    assert model.poly([1.0, 2.0], 1e-6 * math.e) == pytest.approx(3.0)


def test_cell_noise_fit_recovers_its_terms():
    frequency = np.logspace(3, 7, 41)
    density = model.cell_noise(frequency, 4e-24, 2e-19, 5e-20, 316.0)
    white, flicker, gate, corner = model.fit_cell_noise(frequency, density)
    assert white == pytest.approx(4e-24, rel=1e-3)
    assert flicker == pytest.approx(2e-19, rel=1e-2)
    assert corner == pytest.approx(316.0, rel=0.05)


# a tone from t = 0, and one that starts 6 us into the transient, as the cell bench's does
@pytest.mark.parametrize("delay", [0.0, 6e-6])
@pytest.mark.parametrize("sign", [1, -1])
def test_third_order_term_and_its_sign(sign, delay):
    frequency, amplitude, g, g3 = 100e3, 0.125, 80e-6, sign * 2e-4
    time = np.linspace(0, 30e-6, 3001)
    v = amplitude * np.sin(2 * math.pi * frequency * (time - delay))
    found, first = model.third_order(time, g * v + g3 * v ** 3, amplitude, frequency, 2)
    assert found == pytest.approx(g3, rel=1e-3)
    assert first == pytest.approx(g + 0.75 * g3 * amplitude ** 2, rel=1e-4)


def test_third_order_needs_whole_periods():
    time = np.linspace(0, 12e-6, 200)
    with pytest.raises(ModelError):
        model.third_order(time, np.sin(time), 0.1, 100e3, 2)


# the filter from its parameters

def test_filter_from_known_parameters():
    filter_model = Filter(params())
    assert filter_model.itune(0) == pytest.approx(125e-9)
    assert filter_model.itune(5) == pytest.approx(125e-9 + 62.5e-9 + 250e-9)
    assert filter_model.itune(127) == pytest.approx(125e-9 + 127 * 62.5e-9)
    # code 14 draws 1 uA, so g = 60 uS and f0 = g / (2 pi sqrt(7 pF 14 pF))
    biquad = filter_model.biquad(14)
    assert biquad.g1 == pytest.approx(60e-6, rel=1e-9)
    assert biquad.q() == pytest.approx(math.sqrt(0.5), rel=1e-9)
    f0 = 60e-6 / (2 * math.pi * math.sqrt(98e-24))
    assert filter_model.f0(14) == pytest.approx(f0 * BUTTERWORTH_3DB, rel=1e-5)


def test_low_band_dac_law():
    filter_model = Filter(params())
    assert filter_model.itune(0, band=1) == pytest.approx(31.25e-9)
    assert filter_model.itune(5, band=1) == pytest.approx(31.25e-9 + 15.625e-9 + 62.5e-9)
    assert filter_model.itune(127, band=1) == pytest.approx(129 * 15.625e-9)
    # band 1's code 62 draws the 1 uA of band 0's code 14, and a quarter of it at code 14
    assert filter_model.f0(62, band=1) == pytest.approx(filter_model.f0(14), rel=1e-9)
    assert filter_model.biquad(14, band=1).g1 == pytest.approx(60e-6 / 4, rel=1e-9)


def test_output_conductance_follows_g():
    ratio = params()
    ratio["law"]["output_conductance_over_g"] = [-0.1]
    filter_model = Filter(ratio)
    for band, code, g in ((0, 14, 60e-6), (1, 14, 15e-6), (1, 62, 60e-6)):
        biquad = filter_model.biquad(code, band)
        assert biquad.g_b == pytest.approx(-0.1 * g, rel=1e-9)
        assert biquad.g_a == pytest.approx(-0.3 * g, rel=1e-9)


@pytest.mark.parametrize("band, code", [(0, 128), (0, -1), (1, 128), (2, 0), (-1, 0)])
def test_filter_refuses_a_setting_outside_the_register(band, code):
    with pytest.raises(ModelError):
        Filter(params()).itune(code, band)


@pytest.mark.parametrize("name", ["model_params_no_dac.json", "model_params_truncated.json", "missing.json"])
def test_missing_or_garbled_parameters_fail(name):
    with pytest.raises(ModelError):
        Filter(model.load(CASES / name))


def test_parameters_without_the_low_band_fail():
    with pytest.raises(ModelError, match="^the parameters hold no band-1 DAC law"):
        Filter(model.load(CASES / "model_params_no_band1.json"))
    filter_model = Filter(model.load(CASES / "model_params_no_band1_spread.json"))
    with pytest.raises(ModelError, match="^the mismatch spreads hold no band-1 DAC unit"):
        next(model.draws(filter_model))


def test_low_band_needs_seven_bit_currents():
    broken = params()
    broken["dac"]["band1"]["bits_a"] = broken["dac"]["band1"]["bits_a"][:6]
    with pytest.raises(ModelError, match="band 1"):
        Filter(broken)


def test_draws_repeat_with_their_seed():
    filter_model = Filter(params())
    first = [draw["cells"] for draw in model.draws(filter_model, count=3)]
    again = [draw["cells"] for draw in model.draws(filter_model, count=3)]
    assert first == again
    assert len({cells for cells in first}) == 3


def test_draws_spread_each_band_with_its_own_unit():
    filter_model = Filter(params())
    spread = {0: [], 1: []}
    for draw in model.draws(filter_model, count=400):
        for band in (0, 1):
            _, bits = draw["dac"][band]
            spread[band].append(bits[0] / filter_model.dac[band][1][0] - 1)
    # bit 0 is a single unit: 1 % in band 0 and 2 % in band 1
    assert np.std(spread[0]) == pytest.approx(0.01, rel=0.15)
    assert np.std(spread[1]) == pytest.approx(0.02, rel=0.15)


@pytest.mark.parametrize("results, expected", [
    ([(0, 1e6, 1, 20, 0.5), (1, 1e6, 1, 21, -4.5), (1, 2e6, 0, 64, 0.1), (2, 4e5, 1, 4, 4.2)], [1, 2]),
    ([(2, 4e5, 1, 4, 4.2), (1, 2e6, 0, 64, 0.1), (1, 1e6, 1, 21, -4.5), (0, 1e6, 1, 20, 0.5)], [1, 2]),
])
def test_misses_in_both_orders(results, expected):
    assert model.misses(results) == expected


def test_trim_of_the_ideal_filter_meets_one_megahertz():
    band, code, error = Filter(params()).trim(1e6)
    assert band == 1
    assert abs(error) < 4
    assert Filter(params()).f0(code, band) == pytest.approx(1e6 * (1 + error / 100), rel=1e-9)


@pytest.mark.parametrize("scale, band", [(1 - 1e-9, 1), (1.0, 1), (1 + 1e-9, 0)])
@pytest.mark.parametrize("probes", [(0, 40, 127), (127, 40, 0)])
def test_trim_band_at_the_top_of_the_low_band(scale, band, probes):
    filter_model = Filter(params())
    top = filter_model.f0(127, band=1)
    chosen, code, _ = filter_model.trim(top * scale, probes=probes)
    assert chosen == band
    if band == 1:
        assert code == 127


def exact_tie(filter_model, band, codes):
    """A code and a target exactly halfway between its cutoff and the next code's, in floating point too."""
    for code in codes:
        low, high = filter_model.f0(code, band), filter_model.f0(code + 1, band)
        target = (low + high) / 2
        if target - low == high - target:
            return code, target
    raise AssertionError("no pair of codes has an exact midpoint")


@pytest.mark.parametrize("band, codes", [(1, range(40, 90)), (0, range(30, 60))])
def test_trim_tie_goes_to_the_lower_code_in_both_orders(band, codes):
    filter_model = Filter(params())
    code, target = exact_tie(filter_model, band, codes)
    assert trim.choose_band(filter_model.f0(127, band=1), target) == band
    assert filter_model.trim(target, probes=(0, 40, 127))[:2] == (band, code)
    assert filter_model.trim(target, probes=(127, 40, 0))[:2] == (band, code)


def test_trim_across_band_names_the_band_of_each_target():
    results = model.trim_across_band(Filter(params()), count=3)
    bands = {target: {band for _, aimed, band, _, _ in results if aimed == target} for target in model.TRIM_TARGETS_HZ}
    assert bands == {400e3: {1}, 1e6: {1}, 2e6: {0}}
    assert len(results) == 9
    assert all(abs(error) < 4 for *_, error in results)


def test_command_line_prints_four_figures(capsys):
    assert model.main(["--code", "14", "--params", str(CASES / "model_params_ideal.json")]) == 0
    printed = capsys.readouterr().out
    for name in ("f0_khz", "q", "hd3_db", "noise_uvrms"):
        assert f"\n{name} = " in printed
    assert printed.count("(model") == 4
    assert "band 0, code 14" in printed


def test_command_line_takes_the_band(capsys):
    assert model.main(["--code", "62", "--band", "1", "--params", str(CASES / "model_params_ideal.json")]) == 0
    low_band = capsys.readouterr().out
    assert model.main(["--code", "14", "--params", str(CASES / "model_params_ideal.json")]) == 0
    band_0 = capsys.readouterr().out
    f0 = [float(line.split()[2]) for text in (low_band, band_0) for line in text.splitlines()
          if line.startswith("f0_khz")]
    assert len(f0) == 2 and f0[0] == pytest.approx(f0[1])
    assert "band 1, code 62" in low_band
    with pytest.raises(SystemExit):
        model.main(["--code", "14", "--band", "2", "--params", str(CASES / "model_params_ideal.json")])


def test_command_line_fails_without_parameters(capsys, tmp_path):
    assert model.main(["--code", "14", "--params", str(tmp_path / "none.json")]) == 1


# the model bench's own readers

@pytest.mark.parametrize("predicted, simulated, worst, index", [
    ([101, 200, 294], [100, 200, 300], 2.0, 2),
    ([294, 200, 101], [300, 200, 100], 2.0, 0),
    ([98, 2000, 3000], [100, 2000, 3000], 2.0, 0),
])
def test_f0_error_is_the_worst_code_in_both_orders(predicted, simulated, worst, index):
    assert modelbench.f0_error_pct(predicted, simulated) == (pytest.approx(worst), index)


def test_f0_error_needs_a_cutoff_at_each_code():
    with pytest.raises(BenchError):
        modelbench.f0_error_pct([1.0, 2.0], [1.0])


def test_mismatch_header_swaps_every_model_section():
    text = modelbench.mismatch_header((CASES / "model_header.spice").read_text(), 7)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerCAP.lib cap_typ_mismatch" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 " in text


def test_mismatch_header_needs_a_seed():
    with pytest.raises(BenchError):
        modelbench.mismatch_header((CASES / "model_header_no_seed.spice").read_text(), 7)


def test_core_wiring_of_an_extracted_core():
    wiring = modelbench.core_wiring(CASES / "model_core_extracted.spice", gates=2)
    assert wiring["extracted"]
    assert wiring["c_wire_a_f"] == pytest.approx(140e-15)
    assert wiring["c_wire_b_f"] == pytest.approx(212e-15)
    assert wiring["c_gate_wire_f"] == pytest.approx(14e-15)


def test_core_wiring_counts_the_floating_gates():
    with pytest.raises(BenchError):
        modelbench.core_wiring(CASES / "model_core_extracted.spice")


def test_core_wiring_of_a_schematic_core_is_zero():
    wiring = modelbench.core_wiring(CASES / "model_core_schematic.spice")
    assert not wiring["extracted"]
    assert wiring["c_wire_a_f"] == wiring["c_gate_wire_f"] == 0.0


def test_core_wiring_needs_the_core():
    with pytest.raises(BenchError):
        modelbench.core_wiring(CASES / "model_header.spice")


def test_garbled_or_missing_block_runs_fail(tmp_path):
    runner = modelbench.Runner(tmp_path, CASES / "model_header.spice", CASES / "model_core_schematic.spice")
    (tmp_path / "passive.ac").write_text((CASES / "model_passive_garbled.ac").read_text())
    with pytest.raises(BenchError):
        modelbench.read_passive(runner)
    text = "itune_0 = 1.25e-07\nnoise_points_0 = 41\ntone_points_0 = 1501\n"
    with pytest.raises(BenchError):
        modelbench.read_cell(runner, text, fit=((0, 0),), tone=((0, 0),), dac=())
    with pytest.raises(BenchError):
        modelbench.read_cell(runner, "itune_0 = 1.25e-07\n", fit=((0, 0),), tone=((0, 0),), dac=())
    # the low band's DAC readings are needed as well
    text += "itune_band1_0 = 3.125e-08\n"
    with pytest.raises(BenchError, match="itune_band1_4 is missing"):
        modelbench.read_cell(runner, text, fit=((0, 0),), tone=((0, 0),), dac=((1, 0), (1, 4)))


# the DAC's law in each band

def dac_readings(zero, unit):
    readings = {}
    for band, scale in ((0, 1.0), (1, 0.25)):
        readings[band, 0] = zero * scale
        readings.update({(band, 1 << bit): (zero + unit * (1 << bit)) * scale for bit in range(7)})
    return readings


def test_dac_law_of_each_band():
    readings = dac_readings(125e-9, 62.5e-9)
    zero, bits = modelbench.dac_law(readings, 1)
    assert zero == pytest.approx(31.25e-9)
    assert bits == pytest.approx([15.625e-9 * (1 << bit) for bit in range(7)])
    assert modelbench.dac_law(readings, 0)[1][6] == pytest.approx(4e-6)


def test_dac_law_needs_every_bit_of_the_band():
    readings = dac_readings(125e-9, 62.5e-9)
    del readings[1, 16]
    modelbench.dac_law(readings, 0)
    with pytest.raises(BenchError, match="band 1"):
        modelbench.dac_law(readings, 1)
    readings = dac_readings(125e-9, 62.5e-9)
    readings[1, 8] = readings[1, 0]
    with pytest.raises(BenchError, match="adds no current in band 1"):
        modelbench.dac_law(readings, 1)


def test_unit_spread_of_each_band():
    readings = dac_readings(125e-9, 62.5e-9)
    nominal = {band: modelbench.dac_law(readings, band)[1] for band in (0, 1)}
    samples = []
    for sign in (1, -1, 1, -1):
        sample = {"g_s": [1.0, 1.0, 1.0, 1.0], "c_a_f": 1.0, "c_b_f": 2.0, "dac": {}}
        for band, relative in ((0, 0.01), (1, 0.03)):
            # each bit off by the unit's spread over the square root of its units
            bits = [current * (1 + sign * relative / math.sqrt(1 << bit)) for bit, current in enumerate(nominal[band])]
            sample["dac"][band] = {"zero_a": readings[band, 0], "bits_a": bits}
        samples.append(sample)
    spread = modelbench.spreads(samples, nominal)
    assert spread["dac"]["band0"] == {"unit_rel": pytest.approx(0.01), "unit_a": pytest.approx(62.5e-9)}
    assert spread["dac"]["band1"] == {"unit_rel": pytest.approx(0.03), "unit_a": pytest.approx(15.625e-9)}


def test_block_decks_run_the_low_band():
    deck = modelbench.cell_deck()
    assert "wrdata cell_in_band1_0.ac" in deck and "wrdata cell_noise_band1_2.txt" in deck
    # every band-1 DAC code gets one operating point, the fitted ones from their fit run
    for code in (0, 1, 2, 4, 8, 16, 32, 64):
        assert deck.count(f'echo "itune_band1_{code} = ') == 1
    assert "wrdata cell_tone_band1_0.tran" in deck
    # two fit runs, six operating points and one tone
    assert deck.count("alterparam band = 1") == 2 + 6 + 1
    spread = modelbench.dac_spread_deck()
    for code in (0, 1, 2, 4, 8, 16, 32, 64):
        assert f'echo "itune_band1_{code} = ' in spread and f'echo "itune_{code} = ' in spread


# the master-slave loop

def test_loop_balance_and_its_cutoff():
    loop = model.Loop(k=4.0, c_m=16e-12, tau=1e-3, centre=1.007)
    # at p = 8 and 8 MHz the integration lasts 1 us and loses 1 us / 2 ms of the step
    assert loop.droop(8) == pytest.approx(5e-4)
    g = 4.0 * 16e-12 / 1e-6 / (1 - 5e-4)
    assert loop.output(g, 8) == pytest.approx(4.0)
    c_a, c_b = 8e-12, 16e-12
    assert loop.ideal_f0(8, c_a, c_b) == pytest.approx(4.0 * 16e-12 / math.sqrt(c_a * c_b) * 1e6 / (2 * math.pi))
    assert loop.ideal_f0(4, c_a, c_b) == pytest.approx(2 * loop.ideal_f0(8, c_a, c_b))


def test_loop_refuses_bad_figures():
    with pytest.raises(ModelError):
        model.Loop(k=0.0, c_m=16e-12, tau=1e-3, centre=1.007)
    with pytest.raises(ModelError):
        model.Loop(k=4.0, c_m=16e-12, tau=1e-3, centre=0.99)
    with pytest.raises(ModelError):
        model.loop_of({"corner": "typ"})


def law_comparator(threshold, half_step=0.5, low_band_top=0.0):
    """Band 0 runs value = code, band 1 stays below low_band_top; the centring threshold is half a step up."""
    def value(band, code):
        return low_band_top * code / 127 if band == 1 else code

    return (lambda band, code: value(band, code) > threshold,
            lambda band, code: value(band, code) > threshold + half_step)


@pytest.mark.parametrize("threshold, expected", [(37.3, 37), (37.7, 38), (37.0, 37), (0.2, 0), (126.6, 127)])
def test_search_ends_on_the_nearer_code(threshold, expected):
    assert model.sar(*law_comparator(threshold)) == (0, expected, 0)


def test_search_flags_both_ends_of_the_range():
    # band 0 never reaches the target
    assert model.sar(*law_comparator(200.0)) == (0, 127, 1)
    # band 1 is too fast even at code 0
    always = (lambda band, code: True, lambda band, code: True)
    assert model.sar(*always) == (1, 0, 1)


def test_search_takes_the_low_band_where_its_top_reaches():
    # band 1 runs 50 code / 127, a step of 0.39, so 10 lies between its codes 25 and 26, nearer 25
    too_fast, centred = law_comparator(10.0, half_step=0.2, low_band_top=50.0)
    band, code, flag = model.sar(too_fast, centred)
    assert (band, code, flag) == (1, 25, 0)


def test_tune_on_the_ideal_filter():
    filter_model = Filter(params())
    # band 1's code 62 draws 1 uA, 60 uS; the loop is set for exactly that at p = 8
    loop = model.Loop(k=4.0, c_m=60e-6 * 1e-6 / 4.0, tau=1e9, centre=1.007)
    band, code, flag, f0 = model.tune(filter_model, loop, 8)
    assert (band, code, flag) == (1, 62, 0)
    assert f0 == pytest.approx(filter_model.f0(62, band=1))
    # a comparator offset of 1 % of K V_R moves the balance by 1 %, one step of 1.6 % at code 62
    assert model.tune(filter_model, loop, 8, offset=-0.012)[1] == 61


def test_a_leaky_master_reads_slow():
    loop = model.Loop(k=7.0, c_m=11e-12, tau=1e9, centre=1.0055)
    g, time = 77e-6, 1e-6
    ideal = loop.output(g, 8)
    assert ideal == pytest.approx(g * time / 11e-12, rel=1e-6)
    # a loss of a hundredth of g over T / C_M = 1 / 7 of it loses about g_net T / (2 C_M)
    leaky = loop.output(g, 8, g_net=0.77e-6)
    assert leaky / ideal == pytest.approx(1 - 0.77e-6 * time / (2 * 11e-12), rel=1e-3)
    assert loop.output(g, 8, g_net=-0.77e-6) > ideal

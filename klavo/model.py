"""Behavioural model of the filter: the biquad's equations with parameters fitted to block runs."""

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

from klavo import measure, trim

BOLTZMANN = 1.380649e-23
CODES = np.arange(128)
BANDS = trim.BANDS
NOISE_BAND_HZ = (10e3, 1e6)
TRIM_TARGETS_HZ = (400e3, 1e6, 2e6)
TRIM_TOLERANCE_PCT = 4.0
DRAWS = 200
DRAW_SEED = 1
PARAMS = Path(__file__).with_name("model_params")


class ModelError(ValueError):
    """Parameters or block data from which the model can't be built."""


# ---- the biquad

@dataclass(frozen=True)
class Biquad:
    """Half-circuit of the biquad, every quantity a side.

    Node A holds C_A and G_A besides Gm3, node B holds C_B and G_B. Each cell
    has its own transconductance (g1 to g4), so a mismatch draw can move them
    apart. c_reverse is a cell's output-to-input capacitance, which lets the
    integrator's drive rise with frequency.
    """

    g1: float
    g2: float
    g3: float
    g4: float
    c_a: float
    c_b: float
    g_a: float
    g_b: float
    c_reverse: float = 0.0

    def node_matrix(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        y_aa = s * self.c_a + self.g3 + self.g_a
        y_ab = self.g4 + s * self.c_reverse
        y_ba = -(self.g2 + s * self.c_reverse)
        y_bb = s * self.c_b + self.g_b
        return y_aa, y_ab, y_ba, y_bb

    def solve(self, frequency, current_a, current_b):
        """Node voltages a, b for currents injected into A and B."""
        y_aa, y_ab, y_ba, y_bb = self.node_matrix(frequency)
        determinant = y_aa * y_bb - y_ab * y_ba
        a = (current_a * y_bb - y_ab * current_b) / determinant
        b = (y_aa * current_b - y_ba * current_a) / determinant
        return a, b

    def response(self, frequency):
        """H = v(B) / v(in)."""
        frequency = np.asarray(frequency, dtype=float)
        _, b = self.solve(frequency, self.g1 * np.ones_like(frequency), 0.0)
        return b

    def f0(self):
        """Where |H| falls 3 dB below its level at 50 kHz, as the ac bench measures it."""
        reference = 20 * np.log10(abs(self.response(measure.REFERENCE_HZ)))

        def excess(log_f):
            return 20 * np.log10(abs(self.response(10 ** log_f))) - reference + 3.0

        low, high = np.log10(measure.REFERENCE_HZ), np.log10(1e9)
        if excess(low) <= 0 or excess(high) >= 0:
            raise ModelError("the response does not fall 3 dB between 50 kHz and 1 GHz")
        # step up in quarter decades, so the first fall is found, not a later one
        grid = np.arange(low, high, 0.25)
        signs = [excess(x) > 0 for x in grid]
        start = next((k for k in range(1, len(grid)) if not signs[k]), None)
        bracket = (grid[start - 1], grid[start]) if start else (grid[-1], high)
        return float(10 ** brentq(excess, *bracket, xtol=1e-9))

    def ideal_f0(self):
        return float(np.sqrt(self.g2 * self.g4 / (self.c_a * self.c_b)) / (2 * np.pi))

    def q(self):
        """Q from the node conductances, with c_reverse left out."""
        w0_squared_ca_cb = self.g2 * self.g4 + self.g_b * (self.g3 + self.g_a)
        damping = self.c_a * self.g_b + self.c_b * (self.g3 + self.g_a)
        if w0_squared_ca_cb <= 0 or damping <= 0:
            raise ModelError("the biquad has no positive Q with these conductances")
        return float(np.sqrt(self.c_a * self.c_b * w0_squared_ca_cb) / damping)

    def hd3(self, frequency, amplitude, g3_coefficient):
        """HD3 of B for a tone of this amplitude a side, from each cell's cubic term (third-order Volterra)."""
        u = amplitude
        a, b = self.solve(frequency, self.g1 * u, 0.0)
        # each cell's output current at 3f is g3 x^3 / 4 of its input phasor x
        cube = g3_coefficient / 4
        into_a = cube * (u ** 3 + (-a) ** 3 + (-b) ** 3)
        into_b = cube * a ** 3
        _, b3 = self.solve(3 * frequency, into_a, into_b)
        return float(20 * np.log10(abs(b3) / abs(b)))

    def input_noise_density(self, frequency, cell_density, sense_a, sense_b, temperature_k):
        """Differential input-referred noise (V^2/Hz) from each cell's differential current noise.

        Three cells and the A sense resistors inject into A, Gm2 and the B
        sense resistors into B. A current into A refers to the input through
        1/g1, and one into B through Y_AA / (g1 (g2 + s C_r)).
        """
        frequency = np.asarray(frequency, dtype=float)
        y_aa, _, y_ba, _ = self.node_matrix(frequency)
        into_a = 3 * cell_density + 8 * BOLTZMANN * temperature_k * sense_a
        into_b = cell_density + 8 * BOLTZMANN * temperature_k * sense_b
        return into_a / self.g1 ** 2 + into_b * np.abs(y_aa / (self.g1 * y_ba)) ** 2


# ---- fits of block data

def fit_gain_law(current, g):
    """ln(g / I) as a cubic in ln(I / 1 uA): (e0, e1, e2, e3). g / I falls as the current rises."""
    current = np.asarray(current, dtype=float)
    g = np.asarray(g, dtype=float)
    if current.size < 5 or current.shape != g.shape:
        raise ModelError("the gain law needs five codes or more, with a g for each current")
    if np.any(current <= 0) or np.any(g <= 0):
        raise ModelError("every current and every g must be positive")
    if np.unique(current).size != current.size:
        raise ModelError("two codes of the gain law draw the same current")
    return [float(c) for c in np.polyfit(np.log(current / 1e-6), np.log(g / current), 3)[::-1]]


def gain_law(coefficients, current):
    current = np.asarray(current, dtype=float)
    return current * np.exp(np.polyval(coefficients[::-1], np.log(current / 1e-6)))


def log_current(current):
    return np.log(np.asarray(current, dtype=float) / 1e-6)


def fit_poly(current, y, degree=3):
    """Coefficients, lowest first, of y as a polynomial in ln(I / 1 uA), of degree 3 or less."""
    x = log_current(current)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.shape != y.shape:
        raise ModelError("a fit against the current needs two codes or more")
    if not np.all(np.isfinite(y)):
        raise ModelError("a block figure to fit is not finite")
    return [float(c) for c in np.polyfit(x, y, min(degree, x.size - 1))[::-1]]


def poly(coefficients, current):
    return np.polyval(list(coefficients)[::-1], log_current(current))


def fit_cell_noise(frequency, density, corners=np.logspace(1.5, 4.5, 61)):
    """White, 1/f and gate terms of a cell's current noise: S = w + f1 / f + gate / (1 + (f / fc)^2).

    The gate term is the pseudo-resistors' kT/C_T, which a gate holds as a
    Lorentzian at its corner. Each point is weighted by its own level, and the
    corner is searched on a grid. Returns (white, flicker, gate, corner).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 8 or density.shape != frequency.shape:
        raise ModelError("the noise fit needs eight points or more")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ModelError("a noise density must be positive and finite")
    best = None
    for corner in corners:
        basis = np.column_stack([np.ones_like(frequency), 1 / frequency, 1 / (1 + (frequency / corner) ** 2)])
        weighted = basis / density[:, None]
        terms, residual = nnls(weighted, np.ones_like(frequency))
        if best is None or residual < best[0]:
            best = (residual, terms, corner)
    _, (white, flicker, gate), corner = best
    return float(white), float(flicker), float(gate), float(corner)


def cell_noise(frequency, white, flicker, gate, corner):
    frequency = np.asarray(frequency, dtype=float)
    return white + flicker / frequency + gate / (1 + (frequency / corner) ** 2)


def third_order(time, current, voltage_amplitude, frequency, periods):
    """(g3, g) of i = g v + g3 v^3 for a tone v = A sin(w t + phi) of any phase, over the last periods.

    sin^3 = (3 sin - sin 3) / 4, so the fundamental is (g A + 3 g3 A^3 / 4) at
    phi and the third harmonic -g3 A^3 / 4 at 3 phi. The tone's phase comes
    from the fundamental, which g keeps in step with v.
    """
    try:
        first, _, third = measure.harmonics(time, current, frequency, periods, count=3)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    if first == 0:
        raise ModelError("the transient holds no fundamental")
    turn = first / abs(first)
    return (float(-4 * (third / turn ** 3).real / voltage_amplitude ** 3),
            float(abs(first) / voltage_amplitude))


# ---- the filter at a code

class Filter:
    """The filter at one corner, from a parameter set (a dict as the model bench writes it)."""

    def __init__(self, params):
        try:
            self.corner = params["corner"]
            self.temperature_k = float(params["temperature_c"]) + 273.15
            dac = params["dac"]
            if "band1" not in dac:
                raise ModelError("the parameters hold no band-1 DAC law (dac.band1), so they predate the range bit: "
                                 "make model-params writes them again")
            self.dac = {band: (float(dac[f"band{band}"]["zero_a"]), np.array(dac[f"band{band}"]["bits_a"], dtype=float))
                        for band in BANDS}
            law = params["law"]
            self.eta = [float(c) for c in law["g_over_i"]]
            self.output_g_ratio = law["output_conductance_over_g"]
            self.input_c = law["input_capacitance"]
            self.output_c = law["output_capacitance"]
            self.reverse_c = law["reverse_capacitance"]
            self.third = law["g3_over_g"]
            self.noise_codes = np.array(law["noise"]["itune_a"], dtype=float)
            self.noise_terms = np.array(law["noise"]["terms"], dtype=float)
            nodes = params["nodes"]
            self.c_array_a = float(nodes["c_array_a_f"])
            self.c_array_b = float(nodes["c_array_b_f"])
            self.c_wire_a = float(nodes["c_wire_a_f"])
            self.c_wire_b = float(nodes["c_wire_b_f"])
            self.c_adc = float(nodes["c_adc_f"])
            self.sense_a = float(nodes["g_sense_a_s"])
            self.sense_b = float(nodes["g_sense_b_s"])
            self.gate_ratio = float(nodes["gate_ratio"])
            self.mismatch = params.get("mismatch", {})
            self.compare = params.get("compare")
        except ModelError:
            raise
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"the parameters lack or garble {error}") from None
        for band, (zero, bits) in self.dac.items():
            if bits.shape != (7,):
                raise ModelError(f"the DAC needs seven bit currents in band {band}")
            if zero <= 0 or np.any(bits <= 0):
                raise ModelError(f"the DAC's currents in band {band} must be positive")
        if self.noise_terms.shape != (self.noise_codes.size, 4) or self.noise_codes.size < 1:
            raise ModelError("the noise law needs four terms at each of its currents")

    def itune(self, code, band=0, dac=None):
        """The DAC's law in a band: the always-on current plus each set bit's own current.

        dac maps a band to (zero, bits) where a mismatch draw replaces the nominal law.
        """
        if band not in BANDS:
            raise ModelError(f"band {band} is neither 0 nor 1")
        code = int(code)
        if not 0 <= code <= 127:
            raise ModelError(f"code {code} lies outside 0 to 127")
        zero, bits = (dac or self.dac)[band]
        return zero + sum(bits[k] for k in range(7) if code >> k & 1)

    def biquad(self, code, band=0, cells=(1.0, 1.0, 1.0, 1.0), c_a_scale=1.0, c_b_scale=1.0, dac=None):
        """The biquad at a setting; cells scales each g (Gm1 to Gm4) for a mismatch draw."""
        current = self.itune(code, band, dac)
        g = float(gain_law(self.eta, current)) * self.gate_ratio
        g_out = float(poly(self.output_g_ratio, current)) * g
        c_in = float(poly(self.input_c, current))
        c_out = float(poly(self.output_c, current))
        c_reverse = float(poly(self.reverse_c, current))
        # A: three cell outputs, the inputs of Gm2 and Gm3; B: Gm2's output, Gm4's input and the ADC
        c_a = (self.c_array_a * c_a_scale + self.c_wire_a + 3 * c_out + 2 * c_in)
        c_b = (self.c_array_b * c_b_scale + self.c_wire_b + c_out + c_in + self.c_adc)
        g1, g2, g3, g4 = (g * scale for scale in cells)
        return Biquad(g1=g1, g2=g2, g3=g3, g4=g4, c_a=c_a, c_b=c_b, g_a=3 * g_out + self.sense_a,
                      g_b=g_out + self.sense_b, c_reverse=c_reverse)

    def f0(self, code, band=0, **draw):
        return self.biquad(code, band, **draw).f0()

    def hd3_db(self, code, frequency, vpp, band=0):
        biquad = self.biquad(code, band)
        g3 = float(poly(self.third, self.itune(code, band))) * biquad.g1
        # vpp is differential peak to peak, so a side holds a quarter of it as amplitude
        return biquad.hd3(frequency, vpp / 4, g3)

    def noise_terms_at(self, current):
        """White, flicker and gate terms at a current, each scaled with g^2 between the measured codes."""
        order = np.argsort(self.noise_codes)
        codes, terms = self.noise_codes[order], self.noise_terms[order]
        g_measured = gain_law(self.eta, codes)
        g_here = float(gain_law(self.eta, current))
        normalised = terms[:, :3] / g_measured[:, None] ** 2
        log_i = np.log(codes)
        here = [float(np.interp(np.log(current), log_i, normalised[:, k])) * g_here ** 2 for k in range(3)]
        corner = float(np.interp(np.log(current), log_i, terms[:, 3]))
        return (*here, corner)

    def noise_uvrms(self, code, band=0, span=NOISE_BAND_HZ):
        biquad = self.biquad(code, band)
        white, flicker, gate, corner = self.noise_terms_at(self.itune(code, band))
        frequency = np.logspace(np.log10(span[0]), np.log10(span[1]), 401)
        density = cell_noise(frequency, white, flicker, gate, corner)
        total = biquad.input_noise_density(frequency, density, self.sense_a, self.sense_b, self.temperature_k)
        return 1e6 * float(np.sqrt(np.trapezoid(total, frequency)))

    def trim(self, target, probes=trim.PROBES, **draw):
        """(band, code, error_pct) of the trim search on the model, with the search's own band rule."""
        result = trim.search(lambda band, code: self.f0(code, band, **draw), target, probes=probes)
        return result.band, result.code, result.error_pct


# ---- mismatch draws and the trim across the band

def draws(model, count=DRAWS, seed=DRAW_SEED):
    """Fixed-seed draws of the cells, the array and the DAC in both bands, with the spreads of the block runs.

    Each band's units are drawn on their own with that band's spread, which
    is larger in band 1, where a unit runs at a quarter of the current. A trim
    within a band sees that band's law alone.
    """
    spread = model.mismatch
    try:
        sigma_g = float(spread["g_rel"])
        sigma_a = float(spread["c_a_rel"])
        sigma_b = float(spread["c_b_rel"])
        units = spread["dac"]
        if "band1" not in units:
            raise ModelError("the mismatch spreads hold no band-1 DAC unit (mismatch.dac.band1): "
                             "make model-params writes them again")
        unit_spread = {band: (float(units[f"band{band}"]["unit_rel"]), float(units[f"band{band}"]["unit_a"]))
                       for band in BANDS}
    except ModelError:
        raise
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"the mismatch spreads lack or garble {error}") from None
    generator = np.random.default_rng(seed)
    for _ in range(count):
        draw = {
            "cells": tuple(1 + sigma_g * generator.standard_normal(4)),
            "c_a_scale": 1 + sigma_a * generator.standard_normal(),
            "c_b_scale": 1 + sigma_b * generator.standard_normal(),
            "dac": {},
        }
        for band in BANDS:
            zero, bits = model.dac[band]
            sigma_unit, unit = unit_spread[band]
            units_in_bit = np.maximum(bits / unit, 1.0)
            units_in_zero = max(zero / unit, 1.0)
            draw["dac"][band] = (
                zero * (1 + sigma_unit / np.sqrt(units_in_zero) * generator.standard_normal()),
                bits * (1 + sigma_unit / np.sqrt(units_in_bit) * generator.standard_normal(7)),
            )
        yield draw


def trim_across_band(model, targets=TRIM_TARGETS_HZ, count=DRAWS, seed=DRAW_SEED):
    """[(draw, target, band, code, error_pct)] of every draw and target."""
    results = []
    for index, draw in enumerate(draws(model, count, seed)):
        for target in targets:
            band, code, error = model.trim(target, **draw)
            results.append((index, target, band, code, error))
    return results


def misses(results, tolerance=TRIM_TOLERANCE_PCT):
    return sorted({index for index, *_, error in results if abs(error) > tolerance})


# ---- the master-slave loop

TUNE_CLOCK_HZ = 8e6
# target_p at 8 MHz for each target
TUNE_PERIODS = {400e3: 20, 1e6: 8, 2e6: 4}
TUNE_TOLERANCE_PCT = 4.0
TUNE_SEED = 2


@dataclass(frozen=True)
class Loop:
    """The master at balance: g V_R T (1 - T / (2 tau)) / C_M = K V_R, with T = p / f_clk.

    So g = K C_M f_clk / (p (1 - T / (2 tau))), and the filter's cutoff
    follows as f0 = K (C_M / sqrt(C_A C_B)) f_clk / (2 pi p). c_m counts
    everything on a master output, as C_A and C_B do, and tau is the time
    constant of the pseudo-resistors that the input step decays through.
    centre is the centring threshold over K, half a code step higher.
    """

    k: float
    c_m: float
    tau: float
    centre: float
    clock: float = TUNE_CLOCK_HZ

    def __post_init__(self):
        if min(self.k, self.c_m, self.tau, self.clock) <= 0 or self.centre < 1:
            raise ModelError("the loop needs a positive K, C_M, tau and clock, and a centring ratio of 1 or more")

    def droop(self, p):
        return p / self.clock / (2 * self.tau)

    def output(self, g, p, c_m_scale=1.0, g_net=0.0):
        """The master's output at the decision, over V_R.

        g_net, the net conductance on each output, makes the integrator leak
        (or regenerate, where it is negative): (g / G) (1 - exp(-G T / C_M)).
        """
        time = p / self.clock
        c_m = self.c_m * c_m_scale
        rate = g_net * time / c_m
        integral = time / c_m if abs(rate) < 1e-9 else (1 - np.exp(-rate)) / g_net
        return g * integral * (1 - self.droop(p))

    def ideal_f0(self, p, c_a, c_b):
        return self.k * self.c_m / np.sqrt(c_a * c_b) * self.clock / (2 * np.pi * p)


def loop_of(params):
    try:
        loop = params["loop"]
        return Loop(k=float(loop["k"]), c_m=float(loop["c_m_f"]), tau=float(loop["tau_s"]),
                    centre=float(loop["centre_ratio"]), clock=float(loop.get("clock_hz", TUNE_CLOCK_HZ)))
    except (KeyError, TypeError) as error:
        raise ModelError(f"the parameters hold no loop figures ({error}): the model bench writes them "
                         "from the master's block run") from None


def sar(too_fast, centred_too_fast):
    """(band, code, range_flag) of klavo_ctrl's search on a comparator.

    too_fast(band, code) is the comparison against K, centred_too_fast(band,
    code) the one against the centring threshold, as the register runs them.
    """
    band = LOW_BAND if too_fast(LOW_BAND, 127) else 0
    code = 0
    for bit in range(6, -1, -1):
        trial = code | 1 << bit
        if not too_fast(band, trial):
            code = trial
    flag = 0
    if code == 127:
        flag = int(band == 0)
    elif not centred_too_fast(band, code + 1):
        code += 1
    elif code == 0:
        flag = int(too_fast(band, 0))
    return band, code, flag


LOW_BAND = trim.LOW_BAND


def tune(model, loop, p, cells=(1.0, 1.0, 1.0, 1.0), c_a_scale=1.0, c_b_scale=1.0, dac=None,
         master=1.0, c_m_scale=1.0, k_scale=1.0, offset=0.0):
    """(band, code, range_flag, f0) of the loop at target_p p, for one draw.

    master scales the master cell's g, offset is the comparator's in units of K V_R.
    """
    # The master is drawn apart from the core, so it takes no share of the core's gate wiring. Each of its
    # outputs carries one cell's output conductance and one cell's share of sense conductance, as node B does.
    def g_master(band, code):
        current = model.itune(code, band, dac)
        g = float(gain_law(model.eta, current)) * master
        return g, float(poly(model.output_g_ratio, current)) * g + model.sense_b

    def compare(threshold):
        def too_fast(band, code):
            g, g_net = g_master(band, code)
            return loop.output(g, p, c_m_scale, g_net) > loop.k * k_scale * (threshold + offset)
        return too_fast

    band, code, flag = sar(compare(1.0), compare(loop.centre))
    f0 = model.f0(code, band, cells=cells, c_a_scale=c_a_scale, c_b_scale=c_b_scale, dac=dac)
    return band, code, flag, f0


def loop_draws(loop_spread, count=DRAWS, seed=TUNE_SEED):
    """The master's own draws: its cell, C_M, the divider's ratio and the comparator's offset."""
    try:
        sigmas = [float(loop_spread[name]) for name in ("g_rel", "c_m_rel", "k_rel", "offset_rel")]
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"the loop's spreads lack or garble {error}") from None
    generator = np.random.default_rng(seed)
    for _ in range(count):
        g, c_m, k, offset = sigmas * generator.standard_normal(4)
        yield {"master": 1 + g, "c_m_scale": 1 + c_m, "k_scale": 1 + k, "offset": offset}


def tune_across_band(model, loop, loop_spread, periods=TUNE_PERIODS, count=DRAWS):
    """[(draw, target, band, code, flag, error_pct)] of the loop over the filter's and the master's draws."""
    results = []
    for index, (draw, master) in enumerate(zip(draws(model, count), loop_draws(loop_spread, count))):
        for target, p in periods.items():
            aimed = loop.clock / p
            band, code, flag, f0 = tune(model, loop, p, **draw, **master)
            results.append((index, target, band, code, flag, 100 * (f0 - aimed) / aimed))
    return results


# ---- parameter files

def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not a parameter file: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m klavo.model", description=__doc__)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--band", type=int, default=0, choices=BANDS, help="range bit, 1 for the low band (default 0)")
    parser.add_argument("--fin", type=float, default=100e3, help="tone frequency for HD3, Hz")
    parser.add_argument("--vpp", type=float, default=0.5, help="differential tone, V peak to peak")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--params", type=Path, help="parameter file (default: the committed one of the corner)")
    arguments = parser.parse_args(argv)

    path = arguments.params or PARAMS / f"{arguments.corner}.json"
    try:
        params = load(path)
        model = Filter(params)
        if model.corner != arguments.corner and arguments.params is None:
            raise ModelError(f"{path} holds corner {model.corner}, not {arguments.corner}")
        biquad = model.biquad(arguments.code, arguments.band)
        f0 = biquad.f0()
        q = biquad.q()
        hd3 = model.hd3_db(arguments.code, arguments.fin, arguments.vpp, arguments.band)
        noise = model.noise_uvrms(arguments.code, arguments.band)
    except ModelError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    source = params.get("source", "unknown run")
    print(f"# model of klavo at {model.corner}, band {arguments.band}, code {arguments.code}, parameters from {source}")
    print(f"f0_khz = {f0 / 1e3:.4g}    (model)")
    print(f"q = {q:.4g}    (model)")
    print(f"hd3_db = {hd3:.4g}    (model, {arguments.vpp:g} Vpp differential at {arguments.fin / 1e3:g} kHz)")
    print(f"noise_uvrms = {noise:.4g}    (model, input-referred, 10 kHz to 1 MHz)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

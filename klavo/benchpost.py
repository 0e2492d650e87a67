"""Figures that the benches leave to Python: fits, spectra, loop gain.

Each entry reads the wrdata files that its deck wrote in $SIGNOFF_DIR and
prints "name = value" lines. Anything missing or garbled raises, so a broken
run never prints a figure. The deck's own log comes first: where an analysis
failed, the files may hold what the analysis before it left, so no figure is
printed from that run at all.
"""

import os
import sys
from pathlib import Path

import numpy as np

from klavo import measure, spice


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise spice.SpiceError("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def printed(folder, names):
    return spice.values(spice.check_log(folder / "run.log"), names, source="run.log")


AC_SETTINGS = ("1mhz", "400khz", "2mhz")
# pass-band gain is read at 10 kHz, far above the gates' corner and below every setting's cutoff
PASSBAND_HZ = 10e3
# THD over the last period of the thd deck (10 to 20 us); the 10 MHz ADC clock
# is a whole multiple of the tone. Two periods to 30 us gave THD within 0.05 dB
# of it at every corner (design notes, "Run time of the clocked transients").
THD_PERIODS = 1
SHAPE_BANDS = (1, 0)
SHAPE_CODES = (*range(0, 121, 8), 127)
SHAPE_RANGE_HZ = (400e3, 2e6)


def ac(folder):
    figures = {}
    for label in AC_SETTINGS:
        frequency, response = spice.read_ac(folder / f"ac_{label}.txt", min_rows=20)
        fit = measure.fit_lowpass(frequency, response)
        figures[f"q_{label}"] = fit.q
        figures[f"f0_fit_{label}_khz"] = fit.f0 / 1e3
        figures[f"gain_{label}_db"] = measure.level_db(frequency, response, PASSBAND_HZ)
        if label == "1mhz":
            figures["fit_error_pct"] = 100 * fit.rms_error
        else:
            figures[f"fit_error_{label}_pct"] = 100 * fit.rms_error
    return figures


def shape_table(folder):
    """[(band, code, cutoff, Q, pass-band gain in dB)] of every setting of a shape run.

    The cutoff is taken 3 dB below the 10 kHz level here, because the low
    band's lowest settings lie near the 50 kHz reference of the ac bench.
    """
    rows = []
    for band in SHAPE_BANDS:
        for code in SHAPE_CODES:
            frequency, response = spice.read_ac(folder / f"shape_band{band}_code{code}.txt", min_rows=20)
            f0 = measure.cutoff(frequency, response, reference=PASSBAND_HZ)
            fit = measure.fit_lowpass(frequency, response, f0=f0)
            rows.append((band, code, f0, fit.q, measure.level_db(frequency, response, PASSBAND_HZ)))
    return rows


def shape(folder):
    rows = shape_table(folder)
    run = printed(folder, ["settings"])["settings"]
    if run != len(rows):
        raise measure.MeasureError(f"the deck ran {run:g} settings and the post-processing reads {len(rows)}, "
                                   "so their code lists differ")
    with open(folder / "shape.csv", "w") as table:
        table.write("band,code,f0_hz,q,gain_db\n")
        for band, code, f0, q, gain in rows:
            table.write(f"{band},{code},{f0:.6g},{q:.5f},{gain:.4f}\n")
    inside = [row for row in rows if SHAPE_RANGE_HZ[0] <= row[2] <= SHAPE_RANGE_HZ[1]]
    if not inside:
        raise measure.MeasureError("no setting of the shape run lies between 400 kHz and 2 MHz")
    return {"settings_inside": len(inside),
            "q_min": min(row[3] for row in inside), "q_max": max(row[3] for row in inside),
            "gain_min_db": min(row[4] for row in inside), "gain_max_db": max(row[4] for row in inside)}


def tone_amplitude(time, value, frequency, periods):
    """Amplitude of one tone over the last whole periods, by correlation."""
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise measure.MeasureError(f"the transient is shorter than {periods} periods of {frequency:.4g} Hz")
    keep = np.concatenate((np.diff(time) > 0, [True]))
    grid = time[-1] - span + span * np.arange(periods * 256) / (periods * 256)
    samples = np.interp(grid, time[keep], value[keep])
    phase = 2 * np.pi * frequency * grid
    return float(2 * abs(np.mean(samples * np.exp(-1j * phase))))


def tran(folder):
    time, output, source = spice.read_tran(folder / "tran.txt", vectors=2, min_rows=100)
    gain = {}
    for label, frequency, periods in (("low", 100e3, 1), ("high", 4e6, 40)):
        gain[label] = tone_amplitude(time, output, frequency, periods) / tone_amplitude(time, source, frequency,
                                                                                         periods)
    gain_db = 20 * np.log10(gain["low"])
    return {"gain_db": gain_db, "rejection_db": gain_db - 20 * np.log10(gain["high"])}


def thd(folder):
    time, output = spice.read_tran(folder / "thd.txt", min_rows=100)
    return {"thd_db": measure.thd_db(time, output, 100e3, THD_PERIODS)}


# the node that each floating-gate inverter's input capacitors hang on, as the
# cells are wired in klavo_core and klavo_gm
INPUTS = {"xgm1": ("inp", "inn", "ap", "an"), "xgm3": ("an", "ap", "ap", "an"),
          "xgm2": ("ap", "an", "outp", "outn"), "xgm4": ("outn", "outp", "ap", "an")}
NODES = ("inp", "inn", "ap", "an", "outp", "outn")
INVERTER_INPUT = {"x1": 0, "x2": 1, "x3": 2, "x4": 2, "x5": 3, "x6": 3}


def highpass_corner(frequency, gate, node):
    """Where |gate / node| first climbs to 3 dB below its value at the top of the sweep.

    Points where the node carries less than a thousandth of its largest
    signal are left out, because there the ratio is set by other paths
    (drain capacitance, the bias lines) and means nothing. Above the corner
    the ratio can dip where the node's own signal has a notch, and that dip
    does not move the corner.
    """
    usable = np.abs(node) >= 1e-3 * np.max(np.abs(node))
    frequency = frequency[usable]
    magnitude = np.abs(gate[usable] / node[usable])
    if magnitude.size < 5:
        raise measure.MeasureError("the node carries a usable signal at fewer than five points")
    level = magnitude[-1] / np.sqrt(2)
    above = np.nonzero(magnitude >= level)[0]
    low = above[0]
    if low == 0:
        raise measure.MeasureError(f"the ratio is already within 3 dB at {frequency[0]:.3g} Hz")
    x = np.log10(frequency[low - 1:low + 1])
    y = magnitude[low - 1:low + 1]
    return float(10 ** (x[0] + (level - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def fg(folder):
    figures = {}
    worst, lowest = [], []
    for label in ("0", "127", "setting"):
        frequency, *nodes = spice.read_ac(folder / f"fg-{label}-nodes.txt", vectors=len(NODES), min_rows=20)
        corners = []
        for cell, inputs in INPUTS.items():
            for inverter, port in INVERTER_INPUT.items():
                gate_frequency, gate_n, gate_p = spice.read_ac(folder / f"fg-{label}-{cell}-{inverter}.txt",
                                                               vectors=2, min_rows=20)
                if not np.allclose(gate_frequency, frequency):
                    raise spice.SpiceError(f"fg-{label}-{cell}-{inverter}.txt is not on the nodes' sweep")
                node = nodes[NODES.index(inputs[port])]
                corners += [highpass_corner(frequency, gate_n, node), highpass_corner(frequency, gate_p, node)]
        value, _ = measure.worst(corners)
        figures[f"corner_{label}_khz"] = value / 1e3
        worst.append(value)
        lowest.append(measure.worst(corners, largest=False)[0])
    figures["corner_khz"] = measure.worst(worst)[0] / 1e3
    # the lower end of the window, which noise sets
    figures["corner_lowest_khz"] = measure.worst(lowest, largest=False)[0] / 1e3
    return figures


def loop_gain(run_v, run_i):
    """Loop gain from a series voltage injection and a shunt current injection at one break.

    Each run gives v(return side), v(diode side) and the current of the series
    source (flowing from the diode side to the return side). Run v injects 1 V
    (diode side minus return side), run i injects 1 A into the diode side.
    """
    return_v, diode_v, source_v = run_v
    _, diode_i, source_i = run_i
    forward_v = -source_v
    forward_i = -source_i
    transfer = forward_v - forward_i * return_v / diode_i
    return -transfer * diode_i / (transfer * diode_i + 1)


def phase_margin(frequency, gain):
    """Phase margin at the one frequency where |gain| falls through 1, and that frequency."""
    magnitude = np.abs(gain)
    if np.real(gain[0]) <= 0 or magnitude[0] <= 1:
        raise measure.MeasureError("the loop gain is not above +1 at the bottom of the sweep, so the "
                                   "loop does not feed back negatively there")
    above = magnitude >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if falls.size != 1 or rises.size != 0:
        raise measure.MeasureError(f"the loop gain crosses 1 {falls.size + rises.size} times, not once")
    k = falls[0]
    phase = np.unwrap(np.angle(gain))
    y = np.log10(magnitude[k:k + 2])
    fraction = -y[0] / (y[1] - y[0])
    crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
    x = np.log10(frequency[k:k + 2])
    return float(180 + np.degrees(crossing_phase - phase[0])), float(10 ** (x[0] + fraction * (x[1] - x[0])))


def cmfb(folder):
    figures = {}
    margins = []
    for code in ("0", "127"):
        frequency, *run_v = spice.read_ac(folder / f"cmfb-{code}-v.txt", vectors=3, min_rows=20)
        frequency_i, *run_i = spice.read_ac(folder / f"cmfb-{code}-i.txt", vectors=3, min_rows=20)
        if not np.allclose(frequency, frequency_i):
            raise spice.SpiceError("the two injections were not swept alike")
        margin, crossing = phase_margin(frequency, loop_gain(run_v, run_i))
        figures[f"pm_code{code}_deg"] = margin
        figures[f"unity_code{code}_khz"] = crossing / 1e3
        margins.append(margin)
    figures["pm_deg"] = measure.worst(margins, largest=False)[0]
    return figures


# device name patterns, first match wins, for the noise breakdown
NOISE_GROUPS = (("pseudo_resistors", (".xrn.", ".xrnc.", ".xrp.", ".xrpc.")), ("transconductors", (".xcore.",)),
                ("cmfb", (".xcmfb.",)), ("bias", (".xbias.",)), ("dac", (".xdac.",)),
                ("adc switch", (".xadc.",)))


def extracted_pseudo_resistors(path):
    """Device names of the pseudo-resistors in an extracted klavo_core, which keeps no schematic names.

    They are the only devices of the core with a 36 um channel. A run on the
    schematic has no such subcircuit, and its names already tell.
    """
    if not path.is_file():
        return set()
    found, inside = set(), False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "klavo_core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0][0] in "Xx" and "l=36u" in words:
            found.add(words[0].lower())
    return found


def noise(folder):
    """Share of each block in the integrated input noise, from ngspice's per-device totals.

    ngspice lists each device's total and then its components under the same
    name with a suffix (for OSDI devices under shifted labels), so only the
    totals are summed.
    """
    path = folder / "noise_breakdown.txt"
    if not path.is_file():
        raise spice.SpiceError(f"{path} was never written")
    entries = {}
    for line in path.read_text().splitlines():
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name.startswith("inoise_total"):
            continue
        try:
            entries[name] = float(value)
        except ValueError as error:
            raise spice.SpiceError(f"{path}: {line.strip()!r} is not a figure") from error
    if "inoise_total" not in entries:
        raise spice.SpiceError(f"{path} holds no inoise_total")
    total = entries.pop("inoise_total")
    devices = [name for name in entries
               if not any(name != other and name.startswith(other + "_") for other in entries)]
    pseudo = extracted_pseudo_resistors(folder / "cells.spice")
    groups = {label: 0.0 for label, _ in NOISE_GROUPS}
    groups["other"] = 0.0
    for name in devices:
        if any(f".xcore.{device}." in name for device in pseudo):
            group = "pseudo_resistors"
        else:
            group = next((label for label, keys in NOISE_GROUPS if any(key in name for key in keys)), "other")
        groups[group] += entries[name] ** 2
    figures = {f"noise_{label.replace(' ', '_')}_uvrms": 1e6 * np.sqrt(power) for label, power in groups.items()}
    figures["noise_devices_uvrms"] = 1e6 * np.sqrt(sum(groups.values()))
    figures["noise_total_uvrms"] = 1e6 * total
    return figures


BAND_V = 0.1
SUPPLY_UP_S = 10e-6
LOADS_S = (120e-6, 220e-6, 320e-6)
GATE_SAMPLE_S = 20e-6
STARTUP_ROWS = 800


def last_outside(time, deviation, start, stop):
    """The last time in [start, stop) at which the deviation exceeds the band, or start.

    A window that ends outside the band gives no figure, because the nodes
    might have settled at any time after it.
    """
    window = (time >= start) & (time < stop)
    outside = np.nonzero(window & (deviation > BAND_V))[0]
    if outside.size and outside[-1] == np.nonzero(window)[0][-1]:
        raise measure.MeasureError(f"a node is still outside the band at {1e6 * time[outside[-1]]:.1f} us, "
                                   f"where its window ends")
    return float(time[outside[-1]]) if outside.size else start


def startup(folder):
    time, supply, half, settle, load, *nodes = spice.read_tran(folder / "startup-nodes.txt", vectors=8,
                                                               min_rows=STARTUP_ROWS)
    deviation = np.max(np.abs(np.array(nodes) - half), axis=0)
    ends = list(LOADS_S) + [time[-1] + 1e-9]
    figures = {"settle_ms": (last_outside(time, deviation, SUPPLY_UP_S, ends[0]) - SUPPLY_UP_S) * 1e3}
    steps = [last_outside(time, deviation, start, stop) - start for start, stop in zip(ends[:-1], ends[1:])]
    for name, value in zip(("0", "127", "18"), steps):
        figures[f"step_{name}_us"] = value * 1e6
    figures["step_settle_us"] = measure.worst(steps)[0] * 1e6

    # each floating gate against its bias line 20 us after settle falls
    level = supply / 2
    releases = np.nonzero((settle[:-1] > level[:-1]) & (settle[1:] <= level[1:]) & (time[1:] > SUPPLY_UP_S))[0]
    if releases.size != 1 + len(LOADS_S):
        raise measure.MeasureError(f"settle fell {releases.size} times, where {1 + len(LOADS_S)} were expected")
    sample_times = time[releases + 1] + GATE_SAMPLE_S
    if sample_times[-1] > time[-1]:
        raise measure.MeasureError("the run ends less than 20 us after the last release")
    if np.any(sample_times >= ends):
        raise measure.MeasureError("a gate would be sampled after the next load")
    samples = np.searchsorted(time, sample_times)
    worst_gate = []
    for cell in INPUTS:
        for inverter in INVERTER_INPUT:
            gate_time, vbn, gate_n, vbp, gate_p = spice.read_tran(folder / f"startup-{cell}-{inverter}.txt",
                                                                  vectors=4, min_rows=STARTUP_ROWS)
            if gate_time.size != time.size:
                raise spice.SpiceError(f"startup-{cell}-{inverter}.txt is not on the nodes' grid")
            worst_gate.append(np.max(np.abs(gate_n - vbn)[samples]))
            worst_gate.append(np.max(np.abs(gate_p - vbp)[samples]))
    figures["gate_release_mv"] = measure.worst(worst_gate)[0] * 1e3
    return figures


def rectify(folder):
    start = printed(folder, ["tone_start_ms"])["tone_start_ms"] * 1e-3
    time, current, voltage, gate_n, gate_p = spice.read_tran(folder / "rectify.txt", vectors=4, min_rows=1000)
    period = 1 / 100e3
    if time[-1] < start + 20 * period:
        raise measure.MeasureError("the run is too short to compare a first and a last period of the tone")
    early = (time >= start) & (time <= start + period * 1.05)
    start_g = (tone_amplitude(time[early], current[early], 100e3, 1)
               / tone_amplitude(time[early], voltage[early], 100e3, 1))
    end_g = tone_amplitude(time, current, 100e3, 1) / tone_amplitude(time, voltage, 100e3, 1)
    first = (start + 0.05 * period, start + 1.05 * period)
    last = (time[-1] - period, time[-1])
    figures = {"g_shift_pct": 100 * (end_g / start_g - 1)}
    for name, gate in (("gate_n", gate_n), ("gate_p", gate_p)):
        figures[f"{name}_shift_mv"] = 1e3 * (measure.window_mean(time, gate, *last)
                                             - measure.window_mean(time, gate, *first))
    return figures


RATED_HZ = 100e3
WINDOW_S = 200e-6
EARLY_END_S = 210e-6


def cutoff_over_time(path, probes, guess):
    """Cutoff and Q from the two probes of a transient, just after they start, half-way and at the end.

    The window holds whole periods of the rated tone too, so the tone does not leak into the probes.
    """
    time, output, source = spice.read_tran(path, vectors=2, min_rows=1000)
    last = np.floor(time[-1] / WINDOW_S + 1e-9) * WINDOW_S
    found = {}
    for label, end in (("early", EARLY_END_S), ("mid", np.round(last / 2 / WINDOW_S) * WINDOW_S), ("end", last)):
        transfer = (measure.tone_phasors(time, output, probes, WINDOW_S, end)
                    / measure.tone_phasors(time, source, probes, WINDOW_S, end))
        fit = measure.fit_lowpass_points(probes, transfer, guess)
        found[label] = (measure.fitted_cutoff(fit), fit.q)
    return found


def rectify_filter(folder):
    """The whole filter's cutoff under the rated tone, against a run of the probes alone and the .ac response."""
    found = printed(folder, ["probe_low_hz", "probe_high_hz"])
    probes = np.array([found["probe_low_hz"], found["probe_high_hz"]])
    if np.any(np.abs(probes / RATED_HZ - np.round(probes / RATED_HZ)) < 1e-6):
        raise measure.MeasureError("a probe sits on a harmonic of the rated tone")
    frequency, response = spice.read_ac(folder / "rectify_filter_ac.txt", min_rows=20)
    guess = measure.cutoff(frequency, response)
    figures = {"f0_small_khz": guess / 1e3}

    # small signal: the same fit on the .ac response at the probes
    log_frequency = np.log(frequency)
    small = np.interp(np.log(probes), log_frequency, response.real) + 1j * np.interp(
        np.log(probes), log_frequency, response.imag)
    fit = measure.fit_lowpass_points(probes, small, guess)
    figures["f0_small_fit_khz"] = measure.fitted_cutoff(fit) / 1e3
    figures["q_small"] = fit.q

    reference = cutoff_over_time(folder / "rectify_filter_reference.txt", probes, guess)
    rated = cutoff_over_time(folder / "rectify_filter.txt", probes, guess)
    figures["f0_reference_khz"], figures["q_reference"] = reference["end"][0] / 1e3, reference["end"][1]
    for label in ("early", "mid", "end"):
        figures[f"f0_rated_{label}_khz"], figures[f"q_rated_{label}"] = rated[label][0] / 1e3, rated[label][1]
    figures["f0_shift_pct"] = 100 * (rated["end"][0] / reference["end"][0] - 1)
    figures["f0_shift_early_pct"] = 100 * (rated["early"][0] / reference["early"][0] - 1)
    return figures


ENTRIES = {"ac": ac, "rectify": rectify, "rectify_filter": rectify_filter, "startup": startup, "noise": noise, "tran": tran, "thd": thd, "fg": fg, "cmfb": cmfb, "shape": shape}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ENTRIES:
        print(f"usage: python3 -m klavo.benchpost {{{','.join(ENTRIES)}}}", file=sys.stderr)
        return 2
    try:
        folder = run_folder()
        spice.check_log(folder / "run.log")
        figures = ENTRIES[argv[0]](folder)
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Model bench: block runs at one corner, the model fitted to them, and the whole filter to compare."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from klavo import measure, model, spice, trim

# (band, code): band 0 across its range, and band 1's two lowest currents (31 and 62 nA nominal) below it
FIT_SETTINGS = tuple((0, code) for code in (0, 1, 2, 4, 8, 16, 32, 64, 127)) + ((1, 0), (1, 2))
TONE_SETTINGS = ((1, 0), (0, 0), (0, 16), (0, 64), (0, 127))
DAC_CODES = (0, 1, 2, 4, 8, 16, 32, 64)
DAC_SETTINGS = tuple((band, code) for band in model.BANDS for code in DAC_CODES)
COMPARE_CODES = (0, 64, 127)
MISMATCH_CODE = 20
MISMATCH_SEEDS = tuple(range(1, 9))
TONE_HZ = 100e3
TONE_SIDE_V = 0.125
TONE_PERIODS = 2
DRIVE_V = 0.5
Y_HZ = 1e6
MODEL_FIXTURE = Path("benches/model_ac.inc")
OPTRAN = trim.OPTRAN
GATE_NET = re.compile(r"xgm\d+_x\d+_g[np]$")
SIDES = {"a": ("ap", "an"), "b": ("bp", "bn")}

BIAS = """\
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
.param bit6={floor(code/64)-2*floor(code/128)}
VDD vdd 0 {vdd}
VCM cm 0 {vdd/2}
IREF iref 0 1u
VB0 d0 0 {vdd*bit0}
VB1 d1 0 {vdd*bit1}
VB2 d2 0 {vdd*bit2}
VB3 d3 0 {vdd*bit3}
VB4 d4 0 {vdd*bit4}
VB5 d5 0 {vdd*bit5}
VB6 d6 0 {vdd*bit6}
VBAND band 0 {vdd*band}
XDAC iref d0 d1 d2 d3 d4 d5 d6 band itune_dac ipr vdd 0 klavo_dac
VIT itune_dac itune 0
XBIAS itune ipr vbn vbp vprn vprp vprnc vprpc vdd 0 klavo_bias
"""

# The outputs sit on 1 uF to a drive source: free at DC, where the CMFB holds
# them, and held to the drive in AC, so the cell's current is its
# short-circuit current. Zero-volt sources are the ammeters.
CELL = """\
XCMFB sap san sbp sbn vbn vbp vdd 0 klavo_cmfb
VSAP outp sap 0
VSAN outn san 0
VSBP outp sbp 0
VSBN outn sbn 0
VSET settle 0 dc {vdd*settle_dc} pwl(0 {vdd*settle_dc} 5u {vdd*settle_dc} 5.1u 0)
XGM inp inn cellp celln vbn vbp vprn vprp vprnc vprpc settle vdd 0 klavo_gm
VOP cellp outp 0
VON celln outn 0
CDP outp drvp 1u
CDN outn drvn 1u
VDRVP drvp cm dc 0 ac 0
VDRVN drvn cm dc 0 ac 0
VINP inp cm dc 0 ac 0.5 sin(0 {tone} 100k 6u)
VINN inn cm dc 0 ac 0.5 180 sin(0 {-tone} 100k 6u)
HNP noisep 0 VOP 1
HNN noisen 0 VON 1
"""

SWEEP = "ac dec 2 100k 3.17meg"

# the master at band 1 and code 78, the 1 MHz setting at typical: settle low, inputs on the step taps and
# outputs free, so that C_M and the gates' corner are those of the integration
MASTER_SETTING = (1, 78)
C_M_UNITS = 36.58
C_B_UNITS = 56
# sigma of klavo_comp's offset at typ over 20 fixed-seed samples (make comp CORNER=typ,... SAMPLES=20 on
# commit e7f99a7; 0.82 mV at fast_hot)
COMPARATOR_OFFSET_SIGMA_V = 0.515e-3
MASTER = """\
XCMFB sap san sap san vbn vbp vdd 0 klavo_cmfb
VCMA sap 0 {vdd/2}
VCMB san 0 {vdd/2}
XMASTER inp_ref inn_ref vk_p vk_n vbn vbp vprn vprp vprnc vprpc settle m_reset m_step m_centre
+ comp_clk comp_out vcm vdd 0 klavo_master
.nodeset v(xmaster.xcomp.q)=0 v(xmaster.xcomp.qb)={vdd}
VSET settle 0 0
VMRESET m_reset 0 0
VMSTEP m_step 0 {vdd}
VMCENTRE m_centre 0 0
VMCLK comp_clk 0 0
IMP 0 xmaster.outp dc 0 ac 1u
IMN xmaster.outn 0 dc 0 ac 1u
ITP 0 inp_ref dc 0 ac 0
ITN inn_ref 0 dc 0 ac 0
"""


class BenchError(RuntimeError):
    """A block run that failed or can't be read."""


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and a seed of our own."""
    lines = []
    swapped = 0
    seeded = False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".lib"] and len(words) == 3 and re.search(r"corner(MOSlv|MOShv|RES|CAP|HBT)\.lib$", words[1]):
            line = f".lib {words[1]} {words[2]}_mismatch"
            swapped += 1
        elif line.lower().startswith(".option") and "seed=" in line:
            line, count = re.subn(r"seed=\d+", f"seed={seed}", line)
            seeded = count == 1
        lines.append(line)
    if swapped != 5 or not seeded:
        raise BenchError(f"the header has {swapped} of the five model sections and "
                         f"{'a' if seeded else 'no'} seed option, so no mismatch header can be made from it")
    return "\n".join(lines) + "\n"


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, name, body, header=None):
        header_line = f'.include "{header or self.header}"'
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* klavo model bench: {name}\n{header_line}\n.include \"{self.netlist}\"\n{body}\n.end\n")
        try:
            return spice.run(deck)
        except spice.SpiceError as error:
            raise BenchError(str(error)) from None

    def path(self, name):
        return self.folder / name


# ---- one cell with its DAC, bias and CMFB

def label(band, code):
    return f"{code}" if band == 0 else f"band{band}_{code}"


def operating_point(band, code):
    """Lines that set a band and code and print the DAC's itune at its operating point."""
    name = label(band, code)
    return [f"alterparam band = {band}", f"alterparam code = {code}", "reset", "op",
            f"let itune_{name} = i(VIT)", f'echo "itune_{name} = $&itune_{name}"']


def cell_deck(fit=FIT_SETTINGS, tone=TONE_SETTINGS, dac=DAC_SETTINGS):
    lines = [".param code=0 band=0 settle_dc=0 tone=0", BIAS, CELL, ".control", "set wr_singlescale", OPTRAN]
    for band, code in fit:
        name = label(band, code)
        lines += operating_point(band, code)
        lines += [SWEEP,
                  f"wrdata cell_in_{name}.ac i(VOP) i(VON) i(VINP) i(VINN) v(xgm.x1.gn)",
                  "alter @VINP[acmag] = 0", "alter @VINN[acmag] = 0",
                  "alter @VDRVP[acmag] = 0.5", "alter @VDRVN[acmag] = 0.5", "alter @VDRVN[acphase] = 180",
                  SWEEP,
                  f"wrdata cell_out_{name}.ac i(VOP) i(VON) i(VINP) i(VINN) i(VSAP) i(VSAN) i(VSBP) i(VSBN)",
                  "alter @VINP[acmag] = 0.5", "alter @VINN[acmag] = 0.5",
                  "alter @VDRVP[acmag] = 0", "alter @VDRVN[acmag] = 0",
                  "noise v(noisep, noisen) VINP dec 10 1k 10meg",
                  "setplot previous",
                  f"wrdata cell_noise_{name}.txt onoise_spectrum",
                  f"let noise_points_{name} = length(frequency)",
                  f'echo "noise_points_{name} = $&noise_points_{name}"']

    # the DAC's law: code 0 and the single-bit codes of each band that no fit run took
    for band, code in dac:
        if (band, code) not in fit:
            lines += operating_point(band, code)

    lines += ["alterparam settle_dc = 1", f"alterparam tone = {TONE_SIDE_V}"]
    for band, code in tone:
        name = label(band, code)
        lines += [f"alterparam band = {band}", f"alterparam code = {code}", "reset",
                  "tran 20n 30u 0 20n",
                  f"wrdata cell_tone_{name}.tran i(VOP) i(VON)",
                  f"let tone_points_{name} = length(time)",
                  f'echo "tone_points_{name} = $&tone_points_{name}"']
    lines += [".endc"]
    return "\n".join(lines)


def at_frequency(frequency, *responses, target=Y_HZ):
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    return 2 * np.pi * frequency[index], [response[index] for response in responses]


def read_cell(runner, text, fit=FIT_SETTINGS, tone=TONE_SETTINGS, dac=DAC_SETTINGS):
    """(rows, currents) of the cell run.

    A row a fitted setting holds itune, g, output conductance, capacitances,
    coupling ratio, sense conductances, noise and g3; currents maps every
    (band, code) that was run to its itune, the DAC's law among them.
    """
    missing = [setting for setting in tone if setting not in fit]
    if missing:
        raise BenchError(f"tone settings {missing} are not among the fitted settings")
    names = [f"itune_{label(*setting)}" for setting in dict.fromkeys([*fit, *dac])]
    names += [f"noise_points_{label(*setting)}" for setting in fit]
    names += [f"tone_points_{label(*setting)}" for setting in tone]
    try:
        printed = spice.values(text, names, source="the cell run")
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    currents = {setting: printed[f"itune_{label(*setting)}"] for setting in dict.fromkeys([*fit, *dac])}
    for (band, code), current in currents.items():
        if current <= 0:
            raise BenchError(f"band {band}, code {code}: the DAC gives {current:.4g} A into the bias")

    rows = []
    for band, code in fit:
        name = label(band, code)
        try:
            frequency, *drive_in = spice.read_ac(runner.path(f"cell_in_{name}.ac"), vectors=5)
            frequency_out, *drive_out = spice.read_ac(runner.path(f"cell_out_{name}.ac"), vectors=8)
            noise = spice.read_wrdata(runner.path(f"cell_noise_{name}.txt"), 2,
                                      min_rows=int(printed[f"noise_points_{name}"]))
        except spice.SpiceError as error:
            raise BenchError(str(error)) from None
        omega, (out_p, out_n, in_p, in_n, gate) = at_frequency(frequency, *drive_in)
        _, (back_p, back_n, into_p, into_n, sense_ap, sense_an, sense_bp, sense_bn) = at_frequency(
            frequency_out, *drive_out)
        # a side's current over a side's drive
        g = ((out_p - out_n) / 2 / DRIVE_V).real
        input_admittance = -(in_p - in_n) / 2 / DRIVE_V
        output_admittance = -(back_p - back_n) / 2 / DRIVE_V
        reverse_admittance = -(into_p - into_n) / 2 / DRIVE_V
        rows.append({
            "band": band,
            "code": code,
            "itune_a": currents[band, code],
            "g_s": float(g),
            "output_conductance_s": float(output_admittance.real),
            "input_capacitance_f": float(input_admittance.imag / omega),
            "output_capacitance_f": float(output_admittance.imag / omega),
            "reverse_capacitance_f": float(reverse_admittance.imag / omega),
            "coupling": float(abs(gate) / DRIVE_V),
            "sense_a_s": float(((sense_ap - sense_an) / 2 / DRIVE_V).real),
            "sense_b_s": float(((sense_bp - sense_bn) / 2 / DRIVE_V).real),
            "noise": model.fit_cell_noise(noise[:, 0], noise[:, 1] ** 2),
        })

    for band, code in tone:
        name = label(band, code)
        try:
            time, current_p, current_n = spice.read_tran(runner.path(f"cell_tone_{name}.tran"), vectors=2,
                                                         min_rows=int(printed[f"tone_points_{name}"]))
        except spice.SpiceError as error:
            raise BenchError(str(error)) from None
        try:
            g3, g_tone = model.third_order(time, (current_p - current_n) / 2, TONE_SIDE_V, TONE_HZ, TONE_PERIODS)
        except model.ModelError as error:
            raise BenchError(f"band {band}, code {code}: {error}") from None
        row = rows[fit.index((band, code))]
        row["g3"] = g3
        row["g_tone_s"] = g_tone
    return rows, currents


# ---- passives: the array, one coupling capacitor and the ADC's input

def passive_deck():
    return "\n".join([
        "VDD vdd 0 {vdd}",
        "VAP ap 0 dc {vdd/2} ac 0.5",
        "VAN an 0 dc {vdd/2} ac 0.5 180",
        "VBP bp 0 dc {vdd/2} ac 0.5",
        "VBN bn 0 dc {vdd/2} ac 0.5 180",
        "XARRAY ap an bp bn 0 klavo_cap",
        "VUNIT unit 0 dc {vdd/2} ac 0.5",
        "XUNIT unit 0 cap_cmim w=20.35u l=20.35u",
        "VSP sp 0 dc {vdd/2} ac 0.5",
        "VSN sn 0 dc {vdd/2} ac 0.5 180",
        "VCLK clk 0 {vdd}",
        "XADC sp sn clk vdd 0 adc_load",
        ".include benches/adc_load.spice",
        ".control", "set wr_singlescale",
        "ac dec 1 1meg 10meg",
        "wrdata passive.ac i(VAP) i(VAN) i(VBP) i(VBN) i(VUNIT) i(VSP) i(VSN)",
        ".endc"])


def read_passive(runner):
    try:
        frequency, ap, an, bp, bn, unit, sp, sn = spice.read_ac(runner.path("passive.ac"), vectors=7)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    omega = 2 * np.pi * frequency[0]
    side = lambda p, n: float((-(p[0] - n[0]) / 2 / DRIVE_V).imag / omega)
    return {"c_array_a_f": side(ap, an), "c_array_b_f": side(bp, bn), "c_adc_f": side(sp, sn),
            "c_unit_f": float((-unit[0] / DRIVE_V).imag / omega)}


# ---- wiring of the extracted core

def core_wiring(netlist, gates=48):
    """Wiring capacitance of a side of A and of B (differential), and the mean on a floating gate.

    Only the capacitors of klavo_core count. Coupling between the two sides
    counts twice, as a differential signal sees it, and coupling between A
    and B is added to both, with its small cross term left out.
    """
    text = Path(netlist).read_text(errors="replace")
    match = re.search(r"^\.subckt\s+klavo_core\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise BenchError(f"{netlist} holds no klavo_core")
    per_net = {}
    pair = {}
    extracted = False
    for line in match[1].splitlines():
        words = line.split()
        if not words or not words[0][0] in "cC" or len(words) < 4:
            continue
        extracted = True
        try:
            value = spice.number(words[3])
        except ValueError:
            raise BenchError(f"{netlist}: {line.strip()!r} is not a capacitor") from None
        first, second = words[1].lower(), words[2].lower()
        for net in (first, second):
            per_net[net] = per_net.get(net, 0.0) + value
        pair[frozenset((first, second))] = pair.get(frozenset((first, second)), 0.0) + value
    wiring = {}
    for node, (positive, negative) in SIDES.items():
        across = pair.get(frozenset((positive, negative)), 0.0)
        wiring[f"c_wire_{node}_f"] = (per_net.get(positive, 0.0) + per_net.get(negative, 0.0)) / 2 + across
    found = [value for net, value in per_net.items() if GATE_NET.match(net)]
    if extracted and len(found) != gates:
        raise BenchError(f"the extracted klavo_core has wiring on {len(found)} floating gates, not {gates}")
    wiring["c_gate_wire_f"] = float(np.mean(found)) if found else 0.0
    wiring["extracted"] = extracted
    return wiring


# ---- mismatch: four cells and the array, and the DAC's bits, at each seed

def spread_deck():
    cells = []
    for index in range(1, 5):
        cells += [f"XGM{index} inp inn cell{index}p cell{index}n vbn vbp vprn vprp vprnc vprpc settle vdd 0 klavo_gm",
                  f"VOP{index} cell{index}p outp 0", f"VON{index} cell{index}n outn 0"]
    probes = " ".join(f"i(VOP{index}) i(VON{index})" for index in range(1, 5))
    return "\n".join([
        f".param code={MISMATCH_CODE} band=0", BIAS,
        "XCMFB outp outn outp outn vbn vbp vdd 0 klavo_cmfb",
        "VSET settle 0 0",
        *cells,
        "CDP outp cm 1u", "CDN outn cm 1u",
        "VINP inp cm dc 0 ac 0.5", "VINN inn cm dc 0 ac 0.5 180",
        "VAP ap 0 dc {vdd/2} ac 0.5", "VAN an 0 dc {vdd/2} ac 0.5 180",
        "VBP bp 0 dc {vdd/2} ac 0.5", "VBN bn 0 dc {vdd/2} ac 0.5 180",
        "XARRAY ap an bp bn 0 klavo_cap",
        ".control", "set wr_singlescale", OPTRAN,
        "ac dec 1 1meg 10meg",
        f"wrdata spread.ac {probes} i(VAP) i(VAN) i(VBP) i(VBN)",
        ".endc"])


def dac_spread_deck():
    """The DAC's operating points at each seed, in both bands, on the DAC and bias block alone.

    An operating point of the four cells' deck takes about a second, here a
    tenth of that. XDAC comes first in both decks, so at one seed it gets the
    same draws in each.
    """
    lines = [".param code=0 band=0", BIAS, ".control", OPTRAN]
    for band, code in DAC_SETTINGS:
        lines += operating_point(band, code)
    return "\n".join([*lines, ".endc"])


def read_spread(runner, text, dac_text, seed):
    try:
        printed = spice.values(dac_text, [f"itune_{label(*setting)}" for setting in DAC_SETTINGS],
                               source=f"the DAC's mismatch run of seed {seed}")
        spice.check_analyses(text, f"the mismatch run of seed {seed}")
        frequency, *currents = spice.read_ac(runner.path(f"seed_{seed}/spread.ac"), vectors=12)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    omega = 2 * np.pi * frequency[0]
    g = [float(((currents[2 * k][0] - currents[2 * k + 1][0]) / 2 / DRIVE_V).real) for k in range(4)]
    c_a = float((-(currents[8][0] - currents[9][0]) / 2 / DRIVE_V).imag / omega)
    c_b = float((-(currents[10][0] - currents[11][0]) / 2 / DRIVE_V).imag / omega)
    itune = {setting: abs(printed[f"itune_{label(*setting)}"]) for setting in DAC_SETTINGS}
    dac = {}
    for band in model.BANDS:
        zero, bits = dac_law(itune, band)
        dac[band] = {"zero_a": zero, "bits_a": bits}
    return {"g_s": g, "c_a_f": c_a, "c_b_f": c_b, "dac": dac}


def unit_spread(samples, band, nominal_bits):
    """Relative sigma of one DAC unit of a band, and the unit's current, from the seeded runs."""
    unit = nominal_bits[0]
    scaled = []
    for sample in samples:
        for bit, current in enumerate(sample["dac"][band]["bits_a"]):
            units = nominal_bits[bit] / unit
            scaled.append((current / nominal_bits[bit] - 1) * np.sqrt(units))
    return {"unit_rel": float(np.sqrt(np.mean(np.square(scaled)))), "unit_a": float(unit)}


def spreads(samples, nominal_bits):
    """Relative sigmas of a cell's g, of C_A and C_B, and of one DAC unit in each band, from the seeded runs.

    nominal_bits maps each band to its bit currents without mismatch.
    """
    if len(samples) < 3:
        raise BenchError("the spreads need three mismatch seeds or more")
    deviations = []
    for sample in samples:
        g = np.array(sample["g_s"])
        deviations += list(g / g.mean() - 1)
    # deviations from a mean of four lose a quarter of their variance
    g_rel = float(np.std(deviations, ddof=0) * np.sqrt(4 / 3))
    c_a = np.array([sample["c_a_f"] for sample in samples])
    c_b = np.array([sample["c_b_f"] for sample in samples])
    ratio = c_a / c_b
    return {
        "seeds": len(samples),
        "g_rel": g_rel,
        "c_a_rel": float(np.std(c_a / c_a.mean(), ddof=1)),
        "c_b_rel": float(np.std(c_b / c_b.mean(), ddof=1)),
        "c_ratio_rel": float(np.std(ratio / ratio.mean(), ddof=1)),
        "dac": {f"band{band}": unit_spread(samples, band, nominal_bits[band]) for band in model.BANDS},
    }


# ---- the tuning master: K, C_M and the corner of its input gates

def master_deck(setting=MASTER_SETTING):
    band, code = setting
    return "\n".join([
        f".param code={code} band={band}", BIAS, MASTER,
        ".control", "set wr_singlescale", OPTRAN,
        "op",
        "let master_k = (v(vk_p) - v(vk_n)) / (v(inp_ref) - v(inn_ref))",
        "let master_centre = (v(xmaster.vkc_p) - v(xmaster.vkc_n)) / (v(vk_p) - v(vk_n))",
        "let master_vr = v(inp_ref) - v(inn_ref)",
        'echo "master_k = $&master_k"',
        'echo "master_centre = $&master_centre"',
        'echo "master_vr = $&master_vr"',
        "ac lin 1 1meg 1meg",
        "let master_y = 2e-6 / (v(xmaster.outp) - v(xmaster.outn))",
        "let master_cm = imag(master_y) / (2 * pi * 1e6)",
        'echo "master_cm = $&master_cm"',
        # the step reaches the gates of inverters 1 and 2 through C_in and leaves through the pseudo-resistors
        "alter IMP acmag=0", "alter IMN acmag=0", "alter ITP acmag=1u", "alter ITN acmag=1u",
        "ac dec 20 1 100k",
        "wrdata master_gate.ac v(xmaster.xgm.x1.gn) v(inp_ref) v(inn_ref)",
        "let master_gate_points = length(frequency)",
        'echo "master_gate_points = $&master_gate_points"',
        ".endc"])


def high_pass_corner(frequency, magnitude):
    """Where a high-pass response first rises to its top over sqrt(2), interpolated in log f."""
    level = magnitude[-1] / np.sqrt(2)
    above = np.nonzero(magnitude >= level)[0]
    if magnitude[0] >= level or above.size == 0:
        raise BenchError("the master's gates show no high-pass corner inside the sweep")
    k = above[0]
    fraction = (level - magnitude[k - 1]) / (magnitude[k] - magnitude[k - 1])
    return float(10 ** (np.log10(frequency[k - 1]) + fraction * np.log10(frequency[k] / frequency[k - 1])))


def read_master(runner, text):
    try:
        printed = spice.values(text, ["master_k", "master_centre", "master_vr", "master_cm", "master_gate_points"],
                               source="the master's run")
        frequency, gate, positive, negative = spice.read_ac(runner.path("master_gate.ac"), vectors=3,
                                                            min_rows=int(printed["master_gate_points"]))
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    corner = high_pass_corner(frequency, np.abs(gate / (positive - negative)))
    if min(printed["master_k"], printed["master_cm"], printed["master_vr"]) <= 0:
        raise BenchError(f"the master's run gave K, C_M or V_R that is not positive: {printed}")
    return {"k": printed["master_k"], "c_m_f": printed["master_cm"], "centre_ratio": printed["master_centre"],
            "v_r_v": printed["master_vr"], "gate_corner_hz": corner, "tau_s": 1 / (2 * np.pi * corner),
            "clock_hz": model.TUNE_CLOCK_HZ, "setting": list(MASTER_SETTING)}


def loop_spread(spread, ratios, loop):
    """Relative sigmas of the master's own draws.

    The master's cell draws like any cell (g_rel). C_M is made of the array's
    unit, so its spread is C_B's scaled by the square root of their unit
    counts. K comes from the master's seeded runs, and the comparator's offset
    from its own mismatch runs (COMPARATOR_OFFSET_SIGMA_V), over K V_R.
    """
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size < 3:
        raise BenchError("the divider's spread needs three mismatch seeds or more")
    return {
        "g_rel": spread["g_rel"],
        "c_m_rel": spread["c_b_rel"] * np.sqrt(C_B_UNITS / C_M_UNITS),
        "k_rel": float(np.std(ratios / ratios.mean(), ddof=1)),
        "offset_rel": COMPARATOR_OFFSET_SIGMA_V / (loop["k"] * loop["v_r_v"]),
    }


# ---- parameters from the block data

def dac_law(currents, band):
    """A band's itune at code 0 and what each bit adds, from {(band, code): itune} of the single-bit codes."""
    if (band, 0) not in currents or any((band, 1 << bit) not in currents for bit in range(7)):
        raise BenchError(f"the DAC's law in band {band} needs code 0 and every single-bit code")
    zero = currents[band, 0]
    bits = [currents[band, 1 << bit] - zero for bit in range(7)]
    if min(bits) <= 0:
        raise BenchError(f"a DAC bit adds no current in band {band}: {bits}")
    return zero, bits


def parameters(corner, temperature_c, rows, currents, passive, wiring, spread, source):
    rows = sorted(rows, key=lambda row: row["itune_a"])
    dac = {}
    for band in model.BANDS:
        zero, bits = dac_law(currents, band)
        dac[f"band{band}"] = {"zero_a": zero, "bits_a": bits}

    current = [row["itune_a"] for row in rows]
    g = [row["g_s"] for row in rows]
    tones = [row for row in rows if "g3" in row]
    coupling = float(np.mean([row["coupling"] for row in rows]))
    total_gate = passive["c_unit_f"] / coupling
    return {
        "corner": corner,
        "temperature_c": temperature_c,
        "source": source,
        "dac": dac,
        "law": {
            "g_over_i": model.fit_gain_law(current, g),
            # a cell's output conductance follows its g, so their ratio fits the range from 31 nA to 8 uA
            # better than the conductance itself
            "output_conductance_over_g": model.fit_poly(current, [row["output_conductance_s"] / row["g_s"]
                                                                  for row in rows]),
            "input_capacitance": model.fit_poly(current, [row["input_capacitance_f"] for row in rows]),
            "output_capacitance": model.fit_poly(current, [row["output_capacitance_f"] for row in rows]),
            "reverse_capacitance": model.fit_poly(current, [row["reverse_capacitance_f"] for row in rows]),
            "g3_over_g": model.fit_poly([row["itune_a"] for row in tones], [row["g3"] / row["g_s"] for row in tones]),
            "noise": {"itune_a": current, "terms": [list(row["noise"]) for row in rows]},
        },
        "nodes": {
            "c_array_a_f": passive["c_array_a_f"],
            "c_array_b_f": passive["c_array_b_f"],
            "c_adc_f": passive["c_adc_f"],
            "c_wire_a_f": wiring["c_wire_a_f"],
            "c_wire_b_f": wiring["c_wire_b_f"],
            "g_sense_a_s": float(np.mean([row["sense_a_s"] for row in rows])),
            "g_sense_b_s": float(np.mean([row["sense_b_s"] for row in rows])),
            "coupling": coupling,
            "c_gate_total_f": total_gate,
            "c_gate_wire_f": wiring["c_gate_wire_f"],
            # extra wiring on a gate lowers its coupling ratio, so g and the cells' conductance with it
            "gate_ratio": total_gate / (total_gate + wiring["c_gate_wire_f"]),
        },
        "mismatch": spread,
        "blocks": rows,
    }


def run_bench(folder, header, netlist, corner, temperature_c, seeds=MISMATCH_SEEDS):
    runner = Runner(folder, header, netlist)
    text = runner.run("cell", cell_deck())
    rows, currents = read_cell(runner, text)
    runner.run("passive", passive_deck())
    passive = read_passive(runner)
    wiring = core_wiring(netlist)

    samples = []
    header_text = Path(header).read_text()
    for seed in seeds:
        seeded = Runner(runner.folder / f"seed_{seed}", header, netlist)
        seeded_header = seeded.folder / "header_mismatch.spice"
        seeded_header.write_text(mismatch_header(header_text, seed))
        text = seeded.run("spread", spread_deck(), header=seeded_header)
        dac_text = seeded.run("dac_spread", dac_spread_deck(), header=seeded_header)
        samples.append(read_spread(runner, text, dac_text, seed))
    spread = spreads(samples, {band: dac_law(currents, band)[1] for band in model.BANDS})

    text = runner.run("master", master_deck())
    loop = read_master(runner, text)
    ratios = []
    for seed in seeds:
        seeded = Runner(runner.folder / f"seed_{seed}", header, netlist)
        text = seeded.run("master_spread", master_deck(), header=seeded.folder / "header_mismatch.spice")
        ratios.append(spice.values(text, ["master_k"], source=f"the master's mismatch run of seed {seed}")["master_k"])
    spread["loop"] = loop_spread(spread, ratios, loop)

    kind = "the extracted core" if wiring["extracted"] else "the schematic core"
    source = (f"the model bench at {corner}: klavo_gm, klavo_dac, klavo_bias, klavo_cmfb and klavo_cap "
              f"as schematics, wiring from {kind}")
    params = parameters(corner, temperature_c, rows, currents, passive, wiring, spread, source)
    params["loop"] = loop
    filter_model = model.Filter(params)
    bench = trim.AcBench(runner.folder / "filter", header, netlist, fixture=MODEL_FIXTURE)
    figures = {}
    for code in COMPARE_CODES:
        figures[f"f0_code{code}_khz"] = bench(0, code) / 1e3
        figures[f"model_f0_code{code}_khz"] = filter_model.f0(code) / 1e3
    figures["f0_error_pct"], _ = f0_error_pct([figures[f"model_f0_code{code}_khz"] for code in COMPARE_CODES],
                                              [figures[f"f0_code{code}_khz"] for code in COMPARE_CODES])
    params["compare"] = {"codes": list(COMPARE_CODES),
                         "transistors_khz": [figures[f"f0_code{code}_khz"] for code in COMPARE_CODES],
                         "model_khz": [figures[f"model_f0_code{code}_khz"] for code in COMPARE_CODES],
                         "switch": "closed", "core": kind}
    (runner.folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    return filter_model, figures, kind, params


def f0_error_pct(predicted, simulated):
    """(largest |model - transistors| / transistors in %, its index) over the compared codes."""
    predicted = np.asarray(predicted, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    if predicted.shape != simulated.shape or predicted.size == 0:
        raise BenchError("the model and the transistors must give one cutoff at each compared code")
    if np.any(simulated <= 0):
        raise BenchError("a simulated cutoff is not positive")
    return measure.worst(100 * np.abs(predicted - simulated) / simulated)


def collect(runs, into):
    """Copy each corner's fitted parameters from a model bench run into the committed folder."""
    runs, into = Path(runs), Path(into)
    found = sorted(runs.glob("*/model_params.json"))
    if not found:
        raise BenchError(f"{runs} holds no model_params.json")
    into.mkdir(parents=True, exist_ok=True)
    for path in found:
        params = json.loads(path.read_text())
        params["generated_by"] = ("make model-params, from the model bench of signoff/klavo.toml at this corner; "
                                  "do not edit")
        (into / f"{params['corner']}.json").write_text(json.dumps(params, indent=1) + "\n")
        print(f"{into / (params['corner'] + '.json')}: from {path}")


def report(filter_model, figures, kind):
    print(f"# model against the whole filter on {kind}, switch closed")
    for code in COMPARE_CODES:
        print(f"f0_code{code}_khz = {figures[f'f0_code{code}_khz']:.6g}")
        print(f"model_f0_code{code}_khz = {figures[f'model_f0_code{code}_khz']:.6g}")
    print(f"f0_error_pct = {figures['f0_error_pct']:.4f}")

    band, code, _ = filter_model.trim(1e6)
    biquad = filter_model.biquad(code, band)
    print(f"model_band_1mhz = {band}")
    print(f"model_code_1mhz = {code}")
    print(f"model_q_1mhz = {biquad.q():.4f}")
    print(f"model_hd3_db = {filter_model.hd3_db(code, TONE_HZ, 0.5, band):.2f}")
    print(f"model_noise_uvrms = {filter_model.noise_uvrms(code, band):.2f}")

    # the band of each target without mismatch, and how many draws took the low band
    results = model.trim_across_band(filter_model)
    for target in model.TRIM_TARGETS_HZ:
        errors = [(index, band, error) for index, aimed, band, _, error in results if aimed == target]
        missed = [f"{index} ({error:+.1f} %)" for index, _, error in errors if abs(error) > model.TRIM_TOLERANCE_PCT]
        name = f"model_trim_{target / 1e3:g}khz"
        print(f"{name}_worst_pct = {max(abs(error) for *_, error in errors):.3f}")
        print(f"{name}_misses = {len(missed)}")
        print(f"{name}_band = {filter_model.trim(target)[0]}")
        print(f"{name}_low_band_draws = {sum(band == 1 for _, band, _ in errors)}")
        if missed:
            print(f"# draws that miss {target / 1e3:g} kHz by more than {model.TRIM_TOLERANCE_PCT:g} %: {', '.join(missed)}")
    print(f"mc_misses = {len(model.misses(results))}")


def report_loop(filter_model, params):
    """The loop's block figures, its cutoff at each target without mismatch, and its 200 draws."""
    loop = model.loop_of(params)
    spread = params["mismatch"]["loop"]
    biquad = filter_model.biquad(*reversed(MASTER_SETTING))
    print(f"# tuning loop: K, C_M and the gates' corner from the master's block run at band {MASTER_SETTING[0]}, "
          f"code {MASTER_SETTING[1]}")
    print(f"model_loop_k = {loop.k:.5g}")
    print(f"model_loop_cm_pf = {loop.c_m * 1e12:.5g}")
    print(f"model_loop_droop_pct = {100 * loop.droop(model.TUNE_PERIODS[1e6]):.4f}")
    print(f"model_loop_ideal_f0_khz = {loop.ideal_f0(model.TUNE_PERIODS[1e6], biquad.c_a, biquad.c_b) / 1e3:.6g}")
    for name, value in spread.items():
        print(f"model_loop_sigma_{name.removesuffix('_rel')}_pct = {100 * value:.4f}")
    for target, p in model.TUNE_PERIODS.items():
        band, code, flag, f0 = model.tune(filter_model, loop, p)
        print(f"model_tune_{target / 1e3:g}khz_band = {band}")
        print(f"model_tune_{target / 1e3:g}khz_code = {code}")
        print(f"model_tune_{target / 1e3:g}khz_error_pct = {100 * (f0 - target) / target:.4f}")
    results = model.tune_across_band(filter_model, loop, spread)
    for target in model.TUNE_PERIODS:
        errors = [error for _, aimed, *_, error in results if aimed == target]
        print(f"model_tune_{target / 1e3:g}khz_spread_pct = {float(np.std(errors, ddof=1)):.4f}")
        print(f"model_tune_{target / 1e3:g}khz_worst_pct = {max(abs(error) for error in errors):.4f}")
        print(f"model_tune_{target / 1e3:g}khz_misses = "
              f"{sum(abs(error) > model.TUNE_TOLERANCE_PCT for error in errors)}")
    print(f"tune_worst_pct = {max(abs(error) for *_, error in results):.4f}")
    print(f"tune_flags = {sum(flag for *_, flag, _ in results)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m klavo.modelbench", description=__doc__)
    parser.add_argument("--collect", type=Path, help="a run's model folder, whose corners' parameters are copied")
    parser.add_argument("--into", type=Path, default=model.PARAMS)
    arguments = parser.parse_args(argv)
    if arguments.collect:
        try:
            collect(arguments.collect, arguments.into)
        except (BenchError, OSError, json.JSONDecodeError, KeyError) as error:
            print(f"collecting the parameters failed: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        header, netlist, folder = trim.signoff_inputs()
        corner = os.environ.get("SIGNOFF_CORNER") or "unnamed"
        temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
        filter_model, figures, kind, params = run_bench(folder, header, netlist, corner, temperature)
        report(filter_model, figures, kind)
        report_loop(filter_model, params)
    except (BenchError, model.ModelError, spice.SpiceError, trim.TrimError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

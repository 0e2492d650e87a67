"""The datasheet's plots, from the committed model parameters, one THD run and the shape runs on transistors."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from klavo import measure, model, spice  # noqa: E402

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
RESPONSE_CODES = (0, 8, 20, 64, 127)
THD_RUN = Path("build/datasheet/thd/spec/thd/typ/thd.txt")
SHAPE_RUN = Path("build/shape/spec/shape")
OUT = Path("doc")
SIZE = (6.4, 4.0)
DPI = 90


class DatasheetError(RuntimeError):
    pass


def load_models(folder):
    models = {}
    for corner in CORNERS:
        try:
            models[corner] = model.Filter(model.load(folder / f"{corner}.json"))
        except model.ModelError as error:
            raise DatasheetError(str(error)) from None
    return models


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, name):
    path = OUT / name
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"{path}")


def response(models):
    fig, axes = figure()
    frequency = np.logspace(4, 7.3, 400)
    filter_model = models["typ"]
    for code in RESPONSE_CODES:
        biquad = filter_model.biquad(code)
        axes.semilogx(frequency, 20 * np.log10(np.abs(biquad.response(frequency))),
                      label=f"band 0, code {code}, f0 {biquad.f0() / 1e3:.0f} kHz")
    axes.set_ylim(-40, 6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Response over the code at typ, ADC switch closed (model)")
    axes.legend(fontsize=8)
    save(fig, "datasheet_response.png")


def cutoff_against_code(models):
    fig, axes = figure()
    for corner, filter_model in models.items():
        f0 = [filter_model.f0(code) / 1e3 for code in model.CODES]
        line, = axes.semilogy(model.CODES, f0, label=corner)
        low = [filter_model.f0(code, band=1) / 1e3 for code in model.CODES]
        axes.semilogy(model.CODES, low, ":", color=line.get_color())
        compare = filter_model.compare
        if compare:
            axes.semilogy(compare["codes"], compare["transistors_khz"], "o", color=line.get_color(), markersize=5)
    axes.axhline(400, color="black", linestyle="--", linewidth=0.8)
    axes.axhline(2000, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("f0 (kHz)")
    axes.set_title("Cutoff against code, band 0 solid and band 1 dotted:\nmodel (lines) and extracted core (dots, band 0)", fontsize=10)
    axes.legend(fontsize=8)
    save(fig, "datasheet_f0_code.png")


def trim_spread(models):
    fig, axes = figure()
    generator = np.random.default_rng(0)
    for position, (corner, filter_model) in enumerate(models.items()):
        results = model.trim_across_band(filter_model)
        for offset, target in zip((-0.25, 0, 0.25), model.TRIM_TARGETS_HZ):
            errors = [error for _, aimed, *_, error in results if aimed == target]
            jitter = generator.uniform(-0.08, 0.08, len(errors))
            axes.plot(position + offset + jitter, errors, ".", markersize=2,
                      color={400e3: "tab:red", 1e6: "tab:blue", 2e6: "tab:green"}[target],
                      label=f"{target / 1e3:g} kHz" if position == 0 else None)
    for limit in (-model.TRIM_TOLERANCE_PCT, model.TRIM_TOLERANCE_PCT):
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(len(models)), list(models))
    axes.set_ylabel("error after trim (%)")
    axes.set_title(f"Error after trim, {model.DRAWS} mismatch draws a corner (model)")
    axes.legend(fontsize=8, markerscale=4)
    save(fig, "datasheet_trim.png")


def noise_density(models):
    fig, axes = figure()
    frequency = np.logspace(4, 6, 200)
    for corner in ("typ", "fast_hot"):
        filter_model = models[corner]
        band, code, _ = filter_model.trim(1e6)
        biquad = filter_model.biquad(code, band)
        white, flicker, gate, corner_hz = filter_model.noise_terms_at(filter_model.itune(code, band))
        density = model.cell_noise(frequency, white, flicker, gate, corner_hz)
        total = biquad.input_noise_density(frequency, density, filter_model.sense_a, filter_model.sense_b,
                                           filter_model.temperature_k)
        axes.loglog(frequency, 1e9 * np.sqrt(total),
                    label=f"{corner}, band {band}, code {code}: {filter_model.noise_uvrms(code, band):.0f} uVrms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Input-referred noise at the 1 MHz setting (model)")
    axes.legend(fontsize=8)
    save(fig, "datasheet_noise.png")


def thd_spectrum(path):
    try:
        time, output = spice.read_tran(path, min_rows=100)
    except spice.SpiceError as error:
        raise DatasheetError(f"{error}: make datasheet runs the thd bench at typ first") from None
    periods, fundamental = 2, 100e3
    amplitude = np.abs(measure.harmonics(time, output, fundamental, periods))
    harmonics = np.arange(1, amplitude.size + 1)
    level = 20 * np.log10(amplitude / amplitude[0])
    thd = measure.thd_db(time, output, fundamental, periods)
    fig, axes = figure()
    axes.bar(harmonics * fundamental / 1e3, level - level.min() + 5, bottom=level.min() - 5, width=30)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title("Output at typ, 500 mVpp at 100 kHz (extracted core)")
    axes.text(0.97, 0.92, f"THD {thd:.1f} dB", transform=axes.transAxes, ha="right")
    save(fig, "datasheet_thd.png")


def read_shape(path):
    """(band, code, f0, Q, gain) rows of one corner's shape.csv, as klavo.benchpost shape writes it."""
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist: make shape runs the shape bench at the five corners")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "band,code,f0_hz,q,gain_db":
        raise DatasheetError(f"{path} does not begin with the shape bench's columns")
    rows = []
    for line in lines[1:]:
        try:
            band, code, f0, q, gain = line.split(",")
            rows.append((int(band), int(code), float(f0), float(q), float(gain)))
        except ValueError:
            raise DatasheetError(f"{path}: {line!r} is not a row of the shape table") from None
    if not rows:
        raise DatasheetError(f"{path} holds no setting")
    return rows


def shape(folder):
    fig, (q_axes, gain_axes) = plt.subplots(2, 1, figsize=(SIZE[0], 5.6), dpi=DPI, sharex=True)
    for axes in (q_axes, gain_axes):
        axes.grid(True, which="both", alpha=0.3)
        for edge in (400, 2000):
            axes.axvline(edge, color="black", linestyle="--", linewidth=0.8)
    for corner in CORNERS:
        rows = read_shape(folder / corner / "shape.csv")
        color = None
        for band, style in ((1, "-"), (0, ":")):
            chosen = sorted((row for row in rows if row[0] == band), key=lambda row: row[2])
            f0 = [row[2] / 1e3 for row in chosen]
            line, = q_axes.semilogx(f0, [row[3] for row in chosen], style, color=color, marker=".",
                                    label=corner if band == 1 else None)
            color = line.get_color()
            gain_axes.semilogx(f0, [row[4] for row in chosen], style, color=color, marker=".")
    q_axes.set_ylabel("Q")
    gain_axes.set_ylabel("gain at 10 kHz (dB)")
    gain_axes.set_xlabel("cutoff of the setting (kHz)")
    q_axes.set_title("Q and pass-band gain over the settings: band 1 solid, band 0 dotted\n"
                     "(extracted core, switch closed)", fontsize=10)
    q_axes.legend(fontsize=8)
    save(fig, "datasheet_shape.png")


def drift(params, folder):
    """The cutoff at -20 and 85 C at the code trimmed to 1 MHz at 27 C, typical devices and supply."""
    try:
        typical = model.Filter(model.load(params / "typ.json"))
        ends = {name: model.Filter(model.load(folder / f"{name}.json")) for name in ("typ_cold", "typ_hot")}
    except model.ModelError as error:
        raise DatasheetError(str(error)) from None
    band, code, error = typical.trim(1e6)
    print(f"# trimmed at typ, 27 C: band {band}, code {code}, {typical.f0(code, band) / 1e3:.1f} kHz ({error:+.2f} %)")
    for name, filter_model in ends.items():
        f0 = filter_model.f0(code, band)
        print(f"{name}: {filter_model.temperature_k - 273.15:g} C, model f0 {f0 / 1e3:.1f} kHz, "
              f"{100 * (f0 / typical.f0(code, band) - 1):+.2f} % from 27 C")
        compare = filter_model.compare or {}
        for index, at in enumerate(compare.get("codes", [])):
            model_khz = compare["model_khz"][index]
            print(f"  code {at}: transistors {compare['transistors_khz'][index]:.1f} kHz, model {model_khz:.1f} kHz")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m klavo.datasheet", description=__doc__)
    parser.add_argument("--params", type=Path, default=model.PARAMS)
    parser.add_argument("--thd", type=Path, default=THD_RUN, help="thd.txt of a thd run at typ")
    parser.add_argument("--shape", type=Path, default=SHAPE_RUN, help="folder of a shape run at the five corners")
    parser.add_argument("--drift", type=Path, help="parameters at typ_cold and typ_hot: print the drift and stop")
    arguments = parser.parse_args(argv)
    try:
        if arguments.drift:
            drift(arguments.params, arguments.drift)
            return 0
        models = load_models(arguments.params)
        response(models)
        cutoff_against_code(models)
        trim_spread(models)
        noise_density(models)
        thd_spectrum(arguments.thd)
        shape(arguments.shape)
    except (DatasheetError, model.ModelError, measure.MeasureError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import csv
import math
import sys

import numpy as np

from model import filter as network_model
from model.cell import ModelError
from model.tracker import F1, F2, TARGET, load, tone_amplitude

LEVELS = np.arange(-24.0, -5.5, 1.0)
NOISE_FREQUENCIES = np.geomspace(1e6, 300e6, 60)


def im3_curve(parameters, levels=LEVELS):
    """IM3 at the 100 MHz code against dBm per tone, and IIP3 from each point."""
    network = parameters.network()
    common = parameters.common
    if common is None:
        raise ModelError("the parameters hold no common-mode run")
    rows = []
    for dbm in levels:
        result = network_model.im3(network, common.code, parameters.sweep, tone_amplitude(dbm), F1, F2, common)
        rows.append((float(dbm), result["im3_dbc"], float(dbm) - result["im3_dbc"] / 2))
    return common.code, rows


def read_points(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        points = [(float(row["dbm"]), float(row["im3_dbc"])) for row in rows]
        codes = {int(row["code"]) for row in rows}
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise ModelError(f"transistor points {path}: {error!r}") from None
    if not points:
        raise ModelError(f"transistor points {path}: no rows")
    return points, codes


def _figure():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.grid(True, which="both", alpha=0.3)
    return pyplot, figure, axes


def plot_im3(arguments):
    parameters = load(arguments.parameters[0])
    code, rows = im3_curve(parameters)
    points, codes = read_points(arguments.points) if arguments.points else ([], set())

    print(f"model IM3 at code {code}, {parameters.corner}, tones {F1 / 1e6:g} and {F2 / 1e6:g} MHz")
    print("| dBm per tone | model IM3 (dBc) | model IIP3 (dBm) | transistors IM3 (dBc) |")
    print("|---|---|---|---|")
    measured = dict(points)
    for dbm, im3, iip3 in rows:
        transistor = f"{measured[dbm]:.1f}" if dbm in measured else ""
        print(f"| {dbm:.0f} | {im3:.1f} | {iip3:.1f} | {transistor} |")

    pyplot, figure, axes = _figure()
    axes.plot([row[0] for row in rows], [row[1] for row in rows], label=f"model, code {code}")
    if points:
        where = "code " + ", ".join(map(str, sorted(codes)))
        axes.plot(*zip(*points), "o", label=f"transistors, twotone bench, {where}")
    axes.plot([-12], [-34], "k+", markersize=10, label="limit at -12 dBm")
    axes.set_xlabel("tone level (dBm each, from 100 ohm)")
    axes.set_ylabel("IM3 (dBc)")
    axes.set_title(f"IM3 against tone level, {parameters.corner}")
    axes.legend()
    figure.tight_layout()
    figure.savefig(arguments.output)
    pyplot.close(figure)


def plot_cutoff(arguments):
    pyplot, figure, axes = _figure()
    print("| corner | code 0 (MHz) | code 63 (MHz) | code for 50 / 100 / 150 MHz | worst error (%) |")
    print("|---|---|---|---|---|")
    for path in arguments.parameters:
        parameters = load(path)
        cutoffs = network_model.cutoffs(parameters.network())
        codes = [int(np.argmin(np.abs(cutoffs - target))) for target in (50e6, TARGET, 150e6)]
        errors = [100 * abs(cutoffs[code] / target - 1) for code, target in zip(codes, (50e6, TARGET, 150e6))]
        print(
            f"| {parameters.corner} | {cutoffs[0] / 1e6:.1f} | {cutoffs[-1] / 1e6:.1f} | "
            f"{' / '.join(map(str, codes))} | {max(errors):.2f} |"
        )
        axes.plot(network_model.CODES, cutoffs / 1e6, label=parameters.corner)
    for target in (50, 100, 150):
        axes.axhline(target, color="grey", linestyle=":", linewidth=1)
    axes.set_yscale("log")
    axes.set_yticks([40, 50, 70, 100, 150, 200, 250])
    axes.get_yaxis().set_major_formatter(pyplot.ScalarFormatter())
    axes.get_yaxis().set_minor_formatter(pyplot.NullFormatter())
    axes.set_xlabel("code")
    axes.set_ylabel("-3 dB cutoff (MHz)")
    axes.set_title("Cutoff against code, model")
    axes.legend()
    figure.tight_layout()
    figure.savefig(arguments.output)
    pyplot.close(figure)


def plot_noise(arguments):
    pyplot, figure, axes = _figure()
    print("| corner | code | output noise at 10 MHz (nV/rtHz) | input-referred (nV/rtHz) | R1 share (%) |")
    print("|---|---|---|---|---|")
    for path in arguments.parameters:
        parameters = load(path)
        network = parameters.network()
        code = network_model.nearest_code(network, TARGET)
        referred = [
            network_model.input_noise(network, code, f, parameters.noise_sources(f)) * 1e9
            for f in NOISE_FREQUENCIES
        ]
        output = [
            math.sqrt(network_model.output_noise(network, code, f, parameters.noise_sources(f))) * 1e9
            for f in NOISE_FREQUENCIES
        ]
        sources = parameters.noise_sources(10e6)
        total = network_model.output_noise(network, code, 10e6, sources)
        pole = network_model.output_noise(network, code, 10e6, {network_model.POLE: sources[network_model.POLE]})
        at10 = network_model.input_noise(network, code, 10e6, sources) * 1e9
        print(
            f"| {parameters.corner} | {code} | {math.sqrt(total) * 1e9:.2f} | {at10:.2f} | "
            f"{100 * pole / total:.0f} |"
        )
        line, = axes.loglog(NOISE_FREQUENCIES / 1e6, output, label=f"{parameters.corner}, code {code}, output")
        axes.loglog(NOISE_FREQUENCIES / 1e6, referred, linestyle="--", color=line.get_color(),
                    label=f"{parameters.corner}, input-referred")
    axes.plot([10], [8], "k+", markersize=10, label="limit, input-referred at 10 MHz")
    axes.set_yticks([2, 3, 5, 10, 20, 50])
    axes.get_yaxis().set_major_formatter(pyplot.ScalarFormatter())
    axes.get_yaxis().set_minor_formatter(pyplot.NullFormatter())
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.set_title("Noise against frequency, 100 MHz code, model")
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(arguments.output)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.curves",
        description="The model's curves from the parameters that the model bench wrote at each corner.",
    )
    parser.add_argument("curve", choices=["im3", "cutoff", "noise"])
    parser.add_argument("--parameters", action="append", required=True, help="model_parameters.json")
    parser.add_argument("--points", help="csv of the transistors' IM3 against level (im3 only)")
    parser.add_argument("--output", required=True, help="png")
    arguments = parser.parse_args(argv)

    try:
        {"im3": plot_im3, "cutoff": plot_cutoff, "noise": plot_noise}[arguments.curve](arguments)
    except ModelError as error:
        print(f"model.curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

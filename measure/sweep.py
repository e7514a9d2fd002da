import argparse
import math
import os
import sys

import numpy as np

from measure.post import data_path
from measure.spectrum import MeasureError, figure_line, read_wrdata

# two tones as cycles of one record: 9 and 10, so 2f1 - f2 and 2f2 - f1 fall on 8 and 11
CYCLES = (9, 10)
POINTS = 4096

# g1 and g3 fit
FIT_SPAN = 0.3
FIT_ORDER = 5
FIT_POINTS = 21

# sweeps of each pair alone, written beside the cell's with these suffixes
PARTS = ("mt", "st")


def read_sweep(path):
    """Differential input and output current of a DC sweep written by wrdata."""
    _, swept, current = read_wrdata(path)
    steps = np.diff(swept)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise MeasureError(f"{path}: the swept input does not increase at line {row}")
    return swept, current


def two_tone(swept, current, amplitude):
    """IM3 in dBc of two equal tones of `amplitude` applied to a static transfer curve."""
    if not amplitude > 0:
        raise MeasureError(f"tone amplitude must be positive, got {amplitude}")
    peak = 2 * amplitude
    if swept[0] > -peak or swept[-1] < peak:
        raise MeasureError(
            f"the sweep covers {swept[0]:.3f} to {swept[-1]:.3f} V, "
            f"two tones of {amplitude} V reach +-{peak:.3f} V"
        )

    angle = 2 * np.pi * np.arange(POINTS) / POINTS
    low, high = CYCLES
    drive = amplitude * (np.cos(low * angle) + np.cos(high * angle))
    spectrum = np.fft.rfft(np.interp(drive, swept, current))

    tone_low, tone_high = abs(spectrum[low]), abs(spectrum[high])
    if tone_low == 0.0 or tone_high == 0.0:
        raise MeasureError("the transfer curve gives no current at the tones")
    products = abs(spectrum[2 * low - high]) / tone_low, abs(spectrum[2 * high - low]) / tone_high
    return 20 * math.log10(max(products))


def slope(swept, current, at=0.0):
    """Transconductance dI/dV at `at`, over one sweep step either side."""
    step = float(np.median(np.diff(swept)))
    if at - step < swept[0] or at + step > swept[-1]:
        raise MeasureError(f"{at} V is not inside the sweep")
    rise = np.interp(at + step, swept, current) - np.interp(at - step, swept, current)
    return rise / (2 * step)


def fit(swept, current, span=FIT_SPAN):
    """g1 in S and g3 in S/V^2 of a fifth-order polynomial fitted over -span..span."""
    margin = 1e-9
    if swept[0] > -span + margin or swept[-1] < span - margin:
        raise MeasureError(
            f"the sweep covers {swept[0]:.3f} to {swept[-1]:.3f} V, the fit needs +-{span:.3f} V"
        )
    inside = np.abs(swept) <= span + margin
    if np.count_nonzero(inside) < FIT_POINTS:
        raise MeasureError(f"only {np.count_nonzero(inside)} sweep points within +-{span:.3f} V")
    if not np.all(np.isfinite(current[inside])):
        raise MeasureError("the sweep holds a current that is not finite")

    # fitted on v/span to keep the basis well conditioned
    scaled = np.polynomial.polynomial.polyfit(swept[inside] / span, current[inside], FIT_ORDER)
    coefficients = scaled / span ** np.arange(FIT_ORDER + 1)
    return float(coefficients[1]), float(coefficients[3])


def part_path(path, part):
    """The sweep of one pair alone beside the cell's: cm0.dat gives cm0_mt.dat."""
    root, extension = os.path.splitext(path)
    return f"{root}_{part}{extension}"


def terms(paths):
    """g1 in mS and g3 in mS/V^2 of the cell and of each pair alone, per file and worst.

    The headline cell and main-pair terms are those of the file with the largest
    g3_ratio, and the secondary pair's those of the file where its g3 is least positive.
    """
    if not paths:
        raise MeasureError("no sweep file given")
    values = {}
    ratios = {}
    secondary = {}
    for label, path in paths:
        sweeps = [("cell", path)] + [(part, part_path(path, part)) for part in PARTS]
        for name, file in sweeps:
            g1, g3 = fit(*read_sweep(file))
            values[f"g1_{name}_{label}"] = g1 * 1e3
            values[f"g3_{name}_{label}"] = g3 * 1e3

        # the signs of g3 are read against the cell's own slope
        rising = values[f"g1_cell_{label}"]
        if not rising > 0:
            raise MeasureError(f"{path}: the cell's g1 is {rising:.4g} mS, not positive")
        main = values[f"g3_mt_{label}"]
        if abs(main) * FIT_SPAN**2 <= 1e-6 * abs(values[f"g1_mt_{label}"]):
            raise MeasureError(f"{part_path(path, 'mt')}: the main pair alone has no g3 to compare with")
        ratios[label] = abs(values[f"g3_cell_{label}"]) / abs(main)
        values[f"g3_ratio_{label}"] = ratios[label]
        secondary[label] = values[f"g3_st_{label}"]

    worst_ratio = max(ratios, key=ratios.get)
    worst_secondary = min(secondary, key=secondary.get)
    headline = {
        "g1_cell": values[f"g1_cell_{worst_ratio}"],
        "g3_cell": values[f"g3_cell_{worst_ratio}"],
        "g1_mt": values[f"g1_mt_{worst_ratio}"],
        "g3_mt": values[f"g3_mt_{worst_ratio}"],
        "g1_st": values[f"g1_st_{worst_secondary}"],
        "g3_st": values[f"g3_st_{worst_secondary}"],
        "g3_ratio": ratios[worst_ratio],
    }
    return {**values, **headline}


def figures(paths, amplitudes):
    """Per file and worst over the files: Gm at zero in mS and IM3 at each amplitude."""
    if not paths:
        raise MeasureError("no sweep file given")
    values = {}
    worst = {amplitude: -math.inf for amplitude in amplitudes}
    for label, path in paths:
        swept, current = read_sweep(path)
        values[f"gm_{label}_ms"] = abs(slope(swept, current)) * 1e3
        for amplitude in amplitudes:
            im3 = two_tone(swept, current, amplitude)
            values[f"im3_{round(amplitude * 100)}_{label}_dbc"] = im3
            worst[amplitude] = max(worst[amplitude], im3)
    for amplitude in amplitudes:
        values[f"im3_{round(amplitude * 100)}_dbc"] = worst[amplitude]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.sweep",
        description="Static two-tone IM3 of DC transfer curves, and g1 and g3 of the cell and of "
        "each pair alone (NAME with _mt or _st before its extension), read from $SIGNOFF_DIR.",
    )
    parser.add_argument("--file", action="append", required=True, metavar="LABEL=NAME",
                        help="a sweep and its label, for example cm0=mgtr_gm_dc_cm0.dat")
    parser.add_argument("--amplitude", action="append", type=float, required=True,
                        help="V per tone, differential")
    arguments = parser.parse_args(argv)

    try:
        paths = []
        for item in arguments.file:
            label, separator, name = item.partition("=")
            if not separator or not label or not name:
                raise MeasureError(f"--file {item!r} is not LABEL=NAME")
            paths.append((label, data_path(name)))
        values = figures(paths, arguments.amplitude)
        values.update(terms(paths))
    except MeasureError as error:
        print(f"measure.sweep: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(figure_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import sys

import numpy as np

from measure.post import data_path
from measure.spectrum import MeasureError, figure_line, read_wrdata

# two tones as cycles of one record: 9 and 10, so 2f1 - f2 and 2f2 - f1 fall on 8 and 11
CYCLES = (9, 10)
POINTS = 4096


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
        description="Static two-tone IM3 of DC transfer curves, read from $SIGNOFF_DIR.",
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
    except MeasureError as error:
        print(f"measure.sweep: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(figure_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())

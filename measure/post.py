import argparse
import math
import os
import sys

import numpy as np

from measure.spectrum import MeasureError, figure_line, read_wrdata, tones


def data_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    return os.path.join(folder, name) if folder else name


def _db(ratio):
    return 20.0 * math.log10(ratio)


def _dbv(amplitude):
    # rms value, as a dBV meter reads a sine
    return _db(amplitude / math.sqrt(2.0))


def _degrees(phasor):
    angle = math.degrees(np.angle(phasor))
    return 180.0 if angle <= -180.0 else angle


def _measure(path, frequencies, window, labels):
    _, time, value = read_wrdata(path)
    phasors = tones(time, value, frequencies, window)
    for phasor, frequency, label in zip(phasors, frequencies, labels):
        if abs(phasor) == 0.0:
            raise MeasureError(f"no signal at {label} ({frequency:.6e} Hz)")
    return phasors


def twotone(path, f1, f2, window):
    if not (f1 > 0 and f2 > 0) or f1 == f2:
        raise MeasureError(f"tones must be positive and distinct: f1 = {f1}, f2 = {f2}")
    low = 2 * f1 - f2
    high = 2 * f2 - f1
    if low <= 0 or high <= 0:
        raise MeasureError(f"third-order products fall at or below DC: {low:.6e} Hz, {high:.6e} Hz")

    v1, v2, v_low, v_high = _measure(
        path, [f1, f2, low, high], window, ["f1", "f2", "2f1-f2", "2f2-f1"]
    )
    im3_low = _db(abs(v_low) / abs(v1))
    im3_high = _db(abs(v_high) / abs(v2))

    # product phase against the tones' own, so a cubic term of either sign reads 0 or 180 deg
    return {
        "f1_dbv": _dbv(abs(v1)),
        "f2_dbv": _dbv(abs(v2)),
        "im3_low_dbc": im3_low,
        "im3_high_dbc": im3_high,
        "im3_dbc": max(im3_low, im3_high),
        "im3_low_deg": _degrees(v_low * np.conj(v1) ** 2 * v2),
        "im3_high_deg": _degrees(v_high * np.conj(v2) ** 2 * v1),
    }


def function(path, f1, f2, window):
    if not (f1 > 0 and f2 > 0) or f1 == f2:
        raise MeasureError(f"tones must be positive and distinct: f1 = {f1}, f2 = {f2}")

    v1, v2 = _measure(path, [f1, f2], window, ["f1", "f2"])
    return {
        "f1_dbv": _dbv(abs(v1)),
        "f2_dbv": _dbv(abs(v2)),
        "sel_db": _db(abs(v1) / abs(v2)),
    }


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.post",
        description="Figures from an ngspice wrdata waveform, read from $SIGNOFF_DIR.",
    )
    commands = parser.add_subparsers(dest="command", required=True)

    pair = commands.add_parser("twotone", help="IM3 of two tones at f1 and f2")
    pair.add_argument("--file", default="twotone.dat")
    pair.add_argument("--phase", action="store_true", help="also print the IM3 product phases")

    selectivity = commands.add_parser("function", help="tone at f1 over tone at f2")
    selectivity.add_argument("--file", default="function.dat")

    for command in (pair, selectivity):
        command.add_argument("--f1", type=float, required=True, help="Hz")
        command.add_argument("--f2", type=float, required=True, help="Hz")
        command.add_argument(
            "--window", type=float, required=True, help="s, taken from the end of the record"
        )
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    path = data_path(arguments.file)

    try:
        if arguments.command == "twotone":
            figures = twotone(path, arguments.f1, arguments.f2, arguments.window)
            if not arguments.phase:
                del figures["im3_low_deg"], figures["im3_high_deg"]
        else:
            figures = function(path, arguments.f1, arguments.f2, arguments.window)
    except MeasureError as error:
        print(f"measure.post {arguments.command}: {error}", file=sys.stderr)
        return 1

    # nothing reaches stdout until every figure is known
    for name, value in figures.items():
        print(figure_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())

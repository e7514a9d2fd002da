"""g1 and g3 of the transconductor and of each pair alone against differential input, from
one run of the mgtr_gm_dc bench."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np
from scipy.signal import savgol_filter

from measure.spectrum import MeasureError, uniform_step
from measure.sweep import read_sweep

# the cell at vcm, then each pair alone at the same common mode
SWEEPS = (
    ("cell", "mgtr_gm_dc_cm0.dat"),
    ("mt", "mgtr_gm_dc_cm0_mt.dat"),
    ("st", "mgtr_gm_dc_cm0_st.dat"),
)
LABELS = {"cell": "whole cell", "mt": "main pair (MT) alone", "st": "secondary pair (ST) alone"}
COLOURS = {"cell": "k", "mt": "tab:blue", "st": "tab:red"}

# local fifth-order fit, exact for any polynomial up to that order; 80 mV keeps g3 readable
# at the 2 mV step of the bench while staying narrow against the 0.54 V peak of node A
WINDOW_V = 0.08
ORDER = 5
SPAN_V = 0.6
PEAK_V = 0.54

EXTRACTED = re.compile(r"\* (?P<cell>\w+), extracted by the project")


def derivatives(swept, current, window=WINDOW_V):
    """g1 = dI/dV in S and g3 = (1/6) d3I/dV3 in S/V^2 at every sweep point."""
    try:
        step = uniform_step(swept)
    except MeasureError as error:
        raise MeasureError(f"the sweep is not uniform: {error}") from None
    if not np.all(np.isfinite(current)):
        raise MeasureError("the sweep holds a current that is not finite")

    points = 2 * int(round(window / step / 2)) + 1
    if points <= ORDER + 1:
        raise MeasureError(f"a {window} V window holds only {points} points at a {step:g} V step")
    if len(swept) < points:
        raise MeasureError(f"the sweep has {len(swept)} points, the {window} V window needs {points}")

    g1 = savgol_filter(current, points, ORDER, deriv=1, delta=step, mode="interp")
    g3 = savgol_filter(current, points, ORDER, deriv=3, delta=step, mode="interp") / 6
    return g1, g3


def check_run(folder):
    """The run must be clean and must have simulated the drawn core."""
    log = folder / "run.log"
    try:
        text = log.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), start=1):
        if line.strip().startswith("Error"):
            raise MeasureError(f"{log}:{number}: the run is void: {line.strip()}")

    cells = folder / "cells.spice"
    try:
        text = cells.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {cells}: {error.strerror}") from None
    if "mgtr_gm" not in EXTRACTED.findall(text):
        raise MeasureError(f"{cells}: mgtr_gm was simulated as its schematic, not extracted")


def read_curves(folder, span=SPAN_V):
    """{name: (input, g1, g3)} over -span..span for the cell and each pair alone."""
    curves = {}
    for name, file in SWEEPS:
        path = Path(folder) / file
        swept, current = read_sweep(path)
        if swept[0] > -span + 1e-9 or swept[-1] < span - 1e-9:
            raise MeasureError(
                f"{path}: the sweep covers {swept[0]:.3f} to {swept[-1]:.3f} V, not +-{span} V"
            )
        try:
            g1, g3 = derivatives(swept, current)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None

        inside = np.abs(swept) <= span + 1e-9
        curves[name] = swept[inside], g1[inside], g3[inside]

    # the signs of g3 mean something only against a rising cell
    zero = int(np.argmin(np.abs(curves["cell"][0])))
    if not curves["cell"][1][zero] > 0:
        raise MeasureError(f"{folder}: the cell's g1 at zero input is not positive")
    return curves


def at_zero(curves):
    """g1 in mS and g3 in mS/V^2 of each curve at zero input."""
    values = {}
    for name, (swept, g1, g3) in curves.items():
        values[f"g1_{name}"] = float(np.interp(0.0, swept, g1)) * 1e3
        values[f"g3_{name}"] = float(np.interp(0.0, swept, g3)) * 1e3
    return values


def draw(curves, png, caption):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=100)
    for name, (swept, g1, g3) in curves.items():
        upper.plot(swept, g1 * 1e3, color=COLOURS[name], lw=1.2, label=LABELS[name])
        lower.plot(swept, g3 * 1e3, color=COLOURS[name], lw=1.2)

    # node a's two-tone peak, where every cell is sized to stay linear
    for axes in (upper, lower):
        for edge in (-PEAK_V, PEAK_V):
            axes.axvline(edge, color="0.6", lw=0.8, linestyle=":")
        axes.axhline(0, color="0.6", lw=0.5)
        axes.grid(True, color="0.9", lw=0.5)

    upper.set_ylabel("g1 = dI/dV (mS)")
    lower.set_ylabel("g3 = (1/6) d³I/dV³ (mS/V²)")
    lower.set_xlabel("differential input (V)")
    upper.set_title(caption, fontsize=9)
    upper.legend(fontsize=7, loc="lower center")

    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 doc/tools/mgtr_curves.py",
        description="Draws g1 and g3 of mgtr_gm, its main pair and its secondary pair against "
        "differential input from one run folder of the mgtr_gm_dc bench.",
    )
    parser.add_argument("run", help="the bench's run folder, for example .../mgtr_gm_dc/tt")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.run)
    try:
        check_run(folder)
        curves = read_curves(folder)
    except MeasureError as error:
        print(f"mgtr_curves: {error}", file=sys.stderr)
        return 1

    for name, value in at_zero(curves).items():
        print(f"{name} = {value:.4f}")
    caption = f"mgtr_gm DC sweep at {folder.name}, input common mode at vcm, extracted core"
    draw(curves, arguments.png, caption)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Response curves of the datasheet from the response bench's runs, one folder per corner."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
TARGETS_MHZ = (50, 100, 150)
CHOSEN = re.compile(r"code(?P<target>50|100|150) = (?P<code>\d+)")
EXTRACTED = re.compile(r"\* (?P<cell>\w+), extracted by the project")

COLOURS = {50: "tab:blue", 100: "tab:green", 150: "tab:red"}
STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}


class CurveError(ValueError):
    pass


def chosen_codes(path):
    """The code that the bench chose for each target, from its run log."""
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}") from None

    codes = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("Error"):
            raise CurveError(f"{path}:{number}: the run is void: {line}")
        if not line.startswith("code"):
            continue
        match = CHOSEN.fullmatch(line)
        if not match:
            raise CurveError(f"{path}:{number}: cannot parse {line!r}")
        code = int(match["code"])
        if code > 63:
            raise CurveError(f"{path}:{number}: code {code} is out of range 0 to 63")
        codes[int(match["target"])] = code

    missing = [f"{target} MHz" for target in TARGETS_MHZ if target not in codes]
    if missing:
        raise CurveError(f"{path}: no chosen code for {', '.join(missing)}")
    return codes


def read_response(path):
    """Frequency in Hz and gain in dB from a wrdata file of one real vector."""
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CurveError(f"cannot read {path}: {error}") from None
    if len(lines) < 3 or lines[0].split() != ["frequency", "gain_db"]:
        raise CurveError(f"{path}: expected a header 'frequency gain_db' and data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CurveError(f"{path}:{number}: not numeric: {line.strip()!r}") from None
        if len(fields) != 2:
            raise CurveError(f"{path}:{number}: {len(fields)} columns, expected 2")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: holds NaN or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CurveError(f"{path}: frequency does not increase")
    return data[:, 0], data[:, 1]


def extracted_cells(folder):
    """Cells that the run simulated from their extracted layout, from the cells it was given."""
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}") from None
    return sorted({match["cell"] for match in EXTRACTED.finditer(text)})


def caption(cells):
    if not cells:
        return "response bench: every block schematic"
    return f"response bench: extracted {', '.join(cells)}, other blocks schematic"


def read_corner(folder):
    """{target: (code, frequency, gain)} for one corner's run folder."""
    folder = Path(folder)
    codes = chosen_codes(folder / "run.log")
    return {
        target: (code, *read_response(folder / f"code{code}.dat"))
        for target, code in codes.items()
    }


def draw(curves, png, caption):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    from matplotlib.ticker import ScalarFormatter

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, responses in curves.items():
        for target, (_, frequency, gain) in responses.items():
            axes.semilogx(
                frequency / 1e6, gain, color=COLOURS[target], linestyle=STYLES[corner], lw=1.2
            )

    # the 5th and 7th lo harmonics of the 100 mhz code
    for harmonic in (500, 700):
        axes.axvline(harmonic, color="0.6", lw=0.8)
        axes.text(
            harmonic * 0.97, -2, f"{harmonic} MHz", fontsize=7, color="0.4",
            rotation=90, ha="right", va="top",
        )

    axes.set_xlim(5, 2000)
    axes.xaxis.set_major_formatter(ScalarFormatter())
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(caption, fontsize=9)
    axes.grid(True, which="both", color="0.9", lw=0.5)

    targets = [
        Line2D([], [], color=COLOURS[target], label=f"code nearest {target} MHz")
        for target in TARGETS_MHZ
    ]
    corners = [Line2D([], [], color="k", linestyle=STYLES[c], label=c) for c in curves]
    first = axes.legend(handles=targets, loc="lower left", fontsize=7)
    axes.add_artist(first)
    axes.legend(handles=corners, loc="lower center", fontsize=7)

    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 doc/tools/response.py",
        description="Draws the response at the codes nearest 50, 100 and 150 MHz at each corner.",
    )
    parser.add_argument("runs", help="folder with one run folder per corner (tt, ss_cold, ff_hot)")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)

    folders = {corner: Path(arguments.runs) / corner for corner in CORNERS}
    try:
        curves = {corner: read_corner(folder) for corner, folder in folders.items()}
        cells = {corner: extracted_cells(folder) for corner, folder in folders.items()}
    except CurveError as error:
        print(f"response: {error}", file=sys.stderr)
        return 1
    if len({tuple(found) for found in cells.values()}) != 1:
        print(f"response: the corners simulated different netlists: {cells}", file=sys.stderr)
        return 1

    for corner, responses in curves.items():
        picked = ", ".join(f"{target} MHz: code {code}" for target, (code, *_) in responses.items())
        print(f"{corner}: {picked}")
    draw(curves, arguments.png, caption(cells["tt"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())

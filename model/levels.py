import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import post
from measure.spectrum import MeasureError
from measure.ngspice import SimulationError, read_value, simulate
from model.bench import TWOTONE, WINDOW, ModelError, assemble
from model.tracker import F1, F2, tone_amplitude

# the twotone bench's four sources carry half the -12 dBm open-circuit amplitude each
HALF = "0.11235"
SOURCE = re.compile(rf"sin\(0 (-?){re.escape(HALF)} ")


def scaled(text, dbm):
    """The twotone deck with its tones set to `dbm` each, available from 100 ohm."""
    found = len(SOURCE.findall(text))
    if found != 4:
        raise ModelError(f"twotone.sp: expected 4 tone sources of {HALF} V, found {found}")
    half = tone_amplitude(dbm) / 2
    return SOURCE.sub(lambda match: f"sin(0 {match.group(1)}{half:.6e} ", text)


def one_level(folder, header, netlist, dbm):
    name = f"twotone_{dbm:+05.1f}dbm".replace("+", "p").replace("-", "m").replace(".", "_")
    log = simulate(folder, name, scaled(assemble(TWOTONE, header, netlist), dbm).replace("twotone.dat", f"{name}.dat"))
    figures = post.twotone(folder / f"{name}.dat", F1, F2, WINDOW)
    return {"dbm": dbm, "code": int(read_value(log, "code")), "im3_dbc": figures["im3_dbc"]}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.levels",
        description="The transistors' two-tone IM3 at several tone levels, from the header and "
        "cells that a run of the model bench left in its folder.",
    )
    parser.add_argument("--run", required=True, help="folder of one corner's model bench run")
    parser.add_argument("--level", action="append", type=float, required=True, help="dBm per tone")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--output", required=True, help="csv of level, code and IM3")
    arguments = parser.parse_args(argv)

    run = Path(arguments.run).resolve()
    header, netlist = run / "header.spice", run / "cells.spice"
    # the start-up file that signoff wrote for that run: one thread, no transient fallback
    init = run.parents[2] / "spice"
    folder = Path(arguments.output).resolve().parent / "levels"
    try:
        for path in (header, netlist, init / ".spiceinit"):
            if not path.is_file():
                raise ModelError(f"{path} is missing: run the model bench first")
        os.environ["SPICE_USERINIT_DIR"] = str(init)
        folder.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            rows = list(pool.map(lambda dbm: one_level(folder, header, netlist, dbm), arguments.level))
    except (ModelError, SimulationError, MeasureError, OSError) as error:
        print(f"model.levels: {error}", file=sys.stderr)
        return 1

    with open(arguments.output, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["dbm", "code", "im3_dbc"])
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"{row['dbm']:+.1f} dBm per tone, code {row['code']}: IM3 {row['im3_dbc']:.2f} dBc")
    return 0


if __name__ == "__main__":
    sys.exit(main())

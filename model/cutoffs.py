import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.ngspice import SimulationError
from model import filter as network_model
from model.bench import ac_cutoff, cutoff_error
from model.cell import ModelError
from model.tracker import load

TARGETS = (50e6, 100e6, 150e6)


def compare(model, transistors):
    """Rows of code, transistors' and model's cutoff and error, the error at the code
    nearest each target by the transistors' own cutoffs (as the benches pick them), and
    the worst error with its code."""
    codes = sorted(transistors)
    if not codes:
        raise ModelError("no transistor cutoffs")
    rows = [(code, transistors[code], model[code], cutoff_error(model[code], transistors[code])) for code in codes]
    measured = np.array([transistors[code] for code in codes])
    picked = {}
    for target in TARGETS:
        nearest = codes[int(np.argmin(np.abs(measured - target)))]
        picked[target] = (nearest, cutoff_error(model[nearest], transistors[nearest]))
    worst = max(rows, key=lambda row: row[3])
    return rows, picked, (worst[0], worst[3])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.cutoffs",
        description="The model's cutoff against the transistors' ac bench at every code, from the "
        "parameters, header and cells that a run of the model bench left in its folder.",
    )
    parser.add_argument("--run", required=True, help="folder of one corner's model bench run")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    run = Path(arguments.run).resolve()
    header, netlist = run / "header.spice", run / "cells.spice"
    # the start-up file that signoff wrote for that run: one thread, no transient fallback
    init = run.parents[2] / "spice"
    folder = run / "cutoffs"
    try:
        for path in (header, netlist, init / ".spiceinit", run / "model_parameters.json"):
            if not path.is_file():
                raise ModelError(f"{path} is missing: run the model bench first")
        os.environ["SPICE_USERINIT_DIR"] = str(init)
        parameters = load(run / "model_parameters.json")
        model = network_model.cutoffs(parameters.network())

        def one_code(code):
            place = folder / f"code{code:02d}"
            place.mkdir(parents=True, exist_ok=True)
            return code, ac_cutoff(place, header, netlist, code)

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            transistors = dict(pool.map(one_code, network_model.CODES.tolist()))
        rows, picked, worst = compare(model, transistors)
    except (ModelError, SimulationError, OSError) as error:
        print(f"model.cutoffs: {error}", file=sys.stderr)
        return 1

    print(f"cutoff against code, {parameters.corner}: ac bench on the transistors and the model")
    print("| code | transistors (MHz) | model (MHz) | error (%) |")
    print("|---|---|---|---|")
    for code, measured, predicted, error in rows:
        print(f"| {code} | {measured / 1e6:.3f} | {predicted / 1e6:.3f} | {error:.3f} |")
    for target, (code, error) in picked.items():
        print(f"fc_err{target / 1e6:.0f}_pct = {error:.4f} (code {code})")
    print(f"fc_err_worst_pct = {worst[1]:.4f} (code {worst[0]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

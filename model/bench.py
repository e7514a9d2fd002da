import argparse
import cmath
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from measure import post
from measure.ngspice import SimulationError, read_value, signoff_paths, simulate
from measure.spectrum import MeasureError, figure_lines, read_wrdata
from model import filter as network_model
from model.cell import ModelError, read_admittance, read_frequency_table, read_slope, read_sweep
from model.filter import NODE_A, OUTPUT, CommonMode, Node
from model.tracker import F1, F2, NODE_CAPS_HERTZ, TARGET, Parameters, Spectrum, tone_amplitude

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# cells that signoff supplies in $SIGNOFF_NETLIST; decks keep their own includes of the rest
CELLS = ("mgtr_gm", "cmfb_dda", "capbank6", "rcpole", "bias_mirror")

SWEEP = BENCHES / "blocks" / "mgtr_gm_dc.sp"
CELL_AC = BENCHES / "blocks" / "mgtr_gm_ac.sp"
NODE_CAPS = BENCHES / "node_caps.sp"
CELL_NOISE = BENCHES / "blocks" / "mgtr_gm_noise.sp"
POLE_NOISE = BENCHES / "blocks" / "rcpole_noise.sp"
CM_IMPEDANCE = BENCHES / "cm_impedance.sp"
CODE_LINE = re.compile(r"^set code = \d+$", re.MULTILINE)
TWOTONE = BENCHES / "twotone.sp"
AC = BENCHES / "ac.sp"
FIND_CODE = re.compile(r"^\.include \S*/common/find_code\.sp$", re.MULTILINE)

# the code pins set as cm_impedance.sp sets them, in place of the ac bench's own search
CODE_PINS = """.control
set code = {code}
let rest = $code
let supply = @vsup[dc]
foreach weight 32 16 8 4 2 1
  let level = floor(rest/$weight)
  let rest = rest - level*$weight
  let level = level*supply
  alter vcodew$weight dc = $&level
end
.endc"""

WINDOW = 400e-9
TONE_DBM = -12.0
COMMON_STEP = 0.03

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def assemble(path, header, netlist):
    """A bench deck with the corner's header and cells in place of its own includes."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read bench {path}: {error}") from None
    if not lines or lines[0].lstrip().startswith("."):
        raise ModelError(f"{path}: no title line")

    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if not match:
            body.append(line)
            continue
        included = (Path(path).parent / match.group(1)).resolve()
        if included.parent == ROOT / "design" and included.stem in CELLS:
            continue
        if not included.is_file():
            raise ModelError(f"{path}: included file {included} is missing")
        body.append(f".include {included}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def read_spectrum(path):
    try:
        _, frequency, density = read_wrdata(path)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ModelError(f"{path}: not an increasing frequency axis with positive densities")
    return Spectrum(frequency, density)


def read_table(path, columns):
    """A wrdata file of a frequency axis and `columns` vectors."""
    return read_frequency_table(path, columns)[1]


def set_code(text, code):
    if len(CODE_LINE.findall(text)) != 1:
        raise ModelError(f"{CM_IMPEDANCE}: expected one line 'set code = N'")
    return CODE_LINE.sub(f"set code = {code}", text)


def common_mode(folder, header, netlist, code, slope):
    """slope: dg1/dvcm, a number or a model.cell.Slope against frequency."""
    """The transistors' common-mode impedances at the model's own code."""
    deck = set_code(assemble(CM_IMPEDANCE, header, netlist), code)
    log = simulate(folder, "cm_impedance", deck)
    if read_value(log, "code") != code:
        raise ModelError(f"cm_impedance.log: the run is not at code {code}")

    columns = {}
    for node, name in ((NODE_A, "nodea"), (OUTPUT, "output")):
        columns[node] = read_table(folder / f"cm_from_{name}.dat", 4)
    frequency = columns[NODE_A][:, 0]
    if not np.array_equal(frequency, columns[OUTPUT][:, 0]):
        raise ModelError("cm_impedance: the two runs have different frequency axes")

    impedance = np.zeros((len(frequency), 3, 3), dtype=complex)
    for injected, data in columns.items():
        impedance[:, NODE_A, injected] = data[:, 1] + 1j * data[:, 2]
        impedance[:, OUTPUT, injected] = data[:, 3] + 1j * data[:, 4]
    return CommonMode(code, slope, frequency, impedance)


def node_law(log, node):
    """A node as the node_caps bench reads it. The conductance that code 63 adds over code 0
    is the bank's switches in series with its units, omega²·tau·C for tau << 1/omega."""
    c0 = read_value(log, f"c0_{node}_ff") * 1e-15
    unit = read_value(log, f"unit_{node}_ff") * 1e-15
    off = read_value(log, f"g0_{node}_us") * 1e-6
    on = read_value(log, f"g63_{node}_us") * 1e-6
    if not unit > 0:
        raise ModelError(f"node_caps: node {node} has a unit of {unit * 1e15:.4g} fF")
    tau = (on - off) / ((2 * math.pi * NODE_CAPS_HERTZ) ** 2 * 63 * unit)
    if tau < 0:
        raise ModelError(f"node_caps: node {node} loses {(off - on) * 1e6:.4g} uS from code 0 to 63")
    return Node(c0, unit, off, tau)


def fixed_code(text, code):
    """The ac bench at one code, its search replaced by the code pins."""
    if not 0 <= code <= 63:
        raise ModelError(f"code {code} is not a 6-bit code")
    if len(FIND_CODE.findall(text)) != 1:
        raise ModelError(f"{AC}: expected one include of common/find_code.sp")
    return FIND_CODE.sub(lambda _: CODE_PINS.format(code=code), text)


def ac_cutoff(folder, header, netlist, code):
    """The transistors' -3 dB cutoff at one code, from the ac bench."""
    log = simulate(folder, "ac_code", fixed_code(assemble(AC, header, netlist), code))
    if read_value(log, "code") != code:
        raise ModelError(f"ac_code.log: the run is not at code {code}")
    return read_value(log, "fc_mhz") * 1e6


def characterise(folder, header, netlist, corner):
    """Block benches at this corner: the cell's DC sweep, the node admittances, two noise runs."""
    simulate(folder, "sweep", assemble(SWEEP, header, netlist))
    sweep = read_sweep(folder / "mgtr_gm_dc_cm0.dat", folder / "mgtr_gm_dc_cm0_common.dat")

    # g1 against the input common mode, from the sweeps at vcm +- 30 mV
    low = read_sweep(folder / "mgtr_gm_dc_cmlo.dat").small_signal().g1
    high = read_sweep(folder / "mgtr_gm_dc_cmhi.dat").small_signal().g1
    slope = (high - low) / (2 * COMMON_STEP)

    log = simulate(folder, "node_caps", assemble(NODE_CAPS, header, netlist))
    nodes = {name: node_law(log, name) for name in ("pole", "nodea", "output")}

    log = simulate(folder, "cell_ac", assemble(CELL_AC, header, netlist))
    cell = read_admittance(folder / "mgtr_gm_ac_forward.dat", folder / "mgtr_gm_ac_reverse.dat")
    pull = read_slope(
        folder / "mgtr_gm_ac_common_high.dat",
        folder / "mgtr_gm_ac_common_low.dat",
        read_value(log, "common_offset_v"),
        cell.frequency,
    )

    simulate(folder, "cell_noise", assemble(CELL_NOISE, header, netlist))
    simulate(folder, "pole_noise", assemble(POLE_NOISE, header, netlist))
    cell_noise = read_spectrum(folder / "mgtr_gm_noise.dat")
    pole_noise = read_spectrum(folder / "rcpole_noise.dat")
    return Parameters(corner, sweep, slope, nodes, cell, cell_noise, pole_noise, pull=pull)


def transistors(folder, header, netlist):
    """The filter's own two-tone at its 100 MHz code, as the twotone bench runs it."""
    log = simulate(folder, "twotone", assemble(TWOTONE, header, netlist))
    code = read_value(log, "code")
    figures = post.twotone(folder / "twotone.dat", F1, F2, WINDOW)
    return int(code), figures


def predict(parameters):
    network = parameters.network()
    code = parameters.common.code
    amplitude = tone_amplitude(TONE_DBM)
    result = network_model.im3(network, code, parameters.sweep, amplitude, F1, F2, parameters.common)
    differential = network_model.im3(network, code, parameters.sweep, amplitude, F1, F2)
    vn10 = network_model.input_noise(network, code, 10e6, parameters.noise_sources(10e6))
    return result, differential["im3_dbc"], network_model.cutoff(network, code), vn10


def im3_error(model, measured):
    """The model row's figure: the size of the difference, whichever side the model errs on."""
    return abs(model - measured)


def cutoff_error(model, measured):
    """Size of the model's cutoff error in percent of the transistors' cutoff."""
    if not measured > 0:
        raise ModelError(f"the transistors' cutoff is {measured:.4g} Hz")
    return 100 * abs(model / measured - 1)


def run(folder, header, netlist, corner):
    # the transistors' two-tone is the long run, so it goes alongside the block benches;
    # its code then sets the ac run and the common-mode run, two at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        twotone = pool.submit(transistors, folder, header, netlist)
        parameters = characterise(folder, header, netlist, corner)
        code, measured = twotone.result()
        transistor_fc = pool.submit(ac_cutoff, folder, header, netlist, code)
        common = common_mode(folder, header, netlist, code, parameters.pull)
        transistor_fc = transistor_fc.result()
    parameters = replace(parameters, common=common)
    (folder / "model_parameters.json").write_text(parameters.to_json())
    model, differential, fc, vn10 = predict(parameters)
    network = parameters.network()
    gm100 = network.cell.two_port(100e6)[0]
    small = parameters.sweep.small_signal()
    worst = max(model["cubics"].values(), key=lambda cubic: cubic.span)
    return {
        "model_code": network_model.nearest_code(network, TARGET),
        "twotone_code": code,
        "model_fc_mhz": fc / 1e6,
        "ac_fc_mhz": transistor_fc / 1e6,
        "model_fc_err_pct": cutoff_error(fc, transistor_fc),
        "gm_ms": small.g1 * 1e3,
        "gm100_deg": math.degrees(cmath.phase(gm100)),
        "g3_ms_per_v2": worst.g3 * 1e3,
        "fit_span_v": worst.span,
        "fit_residual_ua": worst.residual * 1e6,
        "gm_cm_slope_ms_per_v": parameters.slope * 1e3,
        "gm_cm_pull_beat_ms_per_v": abs(parameters.pull.at(F2 - F1)) * 1e3,
        "gm_cm_pull_2f1_ms_per_v": abs(parameters.pull.at(2 * F1)) * 1e3,
        "model_vn10_nv": vn10 * 1e9,
        "model_im3_differential_dbc": differential,
        "model_im3_dbc": model["im3_dbc"],
        "twotone_im3_dbc": measured["im3_dbc"],
        "im3_err_db": im3_error(model["im3_dbc"], measured["im3_dbc"]),
    }


def main(argv=None):
    argparse.ArgumentParser(
        prog="python3 -m model.bench",
        description="The behavioural model against the transistors' two-tone IM3 at one corner. "
        "Reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER.",
    ).parse_args(argv)

    try:
        folder, header, netlist = signoff_paths()
        if not os.environ.get("SIGNOFF_CORNER"):
            raise ModelError("SIGNOFF_CORNER not set")
        values = run(folder, header, netlist, os.environ["SIGNOFF_CORNER"])
    except (ModelError, SimulationError, MeasureError, OSError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1

    print(figure_lines(values))
    return 0


if __name__ == "__main__":
    sys.exit(main())

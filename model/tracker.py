import json
import math
from dataclasses import dataclass

import numpy as np

from model.cell import Admittance, ModelError, Slope, Sweep
from model.filter import NODE_A, OUTPUT, POLE, CommonMode, Filter, Node, without_cells

F1, F2 = 45e6, 50e6
TARGET = 100e6
SOURCE_OHMS = 100.0

# the node_caps bench reads each node at this one frequency
NODE_CAPS_HERTZ = 10e6

TWO_PORT = ("gm", "yin", "yout", "yrev")


def tone_amplitude(dbm):
    """Open-circuit differential peak voltage of a tone available as `dbm` from 100 ohm."""
    power = 1e-3 * 10 ** (dbm / 10)
    return 2 * math.sqrt(2 * power * SOURCE_OHMS)


@dataclass(frozen=True)
class Spectrum:
    frequency: np.ndarray
    density: np.ndarray

    def at(self, frequency):
        """Log-log interpolation of a current noise density (A/rtHz) inside its range."""
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise ModelError(
                f"{frequency:.3g} Hz lies outside the noise run "
                f"({self.frequency[0]:.3g} to {self.frequency[-1]:.3g} Hz)"
            )
        return float(np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(self.density))))


@dataclass(frozen=True)
class Parameters:
    """What the model takes from the block benches at one corner.

    nodes holds each node's law as the node_caps bench reads it, cells included; cell is
    the cell's linear part from its ac bench. slope is dg1/dvcm from the DC sweeps, pull
    the same against frequency from the ac bench, which the common-mode path uses.
    """

    corner: str
    sweep: Sweep
    slope: float
    nodes: dict
    cell: Admittance
    cell_noise: Spectrum
    pole_noise: Spectrum
    common: CommonMode = None
    pull: Slope = None

    def network(self):
        laws = [self.nodes[name] for name in ("pole", "nodea", "output")]
        return Filter(*without_cells(laws, self.cell, NODE_CAPS_HERTZ), self.cell)

    def noise_sources(self, frequency):
        """Current densities (A²/Hz) into each node: R1 at the pole, two cells at each biquad node."""
        cell = self.cell_noise.at(frequency) ** 2
        return {POLE: self.pole_noise.at(frequency) ** 2, NODE_A: 2 * cell, OUTPUT: 2 * cell}

    def to_json(self):
        data = {
            "corner": self.corner,
            "sweep": {
                "volts": self.sweep.swept.tolist(),
                "amperes": self.sweep.current.tolist(),
                "common_amperes": None if self.sweep.common is None else self.sweep.common.tolist(),
            },
            "slope_s_per_v": self.slope,
            "nodes": {
                name: {"c0": node.c0, "unit": node.unit, "g": node.g, "tau": node.tau}
                for name, node in self.nodes.items()
            },
            "cell": {
                "hertz": self.cell.frequency.tolist(),
                **{
                    f"{name}_{part}": getattr(getattr(self.cell, name), part).tolist()
                    for name in TWO_PORT
                    for part in ("real", "imag")
                },
            },
            "cell_noise": {
                "hertz": self.cell_noise.frequency.tolist(),
                "amperes_per_rthz": self.cell_noise.density.tolist(),
            },
            "pole_noise": {
                "hertz": self.pole_noise.frequency.tolist(),
                "amperes_per_rthz": self.pole_noise.density.tolist(),
            },
            "common": None,
            "pull": None,
        }
        if self.pull is not None:
            data["pull"] = {
                "hertz": self.pull.frequency.tolist(),
                "real": self.pull.value.real.tolist(),
                "imaginary": self.pull.value.imag.tolist(),
            }
        if self.common is not None:
            data["common"] = {
                "code": self.common.code,
                "hertz": self.common.frequency.tolist(),
                "real": self.common.impedance.real.tolist(),
                "imaginary": self.common.impedance.imag.tolist(),
            }
        return json.dumps(data, indent=1)


def from_json(text):
    try:
        data = json.loads(text)
        sweep_data = data["sweep"]
        common_current = sweep_data["common_amperes"]
        sweep = Sweep(
            np.array(sweep_data["volts"]),
            np.array(sweep_data["amperes"]),
            None if common_current is None else np.array(common_current),
        )
        nodes = {name: Node(**value) for name, value in data["nodes"].items()}
        value = data["cell"]
        cell = Admittance(
            np.array(value["hertz"], dtype=float),
            *(
                np.array(value[f"{name}_real"], dtype=float) + 1j * np.array(value[f"{name}_imag"], dtype=float)
                for name in TWO_PORT
            ),
        )
        spectra = [
            Spectrum(np.array(data[key]["hertz"]), np.array(data[key]["amperes_per_rthz"]))
            for key in ("cell_noise", "pole_noise")
        ]
        pull = None
        if data["pull"] is not None:
            value = data["pull"]
            pull = Slope(np.array(value["hertz"], dtype=float), np.array(value["real"]) + 1j * np.array(value["imaginary"]))
        common = None
        if data["common"] is not None:
            value = data["common"]
            impedance = np.array(value["real"]) + 1j * np.array(value["imaginary"])
            slope = float(data["slope_s_per_v"]) if pull is None else pull
            common = CommonMode(int(value["code"]), slope, np.array(value["hertz"]), impedance)
        parameters = Parameters(data["corner"], sweep, float(data["slope_s_per_v"]), nodes, cell, *spectra, common, pull)
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"model parameters: {error!r}") from None
    missing = {"pole", "nodea", "output"} - set(nodes)
    if missing:
        raise ModelError(f"model parameters: no node {', '.join(sorted(missing))}")
    if any(getattr(cell, name).shape != cell.frequency.shape for name in TWO_PORT):
        raise ModelError("model parameters: the cell's tables do not match its frequency axis")
    return parameters


def load(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    return from_json(text)

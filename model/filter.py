import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from model.cell import HIGHEST, ModelError, Slope

CODES = np.arange(64)

# nodes of the network, in the order of its matrix
POLE, NODE_A, OUTPUT = 0, 1, 2

# each cell: input node, sign of its input, output node (inputs crossed on gfb and gd)
CELLS = {
    "gm1": (POLE, +1, NODE_A),
    "gfb": (OUTPUT, -1, NODE_A),
    "gm2": (NODE_A, +1, OUTPUT),
    "gd": (OUTPUT, -1, OUTPUT),
}


@dataclass(frozen=True)
class Node:
    """Per-side admittance of one differential node without its cells: a fixed capacitance
    c0, the bank's units each behind a switch of time constant tau, and a conductance g."""

    c0: float
    unit: float
    g: float
    tau: float = 0.0

    def admittance(self, s, code):
        return self.g + s * self.c0 + code * self.unit * s / (1 + s * self.tau)


def _stamp(matrix, cell, frequency):
    """Add the four cells' differential two-ports to the node matrix."""
    gm, yin, yout, yrev = cell.two_port(frequency)
    for node, sign, out in CELLS.values():
        matrix[node, node] += yin
        matrix[node, out] += sign * yrev
        matrix[out, node] -= sign * gm
        matrix[out, out] += yout


def without_cells(law, cell, frequency):
    """Node laws read at `frequency` with the cells in place, less the cells' own part of
    each diagonal; the cells return through their admittances in Filter.matrix."""
    inside = np.zeros((3, 3), dtype=complex)
    _stamp(inside, cell, frequency)
    omega = 2 * math.pi * frequency
    return [
        Node(node.c0 - value.imag / omega, node.unit, node.g - value.real, node.tau)
        for node, value in zip(law, np.diag(inside))
    ]


@dataclass(frozen=True)
class Filter:
    """The RC pole and the Gm-C biquad, differential, per-side admittances.

    pole.g is 1/(Rs + R1). The nodes hold what is not inside a cell; `cell` gives the
    two-port of each of the four cells against frequency (model.cell.Admittance).
    """

    pole: Node
    node_a: Node
    output: Node
    cell: object

    def matrix(self, frequency, code):
        s = 2j * math.pi * frequency
        matrix = np.diag(
            [node.admittance(s, code) for node in (self.pole, self.node_a, self.output)]
        ).astype(complex)
        _stamp(matrix, self.cell, frequency)
        return matrix

    def impedances(self, frequency, code):
        """Z[node, injected]: node voltage per unit differential current into a node."""
        return np.linalg.inv(self.matrix(frequency, code))

    def nodes(self, frequency, code):
        """Node voltages per volt of open-circuit differential source."""
        return self.impedances(frequency, code)[:, POLE] * self.pole.g

    def gain(self, frequency, code):
        return self.nodes(frequency, code)[OUTPUT]


@dataclass(frozen=True)
class CommonMode:
    """The common-mode path of the biquad at one code.

    The secondary pairs are pseudo-differential, so each cell puts out a common-mode
    current h2·v² per side, and each cell's g1 moves with its input common mode by
    `slope` (S/V), a number or a model.cell.Slope against frequency. impedance[k, node,
    injected] is the common-mode voltage of a node per ampere into each side of another,
    at frequency[k], read off the transistors with every common-mode loop closed.
    """

    code: int
    slope: float
    frequency: np.ndarray
    impedance: np.ndarray

    def pull(self, frequency):
        """dg1/dvcm for a common mode at `frequency`."""
        if isinstance(self.slope, Slope):
            return self.slope.at(frequency)
        return self.slope

    def at(self, frequency):
        magnitude = abs(frequency)
        if not self.frequency[0] <= magnitude <= self.frequency[-1]:
            raise ModelError(
                f"{magnitude:.3g} Hz lies outside the common-mode run "
                f"({self.frequency[0]:.3g} to {self.frequency[-1]:.3g} Hz)"
            )
        grid = np.log(self.frequency)
        real = np.apply_along_axis(lambda z: np.interp(np.log(magnitude), grid, z), 0, self.impedance.real)
        imaginary = np.apply_along_axis(lambda z: np.interp(np.log(magnitude), grid, z), 0, self.impedance.imag)
        value = real + 1j * imaginary
        return value if frequency > 0 else np.conj(value)


def cutoff(network, code, reference=10e6):
    """Frequency 3 dB below the gain at `reference`, the last falling crossing below 2 GHz,
    as the ac and tracking benches measure it."""
    level = abs(network.gain(reference, code)) * 10 ** (-3 / 20)
    grid = np.geomspace(reference, HIGHEST, 800)
    above = np.array([abs(network.gain(f, code)) >= level for f in grid])
    if above.all() or not above[0]:
        raise ModelError(f"code {code}: no -3 dB point between {reference:.3g} Hz and {HIGHEST:.3g} Hz")
    last = len(above) - 1 - int(np.argmax(above[::-1]))
    if last == len(grid) - 1:
        raise ModelError(f"code {code}: the gain is still within 3 dB at {HIGHEST:.3g} Hz")
    return brentq(
        lambda f: abs(network.gain(f, code)) - level, grid[last], grid[last + 1], xtol=1e3
    )


def cutoffs(network):
    return np.array([cutoff(network, code) for code in CODES])


def nearest_code(network, target):
    """Code whose cutoff is nearest to target, as the benches' search picks it."""
    return int(np.argmin(np.abs(cutoffs(network) - target)))


def cell_inputs(network, code, frequency):
    """Each cell's differential input voltage per volt of source."""
    voltages = network.nodes(frequency, code)
    return {name: sign * voltages[node] for name, (node, sign, _) in CELLS.items()}


def spans(one, two):
    """The two-tone peak at each cell's input, from its input phasors at the two tones:
    the span its polynomial is fitted over."""
    return {name: abs(one[name]) + abs(two[name]) for name in CELLS}


def third_order(cubic, v1, v2):
    """One cell's third-order currents for input phasors v1 at f1 and v2 at f2.

    Returns the phasor at 2·f1 - f2, (3/4)·g3·v1²·v2*, and the one that adds to the
    tone at f1, (3/4)·g3·(|v1|² + 2·|v2|²)·v1.
    """
    product = 0.75 * cubic.g3 * v1**2 * np.conj(v2)
    tone = 0.75 * cubic.g3 * (abs(v1) ** 2 + 2 * abs(v2) ** 2) * v1
    return product, tone


def _product(network, code, cubics, v1, v2, f1, f2, common=None, squares=None):
    """Output phasor at 2·f1 - f2 from third-order Volterra currents of every cell.

    v1, v2: each cell's input phasors at f1 and f2. Second order: every cell's g2
    makes currents at 2·f1 and f1 - f2, which reach every cell's input through the
    network and mix with the first-order tones. With `common`, each cell's
    common-mode current h2·v² does the same through the common-mode impedances, and
    mixes through the input common mode's pull on g1.
    """
    sum_frequency, difference = 2 * f1, f1 - f2
    z_sum = network.impedances(sum_frequency, code)
    z_difference = network.impedances(difference, code)

    # second-order node voltages
    node_sum = np.zeros(3, dtype=complex)
    node_difference = np.zeros(3, dtype=complex)
    for name, (_, _, out) in CELLS.items():
        g2 = cubics[name].g2
        node_sum += z_sum[:, out] * g2 * v1[name] ** 2 / 2
        node_difference += z_difference[:, out] * g2 * v1[name] * np.conj(v2[name])

    # second-order common mode of the nodes
    common_sum = np.zeros(3, dtype=complex)
    common_difference = np.zeros(3, dtype=complex)
    slope_sum = slope_difference = 0.0
    if common is not None:
        z_sum, z_difference = common.at(sum_frequency), common.at(difference)
        for name, (_, _, out) in CELLS.items():
            h2 = squares[name]
            common_sum += z_sum[:, out] * h2 * v1[name] ** 2 / 2
            common_difference += z_difference[:, out] * h2 * v1[name] * np.conj(v2[name])
        slope_sum, slope_difference = common.pull(sum_frequency), common.pull(difference)

    # third-order currents, carried to the output
    z_product = network.impedances(2 * f1 - f2, code)
    output = 0j
    for name, (node, sign, out) in CELLS.items():
        current, _ = third_order(cubics[name], v1[name], v2[name])
        g2 = cubics[name].g2
        current += g2 * (v1[name] * sign * node_difference[node] + sign * node_sum[node] * np.conj(v2[name]))
        current += 0.5 * (slope_sum * common_sum[node] * np.conj(v2[name]) + slope_difference * common_difference[node] * v1[name])
        output += z_product[OUTPUT, out] * current
    return output


def _tone(network, code, cubics, v1, v2, f1, amplitude):
    """Output phasor at f1, with every cell's third-order compression and desensitisation."""
    z_tone = network.impedances(f1, code)
    output = amplitude * network.gain(f1, code)
    for name, (_, _, out) in CELLS.items():
        _, current = third_order(cubics[name], v1[name], v2[name])
        output += z_tone[OUTPUT, out] * current
    return output


def im3(network, code, sweeps, amplitude, f1, f2, common=None):
    """IM3 in dBc at the output for two tones of `amplitude` volts each (open-circuit, differential).

    sweeps: one DC sweep for every cell, or a dict of one per cell. Each cell's cubic is
    fitted over its own two-tone peak. Returns the worst of the lower product against f1
    and the upper product against f2, as the twotone bench reads it, with the fits and
    the output phasors. Without `common` the cells are taken as purely differential.
    """
    if not amplitude > 0:
        raise ModelError(f"tone amplitude must be positive, got {amplitude}")
    if common is not None and common.code != code:
        raise ModelError(f"the common-mode run is at code {common.code}, the two-tone at code {code}")
    if not isinstance(sweeps, dict):
        sweeps = {name: sweeps for name in CELLS}
    if set(sweeps) != set(CELLS):
        raise ModelError(f"sweeps given for {sorted(sweeps)}, the filter has {sorted(CELLS)}")

    one = {k: amplitude * v for k, v in cell_inputs(network, code, f1).items()}
    two = {k: amplitude * v for k, v in cell_inputs(network, code, f2).items()}

    peaks = spans(one, two)
    cubics = {name: sweeps[name].fit(peak) for name, peak in peaks.items()}
    squares = None
    if common is not None:
        squares = {name: sweeps[name].common_square(peak) for name, peak in peaks.items()}

    tone_low = _tone(network, code, cubics, one, two, f1, amplitude)
    tone_high = _tone(network, code, cubics, two, one, f2, amplitude)
    low = _product(network, code, cubics, one, two, f1, f2, common, squares)
    high = _product(network, code, cubics, two, one, f2, f1, common, squares)

    im3_low = 20 * math.log10(abs(low) / abs(tone_low))
    im3_high = 20 * math.log10(abs(high) / abs(tone_high))
    return {
        "im3_dbc": max(im3_low, im3_high),
        "im3_low_dbc": im3_low,
        "im3_high_dbc": im3_high,
        "low": low,
        "high": high,
        "tone_low": tone_low,
        "tone_high": tone_high,
        "cubics": cubics,
    }


def output_noise(network, code, frequency, densities):
    """Output noise density (V²/Hz, differential) from current densities injected at nodes.

    densities: {node: A²/Hz of differential current into that node}, each source uncorrelated.
    """
    impedances = network.impedances(frequency, code)
    return sum(abs(impedances[OUTPUT, node]) ** 2 * density for node, density in densities.items())


def input_noise(network, code, frequency, densities):
    """Input-referred noise density in V/rtHz, against the open-circuit source voltage."""
    return math.sqrt(output_noise(network, code, frequency, densities)) / abs(network.gain(frequency, code))

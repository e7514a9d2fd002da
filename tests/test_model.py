import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import bench, tracker
from model import filter as network_model
from measure.ngspice import SimulationError
from model.cell import Admittance, Cubic, ModelError, Slope, Sweep, read_admittance, read_slope, read_sweep
from model.filter import CELLS, NODE_A, OUTPUT, POLE, CommonMode, Filter, Node, without_cells

G1 = 5e-3
BOLTZMANN = 1.380649e-23
CASES = Path(__file__).parent / "cases"


def cubic_sweep(g3, g1=G1, span=0.6, step=0.002, common=None):
    swept = np.round(np.arange(-span, span + step / 2, step), 9)
    return Sweep(swept, g1 * swept + g3 * swept**3, common)


def textbook(g1, g3, amplitude):
    # two tones of amplitude A on i = g1 v + g3 v^3: 3/4 g3 A^3 over g1 A + 9/4 g3 A^3
    return 20 * math.log10(abs(0.75 * g3 * amplitude**3 / (g1 * amplitude + 2.25 * g3 * amplitude**3)))


def write(path, rows, header=" v-sweep iout"):
    path.write_text(header + "\n" + "".join(" ".join(f"{x: .8e}" for x in row) + "\n" for row in rows))
    return path


class Ideal:
    """A cell with gm/(1 + s/(2 pi pole)) and capacitances at its inputs and outputs."""

    def __init__(self, gm, pole=math.inf, cin=0.0, cout=0.0):
        self.gm, self.pole, self.cin, self.cout = gm, pole, cin, cout

    def two_port(self, frequency):
        s = 2j * math.pi * frequency
        return self.gm / (1 + 1j * frequency / self.pole), s * self.cin, s * self.cout, 0j


def prototype():
    """A 100 MHz network with the prototype's nodes at code 14, close to the design's own."""
    return Filter(
        pole=Node(c0=4.44e-12, unit=0.42e-12, g=1 / 198.0),
        node_a=Node(c0=2.69e-12, unit=0.235e-12, g=3.35e-4),
        output=Node(c0=4.62e-12, unit=0.42e-12, g=0.37e-3),
        cell=Ideal(G1),
    )


def cell_table(frequency, gm=G1):
    return Admittance(
        frequency,
        np.full(len(frequency), gm, dtype=complex),
        2j * math.pi * frequency * 0.2e-12,
        1.2e-4 + 2j * math.pi * frequency * 0.27e-12,
        2j * math.pi * frequency * 0.035e-12,
    )


def write_cell(folder, points=331, last=2e9):
    frequency = np.geomspace(1e6, last, points)
    cell = cell_table(frequency)
    forward = write(
        folder / "forward.dat",
        zip(frequency, cell.gm.real, cell.gm.imag, cell.yin.real, cell.yin.imag),
        " frequency gm_re gm_im yin_re yin_im",
    )
    reverse = write(
        folder / "reverse.dat",
        zip(frequency, cell.yout.real, cell.yout.imag, cell.yrev.real, cell.yrev.imag),
        " frequency yout_re yout_im yrev_re yrev_im",
    )
    return forward, reverse


# one cell, known answers

@pytest.mark.parametrize("g3", [-0.6e-3, 0.6e-3, -0.15e-3])
@pytest.mark.parametrize("amplitude", [0.1, 0.22, 0.27])
def test_known_cubic_gives_textbook_im3(g3, amplitude):
    cubic = Cubic(0.0, G1, 0.0, g3, span=2 * amplitude, residual=0.0)
    product, tone = network_model.third_order(cubic, amplitude, amplitude)
    model = 20 * math.log10(abs(product) / abs(G1 * amplitude + tone))
    assert model == pytest.approx(textbook(G1, g3, amplitude), abs=0.01)


def test_factor_two_in_g3_is_six_db():
    cubic = Cubic(0.0, G1, 0.0, -0.3e-3, span=0.5, residual=0.0)
    double = replace(cubic, g3=-0.6e-3)
    small = abs(network_model.third_order(cubic, 0.1, 0.1)[0])
    large = abs(network_model.third_order(double, 0.1, 0.1)[0])
    assert 20 * math.log10(large / small) == pytest.approx(6.02, abs=0.01)


def test_fit_recovers_a_known_cubic():
    cubic = cubic_sweep(-0.6e-3).fit(0.4)
    assert cubic.g1 == pytest.approx(G1, rel=1e-9)
    assert cubic.g3 == pytest.approx(-0.6e-3, rel=1e-6)
    assert abs(cubic.g2) < 1e-12
    assert cubic.residual < 1e-12


def test_fit_of_a_fifth_order_curve_reports_its_residual():
    swept = np.round(np.arange(-0.6, 0.6001, 0.002), 9)
    sweep = Sweep(swept, G1 * swept - 0.6e-3 * swept**3 - 1e-3 * swept**5)
    assert sweep.fit(0.5).residual > 1e-6
    assert sweep.fit(0.05).residual < 1e-10


# signs

def test_compressive_and_expansive_cubics_differ_by_half_a_turn():
    compressive = Cubic(0.0, G1, 0.0, -0.6e-3, span=0.5, residual=0.0)
    expansive = replace(compressive, g3=0.6e-3)
    down, tone_down = network_model.third_order(compressive, 0.2, 0.2)
    up, tone_up = network_model.third_order(expansive, 0.2, 0.2)
    assert np.angle(down / up) == pytest.approx(math.pi, abs=1e-9)
    assert tone_down < 0 < tone_up


@pytest.mark.parametrize("first, second", [(-0.6e-3, 0.4e-3), (0.4e-3, -0.6e-3), (-0.6e-3, -0.4e-3)])
def test_two_cells_add_as_phasors_in_either_order(first, second):
    network, code, amplitude = prototype(), 14, tracker.tone_amplitude(-12)
    linear = cubic_sweep(0.0)

    def product(gm1, gfb):
        sweeps = {name: linear for name in CELLS}
        sweeps.update(gm1=cubic_sweep(gm1), gfb=cubic_sweep(gfb))
        return network_model.im3(network, code, sweeps, amplitude, 45e6, 50e6)["low"]

    alone = product(first, 0.0) + product(0.0, second)
    assert product(first, second) == pytest.approx(alone, rel=1e-6)
    assert product(second, first) == pytest.approx(product(0.0, first) + product(second, 0.0), rel=1e-6)


def test_sign_of_g3_flips_the_filter_product():
    network, code, amplitude = prototype(), 14, tracker.tone_amplitude(-12)
    down = network_model.im3(network, code, cubic_sweep(-0.6e-3), amplitude, 45e6, 50e6)
    up = network_model.im3(network, code, cubic_sweep(0.6e-3), amplitude, 45e6, 50e6)
    assert down["im3_dbc"] == pytest.approx(up["im3_dbc"], abs=0.3)
    assert abs(np.angle(down["low"] / up["low"])) == pytest.approx(math.pi, abs=0.05)


def test_worst_product_in_both_orders():
    network, code, amplitude = prototype(), 14, tracker.tone_amplitude(-12)
    forward = network_model.im3(network, code, cubic_sweep(-0.6e-3), amplitude, 45e6, 50e6)
    backward = network_model.im3(network, code, cubic_sweep(-0.6e-3), amplitude, 50e6, 45e6)
    assert forward["im3_low_dbc"] != pytest.approx(forward["im3_high_dbc"], abs=0.1)
    assert forward["im3_dbc"] == max(forward["im3_low_dbc"], forward["im3_high_dbc"])
    assert backward["im3_low_dbc"] == pytest.approx(forward["im3_high_dbc"], abs=1e-9)
    assert backward["im3_dbc"] == pytest.approx(forward["im3_dbc"], abs=1e-9)


# common mode

def test_common_mode_term_follows_its_known_answer():
    # linear cells with a square-law common-mode current, and a flat 300 ohm from node A to
    # itself: only Gm2 (input at node A) mixes, with node A's common mode from Gm1 and Gfb
    network, code, amplitude, f1, f2 = prototype(), 14, tracker.tone_amplitude(-12), 45e6, 50e6
    h2, slope, ohms = -0.7e-3, 5.6e-3, 300.0
    swept = np.round(np.arange(-0.6, 0.6001, 0.002), 9)
    sweep = Sweep(swept, G1 * swept, h2 * swept**2)
    frequency = np.geomspace(1e6, 1e9, 61)
    impedance = np.zeros((61, 3, 3), dtype=complex)
    impedance[:, NODE_A, NODE_A] = ohms
    common = CommonMode(code, slope, frequency, impedance)

    one = {k: amplitude * v for k, v in network_model.cell_inputs(network, code, f1).items()}
    two = {k: amplitude * v for k, v in network_model.cell_inputs(network, code, f2).items()}
    at_sum = ohms * h2 * (one["gm1"] ** 2 + one["gfb"] ** 2) / 2
    at_difference = ohms * h2 * (one["gm1"] * np.conj(two["gm1"]) + one["gfb"] * np.conj(two["gfb"]))
    current = slope / 2 * (at_sum * np.conj(two["gm2"]) + at_difference * one["gm2"])
    expected = network.impedances(2 * f1 - f2, code)[OUTPUT, OUTPUT] * current

    base = network_model.im3(network, code, sweep, amplitude, f1, f2, common)["low"]
    assert base == pytest.approx(expected, rel=1e-6)
    flipped = replace(common, slope=-slope)
    assert network_model.im3(network, code, sweep, amplitude, f1, f2, flipped)["low"] == pytest.approx(-base)
    doubled = replace(common, impedance=2 * impedance)
    assert network_model.im3(network, code, sweep, amplitude, f1, f2, doubled)["low"] == pytest.approx(2 * base)
    assert abs(network_model.im3(network, code, sweep, amplitude, f1, f2)["low"]) < 1e-9 * abs(base)


def test_common_mode_pull_is_taken_at_each_frequency():
    # the same network as above with a pull of 6 mS/V at 2·f1 and 3.5 mS/V at 20 deg at the
    # beat: the beat's term takes the conjugate, and each part scales with its own slope
    network, code, amplitude, f1, f2 = prototype(), 14, tracker.tone_amplitude(-12), 45e6, 50e6
    h2, ohms = -0.7e-3, 300.0
    swept = np.round(np.arange(-0.6, 0.6001, 0.002), 9)
    sweep = Sweep(swept, G1 * swept, h2 * swept**2)
    frequency = np.geomspace(1e6, 1e9, 61)
    impedance = np.zeros((61, 3, 3), dtype=complex)
    impedance[:, NODE_A, NODE_A] = ohms
    beat = 3.5e-3 * np.exp(1j * math.radians(20))
    pull = Slope(np.array([1e6, 20e6, 60e6, 2e9]), np.array([beat, beat, 6e-3, 6e-3]))
    common = CommonMode(code, pull, frequency, impedance)

    one = {k: amplitude * v for k, v in network_model.cell_inputs(network, code, f1).items()}
    two = {k: amplitude * v for k, v in network_model.cell_inputs(network, code, f2).items()}
    at_sum = ohms * h2 * (one["gm1"] ** 2 + one["gfb"] ** 2) / 2
    at_difference = ohms * h2 * (one["gm1"] * np.conj(two["gm1"]) + one["gfb"] * np.conj(two["gfb"]))
    current = (6e-3 * at_sum * np.conj(two["gm2"]) + np.conj(beat) * at_difference * one["gm2"]) / 2
    expected = network.impedances(2 * f1 - f2, code)[OUTPUT, OUTPUT] * current
    assert network_model.im3(network, code, sweep, amplitude, f1, f2, common)["low"] == pytest.approx(expected, rel=1e-6)

    flat = replace(common, slope=6e-3)
    assert abs(network_model.im3(network, code, sweep, amplitude, f1, f2, flat)["low"] - expected) > 0.1 * abs(expected)


def write_pull(folder, slope, offset=0.05, points=331, last=2e9):
    frequency = np.array([float(f"{value:.8e}") for value in np.geomspace(1e6, last, points)])
    paths = []
    for name, sign in (("high", 1), ("low", -1)):
        current = sign * offset * slope * np.exp(-2j * math.pi * frequency * 1e-9)
        paths.append(write(folder / f"{name}.dat", zip(frequency, current.real, current.imag), " frequency ycm_re ycm_im"))
    return frequency, paths


def test_pull_is_read_from_the_two_offsets(tmp_path):
    frequency, (high, low) = write_pull(tmp_path, 4e-3)
    pull = read_slope(high, low, 0.05, frequency)
    assert abs(pull.at(1e6)) == pytest.approx(4e-3, rel=1e-6)
    assert pull.at(-5e6) == pytest.approx(np.conj(pull.at(5e6)))
    assert read_slope(low, high, 0.05, frequency).at(1e6) == pytest.approx(-pull.at(1e6))
    assert read_slope(high, low, 0.1, frequency).at(1e6) == pytest.approx(pull.at(1e6) / 2)
    with pytest.raises(ModelError, match="outside"):
        pull.at(3e9)


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda text: text.replace("e-04", "e-O4", 1), "not numeric"),
        (lambda text: text[:-25], "truncated"),
        (lambda text: text.replace("ycm_re ycm_im", "ycm_im ycm_re"), "header"),
        (lambda text: "\n".join(text.splitlines()[:200]) + "\n", "needs"),
        (lambda text: "", "empty"),
    ],
)
def test_garbled_or_truncated_pull_table_fails(tmp_path, garble, message):
    frequency, (high, low) = write_pull(tmp_path, 4e-3)
    low.write_text(garble(low.read_text()))
    with pytest.raises(ModelError, match=message):
        read_slope(high, low, 0.05, frequency)


def test_pull_on_another_axis_or_offset_fails(tmp_path):
    frequency, (high, low) = write_pull(tmp_path, 4e-3)
    with pytest.raises(ModelError, match="axis"):
        read_slope(high, low, 0.05, frequency * 1.01)
    with pytest.raises(ModelError, match="offset"):
        read_slope(high, low, 0.0, frequency)
    low.unlink()
    with pytest.raises(ModelError, match="cannot read"):
        read_slope(high, low, 0.05, frequency)


def test_common_mode_at_another_code_is_refused():
    network = prototype()
    common = CommonMode(13, 5.6e-3, np.geomspace(1e6, 1e9, 4), np.zeros((4, 3, 3), dtype=complex))
    with pytest.raises(ModelError, match="code 13"):
        network_model.im3(network, 14, cubic_sweep(-0.6e-3), 0.2, 45e6, 50e6, common)


# linear network

def test_butterworth_biquad_cuts_off_at_its_natural_frequency():
    # g_A = 0 and a far pole: H = gm²/(s² C² + s C G_B + gm²), Q = gm/G_B, where G_B is
    # the damping cell's gm and the node's own conductance
    gm, capacitance = 5e-3, 10e-12
    network = Filter(
        pole=Node(c0=1e-18, unit=0.0, g=1 / 200.0),
        node_a=Node(c0=capacitance, unit=0.0, g=0.0),
        output=Node(c0=capacitance, unit=0.0, g=gm * (math.sqrt(2) - 1)),
        cell=Ideal(gm),
    )
    natural = gm / (2 * math.pi * capacitance)
    # |H|² = 1/(1 + x⁴), 3 dB down at x⁴ = 10^0.3 - 1
    expected = natural * (10**0.3 - 1) ** 0.25
    assert network_model.cutoff(network, 0, reference=1e6) == pytest.approx(expected, rel=1e-4)


def one_pole_biquad(pole):
    # C_B/C_A = 1.8, Q = 1.34 without the pole, f0 = 93.7 MHz, gm/(1 + s/wp) in every cell
    gm, node_a = 5e-3, 6.3e-12
    network = Filter(
        pole=Node(c0=1e-18, unit=0.0, g=1 / 200.0),
        node_a=Node(c0=node_a, unit=0.0, g=0.0),
        output=Node(c0=1.8 * node_a, unit=0.0, g=0.0),
        cell=Ideal(gm, pole=pole),
    )
    return network, gm, node_a, 1.8 * node_a


def test_one_pole_gm_gives_the_closed_form_response():
    # H = gm(s)²/(s²·CA·CB + s·CA·gm(s) + gm(s)²), gm(s) = gm/(1 + s/wp)
    for pole in (2.4e9, -2.4e9):
        network, gm, node_a, output = one_pole_biquad(pole)
        for frequency in (10e6, 60e6, 93.7e6, 140e6, 400e6):
            s = 2j * math.pi * frequency
            cell = gm / (1 + 1j * frequency / pole)
            closed = cell**2 / (s**2 * node_a * output + s * node_a * cell + cell**2)
            assert network.gain(frequency, 0) == pytest.approx(closed, rel=1e-5)


def lagging_biquad_cutoff(natural, q, phase, reference=10e6):
    # each integrator lags by phase·x at x = f/f0, so to first order
    # |H|^-2 = (1 - x²·(1 + phase/Q))² + (x/Q - 2·phase·x³)², read 3 dB below the reference
    from scipy.optimize import brentq

    def d(x):
        return (1 - x**2 * (1 + phase / q)) ** 2 + (x / q - 2 * phase * x**3) ** 2

    level = 10**0.3 * d(reference / natural)
    return natural * brentq(lambda x: d(x) - level, 1.0, 3.0, xtol=1e-12)


@pytest.mark.parametrize("sign", [+1, -1])
def test_pole_in_gm_moves_cutoff_and_q_as_the_closed_form_says(sign):
    # to first order in w0·tau, a lag tau = 1/wp in every cell lowers f0 by w0·tau/(2·Q0)
    # and raises Q, which is |H| at f0, by 2·Q0·w0·tau + w0·tau/(2·Q0); a lead (sign -1)
    # does the opposite
    network, gm, node_a, output = one_pole_biquad(math.inf)
    q0, natural = math.sqrt(output / node_a), gm / (2 * math.pi * math.sqrt(node_a * output))
    phase = 0.01 * sign
    moved, *_ = one_pole_biquad(natural / phase)

    q = q0 * (1 + 2 * q0 * phase + phase / (2 * q0))
    shifted = natural * (1 - phase / (2 * q0))
    assert abs(network.gain(natural, 0)) == pytest.approx(q0, rel=1e-6)
    assert abs(moved.gain(shifted, 0)) / q0 - 1 == pytest.approx(q / q0 - 1, rel=0.03)

    assert network_model.cutoff(network, 0) == pytest.approx(lagging_biquad_cutoff(natural, q0, 0.0), rel=1e-5)
    expected = lagging_biquad_cutoff(natural, q0, phase) / lagging_biquad_cutoff(natural, q0, 0.0) - 1
    measured = network_model.cutoff(moved, 0) / network_model.cutoff(network, 0) - 1
    assert abs(expected) > 0.005
    assert measured == pytest.approx(expected, rel=0.05)


def test_cells_inside_the_node_law_are_not_counted_twice():
    # the node_caps bench reads each node with its cells in place: input capacitance cin
    # at each cell's input, cout at its output and the damping cell's gm at the output
    rest = [Node(4.4e-12, 0.42e-12, 1 / 200.0, 27e-12), Node(1.7e-12, 0.235e-12, 1.5e-4, 27e-12),
            Node(3.6e-12, 0.42e-12, 1.6e-4, 27e-12)]
    cin, cout = 0.2e-12, 0.27e-12
    read = [
        replace(rest[0], c0=rest[0].c0 + cin),
        replace(rest[1], c0=rest[1].c0 + 2 * cout + cin),
        replace(rest[2], c0=rest[2].c0 + 2 * cout + 2 * cin, g=rest[2].g + G1),
    ]
    model = Filter(*without_cells(read, Ideal(G1, cin=cin, cout=cout), 10e6), Ideal(G1, cin=cin, cout=cout))
    lumped = Filter(*read[:2], replace(read[2], g=rest[2].g), Ideal(G1))
    twice = Filter(*read, Ideal(G1, cin=cin, cout=cout))
    for frequency in (10e6, 100e6, 300e6):
        assert model.matrix(frequency, 20) == pytest.approx(lumped.matrix(frequency, 20), rel=1e-12, abs=1e-12)
    assert network_model.cutoff(model, 20) == pytest.approx(network_model.cutoff(lumped, 20), rel=1e-6)
    assert network_model.cutoff(twice, 20) < 0.97 * network_model.cutoff(model, 20)


def test_bank_switch_adds_its_loss():
    # a unit behind a switch: Re(s·C/(1 + s·tau)) = w²·tau·C/(1 + w²·tau²)
    node = Node(c0=1e-12, unit=0.42e-12, g=1e-4, tau=26e-12)
    omega = 2 * math.pi * 100e6
    value = node.admittance(1j * omega, 17)
    capacitance = 17 * 0.42e-12
    assert value.real - 1e-4 == pytest.approx(omega**2 * 26e-12 * capacitance / (1 + (omega * 26e-12) ** 2))
    assert value.imag == pytest.approx(omega * 1e-12 + omega * capacitance / (1 + (omega * 26e-12) ** 2))


def test_node_law_takes_the_switch_from_the_code_63_conductance():
    omega = 2 * math.pi * 10e6
    added = omega**2 * 26e-12 * 63 * 420e-15 * 1e6
    log = f"c0_output_ff = 4500\nunit_output_ff = 420\ng0_output_us = 160\ng63_output_us = {160 + added}\n"
    node = bench.node_law(log, "output")
    assert node.tau == pytest.approx(26e-12, rel=1e-6)
    assert node.g == pytest.approx(160e-6) and node.c0 == pytest.approx(4.5e-12)
    swapped = f"c0_output_ff = 4500\nunit_output_ff = 420\ng0_output_us = {160 + added}\ng63_output_us = 160\n"
    with pytest.raises(ModelError, match="loses"):
        bench.node_law(swapped, "output")


def test_cutoff_falls_with_code_and_the_nearest_code_is_picked():
    network = prototype()
    cutoffs = network_model.cutoffs(network)
    assert np.all(np.diff(cutoffs) < 0)
    for code in (10, 30):
        above = (cutoffs[code] + cutoffs[code - 1]) / 2 - 1e3
        below = (cutoffs[code] + cutoffs[code + 1]) / 2 + 1e3
        assert network_model.nearest_code(network, above) == code
        assert network_model.nearest_code(network, below) == code


def test_pole_noise_refers_to_its_resistor():
    # R1 in series with a noiseless source: the short-circuit current 4kT·R1/(Rs + R1)² per
    # side, referred to the open-circuit source, is 4kT·R1 per side at every frequency
    resistor, temperature = 150.0, 300.0
    network = prototype()
    density = 2 * 4 * BOLTZMANN * temperature * resistor / (resistor + 48.0) ** 2
    network = replace(network, pole=replace(network.pole, g=1 / (resistor + 48.0)))
    for frequency in (1e6, 10e6, 200e6):
        referred = network_model.input_noise(network, 14, frequency, {POLE: density})
        assert referred == pytest.approx(math.sqrt(2 * 4 * BOLTZMANN * temperature * resistor), rel=1e-9)


def test_tone_level():
    assert tracker.tone_amplitude(-12) == pytest.approx(0.2247, abs=1e-4)
    assert tracker.tone_amplitude(-6) / tracker.tone_amplitude(-12) == pytest.approx(10 ** (6 / 20))


# bad inputs

def test_sweep_file_is_read(tmp_path):
    rows = [(v, G1 * v) for v in np.arange(-0.6, 0.601, 0.01)]
    sweep = read_sweep(write(tmp_path / "sweep.dat", rows))
    assert sweep.small_signal().g1 == pytest.approx(G1, rel=1e-6)


def test_truncated_sweep_fails(tmp_path):
    rows = [(v, G1 * v) for v in np.arange(-0.6, 0.601, 0.01)]
    path = write(tmp_path / "sweep.dat", rows)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(ModelError, match="truncated"):
        read_sweep(path)


def test_sweep_that_stops_short_fails_the_fit(tmp_path):
    rows = [(v, G1 * v) for v in np.arange(-0.6, 0.2, 0.01)]
    sweep = read_sweep(write(tmp_path / "sweep.dat", rows))
    with pytest.raises(ModelError, match="the fit needs"):
        sweep.fit(0.5)


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda text: text.replace("e-03", "e-O3", 1), "not numeric"),
        (lambda text: text.replace("\n", "\n 1.0\n", 1), "columns"),
        (lambda text: "\n".join(text.splitlines()[:1] + text.splitlines()[1:][::-1]) + "\n", "does not increase"),
        (lambda text: text.replace("iout", "1.0"), "header"),
        (lambda text: "", "empty"),
    ],
)
def test_garbled_sweep_fails(tmp_path, garble, message):
    rows = [(v, G1 * v) for v in np.arange(-0.6, 0.601, 0.01)]
    path = write(tmp_path / "sweep.dat", rows)
    path.write_text(garble(path.read_text()))
    with pytest.raises(ModelError, match=message):
        read_sweep(path)


def test_common_current_on_another_axis_fails(tmp_path):
    rows = [(v, G1 * v) for v in np.arange(-0.6, 0.601, 0.01)]
    path = write(tmp_path / "sweep.dat", rows)
    common = write(tmp_path / "common.dat", [(v, 0.0) for v in np.arange(-0.5, 0.501, 0.01)])
    with pytest.raises(ModelError, match="axis"):
        read_sweep(path, common)


def test_missing_bench_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read bench"):
        bench.assemble(tmp_path / "nokit.sp", tmp_path / "header.sp", tmp_path / "cells.spice")


def test_bench_with_a_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include missing.sp\n.end\n")
    with pytest.raises(ModelError, match="missing"):
        bench.assemble(deck, tmp_path / "header.sp", tmp_path / "cells.spice")


def test_assembled_deck_drops_the_listed_cells_only():
    text = bench.assemble(bench.SWEEP, Path("/h.sp"), Path("/n.spice"))
    lines = text.splitlines()
    assert lines[1:3] == [".include /h.sp", ".include /n.spice"]
    assert not any("design/" in line for line in lines)
    text = bench.assemble(bench.CM_IMPEDANCE, Path("/h.sp"), Path("/n.spice"))
    assert any(line.endswith("design/tracker.spice") for line in text.splitlines())


def test_code_line_is_set_once():
    text = bench.CM_IMPEDANCE.read_text()
    assert "set code = 37" in bench.set_code(text, 37)
    with pytest.raises(ModelError, match="set code"):
        bench.set_code(text.replace("set code = ", "set kode = "), 37)
    with pytest.raises(ModelError, match="set code"):
        bench.set_code(text + "\nset code = 3\n", 37)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "cm.dat"
    path.write_text(" frequency a b c d\n1e6 1 2 3 4\n2e6 1 2 3\n")
    with pytest.raises(ModelError, match="columns"):
        bench.read_table(path, 4)
    path.write_text(" frequency a b c d\n1e6 1 2 3 4\n2e6 1 2 3 4")
    with pytest.raises(ModelError, match="cut short"):
        bench.read_table(path, 4)


def test_missing_figure_in_a_log_fails():
    with pytest.raises(SimulationError, match="no c0_nodea_ff"):
        bench.node_law("c0_pole_ff = 1\n", "nodea")


def test_parameters_round_trip_and_refuse_a_missing_node():
    frequency = np.geomspace(1e6, 1e9, 5)
    spectrum = tracker.Spectrum(frequency, np.full(5, 1e-11))
    network = prototype()
    nodes = {"pole": network.pole, "nodea": network.node_a, "output": network.output}
    common = CommonMode(14, 5e-3, frequency, np.ones((5, 3, 3), dtype=complex) * (1 + 2j))
    sweep = cubic_sweep(-0.6e-3, common=np.zeros(601))
    cell = cell_table(np.geomspace(1e6, 2e9, 40))
    parameters = tracker.Parameters("tt", sweep, 5e-3, nodes, cell, spectrum, spectrum, common)
    again = tracker.from_json(parameters.to_json())
    for frequency in (10e6, -5e6, 100e6):
        assert np.array_equal(again.network().matrix(frequency, 14), parameters.network().matrix(frequency, 14))
    assert np.array_equal(again.common.impedance, common.impedance)
    assert again.common.pull(-5e6) == 5e-3 and again.pull is None

    pull = Slope(cell.frequency, np.linspace(1e-3, 6e-3, 40) * (1 + 0.2j))
    pulled = replace(parameters, common=replace(common, slope=pull), pull=pull)
    again = tracker.from_json(pulled.to_json())
    assert again.common.pull(-5e6) == pytest.approx(pull.at(-5e6))
    assert again.common.pull(90e6) == pytest.approx(pull.at(90e6))
    assert again.slope == 5e-3
    broken = parameters.to_json().replace('"nodea"', '"node_b"')
    with pytest.raises(ModelError, match="nodea"):
        tracker.from_json(broken)


@pytest.mark.parametrize("model, measured", [(-36.0, -40.0), (-40.0, -36.0)])
def test_model_error_is_its_size_on_either_side(model, measured):
    assert bench.im3_error(model, measured) == pytest.approx(4.0)


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_cell_tables_are_read(tmp_path):
    cell = read_admittance(*write_cell(tmp_path))
    gm, yin, yout, yrev = cell.two_port(100e6)
    assert gm == pytest.approx(G1)
    assert yout.real == pytest.approx(1.2e-4) and yout.imag == pytest.approx(2 * math.pi * 100e6 * 0.27e-12, rel=1e-4)
    assert yin.imag == pytest.approx(2 * math.pi * 100e6 * 0.2e-12, rel=1e-4)
    assert cell.two_port(-5e6)[2] == pytest.approx(np.conj(cell.two_port(5e6)[2]))
    with pytest.raises(ModelError, match="outside"):
        cell.two_port(3e9)


def test_missing_cell_table_fails(tmp_path):
    forward, reverse = write_cell(tmp_path)
    reverse.unlink()
    with pytest.raises(ModelError, match="cannot read"):
        read_admittance(forward, reverse)


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda text: text.replace("e-03", "e-O3", 1), "not numeric"),
        (lambda text: text.replace("\n", "\n 1.0\n", 2)[::1], "columns"),
        (lambda text: text[:-25], "truncated"),
        (lambda text: text.replace("gm_re gm_im", "gm_im gm_re"), "header"),
        (lambda text: "\n".join(text.splitlines()[:200]) + "\n", "needs"),
        (lambda text: "\n".join(text.splitlines()[:1] + text.splitlines()[1:][::-1]) + "\n", "does not increase"),
        (lambda text: text.replace(" 5.00000000e-03", "-5.00000000e-03"), "delivers"),
        (lambda text: "", "empty"),
    ],
)
def test_garbled_or_truncated_cell_table_fails(tmp_path, garble, message):
    forward, reverse = write_cell(tmp_path)
    forward.write_text(garble(forward.read_text()))
    with pytest.raises(ModelError, match=message):
        read_admittance(forward, reverse)


def test_cell_tables_on_different_axes_fail(tmp_path):
    forward, _ = write_cell(tmp_path)
    other = tmp_path / "other"
    other.mkdir()
    _, reverse = write_cell(other, points=301)
    with pytest.raises(ModelError, match="axis"):
        read_admittance(forward, reverse)


def test_ac_bench_runs_at_a_given_code():
    text = bench.fixed_code(bench.assemble(bench.AC, Path("/h.sp"), Path("/n.spice")), 23)
    assert "find_code" not in text and "set code = 23" in text
    assert text.index("set code = 23") < text.index("ac dec 50")
    with pytest.raises(ModelError, match="6-bit"):
        bench.fixed_code(text, 64)
    with pytest.raises(ModelError, match="find_code"):
        bench.fixed_code(text, 23)


def test_node_caps_reads_both_sides():
    text = bench.NODE_CAPS.read_text()
    assert "let c_side = imag(i(v{$node}n) - i(v{$node}p))/2/(2*pi*10e6)" in text
    assert "let g_side = real(i(v{$node}n) - i(v{$node}p))/2" in text
    assert "-i(v{$node}p))" not in text
    assert text.count("ac lin 1 10e6 10e6") == 1 and tracker.NODE_CAPS_HERTZ == 10e6


@pytest.mark.parametrize("model, measured", [(101e6, 100e6), (99e6, 100e6)])
def test_cutoff_error_is_its_size_on_either_side(model, measured):
    assert bench.cutoff_error(model, measured) == pytest.approx(1.0)


def test_cutoff_error_without_a_transistor_cutoff_fails():
    with pytest.raises(ModelError, match="cutoff"):
        bench.cutoff_error(100e6, 0.0)


@pytest.mark.parametrize("worst", [3, 60])
def test_cutoff_map_picks_the_benches_codes_and_the_worst(worst):
    # cutoffs 2500 MHz/(10 + code): codes 40 and 15 fall on 50 and 100 MHz, code 7 is
    # 1.96 % from 150 MHz; the model is 0.1 % high, 0.3 % high at code 40 and 0.8 % low at one code
    from model import cutoffs

    transistors = {code: 2500e6 / (10 + code) for code in range(64)}
    model = {code: value * 1.001 for code, value in transistors.items()}
    model[40] = transistors[40] * 1.003
    model[worst] = transistors[worst] * 0.992
    rows, picked, largest = cutoffs.compare(model, transistors)
    assert len(rows) == 64
    assert picked[50e6] == (40, pytest.approx(0.3))
    assert picked[100e6] == (15, pytest.approx(0.1))
    assert picked[150e6] == (7, pytest.approx(0.1))
    assert largest == (worst, pytest.approx(0.8))
    with pytest.raises(ModelError, match="no transistor"):
        cutoffs.compare(model, {})


def test_volterra_agrees_with_a_time_domain_run():
    # the same network and cubic cells integrated in time; the products read by DFT over
    # 400 ns after 200 ns of settling, coherent for 40, 45, 50 and 55 MHz. At -66 dBc the
    # two agree within 0.07 dB; at -46 dBc (g3 ten times larger) the time-domain run reads
    # 0.7 dB higher, from fifth-order terms that the Volterra series leaves out
    from scipy.integrate import solve_ivp

    network, code, amplitude, f1, f2 = prototype(), 14, tracker.tone_amplitude(-12), 45e6, 50e6
    g3 = -0.07e-3
    model = network_model.im3(network, code, cubic_sweep(g3), amplitude, f1, f2)

    capacitance = [node.c0 + code * node.unit for node in (network.pole, network.node_a, network.output)]
    gm = network.cell.gm

    def cell(v):
        return gm * v + g3 * v**3

    def slope(t, x):
        source = amplitude * (math.cos(2 * math.pi * f1 * t) + math.cos(2 * math.pi * f2 * t))
        pole, node_a, output = x
        return [
            network.pole.g * (source - pole) / capacitance[0],
            (cell(pole) + cell(-output) - network.node_a.g * node_a) / capacitance[1],
            (cell(node_a) + cell(-output) - network.output.g * output) / capacitance[2],
        ]

    time = np.arange(0, 4000) * 0.1e-9 + 200e-9
    run = solve_ivp(
        slope, (0, time[-1]), [0, 0, 0], t_eval=time, max_step=0.2e-9, rtol=1e-9, atol=1e-12, method="DOP853"
    )
    output = run.y[2]

    def phasor(frequency):
        return 2 * np.mean(output * np.exp(-2j * math.pi * frequency * time))

    low = 20 * math.log10(abs(phasor(2 * f1 - f2)) / abs(phasor(f1)))
    high = 20 * math.log10(abs(phasor(2 * f2 - f1)) / abs(phasor(f2)))
    assert model["im3_low_dbc"] == pytest.approx(low, abs=0.2)
    assert model["im3_high_dbc"] == pytest.approx(high, abs=0.2)


# curves

def test_iip3_of_a_cubic_filter_is_flat_and_follows_its_im3():
    from model import curves

    network = prototype()
    frequency = np.geomspace(1e6, 1e9, 4)
    common = CommonMode(14, 0.0, frequency, np.zeros((4, 3, 3), dtype=complex))
    parameters = tracker.Parameters(
        "tt", cubic_sweep(-0.07e-3, span=1.5, common=np.zeros(1501)), 0.0,
        {"pole": network.pole, "nodea": network.node_a, "output": network.output}, network.cell,
        tracker.Spectrum(frequency, np.ones(4)), tracker.Spectrum(frequency, np.ones(4)), common,
    )
    code, rows = curves.im3_curve(parameters, levels=[-24.0, -18.0, -12.0])
    assert code == 14
    for dbm, im3, iip3 in rows:
        assert iip3 == pytest.approx(dbm - im3 / 2)
    assert rows[1][1] - rows[0][1] == pytest.approx(12.0, abs=0.05)
    assert rows[0][2] == pytest.approx(rows[1][2], abs=0.05)


def test_transistor_points_are_read_and_garbled_ones_fail(tmp_path):
    from model import curves

    path = tmp_path / "levels.csv"
    path.write_text("dbm,code,im3_dbc\n-24.0,14,-65.1\n-12.0,14,-39.8\n")
    points, codes = curves.read_points(path)
    assert points == [(-24.0, -65.1), (-12.0, -39.8)] and codes == {14}
    path.write_text("dbm,code,im3_dbc\n-24.0,14,minus\n")
    with pytest.raises(ModelError, match="transistor points"):
        curves.read_points(path)
    path.write_text("dbm,code,im3_dbc\n")
    with pytest.raises(ModelError, match="no rows"):
        curves.read_points(path)
    with pytest.raises(ModelError, match="transistor points"):
        curves.read_points(tmp_path / "missing.csv")


def test_tone_sources_are_rescaled_or_refused():
    from model import levels

    text = bench.TWOTONE.read_text()
    scaled = levels.scaled(text, -18.0)
    half = tracker.tone_amplitude(-18.0) / 2
    assert scaled.count(f"sin(0 {half:.6e} ") == 2 and scaled.count(f"sin(0 -{half:.6e} ") == 2
    with pytest.raises(ModelError, match="4 tone sources"):
        levels.scaled(text.replace("0.11235", "0.2247", 1), -18.0)

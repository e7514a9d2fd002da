from dataclasses import dataclass

import numpy as np

from measure import sweep
from measure.spectrum import MeasureError, read_wrdata

# points either side of zero for the small-signal fit
SMALL_SPAN = 0.05
MIN_POINTS = 9

# the span of the cell's ac run that the network needs
LOWEST, HIGHEST = 1e6, 2e9


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Cubic:
    """i = g0 + g1 v + g2 v^2 + g3 v^3, differential output current against differential input."""

    g0: float
    g1: float
    g2: float
    g3: float
    span: float
    residual: float


@dataclass(frozen=True)
class Sweep:
    """Differential output current against differential input; `common` is the
    common-mode output current per side on the same axis, where it was written."""

    swept: np.ndarray
    current: np.ndarray
    common: np.ndarray = None

    def _window(self, span):
        if not span > 0:
            raise ModelError(f"fit span must be positive, got {span}")
        if self.swept[0] > -span or self.swept[-1] < span:
            raise ModelError(
                f"the sweep covers {self.swept[0]:.3f} to {self.swept[-1]:.3f} V, "
                f"the fit needs -{span:.3f} to {span:.3f} V"
            )
        inside = np.abs(self.swept) <= span * (1 + 1e-9)
        if np.count_nonzero(inside) < MIN_POINTS:
            raise ModelError(f"only {np.count_nonzero(inside)} sweep points within +-{span:.3f} V")
        return inside

    def fit(self, span):
        """Least-squares cubic over -span..span, with its rms residual in amperes."""
        inside = self._window(span)
        voltage = self.swept[inside]
        basis = np.vander(voltage, 4, increasing=True)
        coefficients, *_ = np.linalg.lstsq(basis, self.current[inside], rcond=None)
        residual = float(np.sqrt(np.mean((basis @ coefficients - self.current[inside]) ** 2)))
        return Cubic(*(float(c) for c in coefficients), span=span, residual=residual)

    def small_signal(self):
        return self.fit(SMALL_SPAN)

    def common_square(self, span):
        """h2 of the common-mode current per side, i_cm = h0 + h1 v + h2 v^2, over -span..span."""
        if self.common is None:
            raise ModelError("the sweep has no common-mode current")
        inside = self._window(span)
        basis = np.vander(self.swept[inside], 3, increasing=True)
        coefficients, *_ = np.linalg.lstsq(basis, self.common[inside], rcond=None)
        return float(coefficients[2])


def _read(path):
    try:
        _, swept, current = read_wrdata(path)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    return swept, current


def read_sweep(path, common=None):
    """A DC sweep of one transconductor as wrdata writes it: differential input, output
    current, and optionally a second file of the common-mode current on the same axis."""
    try:
        swept, current = sweep.read_sweep(path)
    except MeasureError as error:
        raise ModelError(str(error)) from None

    if not (np.all(np.isfinite(swept)) and np.all(np.isfinite(current))):
        raise ModelError(f"{path}: the sweep holds a value that is not finite")
    if swept[0] >= 0 or swept[-1] <= 0:
        raise ModelError(f"{path}: the sweep ({swept[0]:.3f} to {swept[-1]:.3f} V) does not cross zero")
    if common is None:
        return Sweep(swept, current)

    axis, common_current = _read(common)
    if axis.shape != swept.shape or not np.allclose(axis, swept, rtol=0, atol=1e-9):
        raise ModelError(f"{common}: its axis is not that of {path}")
    if not np.all(np.isfinite(common_current)):
        raise ModelError(f"{common}: the sweep holds a value that is not finite")
    return Sweep(swept, current, common_current)


@dataclass(frozen=True, eq=False)
class Admittance:
    """The cell's differential linear part against frequency, from its ac bench, per side.

    gm is the current delivered into held outputs per volt of input and yin the current
    drawn from the inputs; yout is the current into the outputs per volt across them and
    yrev the current drawn from held inputs. Currents are p minus n, voltages p to n.
    """

    frequency: np.ndarray
    gm: np.ndarray
    yin: np.ndarray
    yout: np.ndarray
    yrev: np.ndarray

    def two_port(self, frequency):
        """gm, yin, yout and yrev at one frequency; a negative one gives the conjugates."""
        return tuple(_interpolate(self.frequency, (self.gm, self.yin, self.yout, self.yrev), frequency))


@dataclass(frozen=True, eq=False)
class Slope:
    """dg1/dvcm against frequency: the cell's differential transconductance pulled by its
    input common mode, from its ac bench, with the servos' own filters in place."""

    frequency: np.ndarray
    value: np.ndarray

    def at(self, frequency):
        """The slope at one frequency; a negative one gives the conjugate."""
        return _interpolate(self.frequency, (self.value,), frequency)[0]


def _interpolate(axis, tables, frequency):
    """Complex tables on a log-frequency axis at one frequency; a negative one conjugates."""
    magnitude = abs(frequency)
    low, high = axis[0], axis[-1]
    if not low * (1 - 1e-9) <= magnitude <= high * (1 + 1e-9):
        raise ModelError(f"{magnitude:.4g} Hz lies outside the cell's ac run ({low:.4g} to {high:.4g} Hz)")
    where = np.log(min(max(magnitude, low), high))
    grid = np.log(axis)
    values = [np.interp(where, grid, table.real) + 1j * np.interp(where, grid, table.imag) for table in tables]
    return [np.conj(value) if frequency < 0 else value for value in values]


def read_frequency_table(path, columns):
    """A wrdata table of a frequency axis and `columns` values: its header's names and its rows."""
    try:
        text = open(path, encoding="ascii").read()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    lines = text.splitlines()
    if len(lines) < 3:
        raise ModelError(f"{path}: empty or cut short")
    if not text.endswith("\n"):
        raise ModelError(f"{path}: cut short, the last line is truncated")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns + 1:
            raise ModelError(f"{path}: line {number} has {len(fields)} columns, expected {columns + 1}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: the frequency axis does not increase")
    return lines[0].split(), data


def _read_table(path, names, drive):
    header, data = read_frequency_table(path, len(names))
    if header != ["frequency", *names]:
        raise ModelError(f"{path}: header {header} is not frequency and {' '.join(names)}")

    frequency = data[:, 0]
    columns = [data[:, k] + 1j * data[:, k + 1] for k in range(1, len(names), 2)]
    if frequency[0] > LOWEST * (1 + 1e-6) or frequency[-1] < HIGHEST * (1 - 1e-6):
        raise ModelError(
            f"{path}: the {drive} run covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
            f"the model needs {LOWEST:.4g} to {HIGHEST:.4g} Hz"
        )
    return frequency, *columns


def read_admittance(forward_path, reverse_path):
    """The two tables of the cell's ac bench, forward (gm, yin) and reverse (yout, yrev)."""
    frequency, gm, yin = _read_table(forward_path, ("gm_re", "gm_im", "yin_re", "yin_im"), "forward")
    axis, yout, yrev = _read_table(reverse_path, ("yout_re", "yout_im", "yrev_re", "yrev_im"), "reverse")
    if axis.shape != frequency.shape or not np.allclose(axis, frequency, rtol=1e-9, atol=0):
        raise ModelError(f"{reverse_path}: its frequency axis is not that of {forward_path}")
    if not gm[0].real > 0:
        raise ModelError(f"{forward_path}: the cell delivers {gm[0].real * 1e3:.4g} mS at {frequency[0]:.4g} Hz")
    return Admittance(frequency, gm, yin, yout, yrev)


def read_slope(high_path, low_path, offset, axis):
    """dg1/dvcm from the ac bench's two common-mode runs at a differential offset of +offset
    and -offset volts, on the axis of the cell's other tables."""
    if not offset > 0:
        raise ModelError(f"the common-mode runs' offset must be positive, got {offset}")
    tables = {}
    for path in (high_path, low_path):
        frequency, current = _read_table(path, ("ycm_re", "ycm_im"), "common-mode")
        if frequency.shape != axis.shape or not np.allclose(frequency, axis, rtol=1e-9, atol=0):
            raise ModelError(f"{path}: its frequency axis is not that of the cell's other tables")
        tables[path] = current
    return Slope(axis, (tables[high_path] - tables[low_path]) / (2 * offset))

from dataclasses import dataclass

import numpy as np

from measure import sweep
from measure.spectrum import MeasureError, read_wrdata

# points either side of zero for the small-signal fit
SMALL_SPAN = 0.05
MIN_POINTS = 9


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

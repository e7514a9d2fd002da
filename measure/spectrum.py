import math

import numpy as np

MIN_SAMPLES_PER_PERIOD = 8
STEP_TOLERANCE = 1e-3
CYCLE_TOLERANCE = 1e-4


class MeasureError(ValueError):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the header names, the time axis and the one vector as numpy arrays.
    """
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    if not text.strip():
        raise MeasureError(f"{path}: file is empty")

    # ngspice ends every row with a newline, so a missing one means the write was cut short
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is truncated (no newline at end of file)")

    lines = text.splitlines()
    names = lines[0].split()
    if not names or any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: line 1 is not a header of vector names (set wr_vecnames)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} columns, expected 2 (time and one vector)"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None

    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than 2 data rows")

    data = np.array(rows)
    return names, data[:, 0], data[:, 1]


def uniform_step(time):
    """Return the step of a strictly increasing, uniformly sampled time axis."""
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"time axis does not increase at sample {row} (t = {time[row]:.9e})")

    step = (time[-1] - time[0]) / (len(time) - 1)
    deviation = np.abs(steps - step)
    worst = int(np.argmax(deviation))
    if deviation[worst] > STEP_TOLERANCE * step:
        raise MeasureError(
            f"time axis is not uniform: step {steps[worst]:.6e} at sample {worst + 1}, "
            f"mean step {step:.6e} (run linearize after a fixed-step .tran)"
        )
    return step


def tones(time, value, frequencies, window):
    """Coherent DFT of the last `window` seconds at each frequency.

    Returns complex peak amplitudes, phase referred to t = 0 on the cosine, so
    A*cos(2*pi*f*t + phi) gives A*exp(j*phi).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))

    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be 1-D arrays of the same length")
    if len(time) < 2:
        raise MeasureError("fewer than 2 samples")
    if not np.all(np.isfinite(time)):
        raise MeasureError("time axis holds NaN or inf")
    bad = ~np.isfinite(value)
    if np.any(bad):
        row = int(np.argmax(bad))
        raise MeasureError(f"waveform holds NaN or inf at t = {time[row]:.9e}")
    if len(frequencies) == 0 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError(f"frequencies must be positive and finite: {frequencies.tolist()}")
    if not (math.isfinite(window) and window > 0):
        raise MeasureError(f"window must be positive: {window}")

    step = uniform_step(time)

    # window length in samples
    count = window / step
    samples = round(count)
    if abs(count - samples) > STEP_TOLERANCE:
        raise MeasureError(
            f"window {window:.6e} s is not a whole number of steps ({count:.4f} x {step:.6e} s)"
        )
    span = time[-1] - time[0]
    if samples > len(time) - 1:
        raise MeasureError(f"window {window:.6e} s is longer than the record ({span:.6e} s)")

    # coherence and sampling
    for frequency in frequencies:
        cycles = frequency * samples * step
        if abs(cycles - round(cycles)) > CYCLE_TOLERANCE:
            raise MeasureError(
                f"window {window:.6e} s holds {cycles:.6f} periods of {frequency:.6e} Hz, not a whole number"
            )
    per_period = 1.0 / (frequencies.max() * step)
    if per_period < MIN_SAMPLES_PER_PERIOD * (1 - 1e-6):
        raise MeasureError(
            f"{per_period:.2f} samples per period at {frequencies.max():.6e} Hz, "
            f"at least {MIN_SAMPLES_PER_PERIOD} needed"
        )

    # rebuild the window's times from the fitted step because the file rounds them to 9 digits
    first = len(time) - samples
    instants = time[0] + step * np.arange(first, len(time))
    segment = value[first:]
    kernel = np.exp(-2j * np.pi * np.outer(frequencies, instants))
    return 2.0 / samples * (kernel @ segment)


def figure_line(name, value):
    """One printed figure as signoff reads it: name = value, four decimals, no -0.0000."""
    return f"{name} = {round(value, 4) + 0.0:.4f}"


def figure_lines(values):
    """Figures one a line, counts as integers and the rest as figure_line prints them."""
    return "\n".join(
        f"{name} = {value}" if isinstance(value, int) else figure_line(name, value)
        for name, value in values.items()
    )

import math
from pathlib import Path

import numpy as np
import pytest

from measure.spectrum import MeasureError, read_wrdata, tones

CASES = Path(__file__).parent / "cases"

# written by ngspice 45 from cases/rc_pole.sp
RC_POLE = CASES / "rc_pole.dat"


def write_wrdata(path, time, value, name="v(outp)-v(outn)"):
    rows = "".join(f"{t: .8e} {v: .8e} \n" for t, v in zip(time, value))
    path.write_text(f" time            {name}\n" + rows)
    return path


def grid(stop, step):
    return np.arange(round(stop / step) + 1) * step


# ngspice file

def test_reads_ngspice_file():
    names, time, value = read_wrdata(RC_POLE)
    assert names == ["time", "v(outp)-v(outn)"]
    assert len(time) == len(value) == 401
    assert time[-1] == pytest.approx(40e-9)
    assert np.allclose(np.diff(time), 0.1e-9, rtol=1e-6)


def test_rc_pole_matches_analysis():
    _, time, value = read_wrdata(RC_POLE)
    (phasor,) = tones(time, value, [100e6], 20e-9)
    wrc = 2 * math.pi * 100e6 * 1e3 * 1e-12
    assert abs(phasor) == pytest.approx(1 / math.hypot(1, wrc), rel=1e-3)

    # sin() source, so the cosine phase starts at -90 deg
    expected = -90 - math.degrees(math.atan(wrc))
    assert math.degrees(np.angle(phasor)) == pytest.approx(expected, abs=0.05)


# coherent dft

def test_amplitude_and_phase_of_each_tone():
    time = grid(500e-9, 0.1e-9)
    value = 0.3 + 0.2 * np.cos(2 * np.pi * 45e6 * time + 0.5) + 0.01 * np.sin(2 * np.pi * 50e6 * time)
    low, high = tones(time, value, [45e6, 50e6], 400e-9)
    assert low == pytest.approx(0.2 * np.exp(0.5j), abs=1e-12)
    assert high == pytest.approx(0.01 * np.exp(-0.5j * np.pi), abs=1e-12)


def test_window_is_the_end_of_the_record():
    time = grid(500e-9, 0.1e-9)
    value = np.cos(2 * np.pi * 45e6 * time)
    value[time < 99e-9] += 5 * np.cos(2 * np.pi * 40e6 * time[time < 99e-9])
    spur, tone = tones(time, value, [40e6, 45e6], 400e-9)
    assert abs(spur) < 1e-12
    assert abs(tone) == pytest.approx(1, rel=1e-12)


def _uniform():
    time = grid(100e-9, 0.1e-9)
    return time, np.cos(2 * np.pi * 50e6 * time)


def _non_increasing():
    time, value = _uniform()
    time[500] = time[499]
    return time, value


def _non_uniform():
    time, value = _uniform()
    time[500] += 0.02e-9
    return time, value


def _with(bad):
    time, value = _uniform()
    value[700] = bad
    return time, value


@pytest.mark.parametrize(
    "record, frequencies, window, reason",
    [
        (_non_increasing(), [50e6], 80e-9, "does not increase"),
        (_non_uniform(), [50e6], 80e-9, "not uniform"),
        (_uniform(), [50e6], 120e-9, "longer than the record"),
        (_uniform(), [50e6, 45e6], 80e-9, "not a whole number"),
        (_uniform(), [50e6], 80.05e-9, "whole number of steps"),
        (_with(math.nan), [50e6], 80e-9, "NaN or inf"),
        (_with(math.inf), [50e6], 80e-9, "NaN or inf"),
        (_uniform(), [50e6, 1.5e9], 80e-9, "samples per period"),
        (_uniform(), [-50e6], 80e-9, "positive"),
    ],
)
def test_rejects_bad_record(record, frequencies, window, reason):
    time, value = record
    with pytest.raises(MeasureError, match=reason):
        tones(time, value, frequencies, window)


def test_eight_samples_per_period_is_enough():
    time = grid(100e-9, 0.125e-9)
    value = np.cos(2 * np.pi * 1e9 * time)
    (phasor,) = tones(time, value, [1e9], 80e-9)
    assert phasor == pytest.approx(1, abs=1e-9)


# garbled files

def _garble(path, how):
    text = RC_POLE.read_text()
    lines = text.splitlines(keepends=True)
    if how == "columns":
        lines[200] = lines[200].rstrip() + " 1.0e-03\n"
    elif how == "text":
        lines[200] = " 2.00000000e-08  stopped \n"
    elif how == "empty":
        lines = []
    elif how == "truncated":
        lines[-1] = lines[-1][:22]
    elif how == "header":
        lines = lines[1:]
    elif how == "blank":
        lines.insert(300, "\n")
    path.write_text("".join(lines))
    return path


@pytest.mark.parametrize(
    "how, reason",
    [
        ("columns", "3 columns"),
        ("text", "not numeric"),
        ("empty", "empty"),
        ("truncated", "truncated"),
        ("header", "header"),
        ("blank", "0 columns"),
    ],
)
def test_rejects_garbled_file(tmp_path, how, reason):
    path = _garble(tmp_path / "garbled.dat", how)
    with pytest.raises(MeasureError, match=reason):
        read_wrdata(path)


def test_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.dat")


def test_writer_matches_ngspice_format(tmp_path):
    names, time, value = read_wrdata(RC_POLE)
    copy = write_wrdata(tmp_path / "copy.dat", time, value)
    assert copy.read_text().splitlines()[1:] == RC_POLE.read_text().splitlines()[1:]

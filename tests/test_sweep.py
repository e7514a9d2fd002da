import math

import numpy as np
import pytest

from measure import sweep
from measure.spectrum import MeasureError

G1 = 5e-3


def write_sweep(path, swept, current):
    rows = "".join(f"{v: .8e} {i: .8e} \n" for v, i in zip(swept, current))
    path.write_text(" v(vd)           iout\n" + rows)
    return path


def cubic(g3_over_g1, step=0.001, span=0.6, sign=-1.0):
    swept = np.round(np.arange(-span, span + step / 2, step), 9)
    return swept, sign * G1 * (swept + g3_over_g1 * swept**3)


def textbook(g3_over_g1, amplitude):
    # two tones of amplitude A on i = g1 v + g3 v^3: IM3 is 3/4 g3 A^3 over g1 A + 9/4 g3 A^3
    product = 0.75 * abs(g3_over_g1) * amplitude**2
    return 20 * math.log10(product / abs(1 + 2.25 * g3_over_g1 * amplitude**2))


# known answers

@pytest.mark.parametrize("ratio", [-0.2, 0.2, -0.05])
@pytest.mark.parametrize("amplitude", [0.22, 0.27])
def test_cubic_gives_textbook_im3(ratio, amplitude):
    swept, current = cubic(ratio)
    assert sweep.two_tone(swept, current, amplitude) == pytest.approx(
        textbook(ratio, amplitude), abs=0.05
    )


def test_factor_two_in_g3_moves_im3_by_six_db():
    swept, current = cubic(-0.2)
    _, doubled = cubic(-0.4)
    step = sweep.two_tone(swept, doubled, 0.22) - sweep.two_tone(swept, current, 0.22)
    assert step == pytest.approx(6.0, abs=0.5)


def test_linear_curve_has_no_products():
    swept, current = cubic(0.0)
    assert sweep.two_tone(swept, current, 0.22) < -200


def test_slope_is_the_magnitude_of_gm():
    swept, current = cubic(-0.2)
    assert abs(sweep.slope(swept, current)) == pytest.approx(G1, rel=1e-4)
    assert sweep.slope(swept, -current) == pytest.approx(G1, rel=1e-4)


# worst over common modes, in both orders

@pytest.mark.parametrize("order", [("mild", "strong"), ("strong", "mild")])
def test_worst_file_is_taken_in_either_order(tmp_path, order):
    ratios = {"mild": -0.1, "strong": -0.3}
    paths = [(label, write_sweep(tmp_path / f"{label}.dat", *cubic(ratios[label]))) for label in order]
    values = sweep.figures(paths, [0.22])
    assert values["im3_22_dbc"] == pytest.approx(textbook(-0.3, 0.22), abs=0.05)
    assert values["im3_22_mild_dbc"] == pytest.approx(textbook(-0.1, 0.22), abs=0.05)
    assert values["gm_strong_ms"] == pytest.approx(5.0, rel=1e-3)


def test_command_prints_every_figure(tmp_path, capsys, monkeypatch):
    write_sweep(tmp_path / "cm0.dat", *cubic(-0.2))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = sweep.main(["--file", "cm0=cm0.dat", "--amplitude", "0.22", "--amplitude", "0.27"])
    out, err = capsys.readouterr()
    assert code == 0, err
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == ["gm_cm0_ms", "im3_22_cm0_dbc", "im3_27_cm0_dbc", "im3_22_dbc", "im3_27_dbc"]


# inputs that must fail

def test_sweep_short_of_the_peak_fails():
    swept, current = cubic(-0.2, span=0.5)
    with pytest.raises(MeasureError, match="reach"):
        sweep.two_tone(swept, current, 0.27)


def test_truncated_file_fails(tmp_path):
    path = write_sweep(tmp_path / "cut.dat", *cubic(-0.2))
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(MeasureError):
        sweep.read_sweep(path)


def test_garbled_line_fails(tmp_path):
    path = write_sweep(tmp_path / "bad.dat", *cubic(-0.2))
    lines = path.read_text().splitlines(keepends=True)
    lines[40] = " 1.0e-01 nan?x \n"
    path.write_text("".join(lines))
    with pytest.raises(MeasureError, match="not numeric"):
        sweep.read_sweep(path)


def test_reversed_sweep_fails(tmp_path):
    swept, current = cubic(-0.2)
    path = write_sweep(tmp_path / "back.dat", swept[::-1], current[::-1])
    with pytest.raises(MeasureError, match="does not increase"):
        sweep.read_sweep(path)


def test_missing_file_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sweep.main(["--file", "cm0=none.dat", "--amplitude", "0.22"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_unlabelled_file_fails(capsys):
    assert sweep.main(["--file", "cm0.dat", "--amplitude", "0.22"]) == 1
    assert "LABEL=NAME" in capsys.readouterr().err

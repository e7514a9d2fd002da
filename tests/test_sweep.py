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


def polynomial(coefficients, step=0.002, span=0.6):
    swept = np.round(np.arange(-span, span + step / 2, step), 9)
    return swept, np.polynomial.polynomial.polyval(swept, coefficients)


def write_parts(folder, label, main, secondary):
    """The cell's sweep and each pair's alone, from the pairs' polynomial coefficients in A."""
    cell = np.polynomial.polynomial.polyadd(main, secondary)
    for suffix, coefficients in (("", cell), ("_mt", main), ("_st", secondary)):
        write_sweep(folder / f"{label}{suffix}.dat", *polynomial(coefficients))
    return folder / f"{label}.dat"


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
    write_parts(tmp_path, "cm0", [0, 2e-3, 0, -6e-4], [0, 3e-3, 0, 2e-4])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = sweep.main(["--file", "cm0=cm0.dat", "--amplitude", "0.22", "--amplitude", "0.27"])
    out, err = capsys.readouterr()
    assert code == 0, err
    names = [line.split(" = ")[0] for line in out.splitlines()]
    terms = ["g1_cell", "g3_cell", "g1_mt", "g3_mt", "g1_st", "g3_st"]
    assert names == [
        "gm_cm0_ms", "im3_22_cm0_dbc", "im3_27_cm0_dbc", "im3_22_dbc", "im3_27_dbc",
        *[f"{name}_cm0" for name in terms], "g3_ratio_cm0", *terms, "g3_ratio",
    ]


# g1 and g3 from the fifth-order fit

def test_fit_gives_known_terms():
    swept, current = polynomial([2e-5, 5e-3, 3e-4, -6e-4, 1e-4, -3e-4])
    g1, g3 = sweep.fit(swept, current)
    assert g1 == pytest.approx(5e-3, rel=1e-6)
    assert g3 == pytest.approx(-6e-4, rel=1e-6)


def test_fit_reads_only_the_span():
    swept, current = polynomial([0, 5e-3, 0, 4e-4])
    clipped = np.where(np.abs(swept) > 0.35, 0.0, current)
    assert sweep.fit(swept, clipped) == pytest.approx((5e-3, 4e-4), rel=1e-6)


def test_g3_gives_im3_of_small_tones():
    swept, current = cubic(-0.12, sign=1.0)
    g1, g3 = sweep.fit(swept, current)
    amplitude = 0.05
    expected = 20 * math.log10(0.75 * abs(g3 / g1) * amplitude**2)
    assert sweep.two_tone(swept, current, amplitude) == pytest.approx(expected, abs=0.05)


def test_terms_of_cell_and_pairs_in_millisiemens(tmp_path):
    path = write_parts(tmp_path, "cm0", [1e-5, 2e-3, 1e-4, -6e-4, 0, -2e-4], [0, 3e-3, 0, 2e-4, 3e-5, 1e-4])
    values = sweep.terms([("cm0", str(path))])
    expected = {
        "g1_cell_cm0": 5.0, "g3_cell_cm0": -0.4,
        "g1_mt_cm0": 2.0, "g3_mt_cm0": -0.6,
        "g1_st_cm0": 3.0, "g3_st_cm0": 0.2,
        "g3_ratio_cm0": 0.4 / 0.6,
    }
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-4), name
        assert values[name.removesuffix("_cm0")] == pytest.approx(value, rel=1e-4), name


@pytest.mark.parametrize("order", [("cmlo", "cmhi"), ("cmhi", "cmlo")])
def test_worst_common_mode_is_taken_in_either_order(tmp_path, order):
    # the ratio is worst at cmlo and the secondary g3 least positive at cmhi
    pairs = {
        "cmlo": ([0, 2.0e-3, 0, -6e-4], [0, 3.0e-3, 0, 2e-4]),
        "cmhi": ([0, 2.2e-3, 0, -2e-4], [0, 3.3e-3, 0, 1e-4]),
    }
    paths = [(label, str(write_parts(tmp_path, label, *pairs[label]))) for label in order]
    values = sweep.terms(paths)
    assert values["g3_ratio"] == pytest.approx(0.4 / 0.6, rel=1e-4)
    assert values["g3_cell"] == pytest.approx(-0.4, rel=1e-4)
    assert values["g3_mt"] == pytest.approx(-0.6, rel=1e-4)
    assert values["g1_mt"] == pytest.approx(2.0, rel=1e-4)
    assert values["g3_st"] == pytest.approx(0.1, rel=1e-4)
    assert values["g1_st"] == pytest.approx(3.3, rel=1e-4)
    assert values["g3_ratio_cmhi"] == pytest.approx(0.5, rel=1e-4)


def test_negative_secondary_g3_is_the_worst(tmp_path):
    pairs = {
        "cm0": ([0, 2e-3, 0, -6e-4], [0, 3e-3, 0, 2e-4]),
        "cmlo": ([0, 2e-3, 0, -6e-4], [0, 3e-3, 0, -1e-4]),
    }
    paths = [(label, str(write_parts(tmp_path, label, *pairs[label]))) for label in pairs]
    values = sweep.terms(paths)
    assert values["g3_st"] == pytest.approx(-0.1, rel=1e-4)
    assert values["g3_ratio"] == pytest.approx(0.7 / 0.6, rel=1e-4)


# inputs that must fail

@pytest.mark.parametrize("span", [0.25, 0.29])
def test_fit_short_of_the_span_fails(span):
    swept, current = polynomial([0, 5e-3, 0, -6e-4], span=span)
    with pytest.raises(MeasureError, match="needs"):
        sweep.fit(swept, current)


def test_one_sided_sweep_fails():
    swept, current = polynomial([0, 5e-3, 0, -6e-4], span=0.6)
    inside = swept >= -0.2
    with pytest.raises(MeasureError, match="needs"):
        sweep.fit(swept[inside], current[inside])


def test_coarse_sweep_fails():
    swept, current = polynomial([0, 5e-3, 0, -6e-4], step=0.05)
    with pytest.raises(MeasureError, match="points"):
        sweep.fit(swept, current)


@pytest.mark.parametrize("part", ["mt", "st"])
def test_missing_pair_sweep_fails(tmp_path, capsys, monkeypatch, part):
    write_parts(tmp_path, "cm0", [0, 2e-3, 0, -6e-4], [0, 3e-3, 0, 2e-4])
    (tmp_path / f"cm0_{part}.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sweep.main(["--file", "cm0=cm0.dat", "--amplitude", "0.22"]) == 1
    out, err = capsys.readouterr()
    assert f"cm0_{part}.dat" in err and "cannot read" in err
    assert out == ""


def test_garbled_pair_sweep_fails(tmp_path, capsys, monkeypatch):
    write_parts(tmp_path, "cm0", [0, 2e-3, 0, -6e-4], [0, 3e-3, 0, 2e-4])
    path = tmp_path / "cm0_st.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[300] = " 0.0e+00 -1.2e-0x3 \n"
    path.write_text("".join(lines))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sweep.main(["--file", "cm0=cm0.dat", "--amplitude", "0.22"]) == 1
    assert "not numeric" in capsys.readouterr().err


def test_falling_cell_fails(tmp_path):
    path = write_parts(tmp_path, "cm0", [0, -2e-3, 0, 6e-4], [0, -3e-3, 0, -2e-4])
    with pytest.raises(MeasureError, match="not positive"):
        sweep.terms([("cm0", str(path))])


def test_main_pair_without_g3_fails(tmp_path):
    path = write_parts(tmp_path, "cm0", [0, 2e-3], [0, 3e-3, 0, 2e-4])
    with pytest.raises(MeasureError, match="no g3"):
        sweep.terms([("cm0", str(path))])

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

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import post

ROOT = Path(__file__).resolve().parents[1]
F1, F2, WINDOW = 45e6, 50e6, 400e-9


def write_wrdata(path, time, value, name="v(outp)-v(outn)"):
    rows = "".join(f"{t: .8e} {v: .8e} \n" for t, v in zip(time, value))
    path.write_text(f" time            {name}\n" + rows)
    return path


def two_tones(amplitude=0.1, low=0.0, high=0.0, k3=0.0, second=None, phases=(0.0, 0.0)):
    time = np.arange(5001) * 0.1e-9
    second = amplitude if second is None else second
    x = amplitude * np.cos(2 * np.pi * F1 * time + phases[0])
    x += second * np.cos(2 * np.pi * F2 * time + phases[1])
    y = x + k3 * x**3
    y += low * np.cos(2 * np.pi * (2 * F1 - F2) * time)
    y += high * np.cos(2 * np.pi * (2 * F2 - F1) * time)
    return time, y


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


def run_twotone(capsys, path, *extra, window="400e-9"):
    tones = ["--f1", "45e6", "--f2", "50e6", "--window", window]
    code = post.main(["twotone", "--file", str(path), *tones, *extra])
    out, err = capsys.readouterr()
    return code, out, err


# two tones with known products

def test_known_products(tmp_path, capsys):
    low, high = 0.1 * 10 ** (-45 / 20), 0.1 * 10 ** (-52 / 20)
    path = write_wrdata(tmp_path / "twotone.dat", *two_tones(low=low, high=high))
    code, out, err = run_twotone(capsys, path)
    assert code == 0, err
    result = figures(out)
    assert list(result) == ["f1_dbv", "f2_dbv", "im3_low_dbc", "im3_high_dbc", "im3_dbc"]
    assert result["f1_dbv"] == pytest.approx(20 * math.log10(0.1 / math.sqrt(2)), abs=0.01)
    assert result["im3_low_dbc"] == pytest.approx(-45, abs=0.1)
    assert result["im3_high_dbc"] == pytest.approx(-52, abs=0.1)
    assert result["im3_dbc"] == pytest.approx(-45, abs=0.1)


@pytest.mark.parametrize("low_db, high_db", [(-40, -47), (-47, -40)])
def test_worse_product_is_reported(tmp_path, low_db, high_db):
    low, high = 0.1 * 10 ** (low_db / 20), 0.1 * 10 ** (high_db / 20)
    path = write_wrdata(tmp_path / "twotone.dat", *two_tones(low=low, high=high))
    result = post.twotone(path, F1, F2, WINDOW)
    assert result["im3_dbc"] == pytest.approx(-40, abs=0.1)
    assert result["im3_dbc"] == max(result["im3_low_dbc"], result["im3_high_dbc"])


def test_products_refer_to_their_own_tone(tmp_path):
    record = two_tones(amplitude=0.1, second=0.025, low=1e-3, high=1e-3)
    path = write_wrdata(tmp_path / "twotone.dat", *record)
    result = post.twotone(path, F1, F2, WINDOW)
    assert result["im3_low_dbc"] == pytest.approx(-40, abs=0.1)
    assert result["im3_high_dbc"] == pytest.approx(-28, abs=0.1)
    assert result["f2_dbv"] - result["f1_dbv"] == pytest.approx(-12, abs=0.1)


# memoryless cubic

@pytest.mark.parametrize("k3", [0.4, -0.4])
def test_cubic_matches_textbook(tmp_path, k3):
    amplitude = 0.1
    textbook = 20 * math.log10(0.75 * abs(k3) * amplitude**2)
    record = two_tones(amplitude=amplitude, k3=k3, phases=(0.7, -1.9))
    result = post.twotone(write_wrdata(tmp_path / "twotone.dat", *record), F1, F2, WINDOW)
    assert result["im3_low_dbc"] == pytest.approx(textbook, abs=0.2)
    assert result["im3_high_dbc"] == pytest.approx(textbook, abs=0.2)

    # products in phase with the tones for k3 > 0, inverted for k3 < 0
    expected = 0.0 if k3 > 0 else 180.0
    for name in ("im3_low_deg", "im3_high_deg"):
        error = (result[name] - expected + 180) % 360 - 180
        assert abs(error) < 0.1


def test_cubic_sign_flips_phase_only(tmp_path, capsys):
    printed = {}
    for k3 in (0.4, -0.4):
        path = write_wrdata(tmp_path / f"cubic{k3}.dat", *two_tones(k3=k3))
        code, out, err = run_twotone(capsys, path, "--phase")
        assert code == 0, err
        printed[k3] = figures(out)
    assert printed[0.4]["im3_dbc"] == pytest.approx(printed[-0.4]["im3_dbc"], abs=0.2)
    assert abs(printed[0.4]["im3_low_deg"]) < 0.1
    assert abs(printed[-0.4]["im3_low_deg"]) > 179.9


# selectivity

def test_function_selectivity(tmp_path, capsys, monkeypatch):
    time = np.arange(5001) * 0.05e-9
    value = 0.2 * np.cos(2 * np.pi * 10e6 * time) + 0.002 * np.cos(2 * np.pi * 500e6 * time + 1.0)
    write_wrdata(tmp_path / "function.dat", time, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["function", "--f1", "10e6", "--f2", "500e6", "--window", "200e-9"])
    out, err = capsys.readouterr()
    assert code == 0, err
    assert figures(out)["sel_db"] == pytest.approx(40, abs=0.01)


# failures print no figure

def _cut(path):
    text = path.read_text()
    path.write_text(text[: len(text) - 9])


def _garble(path):
    lines = path.read_text().splitlines(keepends=True)
    lines[1000] = " 1.00000000e-07  1.0e-3 0.0 \n"
    path.write_text("".join(lines))


@pytest.mark.parametrize(
    "spoil, window, reason",
    [
        (lambda path: path.unlink(), 400e-9, "cannot read"),
        (_garble, 400e-9, "3 columns"),
        (_cut, 400e-9, "truncated"),
        (None, 600e-9, "longer than the record"),
        (None, 410e-9, "not a whole number"),
    ],
)
def test_failure_prints_no_figure(tmp_path, capsys, spoil, window, reason):
    path = write_wrdata(tmp_path / "twotone.dat", *two_tones(low=1e-3, high=1e-3))
    if spoil:
        spoil(path)
    code, out, err = run_twotone(capsys, path, window=str(window))
    assert code != 0
    assert out == ""
    assert reason in err


# command line from the project root

def _command(*arguments, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", "measure.post", *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        check=False,
    )


def test_command_line(tmp_path):
    write_wrdata(tmp_path / "twotone.dat", *two_tones(low=1e-3, high=2e-3))
    result = _command("twotone", "--file", "twotone.dat", "--f1", "45e6", "--f2", "50e6",
                      "--window", "400e-9", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["im3_dbc"] == pytest.approx(-20 * math.log10(50), abs=0.1)


def test_command_line_failure(tmp_path):
    result = _command("twotone", "--f1", "45e6", "--f2", "50e6", "--window", "400e-9", folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "twotone.dat" in result.stderr

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORNER = Path(__file__).parent / "cases" / "response_corner"

spec = importlib.util.spec_from_file_location("response", ROOT / "doc" / "tools" / "response.py")
response = importlib.util.module_from_spec(spec)
spec.loader.exec_module(response)
CurveError = response.CurveError


def copy(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(CORNER, folder)
    return folder


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_corner():
    curves = response.read_corner(CORNER)
    assert {target: code for target, (code, *_) in curves.items()} == {50: 40, 100: 14, 150: 6}
    _, frequency, gain = curves[100]
    assert list(frequency) == [1e6, 10e6, 100e6, 1e9]
    assert gain[2] == pytest.approx(-3.0103, abs=1e-4)
    assert gain[3] == pytest.approx(-60.0, abs=1e-4)


def test_missing_response_file_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / "code14.dat").unlink()
    with pytest.raises(CurveError, match="cannot read .*code14.dat"):
        response.read_corner(folder)


def test_missing_log_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / "run.log").unlink()
    with pytest.raises(CurveError, match="cannot read .*run.log"):
        response.read_corner(folder)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("code150 = 6\n", "", "no chosen code for 150 MHz"),
        ("code100 = 14", "code100 = fourteen", "cannot parse"),
        ("code50 = 40", "code50 = 70", "out of range"),
        ("No. of Data Rows", "Error: a filter node's common mode is more than 50 mV", "void"),
    ],
)
def test_bad_log_fails(tmp_path, old, new, message):
    folder = copy(tmp_path)
    replace(folder / "run.log", old, new)
    with pytest.raises(CurveError, match=message):
        response.read_corner(folder)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("frequency", "time", "header"),
        ("1.0000000000e+07", "1.0000000000e+09", "does not increase"),
        ("-3.0102999566e+00", "-3.01o2999566e+00", "not numeric"),
        ("-3.0102999566e+00", "nan", "NaN"),
    ],
)
def test_garbled_response_fails(tmp_path, old, new, message):
    folder = copy(tmp_path)
    replace(folder / "code14.dat", old, new)
    with pytest.raises(CurveError, match=message):
        response.read_corner(folder)


def test_extracted_cells_name_the_caption(tmp_path):
    assert response.extracted_cells(CORNER) == ["mgtr_gm"]
    assert response.caption(["mgtr_gm"]) == (
        "response bench: extracted mgtr_gm, other blocks schematic"
    )
    folder = copy(tmp_path)
    replace(folder / "cells.spice", "* mgtr_gm, extracted by the project\n", "")
    assert response.caption(response.extracted_cells(folder)) == "response bench: every block schematic"
    (folder / "cells.spice").unlink()
    with pytest.raises(CurveError, match="cannot read .*cells.spice"):
        response.extracted_cells(folder)

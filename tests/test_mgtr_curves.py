import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.spectrum import MeasureError

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("mgtr_curves", ROOT / "doc" / "tools" / "mgtr_curves.py")
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)

# unequal cubics, so that a swapped file, a factor of 2 or a sign shows
KNOWN = {"cell": (5.8e-3, -0.4e-3), "mt": (5.6e-3, -1.2e-3), "st": (0.2e-3, 0.8e-3)}
FILES = dict(curves.SWEEPS)


def write_sweep(path, g1, g3, low=-0.6, high=0.6, step=0.002):
    swept = np.linspace(low, high, int(round((high - low) / step)) + 1)
    current = g1 * swept + g3 * swept**3
    rows = "".join(f"{v:.10e} {i:.10e} \n" for v, i in zip(swept, current))
    path.write_text(" v-sweep           iout             \n" + rows)


def known_run(folder):
    folder.mkdir(parents=True)
    for name, (g1, g3) in KNOWN.items():
        write_sweep(folder / FILES[name], g1, g3)
    (folder / "run.log").write_text("Circuit: mgtr_gm dc transfer\nidd_ma = 3.5e-01\n")
    (folder / "cells.spice").write_text("* The cells of bench mgtr_gm_dc\n* mgtr_gm, extracted by the project\n")
    return folder


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_known_cubic():
    swept = np.linspace(-0.6, 0.6, 601)
    g1, g3 = curves.derivatives(swept, 5e-3 * swept - 1.2e-3 * swept**3)
    assert g1 == pytest.approx(5e-3 - 3 * 1.2e-3 * swept**2, rel=1e-6)
    assert g3 == pytest.approx(np.full_like(swept, -1.2e-3), rel=1e-4)


def test_known_run(tmp_path):
    found = curves.at_zero(curves.read_curves(known_run(tmp_path / "tt")))
    for name, (g1, g3) in KNOWN.items():
        assert found[f"g1_{name}"] == pytest.approx(g1 * 1e3, rel=1e-6)
        assert found[f"g3_{name}"] == pytest.approx(g3 * 1e3, rel=1e-4)


def test_drawing(tmp_path):
    png = tmp_path / "curves.png"
    assert curves.main([str(known_run(tmp_path / "tt")), str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 100_000


@pytest.mark.parametrize("name", ["cell", "mt", "st"])
def test_missing_sweep_fails(tmp_path, name):
    folder = known_run(tmp_path / "tt")
    (folder / FILES[name]).unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        curves.read_curves(folder)


def test_garbled_sweep_fails(tmp_path):
    folder = known_run(tmp_path / "tt")
    path = folder / FILES["mt"]
    lines = path.read_text().splitlines(keepends=True)
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("".join(lines))
    with pytest.raises(MeasureError, match="line 201 is not numeric"):
        curves.read_curves(folder)


def test_truncated_sweep_fails(tmp_path):
    folder = known_run(tmp_path / "tt")
    path = folder / FILES["st"]
    text = path.read_text()
    path.write_text(text[: len(text) // 2].rstrip("\n"))
    with pytest.raises(MeasureError, match="truncated"):
        curves.read_curves(folder)


def test_short_sweep_fails(tmp_path):
    folder = known_run(tmp_path / "tt")
    write_sweep(folder / FILES["cell"], *KNOWN["cell"], low=-0.3, high=0.3)
    with pytest.raises(MeasureError, match="not \\+-0.6 V"):
        curves.read_curves(folder)


def test_uneven_sweep_fails(tmp_path):
    folder = known_run(tmp_path / "tt")
    replace(folder / FILES["cell"], "\n-5.9800000000e-01", "\n-5.9700000000e-01")
    with pytest.raises(MeasureError, match="not uniform"):
        curves.read_curves(folder)


def test_falling_cell_fails(tmp_path):
    folder = known_run(tmp_path / "tt")
    write_sweep(folder / FILES["cell"], -5.8e-3, 0.4e-3)
    with pytest.raises(MeasureError, match="not positive"):
        curves.read_curves(folder)


def test_void_run_fails(tmp_path):
    folder = known_run(tmp_path / "tt")
    replace(folder / "run.log", "idd_ma", "Error: the main-pair tail gate sits at zero\nidd_ma")
    with pytest.raises(MeasureError, match="void"):
        curves.check_run(folder)


def test_schematic_run_fails(tmp_path):
    folder = known_run(tmp_path / "tt")
    replace(folder / "cells.spice", "* mgtr_gm, extracted by the project\n", "")
    with pytest.raises(MeasureError, match="schematic"):
        curves.check_run(folder)


def test_failure_writes_no_png(tmp_path):
    folder = known_run(tmp_path / "tt")
    (folder / "cells.spice").unlink()
    png = tmp_path / "curves.png"
    assert curves.main([str(folder), str(png)]) == 1
    assert not png.exists()

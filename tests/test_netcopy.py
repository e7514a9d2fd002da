import subprocess
import sys
from pathlib import Path

import pytest

from measure import netcopy

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def run(capsys, source, target, *options):
    code = netcopy.main([str(source), str(target), *options])
    out, err = capsys.readouterr()
    return code, out, err


def subckt(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start : end + 1]


# schematic and extracted netlists

@pytest.mark.parametrize(
    "source, expected, count",
    [("gm_hier.sp", "gm_hier_tied.sp", 3), ("gm_flat.spice", "gm_flat_tied.spice", 4)],
)
def test_ties_net_in_cell(tmp_path, capsys, source, expected, count):
    target = tmp_path / source
    options = ["--cell", "mgtr_gm", "--net", "vct", "--to", "vss"]
    code, out, err = run(capsys, CASES / source, target, *options)
    assert code == 0, err
    assert f" {count} occurrences" in out
    assert target.read_text() == (CASES / expected).read_text()


def test_other_cells_keep_their_vct(tmp_path, capsys):
    original = (CASES / "gm_hier.sp").read_text()
    target = tmp_path / "copy.sp"
    code, _, err = run(capsys, CASES / "gm_hier.sp", target, "--cell", "MGTR_GM", "--net", "VCT", "--to", "vss")
    assert code == 0, err
    copy = target.read_text()
    for name in ("mgtr_pair", "mgtr_bias", "top"):
        assert subckt(copy, name) == subckt(original, name)


def test_keeps_line_endings(tmp_path):
    text = "* crlf\r\n.subckt mgtr_gm a vct vss\r\nc1 a vct 1f\r\n.ends\r\n"
    copy, count = netcopy.tie_net(text, "mgtr_gm", "vct", "vss")
    assert count == 1
    assert copy == text.replace("c1 a vct", "c1 a vss")


# refusals

@pytest.mark.parametrize(
    "options, reason",
    [
        (["--cell", "mgtr_gm2", "--net", "vct", "--to", "vss"], "no .subckt mgtr_gm2"),
        (["--cell", "mgtr_gm", "--net", "tail", "--to", "vss"], "on no element line"),
        (["--cell", "mgtr_gm", "--net", "vct", "--to", "gnd"], "neither a port nor a net"),
        (["--cell", "mgtr_gm", "--net", "vct", "--to", "VCT"], "same net"),
    ],
)
def test_refuses(tmp_path, capsys, options, reason):
    target = tmp_path / "copy.sp"
    code, out, err = run(capsys, CASES / "gm_hier.sp", target, *options)
    assert code != 0
    assert reason in err
    assert out == ""
    assert not target.exists()


def test_refuses_to_overwrite_input(tmp_path, capsys):
    source = tmp_path / "gm.sp"
    source.write_text((CASES / "gm_hier.sp").read_text())
    code, _, err = run(capsys, source, source, "--cell", "mgtr_gm", "--net", "vct", "--to", "vss")
    assert code != 0
    assert source.read_text() == (CASES / "gm_hier.sp").read_text()


@pytest.mark.parametrize(
    "line, reason",
    [
        ("b1 a vss v=v(vct)*2", "expression"),
        ("a1 vct a adc", "cannot tell"),
    ],
)
def test_refuses_what_it_cannot_rewire(line, reason):
    text = f".subckt mgtr_gm a vct vss\nc1 a vct 1f\n{line}\n.ends\n"
    with pytest.raises(netcopy.NetlistError, match=reason):
        netcopy.tie_net(text, "mgtr_gm", "vct", "vss")


def test_command_line(tmp_path):
    target = tmp_path / "flat.spice"
    result = subprocess.run(
        [sys.executable, "-m", "measure.netcopy", str(CASES / "gm_flat.spice"), str(target),
         "--cell", "mgtr_gm", "--net", "vct", "--to", "vss"],
        cwd=ROOT,
        capture_output=True,
        text=True,
        check=False,
    )
    assert result.returncode == 0, result.stderr
    assert target.read_text() == (CASES / "gm_flat_tied.spice").read_text()

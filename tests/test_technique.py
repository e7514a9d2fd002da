from pathlib import Path

import pytest

from measure import ngspice, technique
from measure.ngspice import SimulationError
from measure.spectrum import figure_lines
from measure.technique import TechniqueError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def printed(values):
    pairs = (line.split(" = ") for line in figure_lines(values).splitlines())
    return {name: float(value) for name, value in pairs}


# figures

def test_known_pair():
    result = technique.figures(im3_on=-40.0, im3_off=-33.5, fc_on=100e6, fc_off=97e6)
    assert result["im3_gain_db"] == pytest.approx(6.5)
    assert result["recode_err_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("fc_off", [110e6, 90e6])
def test_recode_error_of_either_sign(fc_off):
    result = printed(technique.figures(-40.0, -30.0, 100e6, fc_off))
    assert result["recode_err_pct"] == 10.0
    assert not result["recode_err_pct"] <= 6


def test_better_copy_gives_negative_gain():
    result = printed(technique.figures(im3_on=-30.0, im3_off=-35.0, fc_on=100e6, fc_off=100e6))
    assert result["im3_gain_db"] == -5.0


def test_codes_print_as_integers():
    text = figure_lines({"code_on": 12, "fc_on_mhz": 101.0841})
    assert text == "code_on = 12\nfc_on_mhz = 101.0841"


# ngspice logs

def test_missing_value_raises():
    text = (CASES / "technique_no_fc.log").read_text()
    assert ngspice.read_value(text, "code") == 12
    assert ngspice.read_value(text, "idd_ma") == pytest.approx(9.46875, rel=1e-5)
    for name in ("fc", "fc_mhz"):
        with pytest.raises(SimulationError, match=f"no {name} in the log"):
            ngspice.read_value(text, name)


@pytest.mark.parametrize(
    "line, fails",
    [
        ("Error: measure  fc_try  when(WHEN) : out of interval", False),
        ("Error: measure  fc  when(WHEN) : out of interval", True),
        ("Error: a self-biased branch sits at zero current", True),
        ("stderr: singular matrix error: check node xdut.ap", True),
        ("Warning: redefinition of .subckt capbank6, ignored", False),
    ],
)
def test_log_errors(line, fails):
    assert bool(ngspice.log_errors(f"No. of Data Rows : 67\n{line}\n")) == fails


def test_failing_deck_raises(tmp_path):
    with pytest.raises(SimulationError, match="broken.log"):
        ngspice.simulate(tmp_path, "broken", "broken deck\nx1 a b nokit\n.end\n")


def test_clean_deck_returns_its_log(tmp_path):
    log = ngspice.simulate(tmp_path, "divider", "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    assert ngspice.read_value(log, "v(b)") == pytest.approx(0.75)


# find_code target

def test_retarget_find_code():
    text = (ROOT / "benches" / "common" / "find_code.sp").read_text()
    copy = technique.retarget(text, 101.0841e6)
    assert "100e6" not in copy
    assert copy.count("1.010841e+08") == 2
    assert copy.replace("1.010841e+08", "100e6") == text


@pytest.mark.parametrize("old, new", [("100e6", "1e8"), ("fc_try > 100e6", "fc_try >= 100e6")])
def test_retarget_without_literal_raises(old, new):
    text = (ROOT / "benches" / "common" / "find_code.sp").read_text().replace(old, new)
    with pytest.raises(TechniqueError, match="find_code"):
        technique.retarget(text, 101e6)


# operating-point check of the original and of the copy

def biased_filter(vct, vtg=1.2, vls=1.2):
    """A stand-in for the filter with the nets that the operating-point check reads."""
    cell = [".subckt cell ref", f"vvct vct ref {vct}", f"vvtg vtg ref {vtg}", f"vvls vls ref {vls}"]
    cell += [f"v{net} {net} ref 0.2" for net in ("sp", "sn", "smr")]
    nodes = [".subckt filter ref", *(f"x{name} ref cell" for name in ("gm1", "gfb", "gm2", "gd"))]
    nodes += ["vap ap ref 0.9", "van an ref 0.9"]
    top = ["vsup vdd 0 1.8", "rsup vdd 0 1k", "vcmsrc vcm 0 0.9", "vop outp 0 0.9", "von outn 0 0.9", "xdut 0 filter"]
    return ["bias check stand-in", *cell, ".ends", *nodes, ".ends", *top]


def run_checks(folder, vct, secondary, vtg=1.2, vls=1.2):
    deck = biased_filter(vct, vtg, vls) + technique.bias_checks(secondary) + [".end"]
    return ngspice.simulate(folder, "checks", "\n".join(deck) + "\n")


def test_both_checks_pass_a_biased_filter(tmp_path):
    log = run_checks(tmp_path, vct=1.8, secondary=True)
    assert ngspice.read_value(log, "vct_gd") == pytest.approx(1.8)
    assert ngspice.read_value(log, "vls_gfb") == pytest.approx(1.2)
    assert ngspice.read_value(log, "vtg_gm1") == pytest.approx(1.2)


def test_copy_check_passes_with_vct_at_vss(tmp_path):
    log = run_checks(tmp_path, vct=0.0, secondary=False)
    assert ngspice.read_value(log, "idd_ma") == pytest.approx(1.8)
    assert "vct_gm1" not in log


def test_control_gate_check_voids_vct_at_vss(tmp_path):
    with pytest.raises(SimulationError, match="control gates are not at the supply"):
        run_checks(tmp_path, vct=0.0, secondary=True)


@pytest.mark.parametrize("vls, message", [(0.0, "sinks are off"), (1.79, "sits at the supply")])
def test_shift_servo_check_voids_a_servo_at_either_end(tmp_path, vls, message):
    with pytest.raises(SimulationError, match=message):
        run_checks(tmp_path, vct=1.8, secondary=True, vls=vls)


def test_copy_check_still_voids_a_tail_gate_at_zero(tmp_path):
    with pytest.raises(SimulationError, match="tail gate sits at zero"):
        run_checks(tmp_path, vct=0.0, secondary=False, vtg=0.0)


def test_copy_deck_leaves_out_only_the_control_gates():
    checks = ROOT / "benches" / "common"
    on, off = technique.bias_checks(), technique.bias_checks(secondary=False)
    assert on == [f".include {checks / 'bias_check.sp'}", f".include {checks / 'bias_check_secondary.sp'}"]
    assert off == on[:1]
    assert "vct" not in (checks / "bias_check.sp").read_text()


def test_every_bench_runs_both_checks():
    benches = list((ROOT / "benches").rglob("*.sp"))
    including = 0
    for bench in benches:
        lines = [line.strip() for line in bench.read_text().splitlines()]
        for number, line in enumerate(lines):
            if line == ".include common/bias_check.sp":
                including += 1
                assert lines[number + 1] == ".include common/bias_check_secondary.sp", bench
            if line == ".include common/bias_check_secondary.sp":
                assert lines[number - 1] == ".include common/bias_check.sp", bench
    assert including


def test_signoff_paths(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    assert ngspice.signoff_paths() == tuple(
        tmp_path / name for name in ("signoff_dir", "signoff_header", "signoff_netlist")
    )
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER not set"):
        ngspice.signoff_paths()

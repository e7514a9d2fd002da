import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("netlist", ROOT / "layout" / "netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)
Device = netlist.Device

PAIR = CASES / "layout_pair.spice"
LOAD = CASES / "layout_load.spice"

EXPECTED = {
    "xm1": Device("nfet_01v8_lvt", 2, 0.5, 4, ("outn", "inp", "tail", "vss")),
    "xm2": Device("nfet_01v8_lvt", 2, 0.5, 4, ("outp", "inn", "tail", "vss")),
    "xtail": Device("nfet_01v8", 1, 1, 2, ("tail", "bias", "vss", "vss")),
    "xrt": Device("res_high_po", 0.35, 10, 1, ("tail", "vss", "vss")),
    "xload.xp1": Device("pfet_01v8", 1, 1, 8, ("outp", "xload.cm", "vdd", "vdd")),
    "xload.xp2": Device("pfet_01v8", 1, 1, 8, ("outn", "xload.cm", "vdd", "vdd")),
    "xload.xr1": Device("res_high_po", 0.35, 20, 1, ("outp", "xload.cm", "vss")),
    "xload.xr2": Device("res_high_po", 0.35, 20, 1, ("xload.cm", "outn", "vss")),
    "xload.xc": Device("cap_mim_m3_1", 5, 5, 2, ("xload.cm", "vdd")),
}


def flatten_edited(tmp_path, old, new, path=PAIR):
    text = path.read_text()
    assert old in text
    edited = tmp_path / path.name
    edited.write_text(text.replace(old, new, 1))
    paths = [edited if source == path else source for source in (PAIR, LOAD)]
    return netlist.flatten(paths, "pair")


# known cell

def test_known_cell_gives_the_table():
    devices = netlist.flatten([PAIR, LOAD], "pair")
    assert devices == EXPECTED
    assert list(devices) == list(EXPECTED)


def test_kinds():
    devices = netlist.flatten([PAIR, LOAD], "pair")
    assert [devices[name].kind for name in ("xm1", "xload.xp1", "xrt", "xload.xc")] == [
        "nfet", "pfet", "res", "cap"]


def test_inner_cell_alone():
    devices = netlist.flatten([LOAD], "load")
    assert devices["xc"].nets == ("cm", "vdd")


def test_design_schematics_read():
    design = ROOT / "design"
    devices = netlist.flatten([design / "mgtr_gm.spice", design / "cmfb_dda.spice"], "mgtr_gm")
    assert any(name.startswith("xcmfb.") for name in devices)
    assert all(device.w > 0 and device.l > 0 and device.count > 0 for device in devices.values())


# lines that can't be read

@pytest.mark.parametrize("old, new, message", [
    ("l=0.5 ad=0.58", "l0.5 ad=0.58", r"xm1: can't read 'l0\.5'"),
    ("w=2 l=0.5 ad", "w=2u l=0.5 ad", r"xm1: can't read w=2u"),
    ("xm1 outn inp tail vss", "xm1 outn inp vss", r"xm1: 3 nodes for the 4 of nfet_01v8_lvt"),
    ("xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt", "xm1 outn inp tail vss "
     "sky130_fd_pr__nfet_g5v0d10v5", r"xm1: unknown model sky130_fd_pr__nfet_g5v0d10v5"),
    ("w=2 l=0.5 ad", "l=0.5 ad", r"xm1: no w"),
    ("w=0.35 l=10", "w=0.35", r"xrt: no l"),
    ("w=1 l = 1 m=2", "w=1 l=1 mult=3 m=2", r"xtail: m and mult differ"),
    ("w=1 l = 1 m=2", "w=1 l=1 m=1.5", r"xtail: m=1.5 is no whole number"),
    ("w=1 l = 1 m=2", "w=1 l=1 nf=2", r"xtail: unknown parameter nf"),
    ("w=0.35 l=10", "w=0.35 l=-10", r"xrt: l=-10 is not positive"),
    ("vdd vss load", "vdd vss loads", r"xload: unknown model loads"),
    ("vdd vss load", "vss load", r"xload: 3 nodes for the 4 ports of load"),
    ("xrt tail", "rt tail", r"'rt' in pair is no subcircuit instance"),
    ("xrt tail", "xm1 tail", r"xm1 appears twice in pair"),
    (".ends pair\n", "", r"pair has no \.ends"),
])
def test_unreadable_line_fails(tmp_path, old, new, message):
    with pytest.raises(netlist.NetlistError, match=message):
        flatten_edited(tmp_path, old, new)


def test_unreadable_line_names_its_place(tmp_path):
    with pytest.raises(netlist.NetlistError, match=r"layout_load\.spice:4: xr1: no l"):
        flatten_edited(tmp_path, "l=20 m=1\nxr2", "m=1\nxr2", LOAD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no such file"):
        netlist.flatten([PAIR, tmp_path / "load.spice"], "pair")


def test_missing_cell_fails():
    with pytest.raises(netlist.NetlistError, match="no .subckt pair"):
        netlist.flatten([LOAD], "pair")


def test_missing_inner_cell_fails():
    with pytest.raises(netlist.NetlistError, match="xload: unknown model load"):
        netlist.flatten([PAIR], "pair")

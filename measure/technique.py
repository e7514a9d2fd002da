import argparse
import math
import sys
from pathlib import Path

from measure import netcopy, post
from measure.ngspice import SimulationError, log_errors, read_value, signoff_paths, simulate
from measure.spectrum import MeasureError, figure_lines

ROOT = Path(__file__).resolve().parents[1]
TRACKER = ROOT / "design" / "tracker.spice"
FIXTURE = ROOT / "benches" / "common" / "fixture.sp"
FIND_CODE = ROOT / "benches" / "common" / "find_code.sp"
BIAS_CHECK = ROOT / "benches" / "common" / "bias_check.sp"
SECONDARY_CHECK = ROOT / "benches" / "common" / "bias_check_secondary.sp"
TWOTONE = ROOT / "benches" / "twotone.sp"

F1, F2, WINDOW = 45e6, 50e6, 400e-9
CELL, NET, TIE = "mgtr_gm", "vct", "vss"

# find_code.sp compares against its target in exactly these two places
TARGET = "100e6"
TARGET_USES = ("abs(fc_try - 100e6)", "if fc_try > 100e6")

class TechniqueError(SimulationError):
    pass


def retarget(text, frequency):
    """Return find_code.sp text aimed at `frequency` (Hz) instead of 100 MHz."""
    for use in TARGET_USES:
        count = text.count(use)
        if count != 1:
            raise TechniqueError(f"find_code: expected '{use}' exactly once, found {count}")
    if text.count(TARGET) != len(TARGET_USES):
        raise TechniqueError(
            f"find_code: {TARGET} appears {text.count(TARGET)} times, expected {len(TARGET_USES)}"
        )
    return text.replace(TARGET, f"{frequency:.6e}")


def figures(im3_on, im3_off, fc_on, fc_off):
    return {
        "im3_gain_db": im3_off - im3_on,
        "recode_err_pct": 100.0 * abs(fc_off - fc_on) / fc_on,
    }


def twotone_parts(text):
    """Source lines and the tran statement of benches/twotone.sp."""
    sources = [line.strip() for line in text.splitlines() if line.lower().startswith("vin")]
    trans = [line.strip() for line in text.splitlines() if line.strip().lower().startswith("tran ")]
    if len(sources) != 4 or len(trans) != 1:
        raise TechniqueError(
            f"twotone.sp: expected 4 tone sources and 1 tran, found {len(sources)} and {len(trans)}"
        )
    return sources, trans[0]


def bias_checks(secondary=True):
    """Includes of the operating-point check, without its control-gate part for the copy
    whose vct sits at vss."""
    checks = [BIAS_CHECK, SECONDARY_CHECK] if secondary else [BIAS_CHECK]
    return [f".include {check}" for check in checks]


def deck(title, header, netlist, sources, find_code, bias, tran, data, tracker=TRACKER):
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {tracker}",
        f".include {FIXTURE}",
        "",
        *sources,
        "",
        f".include {find_code}",
        *bias,
        "",
        ".control",
        'echo "code = $code"',
        "",
        "* cutoff as in the ac bench",
        "ac dec 50 1e6 2e9",
        "let vo = db(v(outp)-v(outn))",
        "meas ac gain10_db find vo at=10e6",
        "let lim = gain10_db - 3",
        "meas ac fc when vo=$&lim fall=last",
        "let fc_mhz = fc/1e6",
        "print fc_mhz",
        "",
        "* two-tone as in the twotone bench",
        "save outp outn",
        tran,
        "let vout = v(outp) - v(outn)",
        "linearize vout",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} vout",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def results(folder, name, output):
    code = read_value(output, "code")
    if code != int(code) or not 0 <= code <= 63:
        raise TechniqueError(f"{name}.log: code {code} is not a code")
    im3 = post.twotone(folder / f"{name}.dat", F1, F2, WINDOW)["im3_dbc"]
    return {
        "code": int(code),
        "fc": read_value(output, "fc_mhz") * 1e6,
        "idd": read_value(output, "idd_ma"),
        "im3": im3,
    }


def run(folder, header, netlist, tracker=TRACKER):
    # reject a changed find_code.sp before the first run
    find_code = FIND_CODE.read_text()
    retarget(find_code, 100e6)
    sources, tran = twotone_parts(TWOTONE.read_text())

    # copy with the secondary pair held off
    copy = folder / f"{CELL}_{NET}_off.spice"
    text, _ = netcopy.tie_net(Path(netlist).read_text(), CELL, NET, TIE)
    copy.write_text(text)

    # original at its own 100 MHz code
    title = "technique: secondary pair on, 100 mhz code"
    text = deck(title, header, netlist, sources, FIND_CODE, bias_checks(), tran, "on.dat", tracker)
    output = simulate(folder, "on", text)
    on = results(folder, "on", output)

    # copy recoded to the original's cutoff
    target = folder / "find_code_off.sp"
    target.write_text(retarget(find_code, on["fc"]))
    title = "technique: secondary pair held off, recoded to the same cutoff"
    text = deck(title, header, copy, sources, target, bias_checks(secondary=False), tran, "off.dat", tracker)
    output = simulate(folder, "off", text)
    off = results(folder, "off", output)

    if math.isclose(on["idd"], off["idd"], rel_tol=1e-6):
        raise TechniqueError(f"the copy changed nothing: supply current {off['idd']} mA in both")

    values = {
        "im3_on_dbc": on["im3"],
        "im3_off_dbc": off["im3"],
        "code_on": on["code"],
        "code_off": off["code"],
        "fc_on_mhz": on["fc"] / 1e6,
        "fc_off_mhz": off["fc"] / 1e6,
    }
    values.update(figures(on["im3"], off["im3"], on["fc"], off["fc"]))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.technique",
        description="IM3 of the filter against a copy with the secondary pair held off, recoded "
        "to the same cutoff. Reads SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.",
    )
    parser.add_argument("--tracker", default=str(TRACKER), help="top-level netlist (default: %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        folder, header, netlist = signoff_paths()
        values = run(folder, header, netlist, Path(arguments.tracker).resolve())
    except (SimulationError, MeasureError, netcopy.NetlistError, OSError) as error:
        print(f"measure.technique: {error}", file=sys.stderr)
        return 1

    # nothing reaches stdout until every figure is known
    print(figure_lines(values))
    return 0


if __name__ == "__main__":
    sys.exit(main())

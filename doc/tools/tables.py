"""Datasheet tables from the logs and reports that `signoff run` leaves under build/signoff."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

CODES = range(64)
TARGETS_MHZ = (50, 100, 150)

CUTOFF = re.compile(r"cutoff of code (?P<code>\d+): (?P<value>\S+)")
FIGURE = re.compile(r"(?P<name>err(?:50|100|150)_pct) = (?P<value>\S+)")

# the log gives each cutoff to six digits, so an error found from it can differ from the
# bench's own by up to 5e-4 %
TRACKING_TOLERANCE_PCT = 1e-3


class TableError(ValueError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {text!r} is not finite")
    return value


def _read(path):
    try:
        return Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None


# tracking bench logs

def read_cutoffs(path):
    """Cutoff in Hz of every code, and the bench's own errors in %, from one tracking log."""
    cutoffs = {}
    printed = {}
    for number, line in enumerate(_read(path).splitlines(), start=1):
        where = f"{path}:{number}"
        text = line.strip()
        if text.startswith("Error"):
            raise TableError(f"{where}: the run is void: {text}")

        if text.startswith("cutoff of code"):
            match = CUTOFF.fullmatch(text)
            if not match:
                raise TableError(f"{where}: cannot parse {text!r}")
            code = int(match["code"])
            if code not in CODES:
                raise TableError(f"{where}: code {code} is out of range 0 to 63")
            if code in cutoffs:
                raise TableError(f"{where}: code {code} appears twice")
            value = _number(match["value"], where)
            if value <= 0:
                raise TableError(f"{where}: cutoff of code {code} is not positive")
            cutoffs[code] = value

        elif text.startswith("err") and "_pct" in text:
            match = FIGURE.fullmatch(text)
            if not match:
                raise TableError(f"{where}: cannot parse {text!r}")
            printed[match["name"]] = _number(match["value"], where)

    missing = [code for code in CODES if code not in cutoffs]
    if missing:
        listed = ", ".join(str(code) for code in missing[:8])
        more = " and more" if len(missing) > 8 else ""
        raise TableError(f"{path}: no cutoff for code {listed}{more}")
    return cutoffs, printed


def nearest(cutoffs, target_mhz):
    """The code whose cutoff lies nearest to the target, and its error in %."""
    target = target_mhz * 1e6
    code = min(cutoffs, key=lambda code: (abs(cutoffs[code] / target - 1), code))
    return code, 100 * abs(cutoffs[code] / target - 1)


def coverage(cutoffs, low_mhz=TARGETS_MHZ[0], high_mhz=TARGETS_MHZ[-1]):
    """Largest step between neighbouring codes, and the worst error of the nearest code, in %,
    over targets from low to high."""
    values = np.array([cutoffs[code] for code in sorted(cutoffs)]) / 1e6
    upper, lower = np.maximum(values[:-1], values[1:]), np.minimum(values[:-1], values[1:])
    spans = (upper > low_mhz) & (lower < high_mhz)
    if not spans.any():
        raise TableError(f"no code lies near {low_mhz} to {high_mhz} MHz")
    step = 100 * (upper[spans] / lower[spans] - 1).max()

    # the nearest code's error peaks where two neighbours are equally far, or at the ends
    ordered = np.sort(values)
    middles = (ordered[:-1] + ordered[1:]) / 2
    inside = middles[(middles > low_mhz) & (middles < high_mhz)]
    targets = np.concatenate([[low_mhz, high_mhz], inside])
    errors = np.abs(values[:, None] / targets[None, :] - 1).min(axis=0)
    return step, 100 * errors.max()


def check_against_bench(path, cutoffs, printed):
    for target in TARGETS_MHZ:
        name = f"err{target}_pct"
        if name not in printed:
            raise TableError(f"{path}: no {name} line, so the run did not finish")
        _, error = nearest(cutoffs, target)
        if abs(error - printed[name]) > TRACKING_TOLERANCE_PCT * max(1.0, printed[name]):
            raise TableError(
                f"{path}: {name} is {printed[name]:g} in the log, "
                f"the cutoffs give {error:.4f}"
            )


def tracking_logs(run, corners):
    return {corner: Path(run) / "spec" / "tracking" / corner / "run.log" for corner in corners}


def code_table(run, corners, source="signoff run signoff/tracker.toml"):
    """The cutoff of every code at each corner, the nearest code to each target in bold."""
    cutoffs = {}
    for corner, path in tracking_logs(run, corners).items():
        cutoffs[corner], printed = read_cutoffs(path)
        check_against_bench(path, cutoffs[corner], printed)

    chosen = {
        corner: {nearest(cutoffs[corner], target)[0]: target for target in TARGETS_MHZ}
        for corner in corners
    }

    lines = [
        f"Generated by `python3 doc/tools/tables.py codes` from the tracking bench logs of "
        f"`{source}` ({origin_words(run)}). "
        f"The code nearest to 50, 100 and 150 MHz at each corner is in bold.",
        "",
        "| target | " + " | ".join(f"{corner} code | error" for corner in corners) + " |",
        "|---|" + "---|---|" * len(corners),
    ]
    for target in TARGETS_MHZ:
        cells = []
        for corner in corners:
            code, error = nearest(cutoffs[corner], target)
            cells += [str(code), f"{error:.2f} %"]
        lines.append(f"| {target} MHz | " + " | ".join(cells) + " |")

    steps = {corner: coverage(cutoffs[corner]) for corner in corners}
    low, high = TARGETS_MHZ[0], TARGETS_MHZ[-1]
    lines += [
        "",
        "| over targets from 50 to 150 MHz | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
        f"| largest step between neighbouring codes | "
        + " | ".join(f"{steps[corner][0]:.2f} %" for corner in corners) + " |",
        f"| worst error of the nearest code | "
        + " | ".join(f"{steps[corner][1]:.2f} %" for corner in corners) + " |",
    ]

    lines += [
        "",
        "| code | " + " | ".join(f"{corner} (MHz)" for corner in corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for code in CODES:
        cells = []
        for corner in corners:
            text = f"{cutoffs[corner][code] / 1e6:.1f}"
            cells.append(f"**{text}**" if code in chosen[corner] else text)
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# sign-off reports

def read_config(path):
    """Corners and [[spec]] rows of a configuration and of the files it includes."""
    corners, rows = [], []
    pending = [Path(path)]
    while pending:
        current = pending.pop(0)
        try:
            data = tomllib.loads(_read(current))
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{current}: {error}") from None
        corners += data.get("corner", [])
        rows += data.get("spec", [])
        if "include" in data:
            pending.append(Path(data["include"]))

    if not corners:
        raise TableError(f"{path}: no [[corner]] in it or its includes")
    if not rows:
        raise TableError(f"{path}: no [[spec]] row in it or its includes")
    return corners, rows


def read_values(path):
    """{(row, corner): [values]} and {row: netlist} from spec/values.csv."""
    text = _read(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise TableError(f"{path}: unexpected header {header}")

    values, netlists = {}, {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected 5")
        row, where, value, _, netlist = fields
        corner = re.split(r"[,\s]", where.strip(), maxsplit=1)[0]
        values.setdefault((row, corner), []).append(_number(value, f"{path}:{number}"))
        netlists[row] = netlist
    return values, netlists


def read_report(path):
    try:
        report = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or "items" not in spec:
        raise TableError(f"{path}: no spec check in the report")
    items = {item["name"]: item for item in spec["items"]}
    return report, items


def netlist_origin(run):
    """Extracted and schematic cells of a run, from the netlists it simulated."""
    folder = Path(run) / "netlists"
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise TableError(f"{folder}: no netlist")
    suffix = ".schematic.spice"
    schematic = [f.name.removesuffix(suffix) for f in files if f.name.endswith(suffix)]
    extracted = [f.name.removesuffix(".spice") for f in files if not f.name.endswith(suffix)]
    return extracted, schematic


def origin_words(run):
    extracted, schematic = netlist_origin(run)
    given = []
    if extracted:
        given.append(f"extracted {', '.join(extracted)}")
    if schematic:
        given.append(f"schematic {', '.join(schematic)}")
    return "; ".join(given)


def _format(value):
    return f"{value:#.4g}".rstrip(".")


def _figure(values):
    if len(values) == 1:
        return _format(values[0])
    return f"{_format(min(values))} to {_format(max(values))}"


def _limit(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return f"{' and '.join(parts)} {unit}".strip() if parts else "reported"


def _meets(row, values):
    low = "min" not in row or min(values) >= row["min"]
    high = "max" not in row or max(values) <= row["max"]
    return low and high


STATUS = {"pass": "met", "fail": "missed", "error": "no figure"}


def _status(row, item, values):
    if row.get("stretch"):
        if not values:
            return "no figure (stretch)"
        if "min" not in row and "max" not in row:
            return "reported"
        return ("met" if _meets(row, values) else "missed") + " (stretch)"
    if item is None:
        return "not judged"
    status = STATUS.get(item["status"], item["status"])
    return status + " (open)" if item.get("pending") else status


def row_corners(row, corners):
    """Corners at which a row is judged: its own list, the typical ones for mismatch, or all."""
    if "corners" in row:
        return row["corners"]
    if "samples" in row:
        return [corner["name"] for corner in corners if corner.get("process") == "tt"]
    return [corner["name"] for corner in corners]


def spec_table(config, run):
    """One line per [[spec]] row: limit, figure at each corner, netlist, bench and status."""
    corners, rows = read_config(config)
    run = Path(run)
    report, items = read_report(run / "report.json")
    values, netlists = read_values(run / "spec" / "values.csv")
    table = _read(run / "spec" / "table.md")
    extracted, _ = netlist_origin(run)
    names = [corner["name"] for corner in corners]

    lines = []
    for row in rows:
        name = row["name"]
        if row.get("about") and row["about"] not in table:
            raise TableError(f"{run / 'spec' / 'table.md'}: no line for row {name}")

        bench = row["figure"].split(".")[0]
        if netlists.get(name, "schematic") == "schematic" and not extracted:
            origin = "schematic"
        else:
            origin = "extracted " + ", ".join(extracted)
        if bench == "model":
            origin = "model against " + origin

        cells, found = [], []
        judged = row_corners(row, corners)
        for corner in names:
            if corner not in judged:
                cells.append("n/a")
                continue
            got = values.get((name, corner))
            if got:
                found += got
                cells.append(_figure(got))
            else:
                cells.append("missing")

        samples = f", {row['samples']} samples" if "samples" in row else ""
        statistic = f" ({row['statistic']})" if "statistic" in row else ""
        about = row.get("about", name)
        lines.append(
            f"| {name} | {about}{samples}{statistic} | {_limit(row)} | "
            + " | ".join(cells)
            + f" | {origin} | {bench} | {_status(row, items.get(name), found)} |"
        )

    header = "| row | about | limit | " + " | ".join(names) + " | netlist | bench | status |"
    rule = "|---|---|---|" + "---|" * len(names) + "---|---|---|"
    # the log paths point into build/, which a reader of the datasheet does not have
    notes = [
        f"- {name}: {item['text'].split('; see build/')[0]}"
        for name, item in items.items()
        if item["status"] != "pass"
    ]
    return report, [header, rule] + lines, notes


def electrical_table(runs):
    """The specification's rows of every configuration, with the runs that gave them."""
    parts = []
    for config, run in runs:
        report, lines, notes = spec_table(config, run)
        parts += [
            f"From `signoff run {config}` (signoff {report.get('version', '?')}, "
            f"verdict {report.get('verdict', '?')}). The benches were given these netlists: "
            f"{origin_words(run)}.",
            "",
            *lines,
            "",
        ]
        if notes:
            parts += ["The run's own words on each binding row that it did not pass:", "", *notes, ""]
    head = (
        "Generated by `python3 doc/tools/tables.py electrical` from report.json and spec/ "
        "of each run folder under build/signoff."
    )
    return "\n".join([head, ""] + parts).rstrip()


# operating point, from the ac bench

PRINTED = re.compile(r"(?P<name>\w+)\s*=\s*(?P<value>\S+)")

# the code search's trial measure is listed in the ac bench's may_fail, so its error
# leaves the run valid
MAY_FAIL = re.compile(r"Error: measure\s+fc_try\b")
OPERATING = (
    ("idd_ma", "supply current at the operating point (mA)", 1, ".2f"),
    ("vcm_op", "vcm (V)", 1, ".3f"),
    ("cm_a", "node A common mode against vcm (mV)", 1e3, "+.1f"),
    ("cm_b", "output common mode against vcm (mV)", 1e3, "+.1f"),
    ("code", "code nearest 100 MHz", 1, ".0f"),
    ("fc_mhz", "its -3 dB cutoff (MHz)", 1, ".1f"),
    ("gain10_db", "gain at 10 MHz from the source's open-circuit voltage (dB)", 1, ".2f"),
)


def read_printed(path, names):
    """Each named figure, printed exactly once as 'name = value' in an ngspice log."""
    found = {}
    for number, line in enumerate(_read(path).splitlines(), start=1):
        text = line.strip()
        if text.startswith("Error") and not MAY_FAIL.match(text):
            raise TableError(f"{path}:{number}: the run is void: {text}")
        match = PRINTED.fullmatch(text)
        if not match or match["name"] not in names:
            continue
        if match["name"] in found:
            raise TableError(f"{path}:{number}: {match['name']} is printed twice")
        found[match["name"]] = _number(match["value"], f"{path}:{number}")

    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return found


def operating_table(run, corners, source="signoff run signoff/tracker.toml"):
    names = [name for name, *_ in OPERATING]
    figures = {
        corner: read_printed(Path(run) / "spec" / "ac" / corner / "run.log", names)
        for corner in corners
    }
    lines = [
        f"Generated by `python3 doc/tools/tables.py operating` from the ac bench logs of "
        f"`{source}` ({origin_words(run)}).",
        "",
        "| quantity | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for name, label, scale, style in OPERATING:
        cells = []
        for corner in corners:
            value = figures[corner][name]
            if name in ("cm_a", "cm_b"):
                value -= figures[corner]["vcm_op"]
            # rounded as printed first, so that a value just under zero prints as zero
            shown = float(format(value * scale, style)) + 0.0
            cells.append(format(shown, style))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# datasheet

SECTIONS = ("operating", "codes", "electrical")
DEFAULT_RUNS = (
    ("signoff/tracker.toml", "build/signoff/tracker"),
    ("signoff/mgtr_gm.toml", "build/signoff/mgtr_gm"),
)


def corner_names(config):
    """The corners of a configuration, in its order, locked ones included."""
    corners, _ = read_config(config)
    names = [corner["name"] for corner in corners]
    if len(set(names)) != len(names):
        raise TableError(f"{config}: a corner is named twice in {names}")
    return names


def generate(section, runs=DEFAULT_RUNS):
    """One section; the operating point and the codes come from the first run, the filter's."""
    config, tracker = runs[0]
    if section == "operating":
        return operating_table(tracker, corner_names(config), f"signoff run {config}")
    if section == "codes":
        return code_table(tracker, corner_names(config), f"signoff run {config}")
    return electrical_table(runs)


def splice(text, section, body):
    """Replace what lies between a section's begin and end markers."""
    begin, end = f"<!-- begin {section} -->", f"<!-- end {section} -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise TableError(f"the datasheet needs exactly one '{begin}' and one '{end}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body}\n{end}{tail}"


def _run_pair(text):
    config, separator, folder = text.partition("=")
    if not separator:
        raise argparse.ArgumentTypeError(f"expected CONFIG=FOLDER, got {text!r}")
    return config, folder


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 doc/tools/tables.py",
        description="Prints a datasheet table, or rewrites every generated table of a datasheet.",
    )
    parser.add_argument("section", choices=SECTIONS + ("update",))
    parser.add_argument("datasheet", nargs="?", help="the file that update rewrites")
    parser.add_argument(
        "--run", action="append", type=_run_pair, metavar="CONFIG=FOLDER",
        help="a configuration and its run folder, the filter's first "
        "(default: tracker and mgtr_gm under build/signoff)",
    )
    arguments = parser.parse_args(argv)
    runs = tuple(arguments.run) if arguments.run else DEFAULT_RUNS

    try:
        if arguments.section != "update":
            print(generate(arguments.section, runs))
            return 0
        if not arguments.datasheet:
            parser.error("update needs the datasheet's path")
        text = _read(arguments.datasheet)
        for section in SECTIONS:
            text = splice(text, section, generate(section, runs))
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    # written only once every section is known
    Path(arguments.datasheet).write_text(text, encoding="utf-8")
    return 0


if __name__ == "__main__":
    sys.exit(main())

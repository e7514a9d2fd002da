import math
import os
import re
import subprocess
from pathlib import Path

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"

# a failed trial of the code search leaves fc_try at 0, which find_code.sp expects
MAY_FAIL = re.compile(r"^\s*error: measure\s+fc_try\b", re.IGNORECASE)


class SimulationError(ValueError):
    pass


def read_value(text, name):
    """Last value printed as `name = number` in an ngspice log."""
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*{NUMBER}\s*$", text, re.MULTILINE)
    if not matches:
        raise SimulationError(f"no {name} in the log")
    value = float(matches[-1])
    if not math.isfinite(value):
        raise SimulationError(f"{name} is {value}")
    return value


def log_errors(text):
    return [
        line.strip()
        for line in text.splitlines()
        if not MAY_FAIL.match(line) and (line.startswith("Error") or "error:" in line.lower())
    ]


def simulate(folder, name, deck):
    """Run `deck` as NAME.sp in `folder` and return its log, or fail on any error line."""
    (folder / f"{name}.sp").write_text(deck)
    (folder / f"{name}.dat").unlink(missing_ok=True)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with {result.returncode}")
    errors = log_errors(text)
    if errors:
        raise SimulationError(f"{log}: {errors[0]}")
    return text


def signoff_paths():
    """Run folder, corner header and cell netlist that signoff hands to a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set")
    return tuple(Path(os.environ[name]).resolve() for name in names)

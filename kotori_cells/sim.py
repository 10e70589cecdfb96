# ==============================================================================
# sim.py    batch ngspice runs with the project's .spiceinit
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import pdk

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op", re.IGNORECASE)
CORNERS = {
    "tt":      ("mos_tt", 1.2, 27),
    "ss_hot":  ("mos_ss", 1.08, 125),
    "ss_cold": ("mos_ss", 1.08, -40),
    "ff_hot":  ("mos_ff", 1.32, 125),
    "ff_cold": ("mos_ff", 1.32, -40),
    "sf":      ("mos_sf", 1.2, 27),
    "fs":      ("mos_fs", 1.2, 27),
}


class SimulationError(RuntimeError):
    pass


def header(corner="tt"):
    """Model section, supply and temperature of one corner."""
    if corner not in CORNERS:
        raise ValueError(f"corner = {corner!r} is not one of {', '.join(CORNERS)}")
    section, vdd, temp = CORNERS[corner]
    return (f".lib cornerMOSlv.lib {section}\n"
            f".param vdd={vdd}\n"
            f".temp {temp}\n")


def run(deck, folder=None):
    """Run one deck in batch mode with one thread; return its standard output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    own = folder is None
    folder = Path(tempfile.mkdtemp(prefix="kotori-sim-") if own else folder)
    try:
        pdk.write_spiceinit(folder)
        (folder / "deck.sp").write_text(deck)
        environment = dict(os.environ, HOME=str(folder))
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        errors = [line for line in output.splitlines()
                  if re.match(r"\s*(Error|ERROR)\b", line) or "could not find" in line.lower()]
        if result.returncode != 0 or errors:
            detail = "\n".join(errors[:5]) or output[-2000:]
            raise SimulationError(f"ngspice failed (exit {result.returncode}):\n{detail}")
        return output
    finally:
        if own:
            shutil.rmtree(folder, ignore_errors=True)


def figures(output, names):
    """Values printed as 'name = number' for each of `names`, in order of printing."""
    found = {name: [] for name in names}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in found:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unparsed figure line: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise SimulationError(f"figure is not finite: {line.strip()!r}")
            found[match.group(1)].append(value)
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise SimulationError(f"figures not printed: {', '.join(missing)}")
    return found


def counted(output, names, label, fallback_allowed=False):
    """Figures of `names`, each printed exactly as often as asked; an op that fell back is refused unless allowed."""
    fallback = [line.strip() for line in output.splitlines() if FALLBACK.search(line)]
    if fallback and not fallback_allowed:
        raise SimulationError(f"{label}: an op fell back, so its figures are refused: {fallback[0]!r}")
    found = figures(output, list(names))
    for name, count in names.items():
        if len(found[name]) != count:
            raise SimulationError(f"{label}: {name} printed {len(found[name])} times, expected {count}")
    return found

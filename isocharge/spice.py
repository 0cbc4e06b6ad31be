# ============================================================================
# spice.py                 ngspice runs for command benches
# ============================================================================

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


# ngspice keeps going after many faults, so its log is read for them
FAULT = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
    r"no such vector|could not find|unknown subckt|"
    r"\bmeas\b.*\bfailed|operating point could not|run simulation\(s\) aborted",
    re.IGNORECASE | re.MULTILINE,
)


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path

    @classmethod
    def from_env(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        corner = cls(
            name=os.environ["SIGNOFF_CORNER"],
            process=os.environ.get("SIGNOFF_PROCESS", os.environ["SIGNOFF_CORNER"]),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            workdir=Path(os.environ["SIGNOFF_DIR"]),
        )
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        return corner


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck(corner, title, body, includes=()):
    lines = [title, f".include {corner.header}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += [f".include {corner.netlist}", body.strip(), ".end", ""]
    return "\n".join(lines)


def run(corner, name, text, outputs=()):
    """Run one deck in the corner's folder; fail on any fault in the log."""
    path = corner.workdir / f"{name}.sp"
    log = corner.workdir / f"{name}.log"
    path.write_text(text)
    for output in outputs:
        (corner.workdir / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", path.name, "-o", log.name],
                            cwd=corner.workdir, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    report = log.read_text(errors="replace") if log.exists() else ""
    report += result.stdout
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}; see {log}")
    fault = FAULT.search(report)
    if fault:
        raise SimulationError(f"{name}: ngspice reported '{fault.group(0).strip()}'; see {log}")
    for output in outputs:
        if not (corner.workdir / output).is_file() or (corner.workdir / output).stat().st_size == 0:
            raise SimulationError(f"{name}: {output} was not written; see {log}")
    return report


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    try:
        values = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as fault:
        raise SimulationError(f"{path}: unreadable line ({fault})") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise SimulationError(f"{path}: {values.shape} does not match {len(names)} names")
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path} holds non-finite values")
    return {name: values[:, column] for column, name in enumerate(names)}


def read_figures(report, names):
    """'name = number' lines printed by a deck; every name must be there."""
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", report, re.MULTILINE)
        if not found:
            raise SimulationError(f"{name} was not printed")
        try:
            value = float(found[-1])
        except ValueError:
            raise SimulationError(f"{name} = {found[-1]} is not a number") from None
        if not np.isfinite(value):
            raise SimulationError(f"{name} is not finite")
        figures[name] = value
    return figures

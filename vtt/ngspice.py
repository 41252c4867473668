"""Corners, model headers and ngspice runs, one thread each."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from vtt import KIT, ROOT, BenchError

LIMITS = ROOT / "signoff" / "vtt.limits.toml"
TIMEOUT = 600
RESULT = re.compile(r"^RESULT (\w+) (\S+)\s*$")

# ngspice drops a bad element with only a warning and goes on, so such lines fail the run.
FATAL = re.compile(r"\berror\b|\bignored\b|not a valid|unknown subckt|could not find|no such", re.IGNORECASE)


# corners and models

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: cannot read the corners: {error}") from None
    found = {}
    for row in data.get("corner", []):
        found[row["name"]] = Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]))
    if not found:
        raise BenchError(f"{path}: no [[corner]] is defined")
    return found


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    return Path(root, KIT, *parts)


def model_header(corner):
    models = kit_path("libs.tech", "ngspice", "models")
    return "\n".join([f"* {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C",
                      f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
                      f".lib {models / 'cornerDIO.lib'} dio_{corner.process}",
                      f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g}", ""])


# runs

def run_ngspice(deck, folder, timeout=TIMEOUT, tolerated=None):
    """Runs a deck and returns its RESULT lines. An error line that matches tolerated does not fail
    the run, and the result that it concerns is simply missing."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit_path("libs.tech", "ngspice", ".spiceinit")
    if not init.is_file():
        raise BenchError(f"the kit's .spiceinit is missing: {init}")
    # ngspice built with OpenMP runs two threads unless num_threads says otherwise, whatever
    # OMP_NUM_THREADS holds.
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    for old in folder.glob("*.raw"):
        old.unlink()
    (folder / "bench.sp").write_text(deck)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=env, capture_output=True,
                             text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish within {timeout} s in {folder}") from None
    log = run.stdout + run.stderr
    (folder / "bench.log").write_text(log)
    results = {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if match:
            results[match.group(1)] = float(match.group(2))
    errors = [line for line in log.splitlines()
              if FATAL.search(line) and not (tolerated and tolerated.search(line))]
    if run.returncode != 0 or errors:
        detail = "\n".join(errors[:5]) or log[-800:]
        raise BenchError(f"ngspice failed (exit {run.returncode}) in {folder}:\n{detail}")
    return results


def read_raw(path):
    """Vectors of an ASCII raw file, keyed by the lower-case names that ngspice writes."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"ngspice wrote no {path.name}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ASCII raw file") from None
    if len(values) != points * (count + 1):
        raise BenchError(f"{path}: {len(values)} numbers for {points} points of {count} vectors")
    vectors = {name: [] for name in names}
    try:
        for point in range(points):
            row = values[point * (count + 1) + 1:(point + 1) * (count + 1)]
            for name, value in zip(names, row):
                vectors[name].append(float(value))
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    return vectors


def vector(plot, name, analysis):
    values = plot.get(name)
    if not values:
        raise BenchError(f"the {analysis} results hold no {name}")
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"the {analysis} results hold a value of {name} that is not a number")
    return values

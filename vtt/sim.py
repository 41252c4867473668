"""Benches on a cell's extracted netlist."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from vtt import KIT, ROOT, full_name
from vtt import library

LIMITS = ROOT / "signoff" / "vtt.limits.toml"
CONFIG = ROOT / "signoff" / "vtt.toml"
RUNS = ROOT / "build" / "sim"
TIMEOUT = 600
RESULT = re.compile(r"^RESULT (\w+) (\S+)\s*$")

# ngspice drops a bad element with only a warning and goes on, so such lines fail the run.
FATAL = re.compile(r"\berror\b|\bignored\b|not a valid|unknown subckt|could not find|no such", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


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
                      f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g}", ""])


# netlists

def subckt_ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise BenchError(f"the netlist holds no .subckt {name}")


def schematic_netlist(path):
    """The hand-written CDL with its MOS lines turned into the kit's subcircuit calls."""
    lines = []
    for line in Path(path).read_text().splitlines():
        stripped = line.strip()
        if stripped[:1].upper() == "M":
            lines.append("X" + stripped)
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def stale(target, sources):
    if not target.is_file():
        return True
    return any(source.is_file() and source.stat().st_mtime > target.stat().st_mtime for source in sources)


def extracted_netlist(info):
    gds = ROOT / "build" / "gds" / f"{info.name}.gds"
    netlist = ROOT / "build" / "extracted" / f"{info.name}.spice"
    if not gds.is_file():
        raise BenchError(f"{info.name} has no layout yet: run make cells CELLS={info.short}")
    if stale(gds, [info.source]):
        raise BenchError(f"{gds.relative_to(ROOT)} is older than {info.source.relative_to(ROOT)}: "
                         f"run make cells CELLS={info.short}")
    if stale(netlist, [gds, info.schematic]):
        if shutil.which("signoff") is None:
            raise BenchError("signoff is not on PATH, so the stale netlist cannot be extracted again")
        run = subprocess.run(["signoff", "extract", str(CONFIG), info.name], cwd=ROOT,
                             capture_output=True, text=True, timeout=TIMEOUT)
        if run.returncode != 0 or stale(netlist, [gds, info.schematic]):
            raise BenchError(f"signoff extract failed for {info.name}:\n{run.stdout}{run.stderr}")
    return netlist


# ngspice

def run_ngspice(deck, folder, timeout=TIMEOUT):
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit_path("libs.tech", "ngspice", ".spiceinit")
    if not init.is_file():
        raise BenchError(f"the kit's .spiceinit is missing: {init}")
    shutil.copy(init, folder / ".spiceinit")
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
    errors = [line for line in log.splitlines() if FATAL.search(line)]
    if run.returncode != 0 or errors:
        detail = "\n".join(errors[:5]) or log[-800:]
        raise BenchError(f"ngspice failed (exit {run.returncode}) in {folder}:\n{detail}")
    return results


# benches

def rails_deck(name, ports, header, netlist, vdd):
    unknown = [port for port in ports if port not in ("VDD", "VSS")]
    if unknown:
        raise BenchError(f"the rails bench is for cells with no signal pins; {name} has {' '.join(unknown)}")
    nodes = " ".join("vdd" if port == "VDD" else "0" for port in ports)
    return "\n".join([
        f"* rails bench for {name}",
        header,
        netlist,
        f"vsupply vdd 0 {vdd:g}",
        f"xdut {nodes} {name}",
        ".control",
        "set num_threads=1",
        "op",
        "let isupply = -i(vsupply)",
        "echo RESULT ivdd $&isupply",
        ".endc",
        ".end", ""])


def rails_figures(results):
    if "ivdd" not in results or not math.isfinite(results["ivdd"]):
        raise BenchError("the rails bench printed no supply current")
    return {"leak_pa": abs(results["ivdd"]) * 1e12}


BENCHES = {"rails": (rails_deck, rails_figures)}


def run_bench(cell, bench, netlist_text, header, vdd, folder):
    if bench not in BENCHES:
        raise BenchError(f"unknown bench '{bench}'; the benches written so far are {', '.join(BENCHES)}")
    deck, figures = BENCHES[bench]
    ports = subckt_ports(netlist_text, cell)
    results = run_ngspice(deck(cell, ports, header, netlist_text, vdd), folder)
    return figures(results)


def report(cell, bench, corner, figures, out=sys.stdout):
    print(f"{bench} bench, {cell}, corner {corner}", file=out)
    width = max(len(name) for name in figures)
    for name, value in figures.items():
        print(f"  {name:<{width}}  {value:.6g}", file=out)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vtt.sim", description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--schematic", action="store_true", help="simulate the CDL, not the extracted netlist")
    args = parser.parse_args(argv)
    try:
        info = library.cell(args.cell)
        if args.bench not in BENCHES:
            raise BenchError(f"unknown bench '{args.bench}'; the benches written so far are {', '.join(BENCHES)}")
        if os.environ.get("SIGNOFF_NETLIST"):
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            vdd = float(os.environ["SIGNOFF_VDD"])
            corner = os.environ.get("SIGNOFF_CORNER", "signoff")
            folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            table = corners()
            if args.corner not in table:
                raise BenchError(f"unknown corner '{args.corner}'; the corners are {', '.join(table)}")
            chosen = table[args.corner]
            header = model_header(chosen)
            path = info.schematic if args.schematic else extracted_netlist(info)
            if not path.is_file():
                raise BenchError(f"no netlist {path}")
            netlist = schematic_netlist(path) if args.schematic else path.read_text()
            vdd = chosen.vdd
            corner = args.corner
            folder = RUNS / info.name / f"{args.bench}_{corner}"
        if args.vdd is not None:
            vdd = args.vdd
        figures = run_bench(full_name(info.name), args.bench, netlist, header, vdd, folder)
    except (BenchError, library.LibraryError, OSError, KeyError, ValueError) as error:
        print(f"vtt.sim: {error}", file=sys.stderr)
        return 2
    report(info.name, args.bench, corner, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

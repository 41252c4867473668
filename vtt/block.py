"""The routed block: platform assembly and the OpenROAD-flow-scripts run of block/bus.v."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from vtt import ROOT, BenchError, library, ngspice, placement, shown, synth

SOURCE = ROOT / "block"
BUILD = ROOT / "build"
# PLATFORM and DESIGN_NAME of block/config.mk, which name the flow's own folders
PLATFORM = "ihp-sg13g2"
DESIGN = "bus"
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
RESULTS = ("6_final.odb", "6_final.gds", "6_final.def", "6_final.v")

# Files of the kit's own platform that the flow reads as they are
STOCK = ("lef/sg13g2_tech.lef", "setRC.tcl", "fastroute.tcl", "rcx_patterns.rules", "sg13g2.lyt", "sg13g2.lyp")


class BlockError(RuntimeError):
    pass


def run_folder(folder, kind):
    """The flow's results or logs folder of the block."""
    return folder / "flow" / kind / PLATFORM / DESIGN / "base"


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BlockError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder with a Makefile")
    return Path(home)


def views(build=BUILD, cells=None):
    """The view files that the platform takes, after checking that every one exists."""
    cells = cells if cells is not None else [name for name, info in library.load().items() if info.drawn]
    wanted = [build / "lef" / "vtt_site.lef"]
    wanted += [build / "liberty" / f"vtt_{corner}.lib" for corner in ngspice.corners()]
    for name in cells:
        wanted += [build / "lef" / f"{name}.lef", build / "gds" / f"{name}.gds"]
    missing = [path for path in wanted if not path.is_file()]
    if missing:
        listed = ", ".join(shown(path) for path in missing)
        raise BlockError(f"missing views: {listed}. Run make cells and make liberty first")
    return wanted


def platform(files, folder, stock):
    """Assembles the platform folder from the kit's ORFS platform, our platform sources and our views."""
    if folder.exists():
        shutil.rmtree(folder)
    for sub in ("lef", "lib", "gds"):
        (folder / sub).mkdir(parents=True)

    for name in STOCK:
        if not (stock / name).is_file():
            raise BlockError(f"the kit's platform has no {name} under {stock}")
        shutil.copy(stock / name, folder / name)

    for path in sorted((SOURCE / "platform").iterdir()):
        shutil.copy(path, folder / path.name)

    for path in files:
        sub = {".lef": "lef", ".lib": "lib", ".gds": "gds"}[path.suffix]
        shutil.copy(path, folder / sub / path.name)
    return folder


def flow(folder, jobs=2):
    """Runs the flow in one make call, since a call per step remade the earlier steps."""
    home = flow_home()
    command = ["make", "-f", str(home / "Makefile"),
               f"DESIGN_CONFIG={SOURCE / 'config.mk'}",
               f"BLOCK_BUILD={folder}",
               f"WORK_HOME={folder / 'flow'}",
               f"NUM_CORES={jobs}", *STEPS]
    log = folder / "flow.log"
    start = time.monotonic()
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode
    elapsed = time.monotonic() - start
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise BlockError(f"the flow failed, see {shown(log)}:\n" + "\n".join(tail))
    return elapsed


def elapsed(text):
    """Seconds of the flow's 'Elapsed time: [h:]min:sec' line."""
    found = re.findall(r"^Elapsed time: ([\d:.]+)\[h:\]min:sec", text, re.MULTILINE)
    if len(found) != 1:
        raise BlockError(f"{len(found)} elapsed-time lines where one was expected")
    fields = found[0].split(":")
    if len(fields) not in (2, 3) or not all(re.fullmatch(r"\d+(\.\d+)?", field) for field in fields):
        raise BlockError(f"unreadable elapsed time {found[0]}")
    seconds = 0.0
    for field in fields:
        seconds = seconds * 60 + float(field)
    return seconds


def step_times(logs):
    """Each flow step's time, summed over the stage logs that the flow writes for it."""
    times = {step: 0.0 for step in STEPS}
    seen = set()
    for path in sorted(Path(logs).glob("*.log")):
        number = path.name.split("_")[0]
        if not number.isdigit() or not 1 <= int(number) <= len(STEPS):
            raise BlockError(f"a flow log that belongs to no step: {path.name}")
        step = STEPS[int(number) - 1]
        try:
            times[step] += elapsed(path.read_text(errors="replace"))
        except BlockError as error:
            raise BlockError(f"{shown(path)}: {error}") from None
        seen.add(step)
    missing = [step for step in STEPS if step not in seen]
    if missing:
        raise BlockError(f"no flow log for {', '.join(missing)} in {shown(logs)}")
    return times


def collect(folder):
    results = run_folder(folder, "results")
    for name in RESULTS:
        path = results / name
        if not path.is_file():
            raise BlockError(f"the flow wrote no {name} in {shown(results)}")
        shutil.copy(path, folder / name)
    return [folder / name for name in RESULTS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vtt.block", description="Places and routes block/bus.v.")
    parser.add_argument("--jobs", type=int, default=2, help="threads of each OpenROAD step")
    args = parser.parse_args(argv)

    folder = BUILD / "block"
    try:
        files = views()
        stock = flow_home() / "platforms" / PLATFORM
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        platform(files, folder / "platform", stock)

        start = time.monotonic()
        counts = synth.run(netlist=folder / "bus_synth.v")
        print(synth.table(counts))
        print(f"block: {'yosys':10s} {time.monotonic() - start:6.1f} s", flush=True)

        wall = flow(folder, jobs=args.jobs)
        for step, seconds in step_times(run_folder(folder, "logs")).items():
            print(f"block: {step:10s} {seconds:6.1f} s")
        print(f"block: {'flow':10s} {wall:6.1f} s, with make's own work")
        for path in collect(folder):
            print(f"block: wrote {shown(path)}")
    except (BlockError, BenchError, synth.SynthError, library.LibraryError) as error:
        print(f"vtt.block: {error}", file=sys.stderr)
        return 2

    # drivers stacked and beside row cells, as the design review asks
    return placement.main([str(folder / "6_final.def"), "--lef", str(BUILD / "lef")])


if __name__ == "__main__":
    sys.exit(main())

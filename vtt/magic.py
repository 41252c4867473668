"""Device generation with Magic and the kit's own generators."""

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from vtt import KIT

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class MagicError(RuntimeError):
    pass


@dataclass(frozen=True)
class DeviceSpec:
    model: str
    w: float
    l: float = 0.13
    nf: int = 1

    def __post_init__(self):
        if self.model not in MODELS:
            raise MagicError(f"unknown device model '{self.model}', expected one of {', '.join(MODELS)}")
        if self.w <= 0 or self.l <= 0 or self.nf < 1:
            raise MagicError(f"{self.model}: w, l and nf must be positive")

    @property
    def key(self):
        def text(value):
            return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")
        return f"{self.model}_w{text(self.w)}_l{text(self.l)}_nf{self.nf}"

    def tcl(self, gds):
        # Gate contacts, vias and the generator's guard are left off: the cell draws its own gate wiring.
        params = (f"w {self.w} l {self.l} nf {self.nf} topc 0 botc 0 guard 0 "
                  "viasrc 0 viadrn 0 viagate 0 full_metal 1 doports 0")
        return "\n".join([
            f"load {self.key} -silent",
            "box values 0 0 0 0",
            f"sg13g2::{self.model}_draw [dict merge [sg13g2::{self.model}_defaults] {{{params}}}]",
            f"gds write {gds}",
        ])


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set; the kit's magicrc lies under $PDK_ROOT/ihp-sg13g2")
    path = Path(root) / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not path.is_file():
        raise MagicError(f"the kit's magicrc is missing: {path}")
    return path


def generate(specs, folder, timeout=120):
    """Writes one GDS per device spec into folder and returns {key: path}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wanted = {spec.key: spec for spec in specs}
    paths = {key: folder / f"{key}.gds" for key in wanted}
    missing = [key for key, path in paths.items() if not path.is_file()]
    if not missing:
        return paths
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")

    script = folder / "devices.tcl"
    lines = [wanted[key].tcl(paths[key].name) for key in missing]
    script.write_text("\n\n".join(lines) + "\n\nquit -noprompt\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name]
    try:
        run = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True,
                             timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic did not finish within {timeout} s: {script}") from None
    (folder / "magic.log").write_text(run.stdout + run.stderr)
    for key in missing:
        if run.returncode != 0 or not paths[key].is_file() or paths[key].stat().st_size < 200:
            raise MagicError(f"magic wrote no layout for {key} (exit {run.returncode}); "
                             f"see {folder / 'magic.log'}")
    return paths

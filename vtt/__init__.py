"""VTT, a dense SG13G2 cell library with failsafe tri-state drivers."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
PREFIX = "vtt_"


class BenchError(RuntimeError):
    pass


def full_name(name):
    return name if name.startswith(PREFIX) else PREFIX + name


def short_name(name):
    return name[len(PREFIX):] if name.startswith(PREFIX) else name


def shown(path):
    """A path as the user would type it from the repository's root."""
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)

import subprocess
import sys

import pytest

from conftest import ROOT
from vtt import library
from vtt.library import LibraryError


def test_short_and_full_names():
    assert library.cell("inv_1").name == "vtt_inv_1"
    assert library.cell("vtt_inv_1").pins == {"A": "input", "Y": "output"}


def test_unknown_cell_is_refused():
    with pytest.raises(LibraryError, match="unknown cell 'inv_9'"):
        library.cell("inv_9")


def test_build_refuses_an_unknown_cell():
    run = subprocess.run([sys.executable, "-m", "vtt.build", "nand9_1"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 2
    assert "unknown cell 'nand9_1'" in run.stderr


def test_every_cell_has_its_schematic():
    for info in library.load().values():
        assert info.schematic.is_file(), info.schematic


def test_only_drawn_cells_are_built():
    run = subprocess.run([sys.executable, "-m", "vtt.build", "--list"], cwd=ROOT, capture_output=True, text=True)
    listed = run.stdout.split()
    cells = library.load()
    assert run.returncode == 0 and listed
    assert listed == [name for name, info in cells.items() if info.source.is_file()]
    assert library.cell("inv_1").drawn and not library.CellInfo("vtt_nand9_1", "row").drawn
    undrawn = [info for info in cells.values() if not info.drawn]
    for info in undrawn:
        check = subprocess.run([sys.executable, "-m", "vtt.build", "--check", info.short], cwd=ROOT,
                               capture_output=True, text=True)
        assert check.returncode == 2 and "has a schematic but no layout source" in check.stderr


def test_bad_kind_is_refused(tmp_path):
    path = tmp_path / "library.yaml"
    path.write_text("inv_1:\n  kind: analog\n  pins: {A: input}\n")
    with pytest.raises(LibraryError, match="kind 'analog'"):
        library.load(path)


def test_garbled_list_is_refused(tmp_path):
    path = tmp_path / "library.yaml"
    path.write_text("inv_1: {kind: row, pins: {A: input}\n")
    with pytest.raises(LibraryError, match="not readable"):
        library.load(path)


def test_name_check_before_make_cells():
    ok = subprocess.run([sys.executable, "-m", "vtt.build", "--check", "inv_1", "vtt_tap_1"], cwd=ROOT,
                        capture_output=True, text=True)
    assert ok.returncode == 0
    bad = subprocess.run([sys.executable, "-m", "vtt.build", "--check", "inv_1", "nand9_1"], cwd=ROOT,
                         capture_output=True, text=True)
    assert bad.returncode == 2 and "unknown cell 'nand9_1'" in bad.stderr

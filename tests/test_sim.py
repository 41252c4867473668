import os
import subprocess
import sys
import time

import pytest

from conftest import CASES, ROOT, needs
from vtt import BenchError, ngspice, sim, spice

RESISTOR = (CASES / "rails_resistor.spice").read_text()


@pytest.fixture(scope="module")
def typ():
    needs("ngspice")
    return ngspice.corners()["typ"]


def test_corners_come_from_the_locked_limits():
    table = ngspice.corners()
    assert (table["typ"].process, table["typ"].vdd, table["typ"].temp) == ("tt", 1.2, 25)
    assert (table["slow"].process, table["slow"].vdd, table["slow"].temp) == ("ss", 1.08, 125)


def test_rails_leak_against_ohms_law(typ, tmp_path):
    # 1.2 V across 1 Gohm is 1.2 nA, which the bench prints in pA
    figures = sim.run_bench("vtt_resistor", "rails", RESISTOR, ngspice.model_header(typ), 1.2, tmp_path).figures
    assert figures["leak_pa"] == pytest.approx(1200, rel=1e-3)


def test_rails_leak_follows_the_supply(typ, tmp_path):
    low = sim.run_bench("vtt_resistor", "rails", RESISTOR, ngspice.model_header(typ), 1.08, tmp_path / "low").figures
    high = sim.run_bench("vtt_resistor", "rails", RESISTOR, ngspice.model_header(typ), 1.2, tmp_path / "high").figures
    assert low["leak_pa"] == pytest.approx(1080, rel=1e-3)
    assert high["leak_pa"] > low["leak_pa"]


def test_rails_leak_is_a_magnitude():
    assert sim.rails_figures({"ivdd": -2e-12})["leak_pa"] == pytest.approx(2)
    assert sim.rails_figures({"ivdd": 2e-12})["leak_pa"] == pytest.approx(2)


def test_missing_result_fails():
    with pytest.raises(BenchError, match="no supply current"):
        sim.rails_figures({})
    with pytest.raises(BenchError, match="no supply current"):
        sim.rails_figures({"ivdd": float("nan")})


def test_garbled_netlist_fails(typ, tmp_path):
    netlist = (CASES / "rails_garbled.spice").read_text()
    with pytest.raises(BenchError, match="ngspice failed"):
        sim.run_bench("vtt_resistor", "rails", netlist, ngspice.model_header(typ), 1.2, tmp_path)


def test_netlist_without_the_cell_fails(typ, tmp_path):
    with pytest.raises(BenchError, match="no complete .subckt vtt_other"):
        sim.run_bench("vtt_other", "rails", RESISTOR, ngspice.model_header(typ), 1.2, tmp_path)


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(BenchError, match="unknown bench 'noise'"):
        sim.run_bench("vtt_resistor", "noise", RESISTOR, "", 1.2, tmp_path)


def test_rails_bench_refuses_signal_pins(typ, tmp_path):
    netlist = ".subckt vtt_inv A Y VDD VSS\nR1 VDD VSS 1G\n.ends vtt_inv\n"
    with pytest.raises(BenchError, match="no signal pins"):
        sim.run_bench("vtt_inv", "rails", netlist, ngspice.model_header(typ), 1.2, tmp_path)


def test_stale_in_both_orders(tmp_path):
    old, new = tmp_path / "old", tmp_path / "new"
    old.write_text("a")
    new.write_text("b")
    os.utime(old, (time.time() - 100, time.time() - 100))
    assert spice.stale(old, [new])
    assert not spice.stale(new, [old])
    assert spice.stale(tmp_path / "absent", [new])


def test_command_line_refuses_an_unknown_cell_and_bench():
    run = subprocess.run([sys.executable, "-m", "vtt.sim", "nand9_1", "--bench", "rails"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 2 and "unknown cell" in run.stderr
    run = subprocess.run([sys.executable, "-m", "vtt.sim", "tap_1", "--bench", "noise"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 2 and "unknown bench 'noise'" in run.stderr


def test_command_line_refuses_a_missing_signoff_netlist(tmp_path):
    env = dict(os.environ, SIGNOFF_NETLIST=str(tmp_path / "absent.spice"),
               SIGNOFF_HEADER=str(tmp_path / "absent_header.spice"), SIGNOFF_VDD="1.2",
               SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, "-m", "vtt.sim", "tap_1", "--bench", "rails"], cwd=ROOT,
                         capture_output=True, text=True, env=env)
    assert run.returncode == 2 and "absent" in run.stderr

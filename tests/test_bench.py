import os
import subprocess
import sys
import time
from types import SimpleNamespace

import pytest
from pytest import approx

from conftest import CASES, ROOT, needs
from vtt import library, sim
from vtt.sim import BenchError, Device

PAIR = (CASES / "bus_pair.spice").read_text()
WELL_PAIR = (CASES / "bus_well.spice").read_text()
RESISTOR = (CASES / "bus_resistor.spice").read_text()


@pytest.fixture(scope="module")
def typ():
    needs("ngspice")
    return sim.model_header(sim.corners()["typ"])


def figures_of(*args, **options):
    return sim.run_bench(*args, **options).figures


# stress and margin against hand values

def test_failsafe_stress_of_the_pair(typ, tmp_path):
    outcome = sim.run_bench("vtt_pair", "failsafe", PAIR, typ, 0.0, tmp_path)
    nmos, pmos = outcome.stress["XMN"], outcome.stress["XMP"]

    # MN has gate and source at 0 V and its drain on the 1.2 V bus
    assert (nmos.dc_vgs, nmos.dc_vgd, nmos.peak_vgs, nmos.peak_vgd) == approx((0, 1.2, 0, 1.2), abs=1e-3)

    # MP has its gate on the bus, its source at 0.9 V and its drain at 0.6 V
    assert (pmos.dc_vgs, pmos.dc_vgd, pmos.peak_vgs, pmos.peak_vgd) == approx((0.3, 0.6, 0.3, 0.6), abs=1e-3)

    assert outcome.figures["vstress_dc_v"] == approx(1.2, abs=1e-3)
    assert outcome.figures["vstress_peak_v"] == approx(1.2, abs=1e-3)
    assert "well_margin_mv" not in outcome.figures


def test_tolerant_stress_of_the_pair(typ, tmp_path):
    outcome = sim.run_bench("vtt_pair", "tolerant", PAIR, typ, 1.2, tmp_path)
    nmos, pmos = outcome.stress["XMN"], outcome.stress["XMP"]

    # the bus at 1.44 V is held, then released, and A toggles to 1.2 V once TE_B falls
    assert (nmos.dc_vgs, nmos.dc_vgd, nmos.peak_vgs, nmos.peak_vgd) == approx((0, 1.44, 1.2, 1.44), abs=1e-3)
    assert (pmos.dc_vgs, pmos.dc_vgd, pmos.peak_vgs, pmos.peak_vgd) == approx((0.36, 0.72, 0.36, 0.72), abs=1e-3)
    assert outcome.figures["vstress_dc_v"] == approx(1.44, abs=1e-3)
    assert outcome.figures["vstress_peak_v"] == approx(1.44, abs=1e-3)

    # once released, Z runs down through the divider while the source stays at 1.44 V
    tran = sim.read_raw(tmp_path / "tran.raw")
    assert tran["v(z)"][-1] == approx(0, abs=1e-3)
    assert tran["v(bus)"][-1] == approx(1.44)


def test_tolerant_enables_only_after_the_release():
    stimulus = sim.tolerant_stimulus(1.2, 1.44)
    (_, closed), (opening, _), (released, open_level) = stimulus.points["connect"]
    (_, disabled), (enabling, _), (_, enabled) = stimulus.points["te_b"]
    assert (closed, open_level, disabled, enabled) == (1.0, 0.0, 1.2, 0.0)
    assert opening < released <= enabling
    assert stimulus.points["a"][1][0] > enabling


def test_well_margin_against_the_divider(typ, tmp_path):
    # WELL sits at 3/4 of the bus, so the margin is a quarter of it
    unpowered = figures_of("vtt_pair", "failsafe", WELL_PAIR, typ, 0.0, tmp_path / "failsafe", bus=1.32)
    tolerant = figures_of("vtt_pair", "tolerant", WELL_PAIR, typ, 1.2, tmp_path / "tolerant")
    assert unpowered["well_margin_mv"] == approx(330, abs=1)
    assert tolerant["well_margin_mv"] == approx(360, abs=1)


# current signs against Ohm's law

def test_failsafe_currents_flow_from_the_bus_into_vdd(typ, tmp_path):
    figures = figures_of("vtt_resistor", "failsafe", RESISTOR, typ, 0.0, tmp_path)
    assert figures["ivdd_na"] == approx(1200, rel=1e-3)
    assert figures["ibus_na"] == approx(1200, rel=1e-3)


def test_tolerant_currents_keep_their_sign(typ, tmp_path):
    above = figures_of("vtt_resistor", "tolerant", RESISTOR, typ, 1.2, tmp_path / "above")
    below = figures_of("vtt_resistor", "tolerant", RESISTOR, typ, 1.2, tmp_path / "below", bus=1.0)
    assert (above["ivdd_na"], above["ibus_na"]) == approx((240, 240), rel=1e-3)
    assert (below["ivdd_na"], below["ibus_na"]) == approx((-200, -200), rel=1e-3)


def test_signoff_run_is_at_its_temperature_with_vdd_off(typ, tmp_path):
    # 1.2 V over 1 Mohm * (1 + 0.01 * (125 - 27)) is 606.06 nA, and the header alone says 25 C
    header = tmp_path / "header.spice"
    header.write_text(typ)
    env = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "bus_thermistor.spice"), SIGNOFF_HEADER=str(header),
               SIGNOFF_CORNER="typ", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="125", SIGNOFF_DIR=str(tmp_path / "run"))
    run = subprocess.run([sys.executable, "-m", "vtt.sim", "ebufn_2", "--bench", "failsafe"], cwd=ROOT,
                         capture_output=True, text=True, env=env)
    assert run.returncode == 0, run.stderr
    assert "VDD 0 V, bus 1.2 V" in run.stdout
    printed = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert float(printed["ivdd_na"]) == approx(606.06, rel=1e-3)


# the worst device

def test_worst_in_both_orders():
    assert sim.worst({"MN2": 0.4, "MP1": 1.2}) == ("MP1", 1.2)
    assert sim.worst({"MP1": 1.2, "MN2": 0.4}) == ("MP1", 1.2)


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(BenchError, match="no value to pick"):
        sim.worst({})
    with pytest.raises(BenchError, match="MP1 reads nan"):
        sim.worst({"MN2": 0.4, "MP1": float("nan")})


PORTS = ["A", "TE_B", "Z", "VDD", "VSS"]
FIRST = Device("XM1", "sg13_lv_nmos", "Z", "A", "VSS", "VSS")
SECOND = Device("XM2", "sg13_lv_pmos", "Z", "g2", "VDD", "VDD")


def plots(gate=0.3):
    dc = {"v(z)": [1.2], "v(a)": [0.0], "v(vss)": [0.0], "v(vdd)": [0.0], "v(xdut.g2)": [gate],
          "i(vvdd)": [1e-9], "i(vbus)": [-1e-9]}
    tran = {"time": [0.0, 1e-9], "v(z)": [1.2, 1.3], "v(a)": [0.0, 0.0], "v(vss)": [0.0, 0.0],
            "v(vdd)": [0.0, 0.0], "v(xdut.g2)": [gate, gate]}
    return dc, tran


def test_stress_figures_pick_the_worst_device_in_both_orders():
    dc, tran = plots()
    for devices in ([FIRST, SECOND], [SECOND, FIRST]):
        figures = sim.bus_figures(devices, PORTS, False, 0.0, 1.2, dc, tran, 1e-9).figures
        assert figures["vstress_dc_v"] == approx(1.2)
        assert figures["vstress_peak_v"] == approx(1.3)
    dc, tran = plots(gate=1.8)
    for devices in ([FIRST, SECOND], [SECOND, FIRST]):
        figures = sim.bus_figures(devices, PORTS, False, 0.0, 1.2, dc, tran, 1e-9).figures
        assert figures["vstress_dc_v"] == approx(1.8)
        assert figures["vstress_peak_v"] == approx(1.8)


# errors

def test_missing_figure_is_an_error_not_a_zero():
    dc, tran = plots()
    del dc["i(vvdd)"]
    with pytest.raises(BenchError, match="DC results hold no i\\(vvdd\\)"):
        sim.bus_figures([FIRST], PORTS, False, 0.0, 1.2, dc, tran, 1e-9)
    dc, tran = plots()
    with pytest.raises(BenchError, match="hold no v\\(xdut.well\\)"):
        sim.bus_figures([FIRST], PORTS, True, 0.0, 1.2, dc, tran, 1e-9)
    tran["v(xdut.g2)"] = [0.3, float("nan")]
    with pytest.raises(BenchError, match="v\\(xdut.g2\\) that is not a number"):
        sim.bus_figures([SECOND], PORTS, False, 0.0, 1.2, dc, tran, 1e-9)


def test_short_transient_is_an_error():
    dc, tran = plots()
    with pytest.raises(BenchError, match="transient stopped at 1e-09 s of 5e-09 s"):
        sim.bus_figures([FIRST], PORTS, False, 0.0, 1.2, dc, tran, 5e-9)


def test_truncated_or_absent_raw_file_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="3 numbers for 1 points of 3 vectors"):
        sim.read_raw(CASES / "bus_truncated_raw.txt")
    with pytest.raises(BenchError, match="ngspice wrote no dc.raw"):
        sim.read_raw(tmp_path / "dc.raw")


def test_garbled_netlists_are_refused(typ, tmp_path):
    garbled = (CASES / "bus_garbled.spice").read_text()
    with pytest.raises(BenchError, match="XMN has 3 nodes where a sg13_lv_nmos has four"):
        sim.run_bench("vtt_ebufn_2", "failsafe", garbled, typ, 0.0, tmp_path)
    cases = {"bus_no_devices.spice": "holds no sg13_lv_nmos or sg13_lv_pmos device",
             "bus_hierarchy.spice": "Xhalf calls the subcircuit vtt_half"}
    for case, message in cases.items():
        with pytest.raises(BenchError, match=message):
            sim.run_bench("vtt_pair", "failsafe", (CASES / case).read_text(), typ, 0.0, tmp_path)
    with pytest.raises(BenchError, match="ngspice failed"):
        sim.run_bench("vtt_pair", "failsafe", (CASES / "bus_unvalued.spice").read_text(), typ, 0.0, tmp_path)


def test_unknown_port_is_refused(typ, tmp_path):
    netlist = PAIR.replace("TE_B", "EN")
    with pytest.raises(BenchError, match="needs exactly A TE_B Z VDD VSS"):
        sim.run_bench("vtt_pair", "tolerant", netlist, typ, 1.2, tmp_path)


def test_unknown_bench_is_refused(tmp_path):
    with pytest.raises(BenchError, match="unknown bench 'failsafe2'"):
        sim.run_bench("vtt_pair", "failsafe2", PAIR, "", 0.0, tmp_path)


def test_bus_on_the_rails_bench_is_refused(tmp_path):
    with pytest.raises(BenchError, match="--bus has no meaning"):
        sim.run_bench("vtt_resistor", "rails", RESISTOR, "", 1.2, tmp_path, bus=1.2)


def test_command_line_refuses_missing_garbled_and_unknown_inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    settings = dict(SIGNOFF_HEADER=str(header), SIGNOFF_CORNER="typ", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="25",
                    SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, "-m", "vtt.sim", "ebufn_2", "--bench", "failsafe"]

    def run(netlist, *extra, unset=()):
        env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), **settings)
        for name in unset:
            del env[name]
        return subprocess.run(command + list(extra), cwd=ROOT, capture_output=True, text=True, env=env)

    failures = {"absent.spice": run(tmp_path / "absent.spice"),
                "XMN has 3 nodes": run(CASES / "bus_garbled.spice"),
                "SIGNOFF_TEMP is not set": run(CASES / "bus_thermistor.spice", unset=["SIGNOFF_TEMP"]),
                "unknown bench 'tolerant2'": run(CASES / "bus_thermistor.spice", "--bench", "tolerant2")}
    for message, failed in failures.items():
        assert failed.returncode == 2 and message in failed.stderr, failed.stderr
        assert " = " not in failed.stdout


# the conventional drivers leak into a dead VDD

def test_kit_ebufn_2_leaks_into_vdd(typ, tmp_path):
    cdl = sim.kit_path("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl").read_text()
    netlist = sim.schematic_text(sim.subckt_text(cdl, "sg13g2_ebufn_2"))
    figures = figures_of("sg13g2_ebufn_2", "failsafe", netlist, typ, 0.0, tmp_path)

    # about 29 mA at tt 25 C, as the architecture quotes
    assert 10e6 < figures["ivdd_na"] < 100e6


def test_command_line_runs_a_kit_cell(typ):
    run = subprocess.run([sys.executable, "-m", "vtt.sim", "sg13g2_ebufn_2", "--kit", "--bench", "failsafe"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert 10e6 < float(printed["ivdd_na"]) < 100e6
    run = subprocess.run([sys.executable, "-m", "vtt.sim", "sg13g2_nand9_1", "--kit", "--bench", "failsafe"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2 and "no complete .subckt sg13g2_nand9_1" in run.stderr


def test_our_ebufn_2_schematic_leaks_into_vdd(typ, tmp_path):
    netlist = sim.schematic_netlist(library.cell("ebufn_2").schematic)
    figures = figures_of("vtt_ebufn_2", "failsafe", netlist, typ, 0.0, tmp_path)
    assert figures["ivdd_na"] >= 1e6


# stale netlists

def stale_tree(tmp_path, monkeypatch, signoff=None):
    paths = {"source": tmp_path / "cells" / "vtt_cell.py", "schematic": tmp_path / "cells" / "vtt_cell.cdl",
             "netlist": tmp_path / "build" / "extracted" / "vtt_cell.spice",
             "gds": tmp_path / "build" / "gds" / "vtt_cell.gds"}
    now = time.time()
    for age, path in zip((400, 300, 200, 100), paths.values()):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(path.name)
        os.utime(path, (now - age, now - age))

    # signoff here is a script from tests/cases, or none at all
    tools = tmp_path / "tools"
    tools.mkdir()
    if signoff:
        (tools / "signoff").symlink_to(CASES / signoff)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}/usr/bin{os.pathsep}/bin")
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    monkeypatch.setattr(sim, "CONFIG", tmp_path / "signoff" / "vtt.toml")
    info = SimpleNamespace(name="vtt_cell", short="cell", source=paths["source"], schematic=paths["schematic"])
    return info, paths


def test_netlist_older_than_its_gds_is_extracted_again(tmp_path, monkeypatch):
    info, paths = stale_tree(tmp_path, monkeypatch, "signoff_extract.sh")
    assert sim.extracted_netlist(info) == paths["netlist"]
    assert (tmp_path / "extract.args").read_text().split() == ["extract", str(sim.CONFIG), "vtt_cell"]
    assert paths["netlist"].read_text().startswith("* vtt_cell, extracted again")


def test_netlist_older_than_its_gds_is_refused_when_extraction_fails(tmp_path, monkeypatch):
    info, _ = stale_tree(tmp_path, monkeypatch, "signoff_broken.sh")
    with pytest.raises(BenchError, match="signoff extract failed for vtt_cell:\nmagic: no such cell"):
        sim.extracted_netlist(info)


def test_netlist_older_than_its_schematic_is_refused_without_signoff(tmp_path, monkeypatch):
    info, paths = stale_tree(tmp_path, monkeypatch)
    os.utime(paths["gds"], (time.time() - 250, time.time() - 250))
    os.utime(paths["schematic"], None)
    with pytest.raises(BenchError, match="signoff is not on PATH, so the stale netlist cannot be extracted"):
        sim.extracted_netlist(info)


def test_gds_older_than_its_layout_source_is_refused(tmp_path, monkeypatch):
    info, paths = stale_tree(tmp_path, monkeypatch)
    os.utime(paths["source"], None)
    with pytest.raises(BenchError, match="build/gds/vtt_cell.gds is older than cells/vtt_cell.py"):
        sim.extracted_netlist(info)


def test_fresh_netlist_is_taken_as_it_is(tmp_path, monkeypatch):
    info, paths = stale_tree(tmp_path, monkeypatch)
    os.utime(paths["netlist"], None)
    assert sim.extracted_netlist(info) == paths["netlist"]


def test_library_cell_without_its_ends_is_refused():
    library_text = ".subckt sg13g2_a A Y\nR1 A Y 1k\n.subckt sg13g2_b A Y\nR1 A Y 1k\n.ends\n"
    assert sim.subckt_text(library_text, "sg13g2_b") == ".subckt sg13g2_b A Y\nR1 A Y 1k\n.ends\n"
    with pytest.raises(BenchError, match="no .ends before the next .subckt"):
        sim.subckt_text(library_text, "sg13g2_a")

import re
from pathlib import Path

import pytest

from measure import powerup

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NODES = ("supply", "mid")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text("* test corner\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt divider top out\nr1 top out 1k\nr2 out 0 2k\n.ends divider\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


def powered(folder, deck):
    return powerup.powered_run(CASES / deck, NODES, folder, folder / "header.spice", folder / "cells.spice")


# DECK
def test_deck_splits_around_its_control_block(tmp_path):
    text = "title\n.include spice/x.spice\nr1 a 0 1\n.control\nop\n.endc\n.end\n"
    title, circuit, control = powerup.split_deck(text, "deck")
    assert title == "title"
    assert circuit == [".include spice/x.spice", "r1 a 0 1"]
    assert control == [".control", "op", ".endc"]
    assert powerup.absolute_includes(circuit, tmp_path)[0] == f".include {tmp_path / 'spice' / 'x.spice'}"


@pytest.mark.parametrize("text", ["title\nr1 a 0 1\n.end\n",
                                  "title\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n",
                                  "title\n.control\nop\n.endc\n"])
def test_deck_without_one_control_block_and_end_fails(text):
    with pytest.raises(ValueError, match="deck"):
        powerup.split_deck(text, "deck")


# RECORDS
def test_node_voltages_become_nodesets(tmp_path):
    path = tmp_path / "powerup.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(vdda) = 1.79985\n.ic v(xcore.r1a_1) = 0.515383\n")
    values = powerup.read_ic(path)
    assert values == {"vdda": 1.79985, "xcore.r1a_1": 0.515383}
    assert powerup.nodesets(values) == ".nodeset v(vdda) = 1.79985\n.nodeset v(xcore.r1a_1) = 0.515383\n"


def test_garbled_or_missing_node_voltages_fail(tmp_path):
    with pytest.raises(ValueError, match="not an .ic line"):
        powerup.read_ic(CASES / "powerup_garbled.ic")
    with pytest.raises(ValueError, match="no node voltages"):
        powerup.read_ic(tmp_path / "powerup.ic")


def test_operating_point_must_be_printed_once():
    log = "v(vbg) = 6.000684e-01\nv(xdut.vbg) = 6.1e-01\n"
    assert powerup.operating_point(log, ("vbg", "xdut.vbg")) == {"vbg": 0.6000684, "xdut.vbg": 0.61}
    with pytest.raises(ValueError, match="0 operating points of v\\(gate\\)"):
        powerup.operating_point(log, ("gate",))
    with pytest.raises(ValueError, match="2 operating points"):
        powerup.operating_point(log + log, ("vbg",))


# BOTH RUNS
def test_divider_powers_up_to_its_operating_point(run_folder):
    log, error = powered(run_folder, "powerup_divider.sp")
    assert error < 1e-5
    assert re.search(r"^mid_v = 1\.2\d*", log, re.M)
    assert powerup.read_ic(run_folder / "powerup.ic")["mid"] == pytest.approx(1.2, abs=1e-4)
    assert ".nodeset v(mid) = 1.2" in (run_folder / "powerup.nodeset").read_text()


def test_operating_point_away_from_the_power_up_fails(run_folder):
    with pytest.raises(ValueError, match=r"not the powered-up state: v\(supply\) is 1\.5 V"):
        powered(run_folder, "powerup_wrong_dc.sp")


def test_power_up_still_settling_fails(run_folder):
    with pytest.raises(ValueError, match=r"v\(mid\) still moves"):
        powered(run_folder, "powerup_slow.sp")


def test_failed_simulation_fails(run_folder):
    with pytest.raises(ValueError, match="powerup.log"):
        powered(run_folder, "powerup_unknown_cell.sp")


def test_main_needs_the_run_environment(run_folder, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert powerup.main(["stab"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
    assert powerup.main(["nothing"]) == 2

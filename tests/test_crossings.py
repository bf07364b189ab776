import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

OUTPUT = """macro fs: vref_v=0.6002, pedestal_mv=0.038377, iavg_ua=2.8248
macro fs temp=70: vref_v=0.59992, droop_mv=6.9063e-05, refresh_glitch_mv=46.5
row vref, met on the schematic: 0.6002 V (0.582 to 0.618) at fs
Not a sign-off.
"""

ROWS = [
    {"name": "vref", "figure": "macro.vref_v", "min": 0.582, "max": 0.618, "unit": "V"},
    {"name": "vref_typ", "figure": "macro.vref_v", "min": 0.59, "max": 0.61, "corners": ["tt"]},
    {"name": "pedestal_mv", "figure": "macro.pedestal_mv", "max": 0.03, "unit": "mV"},
    {"name": "droop_mv", "figure": "macro.droop_mv", "max": 0.2, "at": {"temp": 70}},
    {"name": "refresh_glitch_mv", "figure": "macro.refresh_glitch_mv", "max": 1},
    {"name": "bgr_pm_deg", "figure": "stab.bgr_pm_deg", "min": 45},
]


def test_summary_lines_by_run():
    figures, failures = crossings.read_summary(OUTPUT, "macro", "fs")
    assert failures == []
    assert figures[""]["pedestal_mv"] == pytest.approx(0.038377)
    assert figures["temp=70"]["droop_mv"] == pytest.approx(6.9063e-05)


def test_summary_line_that_is_an_error_is_a_failure():
    output = "stab sf: ngspice: Error: 2.6e+196, 2 out of range for ^, and 3 more; see run.log\n"
    figures, failures = crossings.read_summary(output, "stab", "sf")
    assert figures == {}
    assert len(failures) == 1 and "out of range" in failures[0]


def test_rows_judged_against_their_limits():
    figures, _ = crossings.read_summary(OUTPUT, "macro", "fs")
    lines, misses = crossings.judge(ROWS, "macro", {"name": "fs", "temp": 27}, figures)
    status = {(label, row): state for label, _, _, row, _, state in lines if row}
    status.update({row: state for label, _, _, row, _, state in lines if row and not label})
    assert status["vref"] == "met"
    # VREF is judged in the 70 C run too, the droop only there
    assert status[("temp=70", "vref")] == "met"
    assert ("", "droop_mv") not in status
    assert status["vref_typ"] == "held at tt only, within"
    assert status["pedestal_mv"] == "**missed**"
    assert status[("temp=70", "droop_mv")] == "met"
    assert status[("temp=70", "refresh_glitch_mv")] == "**missed**"
    assert "bgr_pm_deg" not in status
    assert status["refresh_glitch_mv"] == "not measured"
    assert misses == 3
    # a figure with no row is still listed
    assert any(name == "iavg_ua" and not row for _, name, _, row, _, _ in lines)


def test_row_at_the_corner_own_temperature_reads_the_plain_run():
    figures = {"": {"droop_mv": 0.001}}
    lines, misses = crossings.judge(ROWS[3:4], "macro", {"name": "hot", "temp": 70}, figures)
    assert misses == 0 and lines[0][-1] == "met"


def test_configuration_has_every_crossing():
    corners, rows = crossings.load_config(crossings.CONFIG)
    assert set(crossings.CROSSINGS) <= set(corners)
    assert {"tt", "ss", "ff"} <= set(corners)
    assert any(row["name"] == "vref" for row in rows)


def test_limit_text():
    assert crossings.limit_text(ROWS[0]) == "0.582 to 0.618 V"
    assert crossings.limit_text(ROWS[5]) == "at least 45"
    assert crossings.limit_text(ROWS[2]) == "at most 0.03 mV"

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "res_tc.sp"

# Kit body coefficients of res_xhigh_po (tnom 25 C)
TC2 = 2.7e-6
SHEET = {"tt": 2000.0, "hh": 2300.0, "ll": 1700.0}
RUNS = [("tt", 0), ("tt", 25), ("tt", 27), ("tt", 70), ("hh", 25), ("hh", 70), ("ll", 25), ("ll", 70)]


def body_tc1(sheet):
    return -1.47e-3 - 5e-7 * sheet


def run_deck(section, temp, folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    deck = folder / f"res_tc_{section}_{temp}.sp"
    body = DECK.read_text().splitlines()[1:]
    deck.write_text("\n".join([f"* res_tc at {section}, {temp} C",
                               f'.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" {section}',
                               f".temp {temp}"] + body) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True,
                          timeout=300)
    text = done.stdout + done.stderr
    ohms = re.search(r"^ohms = ([-+0-9.eE]+)", text, re.M)
    sheet = re.search(r"sheet restored to ([-+0-9.eE]+) ohm/sq", text)
    if done.returncode != 0 or not ohms or not sheet:
        raise RuntimeError(f"ngspice run at {section}, {temp} C gave no figure:\n{text[-2000:]}")
    return float(ohms.group(1)), float(sheet.group(1))


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("res_tc")
    with ThreadPoolExecutor(max_workers=4) as pool:
        values = list(pool.map(lambda run: run_deck(run[0], run[1], folder), RUNS))
    return dict(zip(RUNS, values))


@pytest.mark.parametrize("section,temp", [run for run in RUNS])
def test_sheet_value(results, section, temp):
    sheet = SHEET[section]
    delta = temp - 25
    expected = sheet * (1 + body_tc1(sheet) * delta + TC2 * delta * delta)
    assert results[(section, temp)][1] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("section,temp", [("tt", 0), ("tt", 27), ("tt", 70), ("hh", 70), ("ll", 70)])
def test_resistor_reads_kit_tc1(results, section, temp):
    # The contact heads carry their own small coefficient, so the whole resistor reads
    # within a few percent of the body's tc1.
    delta = temp - 25
    ratio = results[(section, temp)][0] / results[(section, 25)][0]
    tc1 = (ratio - 1) / delta - TC2 * delta
    assert tc1 == pytest.approx(body_tc1(SHEET[section]), rel=0.05)

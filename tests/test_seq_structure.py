import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OUTPUTS = ["bias_en", "buf_en", "bg_en", "phi_fast", "phi_out", "phi_in", "phi_tie", "ready"]


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("seq_structure")
    json_path = folder / "canvell_seq.json"
    script = (f"read_slang {ROOT / 'rtl' / 'canvell_seq.sv'}; synth -top canvell_seq -flatten; "
              f"opt_clean; write_json {json_path}")
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=300,
                          env={**os.environ, "TMPDIR": "/tmp"})
    assert done.returncode == 0, done.stdout + done.stderr
    return json.loads(json_path.read_text())["modules"]["canvell_seq"]


def output_drivers(module):
    drivers = {}
    for cell in module["cells"].values():
        for pin, direction in cell["port_directions"].items():
            if direction == "output":
                for bit in cell["connections"][pin]:
                    drivers[bit] = cell
    return drivers


@pytest.mark.parametrize("name", OUTPUTS)
def test_output_is_flop_with_async_clear(netlist, name):
    # A decoder between the counter and a switch phase can glitch during hold
    bits = netlist["ports"][name]["bits"]
    drivers = output_drivers(netlist)
    assert len(bits) == 1
    cell = drivers.get(bits[0])
    assert cell is not None, f"{name} has no driving cell"
    assert cell["type"] == "$_DFF_PP0_", f"{name} is driven by {cell['type']}, not a flop cleared by PD"
    pd_bits = netlist["ports"]["pd"]["bits"]
    assert cell["connections"]["R"] == pd_bits, f"{name}'s flop is not cleared by PD"

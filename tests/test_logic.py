import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "tests" / "logic"
RUNNER = LOGIC / "run.py"


def run_logic(*args):
    return subprocess.run([sys.executable, str(RUNNER)] + [str(a) for a in args], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)


@pytest.mark.parametrize("bench", ["reset", "seq", "macro"])
def test_bench_passes(bench, tmp_path):
    done = run_logic("--work", tmp_path, bench)
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.search(r"^failures = 0$", done.stdout, re.M)


def test_bench_that_cannot_build_fails(tmp_path):
    done = run_logic("--work", tmp_path, "--rtl", tmp_path / "absent", "reset")
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_macro_bench_under_verilator(tmp_path):
    # PD's first non-blocking set is for Icarus' power-up order, and Verilator runs it as
    # blocking. Every delay in the bench is non-zero.
    build = subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "--top-module", "macro_tb",
                            f"-I{LOGIC}", "-Wno-INITIALDLY", "--no-sched-zero-delay", "--Mdir", str(tmp_path),
                            str(LOGIC / "macro_tb.sv"), str(ROOT / "model" / "canvell_model.sv"),
                            str(ROOT / "rtl" / "canvell_seq.sv")],
                           capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stdout[-3000:] + build.stderr[-3000:]
    done = subprocess.run([str(tmp_path / "Vmacro_tb")], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    assert re.search(r"^failures = 0$", done.stdout, re.M)

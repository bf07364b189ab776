import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "tests" / "logic" / "run.py"


def run_logic(*args):
    return subprocess.run([sys.executable, str(RUNNER)] + [str(a) for a in args], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)


@pytest.mark.parametrize("bench", ["reset", "seq"])
def test_bench_passes(bench, tmp_path):
    done = run_logic("--work", tmp_path, bench)
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.search(r"^failures = 0$", done.stdout, re.M)


def test_bench_that_cannot_build_fails(tmp_path):
    done = run_logic("--work", tmp_path, "--rtl", tmp_path / "absent", "reset")
    assert done.returncode != 0
    assert "failures =" not in done.stdout


import re

import numpy as np
import pytest

from measure import bench

FEMTO = 1e-15
RUNS = ("27c", "70c", "27c_gmin16", "70c_gmin16")


def figures_printed(capsys):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}


def hold_record(path, n_junction, p_junction, p_gidl=0.0, gate=0.0, vref=0.6004, settle=5e-6):
    """A leak record with the given currents into HOLD (fA), as ngspice reports them."""
    time = np.arange(0, 701) * 0.1e-6
    on = np.where(time < settle, 0.0, 1.0)
    core = n_junction + p_junction + p_gidl
    raw = {
        "v(hold)": np.full_like(time, 0.6),
        "v(xdut.mid)": np.full_like(time, vref),
        "v(vref)": np.full_like(time, vref),
        "source": on * (core + gate) * FEMTO,
        "core_meter": -on * core * FEMTO,
        "gate_meter": -on * gate * FEMTO,
        # n-channel convention: p-channel currents are reported negated
        "n_ibd": on * n_junction * FEMTO,
        "n_igidl": np.zeros_like(time),
        "p_ibs": -on * p_junction * FEMTO,
        "p_igisl": on * p_gidl * FEMTO,
    }
    names = ["time"] + list(raw)
    rows = np.column_stack([time] + list(raw.values()))
    lines = [" ".join(f"{name:>18}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def write_runs(folder, currents):
    for run in RUNS:
        hold_record(folder / f"leak_{run}.dat", *currents[run])


# n junction larger at 70 C: rises 100 times, and gmin moves it by 1% at 70 C and 40% at 27 C
N_LARGER = {"27c": (-1.0, 0.5, 18.0), "70c": (-100.0, 40.0, 18.0),
            "27c_gmin16": (-0.6, 0.3, 18.0), "70c_gmin16": (-99.0, 39.8, 18.0)}
# p junction larger at 70 C: rises 50 times, and gmin moves it by 2% and 50%
P_LARGER = {"27c": (-0.5, 2.0, 3.0), "70c": (-60.0, 100.0, 3.0),
            "27c_gmin16": (-0.3, 1.0, 3.0), "70c_gmin16": (-59.0, 98.0, 3.0)}


def test_leak_known_answer(run_folder, capsys):
    write_runs(run_folder, N_LARGER)
    bench.leak(run_folder)
    printed = figures_printed(capsys)
    assert printed["n_junction_27c_fa"] == pytest.approx(-1.0, rel=1e-6)
    assert printed["n_junction_70c_fa"] == pytest.approx(-100.0, rel=1e-6)
    assert printed["p_junction_27c_fa"] == pytest.approx(0.5, rel=1e-6)
    assert printed["p_junction_70c_fa"] == pytest.approx(40.0, rel=1e-6)
    assert printed["p_gidl_70c_fa"] == pytest.approx(18.0, rel=1e-6)
    assert printed["gate_70c_fa"] == 0
    assert printed["net_27c_fa"] == pytest.approx(17.5, rel=1e-6)
    assert printed["net_70c_fa"] == pytest.approx(-42.0, rel=1e-6)
    assert printed["junction_rise_ratio"] == pytest.approx(100.0, rel=1e-6)
    assert printed["gmin_change_pct"] == pytest.approx(1.0, rel=1e-4)
    assert printed["gmin_change_27c_pct"] == pytest.approx(40.0, rel=1e-4)


@pytest.mark.parametrize("currents,ratio,change", [(N_LARGER, 100.0, 1.0), (P_LARGER, 50.0, 2.0)])
def test_leak_judges_the_larger_junction_at_70c(run_folder, capsys, currents, ratio, change):
    write_runs(run_folder, currents)
    bench.leak(run_folder)
    printed = figures_printed(capsys)
    assert printed["junction_rise_ratio"] == pytest.approx(ratio, rel=1e-6)
    assert printed["gmin_change_pct"] == pytest.approx(change, rel=1e-4)


def test_leak_fails_on_a_missing_run(run_folder):
    write_runs(run_folder, N_LARGER)
    (run_folder / "leak_70c_gmin16.dat").unlink()
    with pytest.raises(ValueError, match="no such record"):
        bench.leak(run_folder)
    assert bench.main(["leak"]) == 1


def test_leak_fails_on_a_garbled_record(run_folder, capsys):
    write_runs(run_folder, N_LARGER)
    path = run_folder / "leak_27c.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert bench.main(["leak"]) == 1
    assert "junction_rise_ratio" not in figures_printed(capsys)


def test_leak_fails_on_a_missing_vector(run_folder):
    write_runs(run_folder, N_LARGER)
    path = run_folder / "leak_70c.dat"
    table = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row[:-1]) for row in table) + "\n")
    with pytest.raises(ValueError, match="p_igisl"):
        bench.leak(run_folder)


def test_leak_fails_outside_the_hold_state(run_folder):
    write_runs(run_folder, N_LARGER)
    hold_record(run_folder / "leak_70c.dat", *N_LARGER["70c"], vref=0.0)
    with pytest.raises(ValueError, match="not the hold state"):
        bench.leak(run_folder)


def test_leak_fails_while_still_settling(run_folder):
    write_runs(run_folder, N_LARGER)
    hold_record(run_folder / "leak_27c.dat", *N_LARGER["27c"], settle=55e-6)
    with pytest.raises(ValueError, match="not settled"):
        bench.leak(run_folder)


def test_leak_fails_when_the_devices_miss_the_ammeter(run_folder):
    write_runs(run_folder, N_LARGER)
    path = run_folder / "leak_70c.dat"
    names, *rows = [line.split() for line in path.read_text().splitlines()]
    column = names.index("p_ibs")
    for row in rows:
        row[column] = f"{-float(row[column]):.10e}"
    path.write_text("\n".join(" ".join(row) for row in [names] + rows) + "\n")
    with pytest.raises(ValueError, match="ammeter"):
        bench.leak(run_folder)


def test_leak_fails_on_a_junction_without_current_at_27c(run_folder):
    currents = dict(N_LARGER, **{"27c": (0.0, 0.5, 18.0)})
    write_runs(run_folder, currents)
    with pytest.raises(ValueError, match="no current at 27 C"):
        bench.leak(run_folder)

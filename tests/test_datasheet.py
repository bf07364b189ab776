import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def write(tmp_path, run, model=None, optional=False):
    readme = tmp_path / "README.md"
    shutil.copy(CASES / "datasheet_good" / "README.md", readme)
    argv = ["--run", str(run), "--out", str(tmp_path / "doc"), "--readme", str(readme),
            "--model", str(model or tmp_path / "no_model"), "--layout", str(ROOT / "doc" / "canvell_core.png")]
    if optional:
        argv.append("--model-optional")
    return datasheet.main(argv)


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "datasheet_good" / "run", run)
    return run


# A GOOD RUN
def test_good_run_gives_every_row(tmp_path):
    assert write(tmp_path, CASES / "datasheet_good" / "run", model=CASES / "datasheet_model") == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    corners, rows = datasheet.load_config(ROOT, datasheet.CONFIG)
    for row in rows:
        assert f"| `{row['name']}` |" in text
    lines = {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| `")}
    assert "| 14.4 us | ss |" in lines["`wake_us`"] and "| extracted | met |" in lines["`wake_us`"]
    assert "| 10 mV | tt, sigma of 3 samples |" in lines["`vref_3sigma`"]
    assert "| schematic | missed |" in lines["`sampled_noise`"]
    assert "| model | not run |" in lines["`model_agree_pct`"]
    assert "SIGNOFF PARTIAL" in text and "`signoff run signoff/canvell.toml` of " in text
    assert "estimate from `.noise`" in text
    # 72 fA for 256 us onto four 1 pF units
    assert "| tt, 70 C | 0.073 (extracted) | -72 (schematic) | 67 (schematic) | 4.608 |" in text
    assert "> | tt | 10 | 0.002 |" in text
    assert "(`signoff run signoff/canvell_core.toml`) is not run." in text


def test_plots_are_small_pngs(tmp_path):
    assert write(tmp_path, CASES / "datasheet_good" / "run", model=CASES / "datasheet_model") == 0
    for name in datasheet.PLOTS.values():
        path = tmp_path / "doc" / name
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 100_000
        assert f"]({name})" in (tmp_path / "doc" / "datasheet.md").read_text()


def test_readme_table_is_rewritten_between_its_markers(tmp_path):
    assert write(tmp_path, CASES / "datasheet_good" / "run", model=CASES / "datasheet_model") == 0
    text = (tmp_path / "README.md").read_text()
    before, rest = text.split(datasheet.RESULTS_BEGIN)
    table, after = rest.split(datasheet.RESULTS_END)
    original = (CASES / "datasheet_good" / "README.md").read_text()
    assert original.startswith(before) and original.endswith(after)
    assert "an old row" not in table
    assert "| figure | limit | netlist | tt | ss | ff |" in table
    assert "| cold wake-up to within 1 mV (us) | at most 20 | extracted | 10.3 | 14.4 | 7.6 |" in table
    assert "| VREF sigma from mismatch, fixed seeds (mV) | at most 8.333 (stretch, missed) | schematic | 10.0 |  |  |" \
        in table
    assert "verdict SIGNOFF PARTIAL" in table


# MODEL RECORDS
def test_missing_model_records_stop_the_datasheet(tmp_path, capsys):
    assert write(tmp_path, CASES / "datasheet_good" / "run") == 1
    assert "model records are missing" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_missing_model_records_are_not_run_when_optional(tmp_path):
    (tmp_path / "doc").mkdir()
    stale = tmp_path / "doc" / datasheet.PLOTS["hold"]
    stale.write_bytes(b"old")
    assert write(tmp_path, CASES / "datasheet_good" / "run", optional=True) == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "The model's records are not run." in text
    assert not stale.exists()


def test_garbled_model_record_fails(tmp_path, capsys):
    model = tmp_path / "model"
    shutil.copytree(CASES / "datasheet_model", model)
    (model / "hold_70c_tt.csv").write_text("frame,time_us,vref_v\n1,256,0.6\n2,512,x\n")
    assert write(tmp_path, CASES / "datasheet_good" / "run", model=model) == 1
    assert "hold_70c_tt.csv:3" in capsys.readouterr().err


# RUNS THAT MUST STOP
def test_extracted_bench_on_the_schematic_core_fails(tmp_path, capsys):
    assert write(tmp_path, CASES / "datasheet_schematic_core" / "run", model=CASES / "datasheet_model") == 1
    error = capsys.readouterr().err
    assert "row wake_us at tt" in error and str(Path("spec") / "wake" / "tt" / "cells.spice") in error
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_missing_values_fail(tmp_path, capsys):
    assert write(tmp_path, CASES / "datasheet_no_values" / "run", model=CASES / "datasheet_model") == 1
    assert "values.csv: missing" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    run = copy_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("14.4,us", "14.4.1,us"))
    assert write(tmp_path, run, model=CASES / "datasheet_model") == 1
    assert "values.csv:4: '14.4.1' is not a number" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path, capsys):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec" / "leak")
    assert write(tmp_path, run, model=CASES / "datasheet_model") == 1
    assert str(Path("leak") / "tt" / "cells.spice") + ": missing" in capsys.readouterr().err


def test_report_that_disagrees_with_the_values_fails(tmp_path, capsys):
    run = copy_run(tmp_path)
    report = run / "report.json"
    report.write_text(report.read_text().replace('"spec.wake_us": 14.4', '"spec.wake_us": 15.4'))
    assert write(tmp_path, run, model=CASES / "datasheet_model") == 1
    assert "spec.wake_us" in capsys.readouterr().err


def test_extracted_core_is_found_after_a_listed_schematic(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench model\n* bias_gen\n.subckt bias_gen a b\n.ends\n"
                                          f"{datasheet.EXTRACTED_LINE}\n.subckt canvell_core a b\n.ends\n")
    assert datasheet.netlist_of(tmp_path, "model") == "extracted"
    (tmp_path / "cells.spice").write_text("* The cells of bench model\n* bias_gen\n* canvell_core\n")
    assert datasheet.netlist_of(tmp_path, "model") == "schematic"


def model_cells(run, *lines):
    """The model bench's cells.spice at tt in a run tree, with the given comment lines."""
    folder = run / "spec" / "model" / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("\n".join(["* The cells of bench model", *lines]) + "\n")


def test_model_rows_are_tagged_model_but_judged_on_the_extraction(tmp_path):
    row = {"name": "model_agree_pct", "figure": "model.agree_pct"}
    model_cells(tmp_path, datasheet.EXTRACTED_LINE)
    assert datasheet.tag_value(tmp_path, row, {"where": "tt"}) == "model"
    transistor = {"name": "transistor_wake", "figure": "model.transistor_wake_us"}
    assert datasheet.tag_value(tmp_path, transistor, {"where": "tt"}) == "extracted"
    model_cells(tmp_path, "* bias_gen")
    with pytest.raises(datasheet.DatasheetError, match="row model_agree_pct at tt"):
        datasheet.tag_value(tmp_path, row, {"where": "tt"})


def test_buffer_slew_is_tagged_by_the_buffer_cell(tmp_path):
    row = {"name": "buf_slew", "figure": "model.buf_step_slew_v_per_us"}
    model_cells(tmp_path, "* vbuf", datasheet.EXTRACTED_LINE)
    assert datasheet.tag_value(tmp_path, row, {"where": "tt"}) == "schematic"
    model_cells(tmp_path, datasheet.BUFFER_LINE, datasheet.EXTRACTED_LINE)
    assert datasheet.tag_value(tmp_path, row, {"where": "tt"}) == "extracted"


# THE PROJECT'S README
def test_project_readme_holds_pins_and_result_markers():
    text = (ROOT / "README.md").read_text()
    datasheet.check_markers(ROOT / "README.md", text)
    assert "| VREF | output |" in datasheet.readme_pins(text)
    assert datasheet.hold_capacitance(ROOT / datasheet.HOLD_CAP) == pytest.approx(4e-12, rel=1e-3)


def test_core_run_beside_the_macro_is_quoted(tmp_path):
    run = copy_run(tmp_path)
    core = tmp_path / "canvell_core"
    (core / "spec").mkdir(parents=True)
    (core / "report.json").write_text('{"verdict": "PASS", "figures": {}, '
                                      '"checks": {"drc": {"status": "pass"}, "lvs": {"status": "pass"}}}')
    (core / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ncore_vbg,tt,0.600094,V,layout\n")
    assert write(tmp_path, run, model=CASES / "datasheet_model") == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "ends SIGNOFF PASS, with drc, lvs passed" in text
    assert "0.6001 V at tt (extracted)" in text

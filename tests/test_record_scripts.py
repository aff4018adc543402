import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(f"cz_{name}", ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


crossings = load("crossings")
results = load("results")


# crossings printout

def test_crossings_reads_figures_and_rows():
    text = "\n".join([
        "correct sf_cold: range_mv=12.823, vds_follower_mv=256.73",
        "loop sf_cold: f_cross=1.27e+05..1.05e+06, pm_deg=77.587",
        "row loop_stability, met on the schematic: 77.5873 deg (at least 60) at sf_cold",
        "Not a sign-off.",
    ])
    figures, rows = crossings.parse_output(text)
    assert figures[("correct", "sf_cold")]["vds_follower_mv"] == "256.73"
    assert figures[("loop", "sf_cold")]["f_cross"] == "1.27e+05..1.05e+06"
    assert rows == [("loop_stability", "met on the schematic", "77.5873 deg (at least 60) at sf_cold")]


def test_crossings_cell_without_value():
    assert crossings.cell({}, "loop", "sf_cold", "pm_deg", "{:.1f}") == "no value"


# results from a run folder

def make_run(tmp_path, logs):
    for config in results.CONFIGS:
        folder = tmp_path / "signoff" / config
        (folder / "spec").mkdir(parents=True)
        report = {"version": "x", "checks": {"spec": {"items": [
            {"name": "settling", "status": "pass", "text": ""},
            {"name": "settling/schematic", "status": "pass", "text": "0.2 us (at most 5) at tt"},
        ]}, "lvs": {"status": "pass"}}}
        (folder / "report.json").write_text(json.dumps(report))
        (folder / "spec" / "values.csv").write_text(
            "row,where,value,unit,netlist\nsettling,tt,0.2,us,schematic\nsettling,ss_cold,0.3,us,schematic\n")
    for (bench, where), text in logs.items():
        run = tmp_path / "signoff" / "catchzero" / "spec" / bench / where
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)
    return results.Run(tmp_path, None)


def test_results_fills_figures(tmp_path):
    run = make_run(tmp_path, {
        ("correct", "tt"): "vds_follower_mv = 724\n",
        ("correct", "ss_cold"): "vds_follower_mv = 456.5\n",
        ("correct", "tt_sample_1"): "vds_follower_mv = 100\n",
    })
    assert results.fill("{min:correct.vds_follower_mv}", run) == "456.5 (ss_cold)"
    assert results.fill("{max:correct.vds_follower_mv@samples}", run) == "100 (tt sample 1)"
    assert results.fill("{at:correct.vds_follower_mv@tt}", run) == "724"
    assert results.fill("{row:settling}", run) == "0.2 to 0.3 us"
    assert results.fill("{check:cz_array.lvs}", run) == "pass"


def test_results_missing_figure_fails(tmp_path):
    run = make_run(tmp_path, {})
    with pytest.raises(results.ResultsError):
        results.fill("{min:correct.vds_follower_mv}", run)
    with pytest.raises(results.ResultsError):
        results.fill("{ci:minutes}", run)


def test_results_missing_report_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.Run(tmp_path, None)


def test_results_splice_replaces_the_old_block(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("head\n<!-- generated: results begin -->\n<!-- generated: results end -->\ntail\n")
    results.splice(page, "results", "first run")
    results.splice(page, "results", "second run")
    assert page.read_text() == (
        "head\n<!-- generated: results begin -->\nsecond run\n<!-- generated: results end -->\ntail\n")

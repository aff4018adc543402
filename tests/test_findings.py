import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import results  # noqa: E402

FINDINGS_TEXT = (ROOT / "doc" / "findings.toml").read_text()
FINDINGS = tomllib.loads(FINDINGS_TEXT)["finding"]
CI_LOG = "171 passed in 3.91s\nCI used 97.3 core-minutes in 58.1 wall minutes\n"


def placeholders(findings):
    return [match.groups() for finding in findings for match in results.PLACEHOLDER.finditer(finding["result"])]


def make_checkout(tmp_path, drop=()):
    """A checkout whose made-up run holds every row, figure, fault, check and pending key that the findings name."""
    checkout = tmp_path / "checkout"
    (checkout / "doc").mkdir(parents=True)
    (checkout / "signoff").mkdir()
    shutil.copy(ROOT / "README.md", checkout / "README.md")
    for name in ("design_review.rst", "findings.toml"):
        shutil.copy(ROOT / "doc" / name, checkout / "doc" / name)

    rows, faults, checks, pending = set(), {}, {}, set()
    for kind, argument in placeholders(FINDINGS):
        key, _, scope = argument.partition("@")
        if key in drop:
            continue
        if kind == "row":
            rows.add(key)
        elif kind in ("fault", "check"):
            config, _, name = key.partition(".")
            (faults if kind == "fault" else checks).setdefault(config, set()).add(name)
        elif kind == "pending":
            pending.add(key)
        elif kind in ("min", "max", "absmax", "range", "at"):
            bench, _, figure = key.partition(".")
            for where, value in (("tt", 1.0), ("ss_cold", 2.0), ("tt_sample_1", -3.0)):
                log = checkout / "build" / "signoff" / "catchzero" / "spec" / bench / where / "run.log"
                log.parent.mkdir(parents=True, exist_ok=True)
                with open(log, "a") as handle:
                    handle.write(f"{figure} = {value}\n")
    (checkout / "signoff" / "pending").write_text("".join(f"{key}  not built yet\n" for key in sorted(pending)))

    for config in results.CONFIGS:
        folder = checkout / "build" / "signoff" / config
        (folder / "spec").mkdir(parents=True, exist_ok=True)
        lines = ["row,where,value,unit,netlist"]
        if config == "catchzero":
            lines += [f"{row},{where},{value},LSB,schematic" for row in sorted(rows)
                      for where, value in (("tt", 0.01), ("ss_cold", 0.015))]
        (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
        report = {"version": "test", "checks": {
            "spec": {"status": "pass", "items": [{"name": row, "status": "pass", "text": "met"} for row in sorted(rows)]
                     if config == "catchzero" else []},
            "faults": {"status": "pass", "items": [{"name": name, "status": "pass", "text": "caught"}
                                                   for name in sorted(faults.get(config, ()))]}}}
        for name in checks.get(config, ()):
            report["checks"][name] = {"status": "pass", "items": []}
        (folder / "report.json").write_text(json.dumps(report))
    (checkout / "build" / "ci.log").write_text(CI_LOG)

    identity = ["-c", "user.name=catchzero tests", "-c", "user.email=tests@localhost"]
    for command in (["init", "-q"], ["add", "-A"], [*identity, "commit", "-q", "-m", "made-up checkout"]):
        subprocess.run(["git", "-C", str(checkout), *command], check=True, capture_output=True)
    return checkout


def run_results(checkout):
    here = Path.cwd()
    os.chdir(checkout)
    try:
        return results.main(["--build", "build", "--ci-log", "build/ci.log", "--command", ".ci/run"])
    finally:
        os.chdir(here)


def test_findings_are_numbered_in_order_and_complete():
    assert [finding["number"] for finding in FINDINGS] == list(range(1, 42))
    assert {finding["number"] for finding in FINDINGS if finding["table"] == "third"} == set(range(23, 33))
    assert {finding["number"] for finding in FINDINGS if finding["table"] == "fourth"} == set(range(33, 42))
    for finding in FINDINGS:
        assert {"table", "number", "severity", "case", "fix", "covered", "result"} <= set(finding)
        assert finding["severity"] in ("high", "medium", "low")


def test_third_table_is_written_from_a_run(tmp_path):
    checkout = make_checkout(tmp_path)
    assert run_results(checkout) == 0
    review = (checkout / "doc" / "design_review.rst").read_text()
    third = review.split("generated: third table begin")[1].split("generated: third table end")[0]
    assert re.search(r"^   \* - 23$", third, re.M) and re.search(r"^   \* - 32$", third, re.M)
    assert "the fault is caught" in third
    assert "used 97.3 core-minutes in 58.1 wall minutes" in third
    assert "and the truncating search is caught" in " ".join(third.split())
    assert "{" not in third
    readme = (checkout / "README.md").read_text()
    assert "`.ci/run` took 58.1 minutes and used 97.3 core-minutes on a clean clone." in readme


def test_fourth_table_is_written_from_a_run(tmp_path):
    checkout = make_checkout(tmp_path)
    assert run_results(checkout) == 0
    review = (checkout / "doc" / "design_review.rst").read_text()
    fourth = review.split("generated: fourth table begin")[1].split("generated: fourth table end")[0]
    assert re.search(r"^   \* - 33$", fourth, re.M) and re.search(r"^   \* - 41$", fourth, re.M)
    assert "On the model the search leaves 0.01 to 0.015 LSB" in " ".join(fourth.split())
    assert "The lock check is pass for the whole DAC" in fourth
    assert "{" not in fourth


def test_fourth_table_rows_and_figures_are_configured():
    rows, figures = set(), set()
    for path in (ROOT / "signoff").glob("*.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows.add(row["name"])
            figures.add(row.get("figure"))
    for kind, argument in placeholders([finding for finding in FINDINGS if finding["table"] == "fourth"]):
        key = argument.partition("@")[0]
        if kind == "row":
            assert key in rows
        elif kind in ("min", "max", "absmax", "range", "at"):
            assert key in figures


def test_results_refuse_a_tree_with_uncommitted_changes(tmp_path, capsys):
    checkout = make_checkout(tmp_path)
    (checkout / "README.md").write_text((checkout / "README.md").read_text() + "\nan output may differ\n")
    before = (checkout / "doc" / "design_review.rst").read_text()
    (checkout / "doc" / "findings.toml").write_text(FINDINGS_TEXT + "\n# an edit\n")
    assert run_results(checkout) == 1
    assert "uncommitted changes to doc/findings.toml" in capsys.readouterr().err
    assert (checkout / "doc" / "design_review.rst").read_text() == before

    (checkout / "doc" / "findings.toml").write_text(FINDINGS_TEXT)
    assert run_results(checkout) == 0


@pytest.mark.parametrize("missing, message", [
    ("superposition_check", "no value of row superposition_check"),
    ("vi_ratio", "no value of row vi_ratio"),
    ("catchzero.thermometer_gate_takes_lower_bit", "no fault thermometer_gate_takes_lower_bit"),
    ("catchzero.search_truncates", "no fault search_truncates"),
])
def test_third_table_fails_on_what_the_run_did_not_make(tmp_path, capsys, missing, message):
    checkout = make_checkout(tmp_path, drop=(missing,))
    before = (checkout / "doc" / "design_review.rst").read_text()
    assert run_results(checkout) == 1
    assert message in capsys.readouterr().err
    assert (checkout / "doc" / "design_review.rst").read_text() == before


def test_pending_key_must_be_in_the_pending_list():
    run = results.Run.__new__(results.Run)
    run.pending = {"range_change_lsb"}
    assert results.fill("{pending:range_change_lsb}", run) == "range_change_lsb"
    with pytest.raises(results.ResultsError, match="offset_search is not in signoff/pending"):
        results.fill("{pending:offset_search}", run)


def test_ci_figures_from_either_closing_line(tmp_path):
    run = results.Run.__new__(results.Run)
    run.ci_log = CI_LOG
    assert results.fill("{ci:core_minutes} and {ci:minutes}", run) == "97.3 and 58.1"
    run.ci_log = "CI used 97.3 core-minutes and 58.1 wall minutes\n"
    assert results.fill("{ci:minutes}", run) == "58.1"
    run.ci_log = "CI took 33 minutes\n"
    assert results.fill("{ci:minutes}", run) == "33"
    with pytest.raises(results.ResultsError, match="no core-minutes"):
        results.fill("{ci:core_minutes}", run)
    with pytest.raises(results.ResultsError, match="unknown placeholder"):
        results.fill("{ci:hours}", run)

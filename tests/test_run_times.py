import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "run_times.py"
sys.path.insert(0, str(SCRIPT.parent))
import run_times  # noqa: E402


def run_folder(folder, start, end, extra=()):
    folder.mkdir(parents=True)
    for name, stamp in (("run.log.cmd", start), ("run.log", end), *extra):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))


def test_bench_and_fault_minutes(tmp_path):
    config = tmp_path / "catchzero"
    run_folder(config / "spec" / "transfer" / "tt", 1000, 1060)
    run_folder(config / "spec" / "transfer" / "tt_sample_1", 2000, 2030, [("post.log", 2090)])
    run_folder(config / "spec" / "correct" / "tt", 500, 512)
    run_folder(config / "faults" / "broken" / "run" / "spec" / "transfer" / "ss_cold", 0, 120)
    table = run_times.times(config)
    assert table[("bench", "transfer")] == (2, pytest.approx(150.0))
    assert table[("bench", "correct")] == (1, pytest.approx(12.0))
    assert table[("fault", "broken")] == (1, pytest.approx(120.0))


def test_linked_file_from_the_build_is_left_out(tmp_path):
    config = tmp_path / "catchzero"
    folder = config / "spec" / "search_fine" / "tt"
    run_folder(folder, 1000, 1030)
    built = tmp_path / "search_bench.vvp"
    built.write_text("x\n")
    os.utime(built, (10, 10))
    (folder / "cosim123").symlink_to(built)
    assert run_times.times(config)[("bench", "search_fine")] == (1, pytest.approx(30.0))


def test_missing_spec_fails(tmp_path):
    with pytest.raises(run_times.TimesError, match="missing"):
        run_times.times(tmp_path / "nothing")


def test_run_folder_with_one_file_fails(tmp_path):
    folder = tmp_path / "catchzero" / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("x\n")
    with pytest.raises(run_times.TimesError, match="fewer than two files"):
        run_times.times(tmp_path / "catchzero")


def test_script_prints_total(tmp_path):
    config = tmp_path / "catchzero"
    run_folder(config / "spec" / "settling" / "tt", 0, 90)
    run_folder(config / "faults" / "swapped" / "run" / "spec" / "settling" / "tt", 0, 30)
    result = subprocess.run([sys.executable, str(SCRIPT), str(config)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "In all 2.0 core-minutes in 2 runs (1 of them fault reruns)." in result.stdout
    assert "swapped (fault)" in result.stdout


def test_script_fails_on_missing_folder(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr

#!/usr/bin/env python3
"""Minutes of each bench and fault of sign-off runs, from the times of their run folders' files."""

import argparse
import sys
from pathlib import Path


class TimesError(Exception):
    pass


def folder_seconds(folder):
    """From the first file written in a run folder to the last one, in seconds.

    Links are left out: a run links files made before it (d_cosim's compiled
    Verilog), whose times would stretch the run back to the build.
    """
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    if len(times) < 2:
        raise TimesError(f"{folder}: fewer than two files, so no time")
    return max(times) - min(times)


def run_folders(spec):
    """(bench, run folder) for every run of a sign-off run's spec folder."""
    if not spec.is_dir():
        raise TimesError(f"{spec} is missing")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise TimesError(f"{bench}: no run folders")
        for run in runs:
            yield bench.name, run


def times(config_folder):
    """{(part, name): (runs, seconds)}, part being "bench" or "fault"."""
    config_folder = Path(config_folder)
    table = {}

    def add(key, seconds):
        runs, total = table.get(key, (0, 0.0))
        table[key] = (runs + 1, total + seconds)

    for bench, run in run_folders(config_folder / "spec"):
        add(("bench", bench), folder_seconds(run))

    faults = config_folder / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            spec = [path for path in fault.rglob("spec") if path.is_dir()]
            if not spec:
                add(("fault", fault.name), folder_seconds(fault))
                continue
            for _, run in run_folders(spec[0]):
                add(("fault", fault.name), folder_seconds(run))
    return table


def rst_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Configuration", "     - Bench or fault", "     - Runs", "     - Core-minutes"]
    for config, kind, name, runs, seconds in rows:
        lines += [f"   * - {config}", f"     - {name}{' (fault)' if kind == 'fault' else ''}",
                  f"     - {runs}", f"     - {seconds / 60:.1f}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="build/signoff/NAME of each configuration")
    args = parser.parse_args(argv)

    rows = []
    try:
        for folder in args.folders:
            for (kind, name), (runs, seconds) in sorted(times(folder).items()):
                rows.append((folder.name, kind, name, runs, seconds))
    except (TimesError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1

    print(rst_table(rows))
    total = sum(row[4] for row in rows)
    print(f"\nIn all {total / 60:.1f} core-minutes in {sum(row[3] for row in rows)} runs "
          f"({sum(row[3] for row in rows if row[1] == 'fault')} of them fault reruns).")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Write the README's results table and the design review's results from the last sign-off run."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import generated  # noqa: E402

NUMBER = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
PLACEHOLDER = re.compile(r"\{(\w+):([^{}]+)\}")
CI_USED = re.compile(r"CI used ([\d.]+) core-minutes (?:in|and) ([\d.]+) wall minutes(?: on (\d+) cores)?")
STRETCH = re.compile(r"^stretch row (\w+), ([^:]+): (.+)$")
CI_TOOK = re.compile(r"CI took (\d+) minutes")


class ResultsError(Exception):
    pass


def pending_keys(text):
    """The keys of a pending list, one an entry at the start of its line."""
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith(("#", " "))}


def configs_of(checkout):
    """The sign-off configurations of a checkout, the whole DAC first."""
    names = sorted(path.stem for path in (Path(checkout) / "signoff").glob("*.toml")
                   if not path.name.endswith(".limits.toml"))
    return tuple(sorted(names, key=lambda name: name != "catchzero"))


CONFIGS = configs_of(ROOT)


class Run:
    """What one sign-off run of each configuration left in its build folder."""

    def __init__(self, build, ci_log, configs=CONFIGS):
        self.configs = tuple(configs)
        self.reports = {}
        self.values = {}
        self.figures = {}
        for config in self.configs:
            folder = build / "signoff" / config
            report = folder / "report.json"
            if not report.exists():
                raise ResultsError(f"{report} is missing: run signoff run signoff/{config}.toml first")
            self.reports[config] = json.loads(report.read_text())
            if "spec" not in self.reports[config]["checks"]:
                raise ResultsError(f"{report} has no spec check: the run was partial")
            with open(folder / "spec" / "values.csv") as handle:
                for line in csv.DictReader(handle):
                    self.values.setdefault(line["row"], []).append(line)
            for log in sorted((folder / "spec").glob("*/*/*.log")):
                bench, where = log.parent.parent.name, log.parent.name.replace("_sample_", " sample ")
                for text in log.read_text(errors="replace").splitlines():
                    match = NUMBER.match(text)
                    if match:
                        self.figures.setdefault((bench, match.group(1)), {})[where] = float(match.group(2))
        self.ci_log = ci_log.read_text(errors="replace") if ci_log else ""
        pending = Path(build).resolve().parent / "signoff" / "pending"
        self.pending = pending_keys(pending.read_text()) if pending.exists() else set()

    def item(self, config, name):
        for entry in self.reports[config]["checks"]["spec"]["items"]:
            if entry["name"] == name:
                return entry
        return None

    def row_items(self, config):
        """Each row's verdict, with the text of its worst value."""
        items = self.reports[config]["checks"]["spec"]["items"]
        rows = []
        for entry in items:
            name = entry["name"]
            if "/" in name or name == "corners":
                continue
            detail = next((other for other in items if other["name"].startswith(name + "/")), None)
            rows.append((name, entry, detail))
        return rows

    def stretch_rows(self, config):
        """The stretch rows, which the report gives as notes of its spec check."""
        rows = []
        for note in self.reports[config]["checks"]["spec"].get("notes", []):
            if not note.startswith("stretch row "):
                continue
            match = STRETCH.match(note)
            if not match:
                raise ResultsError(f"{config}: unparsed stretch note: {note}")
            rows.append(match.groups())
        return rows

    def figure(self, key, scope):
        bench, _, name = key.partition(".")
        runs = self.figures.get((bench, name))
        if not runs:
            raise ResultsError(f"no figure {key} in the run logs")
        if scope == "samples":
            runs = {where: value for where, value in runs.items() if "sample" in where}
        elif scope == "corners":
            runs = {where: value for where, value in runs.items() if "sample" not in where}
        elif scope:
            if scope not in runs:
                raise ResultsError(f"no figure {key} at {scope}")
            runs = {scope: runs[scope]}
        if not runs:
            raise ResultsError(f"no figure {key} over {scope}")
        return runs

    def report(self, config):
        if config not in self.reports:
            raise ResultsError(f"no {config} report in the run (configurations: {', '.join(self.configs)})")
        return self.reports[config]

    def row(self, name):
        values = self.values.get(name)
        if not values:
            raise ResultsError(f"no value of row {name} in values.csv")
        return values


def number(value):
    return f"{value:.4g}"


def fill(template, run):
    """Replace each {kind:argument} with a value of the run."""

    def replace(match):
        kind, argument = match.groups()
        key, _, scope = argument.partition("@")
        if kind in ("min", "max", "absmax", "at"):
            runs = run.figure(key, scope or ("" if kind == "at" else "corners"))
            if kind == "at":
                return number(next(iter(runs.values())))
            if kind == "min":
                where = min(runs, key=runs.get)
            elif kind == "max":
                where = max(runs, key=runs.get)
            else:
                where = max(runs, key=lambda place: abs(runs[place]))
            return f"{number(runs[where])} ({where})"
        if kind == "range":
            runs = run.figure(key, scope or "corners")
            return f"{number(min(runs.values()))} to {number(max(runs.values()))}"
        if kind == "row":
            values = run.row(key)
            numbers = [float(line["value"]) for line in values]
            unit = values[0]["unit"]
            low, high = min(numbers), max(numbers)
            text = number(low) if low == high else f"{number(low)} to {number(high)}"
            return f"{text} {unit}".strip()
        if kind == "fault":
            config, _, name = key.partition(".")
            checks = run.report(config)["checks"].get("faults")
            entry = next((item for item in (checks or {}).get("items", []) if item["name"] == name), None)
            if entry is None:
                raise ResultsError(f"no fault {name} in the {config} report")
            return "caught" if entry["status"] == "pass" else f"not caught ({entry['text']})"
        if kind == "check":
            config, _, name = key.partition(".")
            entry = run.report(config)["checks"].get(name)
            if entry is None:
                raise ResultsError(f"no check {name} in the {config} report")
            return entry["status"]
        if kind == "ci":
            used = CI_USED.search(run.ci_log)
            if key == "core_minutes":
                if not used:
                    raise ResultsError("the CI log gives no core-minutes")
                return used.group(1)
            if key == "minutes":
                took = CI_TOOK.search(run.ci_log)
                if not (used or took):
                    raise ResultsError("the CI log gives no time")
                return used.group(2) if used else took.group(1)
            if key == "tests":
                found = re.search(r"^(\d+ passed.*?) in ", run.ci_log, re.M)
                if not found:
                    raise ResultsError("the CI log gives no pytest summary")
                return found.group(1).strip("= ")
        if kind == "pending":
            if key not in run.pending:
                raise ResultsError(f"{key} is not in signoff/pending")
            return key
        raise ResultsError(f"unknown placeholder {match.group(0)}")

    return PLACEHOLDER.sub(replace, template)


def readme_table(run, stamp):
    lines = [stamp]
    used = CI_USED.search(run.ci_log)
    if used:
        cores = f" on {used.group(3)} cores" if used.group(3) else ""
        lines[0] += (f" `.ci/run` took {fill('{ci:minutes}', run)} minutes and used "
                     f"{fill('{ci:core_minutes}', run)} core-minutes{cores} on a clean clone.")
    elif run.ci_log:
        lines[0] += f" `.ci/run` took {fill('{ci:minutes}', run)} minutes on a clean clone."
    lines += ["", "| Configuration | Row | Verdict | Worst, limit and where |", "|---|---|---|---|"]
    for config in run.configs:
        for name, entry, detail in run.row_items(config):
            verdict = entry["status"]
            if entry.get("pending"):
                verdict += " (pending)"
            text = (detail or entry)["text"].replace("|", "/")
            lines.append(f"| {config} | {name} | {verdict} | {text} |")
        for name, state, text in run.stretch_rows(config):
            lines.append(f"| {config} | {name} | stretch, {state} | {text.replace('|', '/')} |")

    lines += ["", "| Configuration | Check | Verdict | Items |", "|---|---|---|---|"]
    for config in run.configs:
        for name, check in run.reports[config]["checks"].items():
            if name == "spec":
                continue
            items = "; ".join(f"{item['name']}: {item['status']}" for item in check.get("items", []))
            lines.append(f"| {config} | {name} | {check['status']} | {items.replace('|', '/')} |")

    figures = [(config, name, entry) for config in run.configs
               for name, entry in run.reports[config].get("figures", {}).items()
               if not name.startswith("spec.")]
    if figures:
        lines += ["", "| Configuration | Figure | Value |", "|---|---|---|"]
        for config, name, entry in figures:
            value = entry["value"] if isinstance(entry, dict) else entry
            text = f"{value:.6g}" if isinstance(value, (int, float)) else str(value)
            lines.append(f"| {config} | {name} | {text} |")
    return "\n".join(lines)


def indent(text, first, rest):
    words = text.split()
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > 78 and line.strip() not in ("*", "-", "* -"):
            lines.append(line)
            line = rest
        line += ("" if line.endswith(" ") else " ") + word
    lines.append(line)
    return "\n".join(lines)


def review_table(findings, run):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 4 8 30 26 22 20", "",
             "   * - #", "     - Severity", "     - Failing case", "     - Fix", "     - Covered by", "     - Result"]
    for finding in findings:
        lines.append(f"   * - {finding['number']}")
        for key in ("severity", "case", "fix", "covered"):
            lines.append(indent(finding[key], "     - ", "       "))
        lines.append(indent(fill(finding["result"], run), "     - ", "       "))
    return "\n".join(lines)


def splice(path, name, block):
    text = path.read_text()
    begin = f"generated: {name} begin"
    end = f"generated: {name} end"
    # the marker lines are matched within their line, so a rerun replaces the old block
    pattern = re.compile(rf"(^[^\n]*{re.escape(begin)}[^\n]*\n)(.*?)(^[^\n]*{re.escape(end)}[^\n]*$)", re.S | re.M)
    if not pattern.search(text):
        raise ResultsError(f"{path} has no '{begin}' and '{end}' markers")
    path.write_text(pattern.sub(lambda match: match.group(1) + block + "\n" + match.group(3), text, count=1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder of the run")
    parser.add_argument("--ci-log", type=Path, help="the output of .ci/run, for its time and tests")
    parser.add_argument("--command", default="signoff run", help="the command that made the run")
    args = parser.parse_args(argv)

    checkout = args.build.resolve().parent
    outputs = [Path("README.md"), Path("doc/design_review.rst")]
    try:
        generated.require_committed(Path.cwd(), outputs, "make results")
        commit = generated.require_committed(checkout, outputs, "make results")
    except generated.GeneratedError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    command = generated.shown_argument(args.command, checkout)

    try:
        run = Run(args.build, args.ci_log)
        with open("doc/findings.toml", "rb") as handle:
            findings = tomllib.load(handle)["finding"]
        version = run.reports["catchzero"].get("version", "")
        stamp = (f"Written by `make results` (scripts/results.py) from the run of `{command}` "
                 f"at commit {commit}, signoff {version}.")
        # every table is filled before any is written, so a missing value leaves both files as they were
        blocks = [(outputs[0], "results", readme_table(run, stamp))]
        for table in dict.fromkeys(finding["table"] for finding in findings):
            rows = [finding for finding in findings if finding["table"] == table]
            blocks.append((outputs[1], f"{table} table",
                           stamp.replace("`", "``") + "\n\n" + review_table(rows, run)))
        for path, name, block in blocks:
            splice(path, name, block)
    except (ResultsError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print(f"results: README.md and doc/design_review.rst written from commit {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from the last sign-off run of every configuration."""

import argparse
import csv
import hashlib
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "measure"))

import drift  # noqa: E402
import generated  # noqa: E402
import plots  # noqa: E402
import results  # noqa: E402
import route_caps  # noqa: E402

MODEL_BENCHES = ("model",)
BRIDGE_OHM = 2.5e3
YIELD_HEADER = ["corner", "draws", "yield_pct", "missing_code_draws", "dnl_fail_draws", "inl_fail_draws",
                "correction_fail_draws", "dnl_median_lsb", "dnl_max_lsb"]
YIELD_DNL_HEADER = ["corner", "dnl_low_lsb", "dnl_high_lsb", "draws"]
PLOTS = ("datasheet_transfer.png", "datasheet_linearity.png", "datasheet_noise.png", "datasheet_settling.png",
         "datasheet_glitch.png", "datasheet_temperature.png", "datasheet_yield_dnl.png", "datasheet_search.png",
         "datasheet_search_residuals.png")
BLOCK_MARKER = re.compile(r"^%%(\w+)%%$", re.M)
STRETCH_MISSED = re.compile(r"stretch row (\w+), missed on the \w+: (.*)")


class DatasheetError(Exception):
    pass


@dataclass
class Entry:
    parameter: str
    conditions: str
    key: str
    unit: str = ""


SECTIONS = {
    "static": [
        Entry("Correctable offset", "coarse, smaller of V(255) and -V(0), in transient", "correct.range_mv"),
        Entry("Full scale, code 255", "coarse", "transfer.fs_pos_mv"),
        Entry("Full scale, code 0", "coarse", "transfer.fs_neg_mv"),
        Entry("Full scale, code 255", "fine", "transfer.fs_fine_pos_mv", "mV"),
        Entry("Full scale, code 0", "fine", "transfer.fs_fine_neg_mv", "mV"),
        Entry("Step (LSB)", "coarse, span over 255", "transfer.lsb_coarse_uv", "uV"),
        Entry("Step (LSB)", "fine, span over 255", "transfer.lsb_fine_uv", "uV"),
        Entry("Coarse-to-fine span ratio", "", "transfer.range_ratio"),
        Entry("Largest DNL", "coarse", "transfer.dnl_coarse_lsb"),
        Entry("Largest DNL", "fine", "transfer.dnl_fine_lsb"),
        Entry("Largest INL", "coarse, end-point line", "transfer.inl_coarse_lsb"),
        Entry("Largest INL", "fine, end-point line", "transfer.inl_fine_lsb"),
        Entry("Missing codes", "both ranges", "transfer.missing_codes"),
        Entry("Largest DNL of the field alone", "worse range, from the cell currents", "array.dnl_lsb"),
    ],
    "dynamic": [
        Entry("Settling", "coarse, code 0 to 255 and back, to 0.5 LSB", "settling.settle_us"),
        Entry("Settling", "fine, code 0 to 255 and back, to 0.5 LSB", "settling.settle_fine_us"),
        Entry("Major-carry glitch area", "coarse, code 127 to 128 and back, worse direction", "glitch.area_pvs"),
        Entry("Major-carry glitch peak", "the same steps", "glitch.peak_uv", "uV"),
        Entry("Range-change excursion", "code 200, either direction", "range_change.excursion_mv"),
        Entry("Range-change settling", "code 200, to 0.5 LSB of the new range", "range_change.settle_us"),
        Entry("Start-up, 10 us vdd ramp", "from vdd at 90%, code 255, worse range", "startup.settle_us"),
        Entry("Start-up, 1 us vdd ramp", "from the end of the ramp, code 255, worse range", "ramp.settle_fast_us"),
        Entry("Start-up, 1 ms vdd ramp", "from the end of the ramp, code 255, worse range", "ramp.settle_slow_us"),
    ],
    "power": [
        Entry("Noise", "10 Hz to 10 kHz, code 255, coarse", "noise.vn_uv"),
        Entry("Noise", "10 Hz to 10 kHz, code 255, fine", "noise.vn_fine_255_uv", "uV rms"),
        Entry("Supply current", "vdd pin, code 255 with a mid-scale excursion", "supply.idd_ua"),
        Entry("vref load", "DC, vref 1.1 V to 1.3 V, codes 0 and 255", "reference.vref_load_ua"),
        Entry("Full scale over vref", "coarse, code 255, over the vref pin voltage at 1.2 V",
              "reference.fs_per_vref_1200", "mV/V"),
        Entry("Full scale over vref, change", "vref 1.1 V and 1.3 V against 1.2 V", "reference.tracking_ppm"),
        Entry("Phase margin, V-to-I loop", "worse range", "loop.pm_deg"),
        Entry("Phase margin, gate-line loop", "worse range", "loop.mirror_pm_deg"),
        Entry("Supply rejection", "DC, DAC's vdd to bridge voltage, code 255, coarse", "supply_rejection.rejection_dc_db"),
        Entry("Supply rejection", "1 kHz, the same", "supply_rejection.rejection_1khz_db", "dB"),
        Entry("Supply current, vref at 0 V", "code 255, coarse, mean from 30 us to 50 us after the pull", "power_down.idd_off_na"),
        Entry("Recovery after vref returns", "to 0.5 LSB of code 255, coarse", "power_down.recovery_us"),
    ],
    "search": [
        Entry("Residual", "+2.2 mV of bridge offset, ends in fine", "search_fine.residual_lsb"),
        Entry("Clock cycles to done", "+2.2 mV, coarse then fine", "search_fine.cycles", "cycles"),
        Entry("Residual", "-10 mV of bridge offset, coarse", "search_coarse.residual_lsb"),
        Entry("Clock cycles to done", "-10 mV, coarse only", "search_coarse.cycles", "cycles"),
        Entry("Largest residual", "either side of every decision threshold, 22 draws a corner",
              "model.search_residual_lsb"),
        Entry("Cases beyond the range not ending at code 0 or 255", "0.2 mV grid to +-16 mV",
              "model.search_outside_failures", "cases"),
        Entry("Setup slack", "1 MHz clock, slow and fast Liberty, 5% derate", "search_flow.setup_slack_ns"),
        Entry("Hold slack", "the same", "search_flow.hold_slack_ns"),
    ],
}
VREF_LEVELS = (1100, 1200, 1300)
BLOCK_NAMES = {"cz_array": "the current-cell field"}


DEVICE = re.compile(r"^[xX]\S*\s.*?\bsky130_fd_pr__(\w+)\s(.*)$")
PARAMETER = re.compile(r"\b([WLwl])\s*=\s*([0-9.]+)(?=\s|$)")


def device_area(path):
    """Summed gate, resistor body and MIM plate area of a SPICE netlist, or None if it has no kit devices."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise DatasheetError(f"cannot read {path}: {failure.strerror}")
    total, found = 0.0, False
    for line in text.splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        device, rest = match.groups()
        sizes = {name.upper(): value for name, value in PARAMETER.findall(rest)}
        width = re.search(r"res_\w+_(\d+)p(\d+)$", device)
        if width and "W" not in sizes:
            sizes["W"] = f"{width.group(1)}.{width.group(2)}"
        if "W" not in sizes or "L" not in sizes:
            raise DatasheetError(f"{path}: no W and L on {line.split()[0]}")
        total += float(sizes["W"]) * float(sizes["L"])
        found = True
    return total if found else None


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def load_config(path, checkout):
    """The kind, rows, corners, benches, cells and library of a configuration with its includes."""
    merged = {"kind": None, "spec": [], "corner": [], "bench": [], "cell": [], "library": {}}
    pending = [path]
    while pending:
        current = checkout / pending.pop()
        try:
            with open(current, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {current}: {error}")
        for key in ("spec", "corner", "bench", "cell"):
            merged[key] += data.get(key, [])
        for name, value in data.get("library", {}).items():
            merged["library"].setdefault(name, value)
        merged["kind"] = merged["kind"] or data.get("kind")
        if "include" in data:
            pending.append(data["include"])
    return merged


def layout_of(config, cell):
    """The layout that a configuration gives a cell, or "" when it has none."""
    own = next((entry for entry in config["cell"] if entry.get("name") == cell), {})
    layout = own["layout"] if "layout" in own else config["library"].get("layout", "")
    return layout.replace("{cell}", cell) if layout else ""


def drawn_blocks(configs):
    """Configurations of kind analog that draw their cell, with that cell's name."""
    drawn = {}
    for name, config in configs.items():
        cells = config["library"].get("cells", [])
        cell = cells[0] if name not in cells and len(cells) == 1 else name
        if config["kind"] == "analog" and layout_of(config, cell):
            drawn[name] = cell
    return drawn


def git(checkout, *arguments, binary=False):
    done = subprocess.run(["git", "-C", str(checkout), *arguments], capture_output=True, text=not binary)
    if done.returncode != 0:
        return None
    return done.stdout


def read_table(path, header, kinds, what):
    """Comment lines and typed rows of a generated CSV file, checked against its header."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path} is missing or unreadable ({error.strerror}): {what}")
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [(number, line) for number, line in enumerate(lines, start=1)
            if line.strip() and not line.startswith("#")]
    if not comments:
        raise DatasheetError(f"{path} has no '#' lines naming its generator, commit and command")
    if not body:
        raise DatasheetError(f"{path} has no header row")
    found = next(csv.reader([body[0][1]]))
    if found != header:
        raise DatasheetError(f"{path}:{body[0][0]}: header {','.join(found)} is not {','.join(header)}")
    rows = []
    for number, line in body[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields where {len(header)} were expected")
        row = {}
        for name, kind, text in zip(header, kinds, fields):
            try:
                row[name] = kind(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {name} is not a {kind.__name__}: {text!r}")
        rows.append((number, row))
    if not rows:
        raise DatasheetError(f"{path} has a header and no rows")
    return comments, rows


def read_yield(yield_path, histogram_path):
    """The yield table and the largest-DNL histogram of the model's mismatch draws."""
    what = "the model's yield estimate writes it"
    comments, rows = read_table(yield_path, YIELD_HEADER, [str, int] + [float] + [int] * 4 + [float] * 2, what)
    table = {}
    for number, row in rows:
        where = f"{yield_path}:{number}"
        if row["corner"] in table:
            raise DatasheetError(f"{where}: corner {row['corner']} comes twice")
        if row["draws"] <= 0:
            raise DatasheetError(f"{where}: no draws")
        if not 0 <= row["yield_pct"] <= 100:
            raise DatasheetError(f"{where}: yield {row['yield_pct']} % is outside 0 to 100")
        for name in YIELD_HEADER[3:7]:
            if not 0 <= row[name] <= row["draws"]:
                raise DatasheetError(f"{where}: {name} is {row[name]} of {row['draws']} draws")
        if not 0 <= row["dnl_median_lsb"] <= row["dnl_max_lsb"]:
            raise DatasheetError(f"{where}: median DNL {row['dnl_median_lsb']} is not within 0 to the largest")
        table[row["corner"]] = row

    histogram_comments, bins = read_table(histogram_path, YIELD_DNL_HEADER, [str, float, float, int], what)
    if histogram_comments != comments:
        raise DatasheetError(f"{histogram_path} and {yield_path} name different runs in their '#' lines")

    # the datasheet quotes these lines, so a yield written before the files were checked is refused here too
    named = generated.absolute_paths("\n".join(comments))
    if named:
        raise DatasheetError(f"{yield_path} names a path of the machine it ran on ({named[0]}): run make yield again")
    if any("uncommitted" in comment for comment in comments):
        raise DatasheetError(f"{yield_path} was written with uncommitted changes: run make yield again")
    histogram = {}
    for number, row in bins:
        where = f"{histogram_path}:{number}"
        if row["corner"] not in table:
            raise DatasheetError(f"{where}: corner {row['corner']} is not in {yield_path}")
        if not row["dnl_low_lsb"] < row["dnl_high_lsb"] or row["dnl_low_lsb"] < 0:
            raise DatasheetError(f"{where}: bin {row['dnl_low_lsb']} to {row['dnl_high_lsb']} LSB is empty or negative")
        if row["draws"] < 0:
            raise DatasheetError(f"{where}: negative count")
        previous = histogram.setdefault(row["corner"], [])
        if previous and row["dnl_low_lsb"] < previous[-1][1] - 1e-12:
            raise DatasheetError(f"{where}: bins overlap or are out of order")
        previous.append((row["dnl_low_lsb"], row["dnl_high_lsb"], row["draws"]))
    for corner, row in table.items():
        counted = sum(count for _, _, count in histogram.get(corner, []))
        if counted != row["draws"]:
            raise DatasheetError(f"{histogram_path}: corner {corner} counts {counted} draws, "
                                 f"{yield_path} has {row['draws']}")
    return comments, table, histogram


class Sheet:
    """A sign-off run's figures, rows and folders, for the datasheet and its plots."""

    def __init__(self, build, checkout, command):
        self.build = Path(build)
        self.checkout = Path(checkout)
        self.command = command
        names = results.configs_of(self.checkout)
        if "catchzero" not in names:
            raise DatasheetError(f"{self.checkout} has no signoff/catchzero.toml")
        self.configs = {config: load_config(f"signoff/{config}.toml", self.checkout) for config in names}
        self.drawn = drawn_blocks(self.configs)
        try:
            self.run = results.Run(self.build, None, names)
        except (results.ResultsError, OSError, KeyError, ValueError) as error:
            raise DatasheetError(str(error))
        self.corners = [corner["name"] for corner in self.configs["catchzero"]["corner"]]
        commit = git(self.checkout, "rev-parse", "--short=12", "HEAD")
        if not commit:
            raise DatasheetError(f"{self.checkout} is not a git checkout")
        self.commit = commit.strip()
        self.version = self.run.reports["catchzero"].get("version", "")
        self.check_inputs()
        self.add_derived()

    def check_inputs(self):
        """Every committed input of the run must be the file of the named commit."""
        for config, report in self.run.reports.items():
            for path, digest in report.get("inputs", {}).items():
                if path.startswith("build/"):
                    continue
                blob = git(self.checkout, "show", f"HEAD:{path}", binary=True)
                if blob is None:
                    raise DatasheetError(f"{path}, an input of the {config} run, is not in commit {self.commit}")
                if hashlib.sha256(blob).hexdigest() != digest:
                    raise DatasheetError(f"{path} at commit {self.commit} is not the file that the {config} run "
                                         f"used: run sign-off again at this commit")

    def add_derived(self):
        """Step sizes and unit currents from each sweep's end points."""
        figures = self.run.figures
        for scale, positive, negative in (("coarse", "fs_pos_mv", "fs_neg_mv"),
                                          ("fine", "fs_fine_pos_mv", "fs_fine_neg_mv")):
            top = figures.get(("transfer", positive), {})
            bottom = figures.get(("transfer", negative), {})
            steps = {where: (top[where] - bottom[where]) / 255 * 1e3 for where in top if where in bottom}
            if steps:
                figures.setdefault(("transfer", f"lsb_{scale}_uv"), steps)
                figures.setdefault(("transfer", f"unit_{scale}_na"),
                                   {where: step * 1e-6 / (2 * BRIDGE_OHM) * 1e9 for where, step in steps.items()})

    # figures

    def values(self, key):
        bench, _, name = key.partition(".")
        runs = self.run.figures.get((bench, name))
        if not runs:
            raise DatasheetError(f"no figure {key} in the run logs of {self.build}")
        return runs

    def typical(self, key):
        runs = self.values(key)
        if "tt" not in runs:
            raise DatasheetError(f"no figure {key} at tt")
        return runs["tt"]

    def folder(self, bench, where):
        for config in self.configs:
            path = self.build / "signoff" / config / "spec" / bench / where.replace(" sample ", "_sample_")
            if path.is_dir():
                return path
        raise DatasheetError(f"no run folder of bench {bench} at {where} in {self.build}")

    def source(self, bench):
        if bench in MODEL_BENCHES:
            return "model"
        netlist = self.folder(bench, "tt") / "cells.spice"
        try:
            text = netlist.read_text(errors="replace")
        except OSError:
            raise DatasheetError(f"{netlist} is missing, so its netlist is not known")
        if "extracted by Magic" in text:
            alone = next((block for block in self.drawn
                          if (self.build / "signoff" / block / "spec" / bench).is_dir()), None)
            return f"{alone} alone, extracted" if alone else "extracted"
        return "schematic"

    def runs_text(self, runs):
        corners, samples, extras = set(), 0, set()
        for where in runs:
            corner = next((name for name in sorted(self.corners, key=len, reverse=True)
                           if where == name or where.startswith(name + "_") or where.startswith(name + " ")), None)
            if corner is None:
                raise DatasheetError(f"run {where} is at no corner of the configuration")
            rest = where[len(corner):].strip(" _")
            if rest.startswith("sample"):
                samples += 1
                continue
            corners.add(corner)
            if rest:
                extras.add(rest.replace("_", " "))
        text = "tt only" if corners == {"tt"} else f"{len(corners)} corners"
        if samples:
            text += f", {samples} samples at tt"
        if extras:
            text += ", each also at " + " and ".join(sorted(extras))
        return text

    # rows

    def rows_of(self, key):
        return [(config, row) for config, data in self.configs.items() for row in data["spec"]
                if row.get("figure") == key and not row.get("stretch")]

    def item(self, config, name):
        entry = self.run.item(config, name)
        if entry is None:
            raise DatasheetError(f"row {name} is not in the {config} report: the run is older than the configuration")
        return entry

    def limit_text(self, key):
        texts = []
        for config, row in self.rows_of(key):
            low, high = row.get("min"), row.get("max")
            if low is not None and high is not None:
                text = f"{number(low)} to {number(high)}"
            elif low is not None:
                text = f"≥ {number(low)}"
            else:
                text = f"≤ {number(high)}"
            if row.get("corners") == ["tt"]:
                text += " at tt"
            entry = self.item(config, row["name"])
            if entry.get("pending"):
                text += " (pending)"
            elif entry["status"] != "pass":
                text += " (not met)"
            if text not in texts:
                texts.append(text)
        return "; ".join(texts)

    def unit_of(self, entry):
        units = {row.get("unit", "") for _, row in self.rows_of(entry.key)}
        return units.pop() if len(units) == 1 else entry.unit

    def not_measured(self, key):
        """The pending reason when no run printed the figure of a pending row."""
        bench, _, name = key.partition(".")
        if (bench, name) in self.run.figures:
            return None
        for config, row in self.rows_of(key):
            entry = self.item(config, row["name"])
            if entry.get("pending"):
                return entry["pending"]
        return None

    # tables

    def characteristics(self, entries):
        lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Runs | From |",
                 "|---|---|---|---|---|---|---|---|---|"]
        for entry in entries:
            # a pipe in a row's words would end the Markdown cell
            entry = Entry(entry.parameter.replace("|", "\\|"), entry.conditions.replace("|", "\\|"),
                          entry.key, entry.unit)
            bench = entry.key.partition(".")[0]
            pending = self.not_measured(entry.key)
            if pending:
                lines.append(f"| {entry.parameter} | {entry.conditions} | | | | {self.unit_of(entry)} | "
                             f"{self.limit_text(entry.key)} | not measured: {pending} | {self.source(bench)} |")
                continue
            runs = self.values(entry.key)
            typical = number(runs["tt"]) if "tt" in runs else ""
            lines.append(
                f"| {entry.parameter} | {entry.conditions} | {number(min(runs.values()))} | {typical} | "
                f"{number(max(runs.values()))} | {self.unit_of(entry)} | {self.limit_text(entry.key)} | "
                f"{self.runs_text(runs)} | {self.source(bench)} |")
        return "\n".join(lines)

    def model_entries(self):
        entries = []
        for config, data in self.configs.items():
            for row in data["spec"]:
                bench = row.get("figure", "").partition(".")[0]
                if bench in MODEL_BENCHES and not row.get("stretch"):
                    if all(entry.key != row["figure"] for entry in entries):
                        about = row.get("about", row["name"])
                        entries.append(Entry(about[:1].upper() + about[1:], "", row["figure"], row.get("unit", "")))
        return entries

    def vref_table(self):
        lines = ["| vref | Full scale, min | typ | max | Full scale over vref, min | typ | max | Load, max |",
                 "|---|---|---|---|---|---|---|---|"]
        for level in VREF_LEVELS:
            full = self.values(f"reference.fs_{level}_mv")
            ratio = self.values(f"reference.fs_per_vref_{level}")
            load = self.values(f"reference.vref_load_{level}_ua")
            lines.append(f"| {level / 1000:.1f} V | {number(min(full.values()))} mV | {number(full['tt'])} mV | "
                         f"{number(max(full.values()))} mV | {number(min(ratio.values()))} mV/V | "
                         f"{number(ratio['tt'])} mV/V | {number(max(ratio.values()))} mV/V | "
                         f"{number(max(load.values()))} uA |")
        return "\n".join(lines)

    def vref_window(self):
        """Where full scale at the outer vref levels leaves the window of the full-scale row."""
        rows = self.rows_of("transfer.fs_pos_mv")
        if not rows:
            raise DatasheetError("no row judges transfer.fs_pos_mv, so the full-scale window is unknown")
        low, high = max(row["min"] for _, row in rows), min(row["max"] for _, row in rows)
        lowest, highest = self.values("reference.fs_1100_mv"), self.values("reference.fs_1300_mv")
        below = min(lowest, key=lowest.get)
        above = max(highest, key=highest.get)
        parts = []
        if lowest[below] < low:
            parts.append(f"at 1.1 V the correctable offset falls to {number(lowest[below])} mV at {below}")
        if highest[above] > high:
            parts.append(f"at 1.3 V full scale reaches {number(highest[above])} mV at {above}")
        window = f"the {number(low)} mV to {number(high)} mV window"
        if parts:
            outside = ", and ".join(parts) + f", outside {window}."
        else:
            outside = f"at 1.1 V and 1.3 V full scale stays within {window} on the vref bench."
        return "The transfer rows hold with vref at 1.2 V. " + outside[:1].upper() + outside[1:]

    def temperature_series(self):
        """Unit currents of both ranges and the coarse correction at code 255, each by temperature."""
        def lookup(name):
            return self.typical(f"temperature.{name}")

        try:
            units = {scale: drift.series(lookup, f"unit_{scale}_na") for scale in drift.RANGES}
            return units, drift.series(lookup, "correction_mv")
        except drift.DriftError as error:
            raise DatasheetError(f"temperature bench: {error}")

    def temperature_text(self):
        units, correction = self.temperature_series()
        lsb = self.typical("transfer.lsb_coarse_uv")
        try:
            coefficients = {scale: drift.coefficient_ppm(units[scale]) for scale in drift.RANGES}
            change = drift.change_lsb(correction, lsb)
        except drift.DriftError as error:
            raise DatasheetError(f"temperature bench: {error}")

        lines = ["| Temperature | Unit current, coarse | Unit current, fine | Correction at code 255, coarse |",
                 "|---|---|---|---|"]
        for temperature in drift.TEMPERATURES:
            lines.append(f"| {temperature} C | {number(units['coarse'][temperature])} nA | "
                         f"{number(units['fine'][temperature])} nA | {number(correction[temperature])} mV |")
        coldest, hottest = min(drift.TEMPERATURES), max(drift.TEMPERATURES)
        centre = sum(drift.TEMPERATURES) / len(drift.TEMPERATURES)
        millivolts = correction[hottest] - correction[coldest]
        lines += ["", f"The least-squares slope over the six points, divided by the fit's value at its "
                      f"centre ({number(centre)} C), is {number(coefficients['coarse'])} ppm/K in the coarse "
                      f"range and {number(coefficients['fine'])} ppm/K in the fine range. From {coldest} C to "
                      f"{hottest} C the correction at code 255 changes by {number(millivolts)} mV, which is "
                      f"{number(change)} coarse LSB of {number(lsb)} uV (the transfer bench's coarse step at tt, "
                      f"27 C). These figures come from the `temperature` bench of the sign-off run of "
                      f"`{self.command}` at commit {self.commit}."]
        return "\n".join(lines)

    def corner_table(self):
        lines = ["| Corner | Process | vdd | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
        for corner in self.configs["catchzero"]["corner"]:
            passives = corner.get("res", "typical")
            lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | "
                         f"{passives} |")
        return "\n".join(lines)

    def drawn_area(self, block):
        """A drawn block's area from its own sign-off report."""
        cell = self.drawn[block]
        entry = self.run.reports[block].get("figures", {}).get(f"{cell}.area_um2")
        if entry is None:
            raise DatasheetError(f"the {block} report has no figure {cell}.area_um2: "
                                 f"run signoff run signoff/{block}.toml whole")
        value = entry["value"] if isinstance(entry, dict) else entry
        if not isinstance(value, (int, float)) or value <= 0:
            raise DatasheetError(f"the {block} report gives {cell}.area_um2 as {value!r}")
        return value

    def area_table(self):
        library = self.configs["catchzero"]["library"].get("cells", [])
        lines = ["| Block | Area | From |", "|---|---|---|"]
        for block in library + [block for block in self.drawn if block not in library]:
            if block in self.drawn:
                what = "the whole macro, layout, Magic" if self.drawn[block] == "catchzero" else "layout, Magic"
                lines.append(f"| {self.drawn[block]} | {number(self.drawn_area(block))} um² | {what} |")
            elif block == "cz_decoder":
                die = self.typical("flow.die_area_um2")
                cells = self.typical("flow.cell_area_um2")
                lines.append(f"| {block} | {number(die)} um² die, {number(cells)} um² of cells | "
                             f"placed and routed by the stock OpenROAD flow |")
            else:
                netlist = self.build / "signoff" / "catchzero" / "netlists" / f"{block}.schematic.spice"
                area = device_area(netlist)
                if area is None:
                    lines.append(f"| {block} | not drawn | |")
                else:
                    lines.append(f"| {block} | not drawn, {number(area)} um² of devices | "
                                 f"gates, resistor bodies and MIM plates of the schematic |")
        return "\n".join(lines)

    def drawn_rows(self):
        """Each drawn block's own rows, as its report gives them."""
        lines = ["| Block | Row | Figure | Verdict | Worst, limit and where |", "|---|---|---|---|---|"]
        for block in self.drawn:
            about = {row["name"]: row.get("about", "") for row in self.configs[block]["spec"]}
            items = self.run.row_items(block)
            if not items:
                raise DatasheetError(f"the {block} report has no rows")
            for name, entry, detail in items:
                verdict = f"pending: {entry['pending']}" if entry.get("pending") else entry["status"]
                cells = [block, f"`{name}`", about.get(name, ""), verdict, (detail or entry)["text"]]
                lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
        return "\n".join(lines)

    def layouts(self):
        """Each drawn block's picture with the make command and the commit that drew it."""
        parts = []
        for cell in self.drawn.values():
            picture = f"doc/{cell}_layout.png"
            if not (self.checkout / picture).is_file():
                raise DatasheetError(f"{picture} is missing: make {picture}")
            commit = (git(self.checkout, "log", "-1", "--format=%h", "--", picture) or "").strip()
            made = f"at commit {commit}" if commit else "and is not committed yet"
            parts.append(f"![{cell} layout]({cell}_layout.png)\n\n"
                         f"The {cell} picture was made by `make {picture}` (scripts/layout_png.py) {made}.")
        return "\n\n".join(parts) if parts else "No block is drawn yet."

    def route_table(self):
        """Route capacitance of the extracted macro against the top level's estimates."""
        if "catchzero_macro" not in self.drawn:
            return "The macro is not assembled in this run, so no route is extracted yet."
        try:
            rows = route_caps.compare(self.build / "signoff" / "catchzero_macro" / "netlists" / "catchzero.spice",
                                      self.build / "signoff" / "catchzero" / "netlists",
                                      self.checkout / "catchzero.spice")
        except route_caps.RouteError as error:
            raise DatasheetError(str(error))
        return route_caps.table(rows)

    def extracted_text(self):
        """Which blocks the whole DAC's benches simulate from their layouts."""
        cells = self.configs["catchzero"]["cell"]
        extracted = [cell["name"] for cell in cells if cell.get("layout")]
        if not extracted:
            return "with every block from its schematic,"
        names = [BLOCK_NAMES.get(name, name) for name in extracted]
        joined = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        layouts = "its layout" if len(names) == 1 else "their layouts"
        return f"with {joined} extracted from {layouts} (capacitance only) and the other blocks from their schematics,"

    def open_items(self):
        lines = []
        for config in self.run.configs:
            spec = self.run.reports[config]["checks"]["spec"]
            for name, entry, detail in self.run.row_items(config):
                if entry["status"] == "pass":
                    continue
                text = (detail or entry)["text"]
                if entry.get("pending"):
                    lines.append(f"- `{name}` ({config}) is pending: {entry['pending']}. The run gave: {text}.")
                else:
                    lines.append(f"- `{name}` ({config}) failed: {text}.")
            for note in spec.get("notes", []):
                missed = STRETCH_MISSED.match(note)
                if missed:
                    lines.append(f"- The stretch row `{missed.group(1)}` ({config}) is missed: {missed.group(2)}.")
        return "\n".join(lines) if lines else "Every row of every configuration was met."


def yield_table(table):
    lines = ["| Corner | Draws | Yield | Missing codes | DNL over limit | INL over limit | Correction short | "
             "Median largest DNL | Largest DNL |", "|---|---|---|---|---|---|---|---|---|"]
    for corner, row in table.items():
        lines.append(f"| {corner} | {row['draws']} | {number(row['yield_pct'])} % | {row['missing_code_draws']} | "
                     f"{row['dnl_fail_draws']} | {row['inl_fail_draws']} | {row['correction_fail_draws']} | "
                     f"{number(row['dnl_median_lsb'])} LSB | {number(row['dnl_max_lsb'])} LSB |")
    return "\n".join(lines)


def worst(runs, samples_only=False):
    """The run with the largest magnitude, among the mismatch samples only if asked."""
    places = [where for where in runs if "sample" in where or not samples_only]
    if not places:
        raise DatasheetError("no run to pick the worst from")
    return max(places, key=lambda where: abs(runs[where]))


def write_plots(sheet, yield_data, folder):
    """Gather each plot's files and figures from the run, draw it into folder and return the file names."""
    comments, _, histogram = yield_data
    stamp = f"sign-off run of {sheet.command} at commit {sheet.commit}"

    def sweep(where, scale):
        return sheet.folder("transfer", where) / f"{scale}.dat"

    def transfer(path):
        corners = [where for where in sheet.values("transfer.fs_pos_mv") if "sample" not in where]
        plots.transfer_plot({scale: {where: sweep(where, scale) for where in corners}
                             for scale in ("coarse", "fine")}, stamp, path)

    def linearity(path):
        panels = {}
        for scale in ("coarse", "fine"):
            for kind in ("dnl", "inl"):
                sample = worst(sheet.values(f"transfer.{kind}_{scale}_lsb"), samples_only=True)
                panels[(scale, kind)] = {where: sweep(where, scale) for where in ("tt", sample)}
        plots.linearity_plot(panels, stamp, path)

    def noise(path):
        places = dict.fromkeys(["tt", worst(sheet.values("noise.vn_uv"))])
        spectra = {where: {scale: sheet.folder("noise", where) / f"noise_{scale}_255.dat"
                           for scale in ("coarse", "fine")} for where in places}
        printed = {where: {scale: sheet.values(f"noise.vn_{scale}_255_uv")[where] for scale in ("coarse", "fine")}
                   for where in places}
        plots.noise_plot(spectra, printed, stamp, path)

    def settling(path):
        names = ("half_lsb_uv", "v_full", "v_zero_end", "settle_up_us", "settle_down_us", "step_up_us",
                 "step_down_us")
        plots.settling_plot(sheet.folder("settling", "tt") / "settling.dat",
                            {name: sheet.typical(f"settling.{name}") for name in names}, stamp, path)

    def glitch(path):
        areas = sheet.values("glitch.area_pvs")
        places = dict.fromkeys(["tt", worst(areas)])
        plots.glitch_plot({where: sheet.folder("glitch", where) / "glitch.dat" for where in places},
                          {where: {"area_pvs": areas[where],
                                   "v_after": sheet.values("glitch.v_after")[where],
                                   "v_back": sheet.values("glitch.v_back")[where]} for where in places},
                          stamp, path)

    def temperature(path):
        units, _ = sheet.temperature_series()
        plots.temperature_plot(units, {scale: drift.coefficient_ppm(units[scale]) for scale in units}, stamp, path)

    def search(path):
        plots.search_plot({"+2.2 mV, coarse then fine": sheet.folder("search_fine", "tt") / "search_wave.dat",
                           "-10 mV, coarse": sheet.folder("search_coarse", "tt") / "search_wave.dat"},
                          stamp + ", tt", path)

    def search_residuals(path):
        corners = [where for where in sheet.values("model.search_residual_lsb") if "sample" not in where]
        limits = [row["max"] for _, row in sheet.rows_of("model.search_residual_lsb") if "max" in row]
        if not limits:
            raise DatasheetError("no row holds model.search_residual_lsb to a limit")
        plots.search_residual_plot({where: sheet.folder("model", where) / "search_residuals.csv" for where in corners},
                                   min(limits), stamp + f", {len(corners)} corners", path)

    drawings = dict(zip(PLOTS, (transfer, linearity, noise, settling, glitch, temperature,
                                lambda path: plots.yield_plot(comments, histogram, path), search,
                                search_residuals)))
    folder = Path(folder)
    for name, draw in drawings.items():
        try:
            draw(folder / name)
        except (DatasheetError, plots.PlotError, drift.DriftError) as error:
            raise DatasheetError(f"{name}: {error}")
    return list(drawings)


def block_diagram(readme):
    try:
        text = Path(readme).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {readme}: {error.strerror}")
    found = re.search(r"^```\n(.*?)^```$", text, re.S | re.M)
    if not found:
        raise DatasheetError(f"{readme} has no block diagram")
    return "```\n" + found.group(1) + "```"


def write(sheet, template, yield_data, figures, output):
    comments, table, _ = yield_data
    stamp = (f"Written by `make datasheet` (scripts/datasheet.py and scripts/plots.py) from the sign-off run of "
             f"`{sheet.command}` at commit {sheet.commit}, signoff {sheet.version}.")
    blocks = {
        "stamp": stamp,
        "diagram": block_diagram(sheet.checkout / "README.md"),
        "corners": sheet.corner_table(),
        "static": sheet.characteristics(SECTIONS["static"]),
        "dynamic": sheet.characteristics(SECTIONS["dynamic"]),
        "power": sheet.characteristics(SECTIONS["power"]),
        "search": sheet.characteristics(SECTIONS["search"]),
        "model": sheet.characteristics(sheet.model_entries()),
        "vref": sheet.vref_table(),
        "vref_window": sheet.vref_window(),
        "temperature": sheet.temperature_text(),
        "yield": yield_table(table),
        "yield_run": "The yield files say: " + " ".join(comment.rstrip(".") + "." for comment in comments),
        "extracted": sheet.extracted_text(),
        "area": sheet.area_table(),
        "drawn_rows": sheet.drawn_rows(),
        "layouts": sheet.layouts(),
        "routes": sheet.route_table(),
        "open": sheet.open_items(),
    }
    try:
        text = results.fill(Path(template).read_text(), sheet.run)
    except results.ResultsError as error:
        raise DatasheetError(str(error))
    except OSError as error:
        raise DatasheetError(f"cannot read {template}: {error.strerror}")

    def replace(match):
        name = match.group(1)
        if name not in blocks:
            raise DatasheetError(f"{template} names an unknown block {name}")
        return blocks[name]

    text = BLOCK_MARKER.sub(replace, text)
    for figure in figures:
        if not (Path(output).parent / figure).exists():
            raise DatasheetError(f"plot {figure} was not written")
        if f"]({figure})" not in text:
            raise DatasheetError(f"{template} does not show the plot {figure}")
    try:
        Path(output).write_text(text)
    except OSError as error:
        raise DatasheetError(f"cannot write {output}: {error.strerror}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build", help="build folder of the run")
    parser.add_argument("--command", default="signoff run", help="the command that made the run")
    parser.add_argument("--yield", dest="yield_csv", type=Path, default=ROOT / "doc" / "yield.csv")
    parser.add_argument("--yield-dnl", type=Path, default=ROOT / "doc" / "yield_dnl.csv")
    parser.add_argument("--template", type=Path, default=ROOT / "scripts" / "datasheet_template.md")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--checkout", type=Path, help="git checkout of the run (default: the build folder's parent)")
    args = parser.parse_args(argv)

    try:
        sheet = Sheet(args.build, args.checkout or args.build.resolve().parent,
                      generated.shown_argument(args.command, ROOT))
        yield_data = read_yield(args.yield_csv, args.yield_dnl)
        outputs = [args.output] + [args.output.parent / name for name in PLOTS]
        written = generated.top_of(args.output.parent) or args.output.parent
        for checkout in dict.fromkeys(path.resolve() for path in (written, sheet.checkout)):
            generated.require_committed(checkout, outputs, "make datasheet")
        figures = write_plots(sheet, yield_data, args.output.parent)
        write(sheet, args.template, yield_data, figures, args.output)
    except (DatasheetError, generated.GeneratedError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {args.output} and {len(figures)} plots written from commit {sheet.commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

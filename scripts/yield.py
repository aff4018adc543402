#!/usr/bin/env python3
"""Offset-correction yield of the Verilog-A model over mismatch draws of the current-cell field."""

import argparse
import concurrent.futures
import csv
import hashlib
import json
import math
import random
import re
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import bench  # noqa: E402
import generated  # noqa: E402
import mismatch  # noqa: E402
import transfer  # noqa: E402
from mismatch import Spread, Worst, draw_parameters  # noqa: E402,F401

array_measure = mismatch.array_measure

LIMITS = ROOT / "signoff" / "catchzero.limits.toml"
MODEL_CONFIG = "signoff/catchzero.toml"
MODEL_BENCH = "model"
FIELD_CONFIG = "signoff/cz_array.toml"
OSDI = ROOT / "build" / "model" / "catchzero.osdi"

RANGES = bench.RANGES
CELLS = bench.CELLS
CODE_BITS = bench.CODE_BITS
CODES = transfer.CODES
CELL_UNITS = array_measure.CELL_UNITS

DRAWS = 10000
SEED = 1
JOBS = 2
BIN_WIDTH = 0.02

# ngspice slows down faster than the instance count beyond about 500 instances a deck
INSTANCES = 500

YIELD_HEADER = ["corner", "draws", "yield_pct", "missing_code_draws", "dnl_fail_draws", "inl_fail_draws",
                "correction_fail_draws", "dnl_median_lsb", "dnl_max_lsb"]
HISTOGRAM_HEADER = ["corner", "dnl_low_lsb", "dnl_high_lsb", "draws"]
OUTPUTS = ("yield.csv", "yield_dnl.csv", "yield_draws.csv", "yield.rst")
STAGES = {"model": "model characterisation", "field": "field mismatch run", "sweep": "model sweep"}

PARAMETERS = mismatch.PARAMETERS


class YieldError(Exception):
    pass


# inputs

@dataclass
class Corner:
    name: str
    vdd: float
    vref: float


@dataclass
class Limits:
    dnl: float
    inl: float
    missing: float
    correction_mv: float
    samples: int


def read_limits(path=LIMITS):
    """The corners and the rows that a draw must meet, from the locked limits."""
    try:
        data = tomllib.loads(Path(path).read_text())
        corners = [Corner(entry["name"], float(entry["vdd"]), float(entry["params"]["vref"]))
                   for entry in data["corner"]]
        rows = {entry["name"]: entry for entry in data["spec"]}
        limits = Limits(
            dnl=min(rows["dnl_coarse"]["max"], rows["dnl_fine"]["max"]),
            inl=min(rows["inl_coarse"]["max"], rows["inl_fine"]["max"]),
            missing=rows["no_missing_codes"]["max"],
            correction_mv=rows["correction"]["min"],
            samples=int(rows["dnl_coarse"]["samples"]),
        )
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise YieldError(f"{path}: cannot read the corners and limits ({error!r})")
    return corners, limits


def read_card(path):
    """Parameters of a .model catchzero_model card written by the model's characteriser."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as failure:
        raise YieldError(f"cannot read {path}: {failure.strerror}")
    lines = [line.strip() for line in lines if line.strip() and not line.startswith("*")]
    if not lines or lines[0].split() != [".model", "catchzero_model", "catchzero"]:
        raise YieldError(f"{path}: no .model catchzero_model catchzero card")

    parameters = {}
    for number, line in enumerate(lines[1:], start=2):
        name, equals, value = line.removeprefix("+").strip().partition("=")
        if not line.startswith("+") or not equals:
            raise YieldError(f"{path}: line {number} of the card is not '+ name=value'")
        try:
            parameters[name.strip()] = float(value)
        except ValueError:
            raise YieldError(f"{path}: {name.strip()} is not a number ({value.strip()!r})")
        if not math.isfinite(parameters[name.strip()]):
            raise YieldError(f"{path}: {name.strip()} is not finite")

    missing = sorted(set(PARAMETERS) - set(parameters))
    unknown = sorted(set(parameters) - set(PARAMETERS))
    if missing or unknown:
        raise YieldError(f"{path}: missing {', '.join(missing) or 'none'}; unknown {', '.join(unknown) or 'none'}")
    for name in RANGES:
        for cell in range(CELLS):
            if not parameters[f"i_{name}_{cell}"] > 0:
                raise YieldError(f"{path}: i_{name}_{cell} is not positive")
    return parameters


def read_transistor_samples(path, samples):
    """Each row's value at every tt sample of a sign-off run's values.csv."""
    wanted = ("dnl_coarse", "dnl_fine", "full_scale_positive")
    found = {name: {} for name in wanted}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise YieldError(f"{path}: no row, where and value columns")
            for line in reader:
                if line["row"] not in found or not (line["where"] or "").startswith("tt sample "):
                    continue
                try:
                    sample = int(line["where"].removeprefix("tt sample "))
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise YieldError(f"{path}: {line['row']} at {line['where']!r} is not a number")
                if not math.isfinite(value):
                    raise YieldError(f"{path}: {line['row']} at {line['where']} is not finite")
                if sample in found[line["row"]]:
                    raise YieldError(f"{path}: {line['row']} has tt sample {sample} twice")
                found[line["row"]][sample] = value
    except OSError as failure:
        raise YieldError(f"cannot read {path}: {failure.strerror}")
    except csv.Error as error:
        raise YieldError(f"{path}: {error}")

    expected = set(range(1, samples + 1))
    for name in wanted:
        if set(found[name]) != expected:
            raise YieldError(f"{path}: {name} has {len(found[name])} tt samples, expected samples 1 to {samples}")
    return {name: [found[name][sample] for sample in sorted(expected)] for name in wanted}


def describe_run(values_path):
    """Where a sign-off run's values came from: the file, its checkout's commit and its circuit files."""
    values_path = Path(values_path).resolve()
    report_path = values_path.parent.parent / "report.json"
    try:
        report = json.loads(report_path.read_text())
        inputs = report["inputs"]
        version = report["version"]
    except (OSError, ValueError, KeyError, TypeError):
        raise YieldError(f"{report_path}: no readable sign-off report beside {values_path}")

    checkout = subprocess.run(["git", "rev-parse", "--show-toplevel"], cwd=values_path.parent,
                              capture_output=True, text=True)
    commit = git_commit(Path(checkout.stdout.strip())) if checkout.returncode == 0 else None

    # build outputs carry paths and times, so only committed files are compared
    committed = {name: digest for name, digest in inputs.items() if not name.startswith("build/")}
    differing = []
    for name, digest in sorted(committed.items()):
        ours = ROOT / name
        if not ours.is_file() or hashlib.sha256(ours.read_bytes()).hexdigest() != digest:
            differing.append(name)
    return {"path": generated.shown_path(values_path, ROOT), "version": version, "commit": commit,
            "compared": len(committed), "differing": differing}


def git_commit(folder=ROOT):
    result = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=folder, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else None


def own_commit(doc):
    """This checkout's commit, which must hold every file but the outputs as committed."""
    try:
        return generated.require_committed(ROOT, [doc / name for name in OUTPUTS], "make yield")
    except generated.GeneratedError as error:
        raise YieldError(str(error))


# field spreads

def field_runs(folder, corner, samples):
    """Nominal and sample cell currents of both ranges from a signoff sim run of the field."""
    def currents(name):
        return {rangename: array_measure.read_currents(folder / name / f"{rangename}.dat") for rangename in RANGES}

    try:
        nominal = currents(corner)
        runs = [currents(f"{corner}_sample_{sample}") for sample in range(1, samples + 1)]
    except array_measure.ArrayError as error:
        raise YieldError(f"field run: {error}")
    return nominal, runs


def estimate_spread(nominal, runs):
    """Pool the residuals of every cell, scaled by the square root of its units, into one unit spread.

    A sample's common factor is its total over the nominal total. Its residuals,
    weighted by the nominal currents, sum to zero, so each sample gives one
    degree of freedom fewer than it has cells.
    """
    if len(runs) < 2:
        raise YieldError("the field needs at least two mismatch samples")
    common = {name: [] for name in RANGES}
    scaled = {name: [] for name in RANGES}
    for run in runs:
        for name in RANGES:
            factor = sum(run[name]) / sum(nominal[name])
            common[name].append(factor - 1)
            scaled[name] += [(current / reference / factor - 1) * math.sqrt(units)
                             for current, reference, units in zip(run[name], nominal[name], CELL_UNITS)]

    freedom = len(runs) * (CELLS - 1)
    unit = {name: math.sqrt(sum(value * value for value in scaled[name]) / freedom) for name in RANGES}
    spread = {name: math.sqrt(sum(value * value for value in common[name]) / len(runs)) for name in RANGES}
    return Spread(unit=unit, common=spread,
                  unit_correlation=correlation(scaled["coarse"], scaled["fine"]),
                  common_correlation=correlation(common["coarse"], common["fine"]),
                  samples=len(runs))


def correlation(first, second):
    """Correlation about zero, since mismatch has no mean."""
    norm = math.sqrt(sum(value * value for value in first) * sum(value * value for value in second))
    if not norm > 0:
        raise YieldError("a spread of the field is zero, so the samples carry no mismatch")
    return sum(a * b for a, b in zip(first, second)) / norm


# model sweep

sweep_deck = bench.instances_deck


def read_columns(path, count):
    try:
        return bench.read_columns(path, count)
    except bench.ModelError as error:
        raise YieldError(str(error))


def run_sweep(folder, corner, cards, osdi):
    """Run one deck and return each instance's coarse and fine transfer."""
    try:
        transfers = bench.instances_sweep(folder, corner, cards, osdi)
    except bench.ModelError as error:
        raise YieldError(str(error))

    # the waveforms are large and the figures are kept, so the files go
    for name in RANGES:
        (folder / f"{name}.dat").unlink()
    return transfers


# figures of a draw

@dataclass
class Figures:
    dnl_coarse: float
    dnl_fine: float
    inl_coarse: float
    inl_fine: float
    missing: int
    correction_mv: float
    full_scale_mv: float

    @property
    def dnl(self):
        return max(self.dnl_coarse, self.dnl_fine)

    @property
    def inl(self):
        return max(self.inl_coarse, self.inl_fine)


def judge(coarse, fine):
    """End-point linearity of both ranges and the coarse correction, through measure/transfer.py."""
    try:
        first, second = transfer.linearity(coarse), transfer.linearity(fine)
    except transfer.TransferError as error:
        raise YieldError(str(error))
    return Figures(dnl_coarse=first["dnl"], dnl_fine=second["dnl"], inl_coarse=first["inl"],
                   inl_fine=second["inl"], missing=first["missing"] + second["missing"],
                   correction_mv=min(coarse[-1], -coarse[0]) * 1e3, full_scale_mv=coarse[-1] * 1e3)


def failures(figures, limits):
    return {
        "missing_code": figures.missing > limits.missing,
        "dnl": figures.dnl > limits.dnl,
        "inl": figures.inl > limits.inl,
        "correction": figures.correction_mv < limits.correction_mv,
    }


def summarise(corner, draws, limits):
    if not draws:
        raise YieldError(f"{corner}: no draws")
    verdicts = [failures(figures, limits) for figures in draws]
    count = {name: sum(1 for verdict in verdicts if verdict[name]) for name in verdicts[0]}
    passed = sum(1 for verdict in verdicts if not any(verdict.values()))
    worst = [figures.dnl for figures in draws]
    return {
        "corner": corner,
        "draws": len(draws),
        "yield_pct": 100 * passed / len(draws),
        "missing_code_draws": count["missing_code"],
        "dnl_fail_draws": count["dnl"],
        "inl_fail_draws": count["inl"],
        "correction_fail_draws": count["correction"],
        "dnl_median_lsb": statistics.median(worst),
        "dnl_max_lsb": max(worst),
    }


def not_run(corner):
    summary = {name: "" for name in YIELD_HEADER}
    summary.update(corner=corner, draws=0)
    return summary


def histogram(results, width=BIN_WIDTH):
    """Each draw's worse-range DNL in bins of equal width from zero, the same bins at every corner."""
    top = max(figures.dnl for draws in results.values() for figures in draws)
    bins = int(top // width) + 1
    rows = []
    for corner, draws in results.items():
        counts = [0] * bins
        for figures in draws:
            counts[min(int(figures.dnl // width), bins - 1)] += 1
        rows += [(corner, index * width, (index + 1) * width, count) for index, count in enumerate(counts)]
    return rows


# running

def signoff_sim(config, bench_name, corners, folder, log, samples=None, jobs=JOBS):
    """Run a bench at every corner and return the reason of each corner that its log says failed.

    A non-zero exit is not fatal here, because the outputs of each corner are read
    and checked on their own, and a corner without them fails with the reason.
    """
    command = ["signoff", "sim", config, bench_name, "--corner", ",".join(corner.name for corner in corners),
               "-j", str(jobs), "--out", str(folder)]
    if samples is not None:
        command += ["--samples", str(samples)]
    try:
        with open(log, "w") as handle:
            subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    except OSError as error:
        raise YieldError(f"cannot run {' '.join(command)}: {error}")
    return sim_failures(Path(log).read_text(errors="replace"), bench_name)


def sim_failures(text, bench_name):
    """Lines of a signoff sim log that give a corner's failure in place of its figures."""
    reasons = {}
    for line in text.splitlines():
        match = re.match(rf"^{re.escape(bench_name)} (\w+): (.*)$", line)
        if match and not re.match(r"^\w+=", match.group(2)):
            reasons[match.group(1)] = re.sub(r"; see \S+$", "", match.group(2)).strip()
    return reasons


def run_corner(corner, card, spread, draws, folder, osdi, jobs):
    """Every draw of one corner through ngspice, with the nominal card first in each deck."""
    rng = random.Random(f"catchzero yield {SEED} {corner.name}")
    cards = [draw_parameters(card, spread, rng) for _ in range(draws)]
    chunks = [cards[start:start + INSTANCES] for start in range(0, draws, INSTANCES)]

    def sweep(index):
        return run_sweep(folder / f"deck{index:03d}", corner, [card] + chunks[index], osdi)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        decks = list(pool.map(sweep, range(len(chunks))))

    # every deck's nominal instance must agree, which catches columns out of order
    nominal = decks[0][0]
    for index, deck in enumerate(decks):
        for ours, first in zip(deck[0], nominal):
            if max(abs(a - b) for a, b in zip(ours, first)) > 1e-9:
                raise YieldError(f"{corner.name}: the nominal instance of deck {index} differs from deck 0")

    results = [judge(coarse, fine) for deck in decks for coarse, fine in deck[1:]]
    write_draws(folder / "draws.csv", results)
    return judge(*nominal), results, worst_draw(card, cards, results)


def worst_draw(card, cards, results):
    """The draw with the largest DNL of the worse range, the first of equals."""
    index = max(range(len(results)), key=lambda draw: (results[draw].dnl, -draw))
    figures = results[index]
    return Worst(index=index, dnl=figures.dnl, dnl_coarse=figures.dnl_coarse, dnl_fine=figures.dnl_fine,
                 relative=mismatch.relative_currents(cards[index], card))


def write_draws(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["draw", "dnl_coarse_lsb", "dnl_fine_lsb", "inl_coarse_lsb", "inl_fine_lsb",
                         "missing_codes", "correction_mv", "full_scale_mv"])
        for index, figures in enumerate(results):
            writer.writerow([index, f"{figures.dnl_coarse:.6g}", f"{figures.dnl_fine:.6g}",
                             f"{figures.inl_coarse:.6g}", f"{figures.inl_fine:.6g}", figures.missing,
                             f"{figures.correction_mv:.6g}", f"{figures.full_scale_mv:.6g}"])


# outputs

def provenance(commit, command):
    return [f"# written by scripts/yield.py (make yield), do not edit", f"# commit {commit}",
            f"# command: {command}"]


def format_row(summary):
    if not summary["draws"]:
        return [summary["corner"], "0"] + [""] * (len(YIELD_HEADER) - 2)
    return [summary["corner"], str(summary["draws"]), f"{summary['yield_pct']:.2f}",
            str(summary["missing_code_draws"]), str(summary["dnl_fail_draws"]), str(summary["inl_fail_draws"]),
            str(summary["correction_fail_draws"]), f"{summary['dnl_median_lsb']:.4f}",
            f"{summary['dnl_max_lsb']:.4f}"]


def write_yield_csv(path, header, summaries):
    with open(path, "w", newline="") as handle:
        handle.write("\n".join(header) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(YIELD_HEADER)
        for summary in summaries:
            writer.writerow(format_row(summary))


def write_histogram_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        handle.write("\n".join(header) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HISTOGRAM_HEADER)
        for corner, low, high, count in rows:
            writer.writerow([corner, f"{low:.2f}", f"{high:.2f}", count])


def rst_table(headers, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(headers), rule, *(line(row) for row in rows), rule]


def percentile(values, share):
    ordered = sorted(values)
    return ordered[min(len(ordered) - 1, int(share * len(ordered)))]


def comparison_rows(model, transistor):
    """Median, 90th percentile and largest of the model draws and the transistor samples."""
    rows = []
    for label, draws, samples in (
            ("coarse", [figures.dnl_coarse for figures in model], transistor["dnl_coarse"]),
            ("fine", [figures.dnl_fine for figures in model], transistor["dnl_fine"]),
            ("worse range", [figures.dnl for figures in model],
             [max(pair) for pair in zip(transistor["dnl_coarse"], transistor["dnl_fine"])])):
        rows.append((label, statistics.median(samples), statistics.median(draws), percentile(samples, 0.9),
                     percentile(draws, 0.9), max(samples), max(draws),
                     100 * sum(1 for value in draws if value > max(samples)) / len(draws)))
    return rows


def write_rst(path, context):
    summaries, spreads, nominal = context["summaries"], context["spreads"], context["nominal"]
    worst = context["worst"]
    limits, run, compared, failed = context["limits"], context["run"], context["comparison"], context["failed"]
    samples = limits.samples
    freedom = samples * (CELLS - 1)

    lines = [
        f".. written by scripts/yield.py (make yield) at commit {context['commit']}, do not edit",
        "",
        "Offset-correction yield",
        "=======================",
        "",
        "The yield is the share of mismatch draws of the Verilog-A model that meet every requirement below. "
        f"We run {context['draws']:,} draws at each of the {context['corners']} corners, each draw a model "
        "instance in ngspice with its own cell currents.",
        "",
        "Method",
        "------",
        "",
        "Each corner starts from the model's own characterisation there (the ``model`` bench), "
        "which gives the nominal current and output conductance of the 19 cells in both ranges. "
        "A draw scales every cell current by a common factor, shared by the cells of one range, "
        "and by the cell's own residual. Both are Gaussian, and their spreads come from the field's "
        f"{samples} fixed-seed mismatch samples at the same corner (the ``array`` bench of the "
        "current-cell field alone, extracted).",
        "",
        "In each sample the common factor is the total cell current over the nominal total, and a cell's "
        "residual is its current over its nominal current, divided by that factor, less one. "
        "Mismatch of a cell of n units falls as 1/sqrt(n), so we multiply each residual by sqrt(n) and pool "
        "the 19 cells of every sample into one unit spread per range. The residuals of one sample sum to zero "
        "when weighted by the nominal currents, so the sum of squares is divided by "
        f"{samples} x {CELLS - 1} = {freedom} degrees of freedom. That leaves the unit spread uncertain by about "
        f"{100 / math.sqrt(2 * freedom):.0f}% (one standard error). The common spread rests on {samples} "
        f"values and is uncertain by about {100 / math.sqrt(2 * samples):.0f}%. A cell's coarse and fine "
        "residuals, and the two common factors, are drawn with the correlation seen in the samples. The drawn "
        "residuals are moved to the same zero weighted sum, and the output conductances keep their nominal "
        "values.",
        "",
        "The field's bench holds the reference units, but not the OTA's offset or the mismatch of the resistor "
        "string, so the model's full-scale spread is that of the field alone. The comparison with the "
        "transistor samples below shows how much is left out.",
        "",
        f"Every deck holds {INSTANCES} draws and the nominal model, each instance with its own ``.model`` card "
        "and its own bridge of four 5 kOhm arms. A DC sweep steps the code from 0 to 255 through behavioural "
        "sources on the code pins, first in the coarse range and then in the fine. DNL, INL and missing codes "
        "come from ``measure/transfer.py`` against the end-point line. A draw passes when every row of this "
        "table holds. The limits are the specification's.",
        "",
        *rst_table(["Figure", "Limit"], [
            ["correctable offset, smaller of +V(255) and -V(0), coarse range",
             f"at least {limits.correction_mv:g} mV"],
            ["codes whose step is not positive, both ranges", f"at most {limits.missing:g}"],
            ["largest \\|DNL\\|, both ranges", f"at most {limits.dnl:g} LSB"],
            ["largest \\|INL\\|, both ranges", f"at most {limits.inl:g} LSB"],
        ]),
        "",
        "Yield",
        "-----",
        "",
        "The columns of failing draws count each requirement on its own, so a draw can appear in more "
        "than one. The DNL columns are each draw's largest \\|DNL\\| of the worse range in LSB, and "
        "``doc/yield_dnl.csv`` holds its histogram. The nominal columns are the model without mismatch.",
        "",
    ]

    rows = []
    for summary in summaries:
        figures = nominal.get(summary["corner"])
        extra = [f"{figures.correction_mv:.3f}", f"{figures.dnl:.4f}"] if figures else ["", ""]
        rows.append(format_row(summary) + extra)
    lines += rst_table(["Corner", "Draws", "Yield (%)", "Missing code", "DNL fail", "INL fail", "Correction fail",
                        "DNL median", "DNL largest", "Nominal correction (mV)", "Nominal DNL"], rows)
    lines.append("")

    if failed:
        lines += ["No draws ran at these corners, so their yield is unknown:", ""]
        lines += [f"- {name}, {reason}." for name, reason in failed.items()]
        lines.append("")

    if spreads:
        lines += ["The spreads drawn at each corner, relative to the nominal current, were these.", ""]
        lines += rst_table(["Corner", "Unit, coarse (%)", "Unit, fine (%)", "Correlation", "Common, coarse (%)",
                            "Common, fine (%)", "Correlation"],
                           [[name, f"{100 * spread.unit['coarse']:.3f}", f"{100 * spread.unit['fine']:.3f}",
                             f"{spread.unit_correlation:.3f}", f"{100 * spread.common['coarse']:.4f}",
                             f"{100 * spread.common['fine']:.4f}", f"{spread.common_correlation:.3f}"]
                            for name, spread in spreads])
        lines += ["", "``doc/yield_draws.csv`` keeps these spreads and, for each corner, the draw with the "
                  "largest DNL, as every cell's current relative to the nominal one in both ranges. The "
                  "``model`` bench runs the offset search on that draw and on further draws from these "
                  "spreads.", ""]
        lines += rst_table(["Corner", "Worst draw", "DNL, coarse (LSB)", "DNL, fine (LSB)"],
                           [[name, str(worst[name].index), f"{worst[name].dnl_coarse:.4f}",
                             f"{worst[name].dnl_fine:.4f}"] for name, _ in spreads])
        lines.append("")

    lines += ["Model against transistors", "-------------------------", ""]
    source = (f"``{run['path']}`` (signoff {run['version']}, checkout at commit {run['commit'] or 'unknown'})")
    if run["differing"]:
        hashed = (f"Of the {run['compared']} committed files that its report hashes, these differ from this "
                  f"commit: {', '.join(run['differing'])}.")
    else:
        hashed = (f"All {run['compared']} committed circuit and bench files that its report hashes equal "
                  "those of this commit.")
    lines += [f"The whole DAC on transistors, with the field extracted, ran {samples} fixed-seed mismatch "
              f"samples at tt in the sign-off run whose values are in {source}. {hashed}", ""]
    if compared:
        lines += [f"The table holds each sample's largest \\|DNL\\| in LSB against the model's "
                  f"{compared['draws']:,} draws at tt. The last column is the share of draws above the largest "
                  "transistor sample.", ""]
        lines += rst_table(["Range", "Median, transistors", "Median, model", "90%, transistors", "90%, model",
                            "Largest, transistors", "Largest, model", "Model above (%)"],
                           [[label] + [f"{value:.4f}" for value in values[:-1]] + [f"{values[-1]:.2f}"]
                            for label, *values in compared["dnl"]])
        lines += ["", "The coarse full scale, V(255), had a spread (one standard deviation) of "
                  f"{compared['full_scale'][0]:.4f} mV over the transistor samples and "
                  f"{compared['full_scale'][1]:.4f} mV over the model draws at tt."]
        if nominal:
            corner, figures = min(nominal.items(), key=lambda item: item[1].correction_mv)
            margin = figures.correction_mv - limits.correction_mv
            lines[-1] += (f" The least nominal correction is {figures.correction_mv:.3f} mV at {corner}, "
                          f"{margin / compared['full_scale'][0]:.1f} times the transistor spread above the "
                          "limit.")
        lines.append("")
    else:
        lines += ["No model draws ran at tt, so there is no comparison.", ""]

    lines += ["Run", "---", "",
              f"The figures come from commit {context['commit']} with ``{context['command']}``, which took "
              f"{context['minutes']:.1f} minutes with at most {context['jobs']} simulations at a time.", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default="build/signoff/catchzero/spec/values.csv",
                        help="values.csv of a sign-off run of the whole DAC, for the transistor samples")
    parser.add_argument("--draws", type=int, default=DRAWS, help="mismatch draws at each corner")
    parser.add_argument("--folder", default="build/yield", help="work folder")
    parser.add_argument("--doc", default="doc", help="folder for yield.csv, yield_dnl.csv, yield_draws.csv and "
                        "yield.rst")
    parser.add_argument("--jobs", type=int, default=JOBS, help="simulations at a time")
    parser.add_argument("--model-run", help="a signoff sim run of the model bench at every corner, in place of a new one")
    parser.add_argument("--field-run", help="a signoff sim run of the field's array bench with its samples at every "
                        "corner, in place of a new one")
    args = parser.parse_args(argv)
    started = time.monotonic()
    command = generated.command_line("scripts/yield.py", argv if argv is not None else sys.argv[1:], ROOT)

    try:
        if args.draws < 1:
            raise YieldError("--draws must be at least 1")
        corners, limits = read_limits()
        transistor = read_transistor_samples(args.values, limits.samples)
        run = describe_run(args.values)
        if not OSDI.is_file():
            raise YieldError(f"{OSDI} is missing; run make model")
        doc = (ROOT / args.doc).resolve()
        commit = own_commit(doc)

        folder = (ROOT / args.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        model_run = Path(args.model_run).resolve() if args.model_run else folder / "model"
        field_run = Path(args.field_run).resolve() if args.field_run else folder / "field"
        reasons = {}
        if not args.model_run:
            reasons["model"] = signoff_sim(MODEL_CONFIG, MODEL_BENCH, corners, model_run,
                                           folder / "model.log", jobs=args.jobs)
        if not args.field_run:
            reasons["field"] = signoff_sim(FIELD_CONFIG, "array", corners, field_run, folder / "field.log",
                                           samples=limits.samples, jobs=args.jobs)

        summaries, spreads, nominal, results, worst, failed = [], [], {}, {}, {}, {}
        for corner in corners:
            try:
                stage = "model"
                card = read_card(model_run / "spec" / MODEL_BENCH / corner.name / "catchzero_model.spice")
                stage = "field"
                spread = estimate_spread(*field_runs(field_run / "spec" / "array", corner.name, limits.samples))
                stage = "sweep"
                nominal[corner.name], results[corner.name], worst[corner.name] = run_corner(
                    corner, card, spread, args.draws, folder / "draws" / corner.name, OSDI, args.jobs)
            except YieldError as error:
                reason = reasons.get(stage, {}).get(corner.name) or str(error)
                failed[corner.name] = f"{STAGES[stage]}: {reason}"
                summaries.append(not_run(corner.name))
                print(f"{corner.name}: not run, {failed[corner.name]}", file=sys.stderr)
                continue
            summaries.append(summarise(corner.name, results[corner.name], limits))
            spreads.append((corner.name, spread))
            print(f"{corner.name}: yield {summaries[-1]['yield_pct']:.2f}% of {args.draws} draws, "
                  f"DNL median {summaries[-1]['dnl_median_lsb']:.4f} LSB, largest {summaries[-1]['dnl_max_lsb']:.4f}")

        comparison = None
        if "tt" in results:
            tt = results["tt"]
            comparison = {
                "dnl": comparison_rows(tt, transistor),
                "full_scale": (statistics.stdev(transistor["full_scale_positive"]),
                               statistics.stdev([figures.full_scale_mv for figures in tt]) if len(tt) > 1 else 0.0),
                "draws": len(tt),
            }

        # the tree may have changed during the draws, and the outputs name this commit
        if own_commit(doc) != commit:
            raise YieldError(f"the checkout moved from commit {commit} during the run, so nothing was written")
        doc.mkdir(parents=True, exist_ok=True)
        header = provenance(commit, command) + [f"# not run at {name}: {reason}" for name, reason in failed.items()]
        write_yield_csv(doc / "yield.csv", header, summaries)
        write_histogram_csv(doc / "yield_dnl.csv", header, histogram(results) if results else [])
        mismatch.write_draws(doc / "yield_draws.csv", header,
                             [(name, spread, worst[name]) for name, spread in spreads])
        write_rst(doc / "yield.rst", {
            "summaries": summaries, "spreads": spreads, "nominal": nominal, "worst": worst, "limits": limits,
            "run": run,
            "comparison": comparison, "failed": failed, "draws": args.draws, "corners": len(corners),
            "commit": commit, "command": command,
            "minutes": (time.monotonic() - started) / 60, "jobs": args.jobs,
        })
        if comparison:
            for label, *values in comparison["dnl"]:
                print(f"DNL {label}: transistor median {values[0]:.4f}, model median {values[1]:.4f}, "
                      f"transistor largest {values[4]:.4f}, model largest {values[5]:.4f} LSB")
        print(f"compared with {run['path']} (checkout at {run['commit']}); "
              f"took {(time.monotonic() - started) / 60:.1f} minutes")
        if failed:
            raise YieldError(f"no yield at {', '.join(failed)}; doc/yield.* record the failure")
    except YieldError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Mismatch draws of the model's cell currents, and the yield run's record of its spreads and worst draws."""

import csv
import importlib.util
import math
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# loaded under another name, since "array" is also a standard module
_spec = importlib.util.spec_from_file_location("array_measure", ROOT / "measure" / "array.py")
array_measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_measure)

CELL_UNITS = array_measure.CELL_UNITS
CELLS = len(CELL_UNITS)
RANGES = ("coarse", "fine")

PARAMETERS = sorted(
    [f"{kind}_{name}_{cell}" for kind in ("i", "g") for name in RANGES for cell in range(CELLS)]
    + ["i_supply_coarse", "i_supply_fine", "vref_char", "g_vref", "tau_range", "tau_steer", "v_out"])

DRAWS_HEADER = ["corner", "quantity", "value"]
SPREAD_QUANTITIES = ("samples", "unit_spread_coarse", "unit_spread_fine", "unit_correlation",
                     "common_spread_coarse", "common_spread_fine", "common_correlation")
WORST_QUANTITIES = ("worst_draw", "worst_dnl_lsb", "worst_dnl_coarse_lsb", "worst_dnl_fine_lsb")
CELL_QUANTITIES = tuple(f"current_{name}_{cell}" for name in RANGES for cell in range(CELLS))
QUANTITIES = SPREAD_QUANTITIES + WORST_QUANTITIES + CELL_QUANTITIES


class MismatchError(Exception):
    pass


@dataclass
class Spread:
    """Unit and common spreads of one corner, relative, per range, and their coarse-fine correlations."""
    unit: dict
    common: dict
    unit_correlation: float
    common_correlation: float
    samples: int


@dataclass
class Worst:
    """The draw with the largest DNL of a corner, its cell currents relative to the nominal card."""
    index: int
    dnl: float
    dnl_coarse: float
    dnl_fine: float
    relative: dict


def correlated_pair(rng, sigma_coarse, sigma_fine, rho):
    first, second = rng.gauss(0, 1), rng.gauss(0, 1)
    return sigma_coarse * first, sigma_fine * (rho * first + math.sqrt(max(0.0, 1 - rho * rho)) * second)


def draw_parameters(nominal, spread, rng):
    """One mismatch draw of the model's cell currents; conductances and the rest keep their values."""
    common = dict(zip(RANGES, correlated_pair(rng, spread.common["coarse"], spread.common["fine"],
                                              spread.common_correlation)))
    residuals = {name: [] for name in RANGES}
    for units in CELL_UNITS:
        pair = correlated_pair(rng, spread.unit["coarse"], spread.unit["fine"], spread.unit_correlation)
        for name, value in zip(RANGES, pair):
            residuals[name].append(value / math.sqrt(units))

    drawn = dict(nominal)
    for name in RANGES:
        currents = [nominal[f"i_{name}_{cell}"] for cell in range(CELLS)]
        offset = sum(current * value for current, value in zip(currents, residuals[name])) / sum(currents)
        for cell, current in enumerate(currents):
            drawn[f"i_{name}_{cell}"] = current * (1 + common[name]) * (1 + residuals[name][cell] - offset)
    return drawn


def relative_currents(drawn, nominal):
    return {name: [drawn[f"i_{name}_{cell}"] / nominal[f"i_{name}_{cell}"] for cell in range(CELLS)]
            for name in RANGES}


def apply_relative(card, relative):
    """A card whose cell currents are another card's scaled by a recorded draw."""
    drawn = dict(card)
    for name in RANGES:
        for cell in range(CELLS):
            drawn[f"i_{name}_{cell}"] = card[f"i_{name}_{cell}"] * relative[name][cell]
    return drawn


# the record of a yield run

def draws_rows(corner, spread, worst):
    values = {
        "samples": str(spread.samples),
        "unit_spread_coarse": f"{spread.unit['coarse']:.10g}",
        "unit_spread_fine": f"{spread.unit['fine']:.10g}",
        "unit_correlation": f"{spread.unit_correlation:.10g}",
        "common_spread_coarse": f"{spread.common['coarse']:.10g}",
        "common_spread_fine": f"{spread.common['fine']:.10g}",
        "common_correlation": f"{spread.common_correlation:.10g}",
        "worst_draw": str(worst.index),
        "worst_dnl_lsb": f"{worst.dnl:.6g}",
        "worst_dnl_coarse_lsb": f"{worst.dnl_coarse:.6g}",
        "worst_dnl_fine_lsb": f"{worst.dnl_fine:.6g}",
    }
    for name in RANGES:
        for cell in range(CELLS):
            values[f"current_{name}_{cell}"] = f"{worst.relative[name][cell]:.12g}"
    return [(corner, quantity, values[quantity]) for quantity in QUANTITIES]


def write_draws(path, header, entries):
    """header lines, then every corner's spread and worst draw, one quantity a row."""
    with open(path, "w", newline="") as handle:
        handle.write("\n".join(header) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(DRAWS_HEADER)
        for corner, spread, worst in entries:
            writer.writerows(draws_rows(corner, spread, worst))


def read_draws(path):
    """{corner: (Spread, Worst)} from a yield run's record; anything missing or out of range is refused."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as failure:
        raise MismatchError(f"cannot read {path}: {failure.strerror}")
    rows = [line for line in lines if line.strip() and not line.startswith("#")]
    if not rows or rows[0].split(",") != DRAWS_HEADER:
        raise MismatchError(f"{path}: no {','.join(DRAWS_HEADER)} header")

    found = {}
    for number, fields in enumerate(csv.reader(rows[1:]), start=2):
        if len(fields) != 3:
            raise MismatchError(f"{path}: data line {number} has {len(fields)} fields, expected 3")
        corner, quantity, text = fields
        if quantity not in QUANTITIES:
            raise MismatchError(f"{path}: unknown quantity {quantity!r} at {corner}")
        try:
            value = float(text)
        except ValueError:
            raise MismatchError(f"{path}: {corner} {quantity} is not a number ({text!r})")
        if not math.isfinite(value):
            raise MismatchError(f"{path}: {corner} {quantity} is not finite")
        if quantity in found.setdefault(corner, {}):
            raise MismatchError(f"{path}: {corner} {quantity} appears twice")
        found[corner][quantity] = value

    if not found:
        raise MismatchError(f"{path}: no corners")
    return {corner: parse_corner(path, corner, values) for corner, values in found.items()}


def parse_corner(path, corner, values):
    missing = [quantity for quantity in QUANTITIES if quantity not in values]
    if missing:
        raise MismatchError(f"{path}: {corner} lacks {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    for quantity in ("samples", "worst_draw"):
        if values[quantity] != int(values[quantity]) or values[quantity] < 0:
            raise MismatchError(f"{path}: {corner} {quantity} is not a count")
    for quantity in ("unit_spread_coarse", "unit_spread_fine", "common_spread_coarse", "common_spread_fine"):
        if not 0 <= values[quantity] < 1:
            raise MismatchError(f"{path}: {corner} {quantity} is not a relative spread")
    for quantity in ("unit_correlation", "common_correlation"):
        if not -1 <= values[quantity] <= 1:
            raise MismatchError(f"{path}: {corner} {quantity} is not a correlation")
    for quantity in CELL_QUANTITIES:
        if not 0.5 < values[quantity] < 2:
            raise MismatchError(f"{path}: {corner} {quantity} is {values[quantity]:g}, not a relative current")

    spread = Spread(unit={name: values[f"unit_spread_{name}"] for name in RANGES},
                    common={name: values[f"common_spread_{name}"] for name in RANGES},
                    unit_correlation=values["unit_correlation"],
                    common_correlation=values["common_correlation"], samples=int(values["samples"]))
    worst = Worst(index=int(values["worst_draw"]), dnl=values["worst_dnl_lsb"],
                  dnl_coarse=values["worst_dnl_coarse_lsb"], dnl_fine=values["worst_dnl_fine_lsb"],
                  relative={name: [values[f"current_{name}_{cell}"] for cell in range(CELLS)] for name in RANGES})
    return spread, worst

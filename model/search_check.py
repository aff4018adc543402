"""The start-up offset search's RTL on the model's code tables, at every offset where one of its decisions changes."""

import csv
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cz_search.sv"
TESTBENCH = ROOT / "model" / "search_check.sv"

CODES = 256
ADC_MID = 2048
ADC_TOP = 4095
COUNT = 1.2 / 4096 / 40

# cases sit this far either side of a threshold, in counts
EDGE = 0.01

# Comparisons are tried only this many counts either side of mid-scale
BAND = 32
GRID_MV = 16.0
GRID_STEP_MV = 0.2
CYCLE_LIMIT = 200
FURTHER_DRAWS = 20
SEED = 1


class SearchError(Exception):
    pass


@dataclass
class Rtl:
    mid: int
    half_coarse: int
    half_fine: int


@dataclass
class Result:
    code: int
    range: int
    done: int
    cycles: int


def read_rtl(path=RTL):
    """The search's mid-scale and half steps, as its parameters default."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise SearchError(f"cannot read {path}: {failure.strerror}")
    values = {}
    for name in ("MID", "HALF_COARSE", "HALF_FINE"):
        match = re.search(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
        if not match:
            raise SearchError(f"{path}: no integer parameter {name}")
        values[name] = int(match.group(1))
    return Rtl(values["MID"], values["HALF_COARSE"], values["HALF_FINE"])


def samples(offset, voltages):
    """The ADC's reading of offset + V(code) at the bridge, for an array of voltages."""
    counts = numpy.floor((offset + numpy.asarray(voltages)) / COUNT + 0.5)
    return numpy.clip(ADC_MID + counts, 0, ADC_TOP).astype(int)


# thresholds

def keep_thresholds(voltages, rtl, half):
    """Offsets where a code's sample reaches MID + half, and the trial bit stops being kept."""
    return (rtl.mid + half - ADC_MID - 0.5) * COUNT - numpy.asarray(voltages)


def compare_thresholds(voltages, rtl, low, high):
    """Offsets in (low, high) where |sample(c + 1) - MID| < |sample(c) - MID| starts or stops holding.

    The order of the two distances changes only where one of the two samples
    steps, so each rounding edge of either code is tried against the other
    code's sample at that offset, and kept where the order changes there.
    Edges further than BAND counts from mid-scale are left out unless a reading
    clips there. Out there either code of the pair leaves more than 1.9 coarse
    steps, so the check fails whichever is kept, and a pair whose step is under
    a count (a missing code) would otherwise flip at every count of the ADC.
    """
    voltages = numpy.asarray(voltages, dtype=float)
    lower, upper = voltages[:-1, None], voltages[1:, None]
    steps = numpy.arange(-ADC_MID, ADC_TOP - ADC_MID)[None, :]
    found = []
    for upper_moves in (False, True):
        moving, other = (upper, lower) if upper_moves else (lower, upper)

        # the moving code's reading steps from MID + k to MID + k + 1 at these offsets
        offsets = (steps + 0.5) * COUNT - moving
        before = numpy.clip(ADC_MID + steps, 0, ADC_TOP) - rtl.mid
        after = numpy.clip(ADC_MID + steps + 1, 0, ADC_TOP) - rtl.mid
        held = numpy.clip(ADC_MID + steps + numpy.floor((other - moving) / COUNT + 1), 0, ADC_TOP) - rtl.mid
        if upper_moves:
            order_before, order_after = abs(before) < abs(held), abs(after) < abs(held)
        else:
            order_before, order_after = abs(held) < abs(before), abs(held) < abs(after)
        near = (abs(before) <= BAND) | (abs(after) <= BAND)
        clips = (ADC_MID + steps <= 0) | (ADC_MID + steps + 1 >= ADC_TOP)
        changed = (order_before != order_after) & (near | clips) & (offsets > low) & (offsets < high)
        found.append(offsets[changed])
    return numpy.concatenate(found)


def correctable(coarse):
    """Offsets that the coarse range can cancel: from -V(255) to -V(0)."""
    return -coarse[-1], -coarse[0]


def draw_offsets(coarse, fine, rtl):
    """Every offset to try for one draw, sorted: either side of each threshold, and the grid.

    Between two adjacent thresholds every decision of the search, and so its
    final code, stays the same, and |offset + V(code)| is convex in the offset,
    so its largest value there lies at one end. Cases just either side of every
    threshold, and of the correctable range's ends, therefore find the largest
    residual exactly, to within EDGE, wherever it stays under BAND counts.
    """
    low, high = -GRID_MV * 1e-3, GRID_MV * 1e-3
    bottom, top = correctable(coarse)
    if not low < bottom < top < high:
        raise SearchError(f"the correctable range, {bottom * 1e3:.3f} mV to {top * 1e3:.3f} mV, does not lie "
                          f"inside the {GRID_MV:g} mV grid, so one side has no case outside it")
    thresholds = [keep_thresholds(coarse, rtl, rtl.half_coarse), keep_thresholds(fine, rtl, rtl.half_fine),
                  compare_thresholds(coarse, rtl, low, high), compare_thresholds(fine, rtl, low, high),
                  numpy.array([bottom, top])]
    thresholds = numpy.concatenate(thresholds)
    thresholds = thresholds[(thresholds > low) & (thresholds < high)]
    steps = round(2 * GRID_MV / GRID_STEP_MV)
    grid = numpy.linspace(low, high, steps + 1)
    offsets = numpy.concatenate([thresholds - EDGE * COUNT, thresholds + EDGE * COUNT, grid])
    return numpy.unique(offsets).tolist()


# Icarus

def write_tables(path, tables):
    lines = [f"draws {len(tables)}"]
    for coarse, fine in tables:
        lines += [f"{value:.15e}" for value in list(coarse) + list(fine)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_cases(path, cases):
    lines = [f"cases {len(cases)}"] + [f"{draw} {offset:.15e}" for draw, offset in cases]
    Path(path).write_text("\n".join(lines) + "\n")


def read_results(path, count):
    """One result a case, in order, then the end line that the testbench writes last."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as failure:
        raise SearchError(f"cannot read {path}: {failure.strerror}")
    if len(lines) != count + 1 or lines[-1].split() != ["end", str(count)]:
        raise SearchError(f"{path}: {len(lines)} lines, expected {count} results and the end line")

    results = []
    for number, line in enumerate(lines[:-1], start=1):
        fields = line.split()
        try:
            values = [int(field) for field in fields]
        except ValueError:
            raise SearchError(f"{path}:{number}: not four integers ({line!r})")
        if len(values) != 4:
            raise SearchError(f"{path}:{number}: {len(values)} fields, expected code, range, done and cycles")
        result = Result(*values)
        if not (0 <= result.code < CODES and result.range in (0, 1) and result.done in (0, 1)
                and 0 < result.cycles <= CYCLE_LIMIT):
            raise SearchError(f"{path}:{number}: out of range ({line!r})")
        results.append(result)
    return results


def run_icarus(folder, tables, cases, rtl=RTL, testbench=TESTBENCH):
    """Compile the search with the testbench, run every case, and return the results in order."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_tables(folder / "tables.txt", tables)
    write_cases(folder / "cases.txt", cases)
    results = folder / "results.txt"
    results.unlink(missing_ok=True)

    commands = [
        ["iverilog", "-g2012", "-o", "search_check.vvp", "-s", "search_check",
         f"-Psearch_check.MAX_DRAWS={len(tables)}", f"-Psearch_check.CYCLE_LIMIT={CYCLE_LIMIT}",
         str(rtl), str(testbench)],
        ["vvp", "-n", "search_check.vvp", "+tables=tables.txt", "+cases=cases.txt", "+results=results.txt"],
    ]
    with open(folder / "icarus.log", "w") as log:
        for command in commands:
            try:
                done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            except OSError as error:
                raise SearchError(f"cannot run {command[0]}: {error}")
            if done.returncode != 0:
                raise SearchError(f"{command[0]} exited with {done.returncode}; see {folder / 'icarus.log'}")
    text = (folder / "icarus.log").read_text()
    if re.search(r"\b(FATAL|ERROR)\b", text):
        raise SearchError(f"the search testbench stopped; see {folder / 'icarus.log'}")
    return read_results(results, len(cases))


# figures

def evaluate(tables, cases, results):
    """Residual of every case in LSB of the range chosen, and the figures over all of them."""
    if len(cases) != len(results):
        raise SearchError(f"{len(cases)} cases but {len(results)} results")
    rows, worst, failures = [], None, 0
    for (draw, offset), result in zip(cases, results):
        coarse, fine = tables[draw]
        table = fine if result.range else coarse
        lsb = (table[-1] - table[0]) / (CODES - 1)
        if not lsb > 0:
            raise SearchError(f"draw {draw}: the {'fine' if result.range else 'coarse'} span is not positive")
        residual = abs(offset + table[result.code]) / lsb
        bottom, top = correctable(coarse)
        inside = bottom <= offset <= top

        if inside:
            worst = residual if worst is None else max(worst, residual)
            failed = not result.done
        else:
            expected = 0 if offset > top else CODES - 1
            failed = not (result.done and result.range == 0 and result.code == expected)
        failures += failed
        rows.append((draw, offset, result, residual, inside, failed))

    if worst is None:
        raise SearchError("no case lies inside the correctable range")
    figures = {"search_residual_lsb": worst, "search_outside_failures": failures,
               "search_cases": len(cases), "search_draws": len(tables)}
    return figures, rows


def write_residuals(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["draw", "offset_mv", "range", "code", "done", "cycles", "residual_lsb", "inside",
                         "failed"])
        for draw, offset, result, residual, inside, failed in rows:
            writer.writerow([draw, f"{offset * 1e3:.9f}", "fine" if result.range else "coarse", result.code,
                             result.done, result.cycles, f"{residual:.6f}", int(inside), int(failed)])


def check(folder, tables, rtl_path=RTL, testbench=TESTBENCH):
    """Run the search on every draw's tables and return the figures and the rows of every case."""
    rtl = read_rtl(rtl_path)
    for draw, (coarse, fine) in enumerate(tables):
        if len(coarse) != CODES or len(fine) != CODES:
            raise SearchError(f"draw {draw}: the tables do not hold {CODES} codes a range")
        if not all(math.isfinite(value) for value in list(coarse) + list(fine)):
            raise SearchError(f"draw {draw}: the tables hold a value that is not finite")
    cases = [(draw, offset) for draw, (coarse, fine) in enumerate(tables)
             for offset in draw_offsets(coarse, fine, rtl)]
    results = run_icarus(folder, tables, cases, rtl_path, testbench)
    return evaluate(tables, cases, results)

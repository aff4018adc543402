#!/usr/bin/env python3
"""Characterise the Verilog-A model from block simulations and compare it with the transistors."""

import argparse
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))

import mismatch  # noqa: E402
import search_check  # noqa: E402
import transfer  # noqa: E402
from wrdata import read_pairs  # noqa: E402

CELLS = 19
RANGES = ("coarse", "fine")
CODE_BITS = 8

# transistor run: the basis codes, then five codes that check their sum, each held 4 us
DIRECT = (255, 170, 127, 85, 15)
HOLD_US = 4.001

# output step for the cells' conductance, and the settled share of a step
CONDUCTANCE_STEP = 0.05
SETTLED = 0.05

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^(\w+) = ({NUMBER})\s*$")

OPTIONS = ".options reltol=1e-4 vntol=1e-9 abstol=1e-14 klu"

# the sweep is DC and a fine code moves the outputs by tens of microvolts, so the tolerances are tight
DC_OPTIONS = ".options reltol=1e-8 vntol=1e-12 abstol=1e-15 klu"

OSDI = ROOT / "build" / "model" / "catchzero.osdi"
DRAWS_RECORD = ROOT / "doc" / "yield_draws.csv"


class ModelError(Exception):
    pass


class Corner:
    """Where the bench runs: the corner's header, netlist, supply and reference."""

    def __init__(self, folder, header, netlist, vdd, vref, temp=27.0):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.vref = vref
        self.temp = temp

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ModelError(f"not set: {', '.join(missing)}")
        return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_TEMP"]))

    @property
    def v_out(self):
        return self.vdd / 2


# decks

def cells_subcircuit(top):
    """The top level without its switches, each cell's output brought out as a pin."""
    text = top.read_text()
    match = re.search(r"^\.subckt catchzero (.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise ModelError(f"{top}: no catchzero subcircuit")
    pins, body = match.group(1).split(), match.group(2)

    lines = []
    skipping = False
    for line in body.splitlines():
        if line.startswith("+"):
            if not skipping:
                lines.append(line)
            continue
        skipping = line.split()[:1] == ["xsteer"]
        if not skipping:
            lines.append(line)
    if not any(line.split()[:1] == ["xsteer"] for line in body.splitlines()):
        raise ModelError(f"{top}: no xsteer instance in catchzero")

    outputs = [pin for pin in pins if pin not in ("outp", "outn")]
    cells = [f"c{index}" for index in range(CELLS)]
    return "\n".join([f".subckt catchzero_cells {' '.join(outputs + cells)}", *lines, ".ends catchzero_cells"])


def preamble(corner, title):
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        OPTIONS,
    ])


def pin_sources():
    """Code pins at 0, the range pin through 1 kOhm from a source scaled by vdd."""
    lines = ["Vcode_low code_low 0 0"]
    lines += [f"Rcode{bit} code_low code{bit} 1k" for bit in range(CODE_BITS)]
    lines += ["Vrange range_select 0 0", "Brange range_drive 0 V = {vdd} * v(range_select)",
              "Rrange range_drive range 1k"]
    return "\n".join(lines)


def cells_deck(corner, top):
    """Operating points of the cells held at v_out and one step above it, both ranges."""
    cells = " ".join(f"c{index}" for index in range(CELLS))
    holds = "\n".join(f"Vcell{index} c{index} 0 {corner.v_out:.6g}" for index in range(CELLS))
    # unrolled, because print keeps numdgt digits and echo keeps six
    control = [".control", "set numdgt=12"]
    for rangebit in (0, 1):
        control.append(f"alter Vrange dc = {rangebit}")
        for step in (0, 1):
            level = corner.v_out + step * CONDUCTANCE_STEP
            control += [f"alter Vcell{index} dc = {level:.6g}" for index in range(CELLS)]
            control.append("op")
            for index in range(CELLS):
                control.append(f"let cell_{rangebit}_{step}_{index} = i(Vcell{index})")
                control.append(f"print cell_{rangebit}_{step}_{index}")
            control += [f"let supply_{rangebit}_{step} = -i(Vsupply)", f"print supply_{rangebit}_{step}",
                        f"let load_{rangebit}_{step} = -i(Vref)", f"print load_{rangebit}_{step}",
                        f"let pin_{rangebit}_{step} = v(vref)", f"print pin_{rangebit}_{step}"]
    control = "\n".join(control + [".endc", ".end", ""])

    return "\n".join([
        preamble(corner, "catchzero model: cell currents at the outputs' voltage"),
        cells_subcircuit(top),
        "Vsupply vdd 0 {vdd}",
        "Vref vref_source 0 {vref}",
        "Rvref vref_source vref 1k",
        pin_sources(),
        holds,
        f"xcells vdd 0 vref {' '.join(f'code{bit}' for bit in range(CODE_BITS))} range {cells} catchzero_cells",
    ]) + "\n" + control


def settling_deck(corner, top):
    """Outputs held at v_out: a code step 0 to 255 at 1 us, then coarse to fine at 3 us."""
    codes = "\n".join(f"Rcode{bit} code_drive code{bit} 1k" for bit in range(CODE_BITS))
    return "\n".join([
        preamble(corner, "catchzero model: code and range steps into held outputs"),
        "* Gear, because trapezoidal steps make the held sources' current ring",
        ".options method=gear",
        f".include {top}",
        "Vsupply vdd 0 {vdd}",
        "Vref vref_source 0 {vref}",
        "Rvref vref_source vref 1k",
        "Vcode code_drive 0 PWL(0 0 1u 0 1.001u {vdd})",
        codes,
        "Vrange range_drive 0 PWL(0 0 3u 0 3.001u {vdd})",
        "Rrange range_drive range 1k",
        f"Vhold_p outp 0 {corner.v_out:.6g}",
        f"Vhold_n outn 0 {corner.v_out:.6g}",
        "xdut vdd 0 vref " + " ".join(f"code{bit}" for bit in range(CODE_BITS)) + " range outp outn catchzero",
        """
.control
set wr_singlescale
save i(Vhold_p)
tran 1n 2u 0 2n
let current = i(Vhold_p)
wrdata steer.dat current
tran 10n 43u 0 20n
let current = i(Vhold_p)
wrdata range.dat current
.endc
.end
""",
    ])


def bridge_lines():
    return [
        "Vbridge vbridge 0 {vdd}",
        "Vsupply vdd_dac 0 {vdd}",
        "Vref vref_source 0 {vref}",
        "Rvref vref_source vref 1k",
        "Rbridge_pt vbridge outp 5k",
        "Rbridge_pb outp 0 5k",
        "Rbridge_nt vbridge outn 5k",
        "Rbridge_nb outn 0 5k",
        "Cpga_p outp 0 5p",
        "Cpga_n outn 0 5p",
    ]


def range_lines():
    return ["Vrange range_select 0 0",
            "Brange range_drive 0 V = {vdd} * v(range_select)",
            "Rrange range_drive range 1k"]


def range_deck(title, device, codes, save, run):
    """A deck of the bridge, the code sources and the range pin, with run done once in each range."""
    return "\n".join([
        f"* {title}",
        device,
        OPTIONS,
        *bridge_lines(),
        *codes,
        *range_lines(),
        f"""
.control
set wr_singlescale
save {save}
foreach rangebit 0 1
  alter Vrange dc = $rangebit
  set rangename = coarse
  if $rangebit = 1
    set rangename = fine
  end
{run}
end
.endc
.end
""",
    ])


def sweep_deck(corner, title, device):
    """Every code of both ranges, one every 0.5 us, into the bridge."""
    codes = []
    for bit in range(CODE_BITS):
        delay = 0.05 if bit == 0 else 2 ** (bit - 1) - 0.45
        codes.append(f"Vcode{bit} bit{bit} 0 PULSE(0 {{vdd}} {delay:g}u 1n 1n {2 ** bit / 2:g}u {2 ** bit:g}u)")
        codes.append(f"Rcode{bit} bit{bit} code{bit} 1k")
    return range_deck(title, device, codes, "outp outn", """  tran 0.5u 127.5u 0 0.1u
  linearize
  let code = time * 1e6 / 0.5
  setscale code
  let vdiff = v(outp) - v(outn)
  wrdata {$rangename}.dat vdiff""")


def code_slots():
    return list(transfer.BASIS) + list(DIRECT)


def bit_waveform(bit, slots, hold_us):
    """PWL of one code pin: slot j's code from j * hold to (j + 1) * hold, with 1 ns edges."""
    points = [(0.0, 0)]
    level = 0
    for index, code in enumerate(slots):
        new = code >> bit & 1
        if new != level:
            start = index * hold_us * 1e-6
            points += [(start, level), (start + 1e-9, new)]
            level = new
    return "PWL(" + " ".join(f"{time:.10g} {'{vdd}' if value else 0}" for time, value in points) + ")"


def basis_deck(corner, title, device):
    """The basis codes and five direct codes of both ranges, each held 4 us, as the transfer bench."""
    slots = code_slots()
    codes = []
    for bit in range(CODE_BITS):
        codes.append(f"Vcode{bit} bit{bit} 0 {bit_waveform(bit, slots, HOLD_US)}")
        codes.append(f"Rcode{bit} bit{bit} code{bit} 1k")
    stop = len(slots) * HOLD_US
    return range_deck(title, device, codes, "outp outn code0 code1 code2 code3 code4 code5 code6 code7", f"""\
  tran {HOLD_US}u {stop:.4f}u 0 0.1u

  * each slot is read at the end of its hold, its code read back from the pins
  linearize
  let last = length(time) - 1
  let half = {corner.vdd:g} / 2
  let pins = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half)
  let pins = pins + 8 * (v(code3) gt half) + 16 * (v(code4) gt half) + 32 * (v(code5) gt half)
  let pins = pins + 64 * (v(code6) gt half) + 128 * (v(code7) gt half)
  let code = pins[1,last]
  let vdiff = v(outp)[1,last] - v(outn)[1,last]
  setscale code
  wrdata {{$rangename}}.dat vdiff""")


def transistor_device(corner, top):
    pins = " ".join(f"code{bit}" for bit in range(CODE_BITS))
    return "\n".join([
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {top}",
        f"xdut vdd_dac 0 vref {pins} range outp outn catchzero",
    ])


def model_device(corner, osdi, parameters):
    pins = " ".join(f"code{bit}" for bit in range(CODE_BITS))
    return "\n".join([
        ".control",
        f"pre_osdi {osdi}",
        ".endc",
        f".param vdd={corner.vdd:g} vref={corner.vref:g}",
        f".temp {corner.temp:g}",
        f".include {parameters}",
        f"Ndut vdd_dac 0 vref {pins} range outp outn catchzero_model",
    ])


def instances_deck(corner, cards, osdi):
    """Every card as its own model instance into its own bridge, with a DC sweep of the code in both ranges."""
    bits = " ".join(f"code{bit}" for bit in range(CODE_BITS))
    lines = [
        f"* catchzero model: {len(cards)} instances, DC code sweep of both ranges",
        ".control",
        f"pre_osdi {osdi}",
        ".endc",
        DC_OPTIONS,
        f"Vsupply vdd 0 {corner.vdd:g}",
        f"Vref vref_source 0 {corner.vref:g}",
        "Vcode code 0 0",
        "Vrange range 0 0",
    ]

    # code bits from the swept code, half a code clear of each edge
    for bit in range(CODE_BITS):
        lines.append(f"Bcode{bit} code{bit} 0 V = {corner.vdd:g} * (floor((v(code) + 0.5) / {2 ** bit})"
                     f" - 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))")

    for index, card in enumerate(cards):
        lines.append(f".model catchzero_{index} catchzero")
        lines += [f"+ {name}={card[name]:.12g}" for name in mismatch.PARAMETERS]
        lines += [
            f"Rvref{index} vref_source vref{index} 1k",
            f"Rbridge_pt{index} vdd outp{index} 5k",
            f"Rbridge_pb{index} outp{index} 0 5k",
            f"Rbridge_nt{index} vdd outn{index} 5k",
            f"Rbridge_nb{index} outn{index} 0 5k",
            f"Ndut{index} vdd 0 vref{index} {bits} range outp{index} outn{index} catchzero_{index}",
        ]

    differences = [f"let vdiff{index} = v(outp{index}) - v(outn{index})" for index in range(len(cards))]
    names = " ".join(f"vdiff{index}" for index in range(len(cards)))
    lines += [".control", "set wr_singlescale", "set numdgt=12",
              "dc Vcode 0 255 1", *differences, f"wrdata coarse.dat {names}",
              f"alter Vrange dc = {corner.vdd:g}",
              "dc Vcode 0 255 1", *differences, f"wrdata fine.dat {names}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_columns(path, count):
    """The bridge voltage of every code for each of count instances, from one wrdata file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as failure:
        raise ModelError(f"cannot read {path}: {failure.strerror}")
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) != transfer.CODES:
        raise ModelError(f"{path}: {len(rows)} codes, expected {transfer.CODES}")

    columns = [[] for _ in range(count)]
    for code, fields in enumerate(rows):
        if len(fields) != count + 1:
            raise ModelError(f"{path}: code {code} has {len(fields)} columns, expected {count + 1}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}: code {code} holds something that is not a number")
        if not all(math.isfinite(number) for number in numbers):
            raise ModelError(f"{path}: code {code} holds a non-finite value")
        if abs(numbers[0] - code) > 1e-6:
            raise ModelError(f"{path}: row {code + 1} is code {numbers[0]:g}")
        for column, number in zip(columns, numbers[1:]):
            column.append(number)
    return columns


def instances_sweep(folder, corner, cards, osdi):
    """Run one deck of many instances and return each one's coarse and fine transfer."""
    run(folder, "sweep", instances_deck(corner, cards, osdi))
    coarse = read_columns(folder / "coarse.dat", len(cards))
    fine = read_columns(folder / "fine.dat", len(cards))
    return list(zip(coarse, fine))


# running

def run(folder, name, deck):
    """Run one deck in its own folder and return its log; a failed run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {folder / name}.sp, exit {result.returncode}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.I) and "no error" not in line.lower():
            raise ModelError(f"{folder / name}.log: {line.strip()}")
    return text


# characterisation

def parse_cells(log):
    """Cell currents and conductances, supply and reference loads, from the cells deck's log."""
    cells, supply, reference, pin = {}, {}, {}, {}
    for line in log.splitlines():
        match = MEASURE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        fields = name.split("_")
        try:
            keys = tuple(int(field) for field in fields[1:])
        except ValueError:
            continue
        table = {"cell": cells, "supply": supply, "load": reference, "pin": pin}.get(fields[0])
        if table is not None:
            table[keys] = value

    expected = {(rangebit, step, cell) for rangebit in (0, 1) for step in (0, 1) for cell in range(CELLS)}
    if set(cells) != expected or len(supply) != 4 or len(reference) != 4 or len(pin) != 4:
        raise ModelError("cells deck: some operating points are missing from the log")

    parameters = {}
    for rangebit, name in enumerate(RANGES):
        total = 0
        for cell in range(CELLS):
            current = cells[rangebit, 0, cell]
            raised = cells[rangebit, 1, cell]
            if not current > 0:
                raise ModelError(f"cells deck: cell {cell} carries {current:g} A in the {name} range")
            parameters[f"i_{name}_{cell}"] = current
            parameters[f"g_{name}_{cell}"] = max(0.0, (current - raised) / CONDUCTANCE_STEP)
            total += current
        parameters[f"i_supply_{name}"] = supply[rangebit, 0] - total
    parameters["vref_char"] = pin[0, 0]
    parameters["g_vref"] = reference[0, 0] / pin[0, 0]
    return parameters


def time_constant(times, values, step_time, name):
    """One pole from the last time the waveform is 5% of its step away from its end.

    Held outputs see the switches' charge kick in full, so a 10% to 90% rise would
    read the kick; the settling band reads the whole transient instead.
    """
    before = [value for time, value in zip(times, values) if step_time - 0.5e-6 < time < step_time]
    if not before:
        raise ModelError(f"settling deck: no samples before the {name} step")
    initial, final = sum(before) / len(before), values[-1]
    step = final - initial
    if step == 0:
        raise ModelError(f"settling deck: the {name} step does not move the current")
    outside = [time for time, value in zip(times, values)
               if time > step_time and abs(value - final) > SETTLED * abs(step)]
    if not outside:
        raise ModelError(f"settling deck: no samples after the {name} step")
    tail = times[-1] - step_time
    if outside[-1] > step_time + 0.8 * tail:
        raise ModelError(f"settling deck: the {name} step has not settled by the end")
    return (outside[-1] - step_time) / math.log(1 / SETTLED)


def characterise(corner):
    top = ROOT / "catchzero.spice"
    folder = corner.folder / "characterise"
    parameters = parse_cells(run(folder / "cells", "cells", cells_deck(corner, top)))

    settling = folder / "settling"
    run(settling, "settling", settling_deck(corner, top))
    parameters["tau_steer"] = time_constant(*read_pairs(settling / "steer.dat", ModelError), 1e-6, "code")
    parameters["tau_range"] = time_constant(*read_pairs(settling / "range.dat", ModelError), 3e-6, "range")
    parameters["v_out"] = corner.v_out
    return parameters


def write_parameters(path, parameters, corner_name):
    lines = [f"* catchzero model parameters at {corner_name}, written by model/bench.py",
             ".model catchzero_model catchzero"]
    lines += [f"+ {name}={value:.9g}" for name, value in sorted(parameters.items())]
    path.write_text("\n".join(lines) + "\n")


def model_sweep(corner, parameters_path):
    osdi = OSDI
    if not osdi.is_file():
        raise ModelError(f"{osdi} is missing; run make model")
    folder = corner.folder / "model_sweep"
    run(folder, "sweep", sweep_deck(corner, "catchzero model: code sweep of both ranges",
                                    model_device(corner, osdi, parameters_path)))
    return folder


def transistor_sweep(corner):
    folder = corner.folder / "transistor_sweep"
    run(folder, "sweep", basis_deck(corner, "catchzero transistors: basis and direct codes of both ranges",
                                    transistor_device(corner, ROOT / "catchzero.spice")))
    return folder


def transistor_tables(transistor_folder):
    """Each range's table of applied codes, checked for the basis and the direct codes."""
    tables = {}
    for name in RANGES:
        table = transfer.read_table(transistor_folder / f"{name}.dat")
        if sorted(table) != sorted(code_slots()):
            raise ModelError(f"transistor run, {name} range: applied codes differ from the slots")
        tables[name] = table
    return tables


# figures

def agreement(model_folder, tables):
    """Largest |V_model - V_transistor| over every code, the transistors' codes formed from their basis."""
    figures = {}
    for name in RANGES:
        model = transfer.read_sweep(model_folder / f"{name}.dat")
        transistor = transfer.form(tables[name])
        lsb = (transistor[-1] - transistor[0]) / (len(transistor) - 1)
        if not lsb > 0:
            raise ModelError(f"transistor run, {name} range: span is not positive")
        figures[f"error_{name}_lsb"] = max(abs(m - t) for m, t in zip(model, transistor)) / lsb
    figures["error_lsb"] = max(figures["error_coarse_lsb"], figures["error_fine_lsb"])
    return figures


def superposition(tables):
    """Largest |applied - formed| over the direct codes of the transistor run, each range in its own LSB."""
    figures = {}
    for name in RANGES:
        formed = transfer.form(tables[name])
        lsb = (formed[-1] - formed[0]) / (len(formed) - 1)
        if not lsb > 0:
            raise ModelError(f"transistor run, {name} range: span is not positive")
        figures[f"superposition_error_{name}_lsb"] = transfer.superposition_error(tables[name], formed, lsb)
    figures["superposition_error_lsb"] = max(figures["superposition_error_coarse_lsb"],
                                             figures["superposition_error_fine_lsb"])
    return figures


def search_cards(parameters, corner_name, record=DRAWS_RECORD):
    """This run's card, the yield run's worst-DNL draw applied to it, and further draws from that run's spread."""
    recorded = mismatch.read_draws(record)
    if corner_name not in recorded:
        raise ModelError(f"{record} holds no draws at {corner_name}")
    spread, worst = recorded[corner_name]
    rng = random.Random(f"catchzero search {search_check.SEED} {corner_name}")
    cards = [parameters, mismatch.apply_relative(parameters, worst.relative)]
    cards += [mismatch.draw_parameters(parameters, spread, rng) for _ in range(search_check.FURTHER_DRAWS)]
    return cards


def search(corner, parameters, corner_name):
    """The search's RTL on every draw's DC transfer, at offsets either side of each of its thresholds."""
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing; run make model")
    folder = corner.folder / "search"
    tables = instances_sweep(folder / "sweep", corner, search_cards(parameters, corner_name), OSDI)
    figures, rows = search_check.check(folder / "icarus", tables)
    search_check.write_residuals(corner.folder / "search_residuals.csv", rows)
    figures["search_worst_dnl_lsb"] = max(transfer.linearity(table)["dnl"] for table in tables[1])
    return figures


def parameter_figures(parameters):
    unit_coarse = parameters["i_coarse_18"]
    unit_fine = parameters["i_fine_18"]
    return {
        "unit_coarse_na": unit_coarse * 1e9,
        "unit_fine_na": unit_fine * 1e9,
        "tau_steer_ns": parameters["tau_steer"] * 1e9,
        "tau_range_us": parameters["tau_range"] * 1e6,
        "vref_load_ua": parameters["g_vref"] * parameters["vref_char"] * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    try:
        corner = Corner.from_environment()
        corner_name = os.environ.get("SIGNOFF_CORNER")
        if not corner_name:
            raise ModelError("not set: SIGNOFF_CORNER")
        parameters = characterise(corner)
        parameters_path = corner.folder / "catchzero_model.spice"
        write_parameters(parameters_path, parameters, corner_name)
        model_folder = model_sweep(corner, parameters_path)

        figures = parameter_figures(parameters)
        figures.update(transfer.measure_sweeps(model_folder / "coarse.dat", model_folder / "fine.dat"))
        figures.update(search(corner, parameters, corner_name))
        tables = transistor_tables(transistor_sweep(corner))
        figures.update(agreement(model_folder, tables))
        figures.update(superposition(tables))
    except (ModelError, transfer.TransferError, mismatch.MismatchError, search_check.SearchError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

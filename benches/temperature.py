#!/usr/bin/env python3
"""Unit currents of both ranges and the correction at code 255, at tt and 1.8 V from -40 C to 85 C."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import drift  # noqa: E402

CODE_BITS = 8
PROCESS = "tt"
VDD = 1.8


class BenchError(Exception):
    pass


def deck(header, netlist, top):
    pins = " ".join(f"code{bit}" for bit in range(CODE_BITS))
    edge = drift.CODE_EDGE * 1e6
    lines = [
        "* catchzero temperature: codes 0 and 255 in both ranges from -40 C to 85 C",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        "",
        "* microvolts on nodes near 0.9 V, as in the transfer bench",
        ".options reltol=1e-5 vntol=1e-9 abstol=1e-14",
        ".options klu",
        "",
        "* supplies, and the reference through its 1 kOhm output",
        "Vbridge vbridge 0 {vdd}",
        "Vsupply vsupply 0 {vdd}",
        "Vidd vsupply vdd_dac 0",
        "Vref vref_source 0 {vref}",
        "Rvref vref_source vref 1k",
        "",
        "* bridge, four 5 kOhm arms and the PGA input load",
        "Rbridge_pt vbridge outp 5k",
        "Rbridge_pb outp 0 5k",
        "Rbridge_nt vbridge outn 5k",
        "Rbridge_nb outn 0 5k",
        "Cpga_p outp 0 5p",
        "Cpga_n outn 0 5p",
        "",
        f"* code 0, then 255 from {edge:g} us",
        f"Vcode code_drive 0 PWL(0 0 {edge:g}u 0 {edge + 0.001:g}u {{vdd}})",
        *(f"Rcode{bit} code_drive code{bit} 1k" for bit in range(CODE_BITS)),
        "",
        "* range set between runs, scaled by vdd",
        "Vrange range_select 0 0",
        "Brange range_drive 0 V = {vdd} * v(range_select)",
        "Rrange range_drive range 1k",
        "",
        f"xdut vdd_dac 0 vref {pins} range outp outn catchzero",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save outp outn",
    ]

    # The temperature is set as an option before each run, which overrides the
    # header's .temp and retemperatures every model, so one start serves all six.
    for temperature in drift.TEMPERATURES:
        lines.append(f"option temp={temperature}")
        for rangebit, scale in enumerate(drift.RANGES):
            lines += [
                f"alter Vrange dc = {rangebit}",
                f"tran 20n {drift.STOP * 1e6:g}u",
                "let vdiff = v(outp) - v(outn)",
                f"wrdata {drift.wave_name(scale, temperature)} vdiff",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    process, vdd = os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"])
    if process != PROCESS or abs(vdd - VDD) > 1e-9:
        raise BenchError(f"the bench runs at {PROCESS} and {VDD} V, and was given {process} and {vdd:g} V")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    # the kit's models need the HSPICE reading of nf and W, as the sign-off's own decks get it
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "temperature.sp").write_text(text)
    log = folder / "temperature.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", "temperature.sp"], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed on {folder / 'temperature.sp'}, exit {done.returncode}")
    for line in log.read_text().splitlines():
        if re.search(r"\berror\b", line, re.I) and "no error" not in line.lower():
            raise BenchError(f"{log}: {line.strip()}")


def main():
    try:
        folder, header, netlist = environment()
        run(folder, deck(header, netlist, ROOT / "catchzero.spice"))
        figures = drift.measure(folder)
    except (BenchError, drift.DriftError) as error:
        print(f"temperature: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""DNL and INL of the current-cell field over the 256 codes, from each cell's current."""

import argparse
import os
import sys

from wrdata import endpoint_linearity, read_indexed

CODES = 256
UNARY_CELLS = 15
CELL_UNITS = [16] * UNARY_CELLS + [8, 4, 2, 1]
RANGES = ("coarse", "fine")


class ArrayError(Exception):
    pass


def read_currents(path):
    """Return the 19 cell currents, in A, from an ngspice wrdata file of cell and current."""
    return read_indexed(path, len(CELL_UNITS), "cells", ArrayError)


def on_current(currents, code):
    """Current steered to outp at a code, with the decoder's mapping."""
    total = sum(currents[:code >> 4])
    for bit in range(4):
        if code >> bit & 1:
            total += currents[len(currents) - 1 - bit]
    return total


def levels(currents):
    """Bridge voltage of every code, in units of the bridge resistance."""
    total = sum(currents)
    return [2 * on_current(currents, code) - total for code in range(CODES)]


def linearity(currents):
    """End-point DNL and INL of every code in LSB, and the mean unit current."""
    voltages = levels(currents)
    span = voltages[-1] - voltages[0]
    if not span > 0:
        raise ArrayError(f"full scale is not above zero scale (cell total {sum(currents):g} A)")
    _, dnl, inl = endpoint_linearity(voltages)
    return {
        "dnl": dnl,
        "inl": inl,
        "unit": sum(currents) / sum(CELL_UNITS),
    }


def measure(paths):
    results = {name: linearity(read_currents(paths[name])) for name in RANGES}
    dnl = {name: max(abs(value) for value in results[name]["dnl"]) for name in RANGES}
    inl = {name: max(abs(value) for value in results[name]["inl"]) for name in RANGES}

    return [
        ("dnl_lsb", max(dnl.values())),
        ("dnl_coarse_lsb", dnl["coarse"]),
        ("dnl_fine_lsb", dnl["fine"]),
        ("inl_coarse_lsb", inl["coarse"]),
        ("inl_fine_lsb", inl["fine"]),
        ("unit_coarse_na", results["coarse"]["unit"] * 1e9),
        ("unit_fine_na", results["fine"]["unit"] * 1e9),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("directory", nargs="?", help="folder holding coarse.dat and fine.dat")
    parser.add_argument("--coarse", help="coarse cell currents")
    parser.add_argument("--fine", help="fine cell currents")
    args = parser.parse_args(argv)

    directory = args.directory or os.environ.get("SIGNOFF_DIR")
    if not directory and not (args.coarse and args.fine):
        print("array: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    paths = {
        "coarse": args.coarse or os.path.join(directory, "coarse.dat"),
        "fine": args.fine or os.path.join(directory, "fine.dat"),
    }

    try:
        figures = measure(paths)
    except ArrayError as error:
        print(f"array: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

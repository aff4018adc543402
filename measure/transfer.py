#!/usr/bin/env python3
"""DNL, INL, full scale and range ratio from the coarse and fine code sweeps."""

import argparse
import os
import sys

from wrdata import endpoint_linearity, read_indexed

CODES = 256


class TransferError(Exception):
    pass


def read_sweep(path):
    """Return the bridge voltage of every code, read from an ngspice wrdata file."""
    return read_indexed(path, CODES, "codes", TransferError)


def linearity(voltages):
    """End-point DNL and INL in LSB, and the number of steps that are not positive."""
    span = voltages[-1] - voltages[0]
    if span == 0:
        raise TransferError("zero span, the sweep did not move")
    lsb, dnl, inl = endpoint_linearity(voltages)
    missing = sum(1 for k in range(1, CODES) if voltages[k] <= voltages[k - 1])

    return {
        "span": span,
        "lsb": lsb,
        "dnl": max(abs(value) for value in dnl),
        "inl": max(abs(value) for value in inl),
        "missing": missing,
    }


def measure(coarse_path, fine_path):
    coarse_voltages = read_sweep(coarse_path)
    fine_voltages = read_sweep(fine_path)
    coarse = linearity(coarse_voltages)
    fine = linearity(fine_voltages)

    return [
        ("dnl_coarse_lsb", coarse["dnl"]),
        ("dnl_fine_lsb", fine["dnl"]),
        ("inl_coarse_lsb", coarse["inl"]),
        ("inl_fine_lsb", fine["inl"]),
        ("fs_pos_mv", coarse_voltages[-1] * 1e3),
        ("fs_neg_mv", coarse_voltages[0] * 1e3),
        ("fs_fine_pos_mv", fine_voltages[-1] * 1e3),
        ("fs_fine_neg_mv", fine_voltages[0] * 1e3),
        ("range_ratio", coarse["span"] / fine["span"]),
        ("missing_codes", coarse["missing"] + fine["missing"]),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("directory", nargs="?", help="folder holding coarse.dat and fine.dat")
    parser.add_argument("--coarse", help="coarse sweep file")
    parser.add_argument("--fine", help="fine sweep file")
    args = parser.parse_args(argv)

    directory = args.directory or os.environ.get("SIGNOFF_DIR")
    if not directory and not (args.coarse and args.fine):
        print("transfer: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    coarse_path = args.coarse or os.path.join(directory, "coarse.dat")
    fine_path = args.fine or os.path.join(directory, "fine.dat")

    try:
        figures = measure(coarse_path, fine_path)
    except TransferError as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

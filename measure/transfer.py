#!/usr/bin/env python3
"""DNL, INL, full scale and range ratio of both ranges, formed from the basis codes."""

import argparse
import os
import sys

from wrdata import endpoint_linearity, read_indexed, read_numbers

CODES = 256
BASIS = (0, 1, 2, 4, 8) + tuple(range(16, CODES, 16))


class TransferError(Exception):
    pass


def read_sweep(path):
    """Return the bridge voltage of every code, read from an ngspice wrdata file."""
    return read_indexed(path, CODES, "codes", TransferError)


def read_table(path):
    """Return {code: bridge voltage} from a two-column wrdata file of applied codes in any order."""
    table = {}
    for number, code, value in read_numbers(path, TransferError):
        if abs(code - round(code)) > 1e-6 or not 0 <= round(code) < CODES:
            raise TransferError(f"{path}:{number}: {code:g} is not a code")
        if round(code) in table:
            raise TransferError(f"{path}:{number}: code {round(code)} appears twice")
        table[round(code)] = value
    return table


def form(table):
    """Every code's voltage from the basis codes: V(16 m) plus each set low bit's step above code 0."""
    missing = [code for code in BASIS if code not in table]
    if missing:
        raise TransferError(f"basis codes missing: {' '.join(map(str, missing))}")
    zero = table[0]
    return [table[code & 0xF0] + sum(table[1 << bit] - zero for bit in range(4) if code >> bit & 1)
            for code in range(CODES)]


def superposition_error(table, formed, lsb):
    """Largest |applied - formed| over the codes that are not basis codes, in LSB, or None."""
    checked = [code for code in table if code not in BASIS]
    if not checked:
        return None
    return max(abs(table[code] - formed[code]) for code in checked) / abs(lsb)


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


def write_sweep(path, voltages):
    """The formed transfer in the two-column form of a code sweep."""
    lines = ["code vdiff"] + [f"{code:.8e} {value:.12e}" for code, value in enumerate(voltages)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def figures(coarse_voltages, fine_voltages):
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


def measure_sweeps(coarse_path, fine_path):
    """Figures of both ranges from sweeps of every code."""
    return figures(read_sweep(coarse_path), read_sweep(fine_path))


def measure(coarse_path, fine_path, formed_folder=None):
    """Figures of both ranges from their basis tables; direct codes in both give the check figure."""
    tables = {"coarse": read_table(coarse_path), "fine": read_table(fine_path)}
    formed = {name: form(table) for name, table in tables.items()}
    result = figures(formed["coarse"], formed["fine"])

    errors = {}
    for name, table in tables.items():
        lsb = (formed[name][-1] - formed[name][0]) / (CODES - 1)
        if lsb == 0:
            raise TransferError(f"{name} range: zero span, the sweep did not move")
        errors[name] = superposition_error(table, formed[name], lsb)
    if (errors["coarse"] is None) != (errors["fine"] is None):
        raise TransferError("direct codes in one range only")
    if errors["coarse"] is not None:
        if sorted(set(tables["coarse"]) - set(BASIS)) != sorted(set(tables["fine"]) - set(BASIS)):
            raise TransferError("the two ranges apply different direct codes")
        result.append(("superposition_check_lsb", max(errors.values())))

    if formed_folder is not None:
        for name, voltages in formed.items():
            write_sweep(os.path.join(formed_folder, f"{name}.dat"), voltages)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("directory", nargs="?", help="folder holding coarse_basis.dat and fine_basis.dat")
    parser.add_argument("--coarse", help="coarse table file")
    parser.add_argument("--fine", help="fine table file")
    args = parser.parse_args(argv)

    directory = args.directory or os.environ.get("SIGNOFF_DIR")
    if not directory and not (args.coarse and args.fine):
        print("transfer: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    coarse_path = args.coarse or os.path.join(directory, "coarse_basis.dat")
    fine_path = args.fine or os.path.join(directory, "fine_basis.dat")

    # the formed transfer goes beside the tables, as coarse.dat and fine.dat, for the plots
    try:
        result = measure(coarse_path, fine_path, directory)
    except TransferError as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1

    for name, value in result:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

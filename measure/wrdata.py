"""Reading ngspice wrdata files of two columns, and end-point linearity."""

import math


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_numbers(path, error):
    """(line number, first, second) of every data line of a two-column wrdata file.

    A first line of vector names is skipped; error is the exception class raised.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}")

    rows = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows:
        raise error(f"{path}: file is empty")

    # vector names come first when wr_vecnames is set
    if not all(is_number(field) for field in rows[0][1]):
        rows = rows[1:]

    numbers = []
    for number, fields in rows:
        if len(fields) != 2:
            raise error(f"{path}:{number}: expected 2 columns, found {len(fields)}")
        try:
            first, second = (float(field) for field in fields)
        except ValueError:
            raise error(f"{path}:{number}: not a number in {' '.join(fields)!r}")
        if not (math.isfinite(first) and math.isfinite(second)):
            raise error(f"{path}:{number}: non-finite value")
        numbers.append((number, first, second))
    return numbers


def read_indexed(path, count, noun, error):
    """Return the values of indices 0 to count - 1, in order, from a two-column wrdata file.

    noun names an index in messages ("codes", "cells"); error is the exception class raised.
    """
    singular = noun[:-1]
    values = []
    for number, index, value in read_numbers(path, error):
        expected = len(values)
        if expected >= count:
            raise error(f"{path}:{number}: more than {count} {noun}")
        if abs(index - expected) > 1e-6:
            raise error(f"{path}:{number}: {singular} {index:g} where {expected} was expected")
        values.append(value)

    if len(values) != count:
        raise error(f"{path}: {len(values)} {noun}, expected {count}")
    return values


def read_pairs(path, error):
    """Scale (time or frequency) and one value from a two-column wrdata file.

    A first line of vector names is skipped; error is the exception class raised.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}")
    scale, values = [], []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise error(f"{path}:{number}: expected 2 columns, found {len(fields)}")
        try:
            first, second = float(fields[0]), float(fields[1])
        except ValueError:
            if number == 1:
                continue
            raise error(f"{path}:{number}: not a number in {line.strip()!r}")
        if not (math.isfinite(first) and math.isfinite(second)):
            raise error(f"{path}:{number}: non-finite value")
        if scale and first < scale[-1]:
            raise error(f"{path}:{number}: the scale runs backwards")
        scale.append(first)
        values.append(second)
    if len(scale) < 2:
        raise error(f"{path}: fewer than two points")
    return scale, values


def endpoint_linearity(values):
    """LSB, DNL of every step and INL of every level, in LSB, against the end-point line."""
    codes = len(values)
    lsb = (values[-1] - values[0]) / (codes - 1)
    dnl = [(values[k] - values[k - 1]) / lsb - 1 for k in range(1, codes)]
    inl = [(values[k] - values[0]) / lsb - k for k in range(codes)]
    return lsb, dnl, inl

#!/usr/bin/env python3
"""Route capacitance between the leaves of the extracted macro, against the top level's estimates."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETS = ["pbias", "pcas"] + [f"c{cell}" for cell in range(19)]

# the leaves that hold each route's ends, as the main configuration extracts them
LEAVES = {"pbias": ["cz_array", "cz_mirror"], "pcas": ["cz_array", "cz_mirror"]}
LEAVES.update({f"c{cell}": ["cz_array", "cz_steer"] for cell in range(19)})

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class RouteError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text, re.I)
    if not match:
        raise RouteError(f"capacitance {text} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def net_capacitance(path, nets):
    """Total capacitance on each net of a netlist, in fF, coupling included."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RouteError(f"cannot read {path}: {error.strerror}")
    totals = {net: 0.0 for net in nets}
    for line in lines:
        match = CAPACITOR.match(line)
        if not match:
            continue
        first, second, value = match.groups()
        for net in {first, second} & totals.keys():
            totals[net] += farads(value) * 1e15
    return totals


def estimates(path, nets):
    """The C_route_<net> loads of the top level, in fF."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^C_route_(\S+)\s+\S+\s+\S+\s+(\S+)", line)
        if match and match.group(1) in nets:
            found[match.group(1)] = farads(match.group(2)) * 1e15
    missing = [net for net in nets if net not in found]
    if missing:
        raise RouteError(f"{path} has no estimate for {', '.join(missing)}")
    return found


def compare(macro, leaf_folder, top):
    """Per net: estimate, route (macro less its leaves) and the macro's total, in fF."""
    whole = net_capacitance(macro, NETS)
    leaves = {}
    for leaf in sorted({leaf for names in LEAVES.values() for leaf in names}):
        leaves[leaf] = net_capacitance(Path(leaf_folder) / f"{leaf}.spice", NETS)
    guesses = estimates(top, NETS)
    rows = []
    for net in NETS:
        inside = sum(leaves[leaf][net] for leaf in LEAVES[net])
        if whole[net] <= 0:
            raise RouteError(f"{macro} has no capacitance on {net}")
        rows.append((net, guesses[net], whole[net] - inside, whole[net]))
    return rows


def table(rows):
    lines = ["| Net | Estimate in catchzero.spice | Extracted route | Extracted, leaves and route | Estimate covers the route |",
             "|---|---|---|---|---|"]
    for net, guess, route, whole in rows:
        lines.append(f"| {net} | {guess:.0f} fF | {route:.1f} fF | {whole:.1f} fF | "
                     f"{'yes' if guess >= route else 'no'} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build", help="build folder of a sign-off run")
    parser.add_argument("--top", type=Path, default=ROOT / "catchzero.spice")
    args = parser.parse_args(argv)
    try:
        rows = compare(args.build / "signoff" / "catchzero_macro" / "netlists" / "catchzero.spice",
                       args.build / "signoff" / "catchzero" / "netlists", args.top)
    except RouteError as error:
        sys.exit(f"route_caps: {error}")
    print(table(rows))
    low = [net for net, guess, route, _ in rows if guess < route]
    if low:
        sys.exit(f"route_caps: the estimate is below the extracted route on {', '.join(low)}")


if __name__ == "__main__":
    main()

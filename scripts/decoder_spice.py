#!/usr/bin/env python3
"""Write the OpenROAD flow's routed cz_decoder as the committed Verilog and SPICE netlists."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_FLOW = "build/flow/results/sky130hd/cz_decoder/base"
FINAL_VERILOG = "6_final.v"
FINAL_DEF = "6_final.def"
DEFAULT_VERILOG = "netlist/cz_decoder.v"
DEFAULT_SPICE = "netlist/cz_decoder.spice"
COMMAND = "make decoder-netlist"
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELL_PREFIX = "sky130_fd_sc_hd__"
MODULE = "cz_decoder"

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
TIE_OUTPUTS = {"HI", "LO"}

PORTS = (
    ["vdd", "vss"]
    + [f"code{i}" for i in range(8)]
    + ["range"]
    + [f"gp{i}" for i in range(19)]
    + [f"gn{i}" for i in range(19)]
    + ["sense_c", "sense_f"]
)

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bodhBODH][0-9a-fA-FxXzZ_]+|\d+|\S")


class NetlistError(Exception):
    pass


# kit library

def read_library(path):
    """Pins of every cell of the kit's SPICE file, and whether it holds any device."""
    pins, devices = {}, {}
    cell = None
    with open(path) as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) >= 2:
            cell = fields[1]
            pins[cell] = fields[2:]
            devices[cell] = False
        elif keyword == ".ends":
            cell = None
        elif cell and not keyword.startswith(("*", ".")):
            devices[cell] = True
    return pins, devices


# routed Verilog

def plain_name(name):
    """An escaped Verilog identifier without its backslash."""
    return name[1:] if name.startswith("\\") else name


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    current = []
    for token in TOKEN.findall(text):
        if token == ";":
            yield current
            current = []
        elif token == "endmodule":
            if current:
                raise NetlistError(f"statement without ';' before endmodule: {' '.join(current)}")
            yield [token]
        else:
            current.append(token)


def bit_name(tokens, position):
    """One net reference at position, as (name, next position): net, bus[3] or nothing."""
    if tokens[position] == ")":
        return None, position
    name = tokens[position]
    if not re.fullmatch(r"\\\S+|[A-Za-z_][\w$]*", name):
        raise NetlistError(f"connection {name} is not a net, map constants to tie cells")
    position += 1
    if tokens[position] == "[":
        index = tokens[position + 1]
        if tokens[position + 2] != "]" or not index.isdigit():
            raise NetlistError(f"connection {name}[...] is not a single bit")
        return f"{plain_name(name)}[{index}]", position + 3
    return plain_name(name), position


def read_verilog(path, expected=MODULE):
    """Ports as bit names in order, and every instance as (name, cell, {pin: net})."""
    ports, instances, assigns = [], [], []
    module = None
    for tokens in statements(Path(path).read_text()):
        if not tokens:
            continue
        head = tokens[0]
        if head == "module":
            module = plain_name(tokens[1])
        elif head == "endmodule":
            break
        elif module is None:
            raise NetlistError(f"{path}: text before the module")
        elif head in ("input", "output", "inout"):
            width, names = 1, tokens[1:]
            if names and names[0] == "[":
                high, low = int(names[1]), int(names[3])
                names = names[5:]
                width = None
            for name in (plain_name(name) for name in names if name != ","):
                if width is None:
                    step = 1 if high >= low else -1
                    ports.extend(f"{name}[{index}]" for index in range(low, high + step, step))
                else:
                    ports.append(name)
        elif head == "wire":
            continue
        elif head == "assign":
            assigns.append(read_assign(path, tokens))
        else:
            instances.append(read_instance(path, tokens))
    if module != expected:
        raise NetlistError(f"{path}: module {module}, expected {expected}")
    return ports, instances, assigns


def read_assign(path, tokens):
    """assign a = b, as (a, b), both single bits."""
    words = tokens + [")"]
    target, position = bit_name(words, 1)
    if target is None or words[position] != "=":
        raise NetlistError(f"{path}: cannot read the statement {' '.join(tokens)}")
    source, position = bit_name(words, position + 1)
    if source is None or position != len(tokens):
        raise NetlistError(f"{path}: cannot read the statement {' '.join(tokens)}")
    return target, source


def read_instance(path, tokens):
    cell, name = tokens[0], plain_name(tokens[1])
    if tokens[2] != "(" or tokens[-1] != ")":
        raise NetlistError(f"{path}: cannot read the statement {' '.join(tokens)}")
    connections = {}
    position = 3
    while position < len(tokens) - 1:
        if tokens[position] == ",":
            position += 1
            continue
        if tokens[position] != "." or tokens[position + 2] != "(":
            raise NetlistError(f"{path}: {name} has a connection by position")
        pin = tokens[position + 1]
        net, position = bit_name(tokens, position + 3)
        if tokens[position] != ")":
            raise NetlistError(f"{path}: {name} pin {pin} is not connected to one bit")
        connections[pin] = net
        position += 1
    return name, cell, connections


# routed DEF

def read_def_components(path):
    """Every placed instance of the routed DEF, name to cell type."""
    text = Path(path).read_text()
    section = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if section is None:
        raise NetlistError(f"{path} has no COMPONENTS section")
    components = {}
    for entry in section.group(1).split(";"):
        fields = entry.split()
        if len(fields) >= 3 and fields[0] == "-":
            components[fields[1].replace("\\", "")] = fields[2]
    return components


# SPICE

def spice_name(name):
    """code[1] becomes code1, and any other character outside a word becomes _."""
    bit = re.fullmatch(r"([A-Za-z_]\w*)\[(\d+)\]", name)
    if bit:
        return f"{bit.group(1)}{bit.group(2)}"
    return re.sub(r"\W", "_", name)


def convert(verilog_path, def_path, library_path):
    """Subcircuit lines, and the count of each cell type left out for having no devices."""
    ports, instances, assigns = read_verilog(verilog_path)
    components = read_def_components(def_path)
    pins, devices = read_library(library_path)

    port_nodes = {port: spice_name(port) for port in ports}
    if sorted(port_nodes.values()) != sorted(PORTS[2:]):
        missing = sorted(set(PORTS[2:]) - set(port_nodes.values()))
        extra = sorted(set(port_nodes.values()) - set(PORTS[2:]))
        raise NetlistError(f"port mismatch, missing {missing}, unexpected {extra}")

    # the routed DEF holds the same cells and the physical ones besides
    logical = {name: cell for name, cell, _ in instances}
    for name, cell in logical.items():
        if components.get(name) != cell:
            raise NetlistError(f"{name} ({cell}) of {verilog_path} is not placed so in {def_path}")
    physical = {name: cell for name, cell in components.items() if name not in logical}

    # An output port that the flow joined to an inner net takes that net's
    # place. Two ports joined together would need a wire inside the
    # subcircuit, which SPICE has no element for.
    aliases = {}
    for target, source in assigns:
        if target not in port_nodes or source in port_nodes:
            raise NetlistError(f"assign {target} = {source}: only a port joined to an inner net is taken")
        if source in aliases:
            raise NetlistError(f"assign {target} = {source}: {source} is already port {aliases[source]}")
        aliases[source] = target

    nodes = {}

    def node(net):
        if net in aliases:
            return port_nodes[aliases[net]]
        if net in port_nodes:
            return port_nodes[net]
        spice = spice_name(net)
        if nodes.setdefault(spice, net) != net or spice in PORTS:
            raise NetlistError(f"nets {nodes[spice]} and {net} both become node {spice}")
        return spice

    lines, left_out, seen = [], {}, set()
    for name, cell, connections in instances + [(name, cell, {}) for name, cell in physical.items()]:
        if not cell.startswith(CELL_PREFIX) or cell not in pins:
            raise NetlistError(f"{name}: {cell} is not a cell of {library_path}")
        if not devices[cell]:
            left_out[cell] = left_out.get(cell, 0) + 1
            continue
        unknown = set(connections) - set(pins[cell])
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {sorted(unknown)}")

        terminals = []
        for pin in pins[cell]:
            if pin in SUPPLY_PINS:
                terminals.append(SUPPLY_PINS[pin])
            elif connections.get(pin):
                terminals.append(node(connections[pin]))
            elif pin in connections or (pin in TIE_OUTPUTS and cell.startswith(CELL_PREFIX + "conb")):
                # an output that the flow left open, such as a tie cell's unused side
                terminals.append(f"{spice_name(name)}_{pin}_open")
            else:
                raise NetlistError(f"{name}: pin {pin} of {cell} is not connected")

        instance = "X" + spice_name(name)
        if instance.lower() in seen:
            raise NetlistError(f"two instances become {instance}")
        seen.add(instance.lower())
        lines.append(f"{instance} {' '.join(terminals)} {cell}")

    if not lines:
        raise NetlistError(f"{verilog_path} has no cells")
    return lines, left_out


def source_lines(flow, comment, sources):
    shown = Path(os.path.relpath(Path(flow).resolve(), ROOT)).as_posix()
    return [
        f"{comment} Generated by `{COMMAND}` (scripts/decoder_spice.py) from {' and '.join(sources)},",
        f"{comment} the OpenROAD flow's routed netlist in {shown}. Do not edit.",
    ]


def write_spice(path, flow, lines, left_out):
    header = [".subckt cz_decoder"]
    for start in range(0, len(PORTS), 12):
        header.append(("+ " if start else " ") + " ".join(PORTS[start:start + 12]))
    text = [
        "* cz_decoder, the routed sky130_fd_sc_hd cells",
        *source_lines(flow, "*", [FINAL_VERILOG, FINAL_DEF]),
        f"* {len(lines)} cells with devices, {sum(left_out.values())} without devices left out "
        f"({', '.join(cell.removeprefix(CELL_PREFIX) for cell in sorted(left_out))})",
        header[0] + header[1],
        *header[2:],
        *lines,
        ".ends cz_decoder",
        "",
    ]
    write(path, "\n".join(text))


def write_verilog(path, flow, verilog_path):
    body = Path(verilog_path).read_text()
    write(path, "\n".join(["// cz_decoder, the routed sky130_fd_sc_hd cells", *source_lines(flow, "//", [FINAL_VERILOG]), body]))


def write(path, text):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flow", default=DEFAULT_FLOW, help="the flow's results folder")
    parser.add_argument("--verilog", default=DEFAULT_VERILOG)
    parser.add_argument("--spice", default=DEFAULT_SPICE)
    parser.add_argument("--library", help="standard-cell SPICE file of the kit")
    args = parser.parse_args()

    library = args.library
    if not library:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            sys.exit("decoder_spice: PDK_ROOT is not set and no --library given")
        library = os.path.join(pdk_root, CELL_LIBRARY)

    verilog = os.path.join(args.flow, FINAL_VERILOG)
    routed = os.path.join(args.flow, FINAL_DEF)
    try:
        lines, left_out = convert(verilog, routed, library)
    except (NetlistError, OSError, ValueError, IndexError) as error:
        sys.exit(f"decoder_spice: {error}")
    write_spice(args.spice, args.flow, lines, left_out)
    write_verilog(args.verilog, args.flow, verilog)
    print(f"decoder_spice: {len(lines)} cells written to {args.spice}, {sum(left_out.values())} without devices "
          f"left out, and the routed Verilog to {args.verilog}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# Gate netlist to SPICE

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLY_PINS = ("VDD", "VSS")
OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO", "SH"}
DEFAULT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    """Return {cell: [pin, ...]} in the order of each .subckt line."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"cell SPICE file not found: {path}")
    cells = {}
    lines = path.read_text().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.lower().startswith(".subckt"):
            continue

        # Join continuation lines
        while index < len(lines) and lines[index].startswith("+"):
            line += " " + lines[index][1:]
            index += 1

        words = line.split()
        pins = [word for word in words[2:] if "=" not in word]
        cells[words[1]] = pins
    if not cells:
        raise NetlistError(f"no .subckt found in {path}")
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def expand_range(name, width):
    """Bits of a declaration, lowest index first."""
    if width is None:
        return [name]
    low, high = sorted(width)
    return [f"{name}[{i}]" for i in range(low, high + 1)]


def parse_width(text):
    if not text:
        return None
    match = re.fullmatch(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]", text.strip())
    if not match:
        raise NetlistError(f"cannot read range {text!r}")
    return int(match.group(1)), int(match.group(2))


def normalise_net(text):
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:]
    return re.sub(r"\s+", "", text)


def parse_verilog(text):
    """Read one flat module of cell instances and bit assigns."""
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected exactly one module, found {len(modules)}")
    name, header, body = modules[0]
    order = [normalise_net(port) for port in header.split(",") if port.strip()]

    directions = {}
    widths = {}
    instances = []
    assigns = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue

        # Declarations
        match = re.fullmatch(r"(input|output|inout|wire)\s*(\[[^\]]*\])?\s*(.+)", statement, flags=re.S)
        if match:
            kind, width, names = match.groups()
            for item in names.split(","):
                net = normalise_net(item)
                if kind != "wire":
                    directions[net] = kind
                widths[net] = parse_width(width)
            continue

        # Bit assigns
        match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, flags=re.S)
        if match:
            assigns.append((normalise_net(match.group(1)), normalise_net(match.group(2))))
            continue

        # Cell instances
        match = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", statement, flags=re.S)
        if match:
            cell, instance, pins = match.groups()
            connections = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", pins):
                connections[pin] = normalise_net(net)
            instances.append((cell, normalise_net(instance), connections))
            continue
        raise NetlistError(f"cannot read statement: {statement[:60]!r}")

    for port in order:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    return name, order, directions, widths, instances, assigns


def spice_name(bit):
    return re.sub(r"[^A-Za-z0-9_]", "_", bit.replace("[", "_").replace("]", ""))


def port_node(bit):
    """Port bit t[1] becomes node T1."""
    match = re.fullmatch(r"(\w+)\[(\d+)\]", bit)
    return (match.group(1) + match.group(2)).upper() if match else bit.upper()


def is_constant(net):
    return re.fullmatch(r"\d*'[bhd][0-9a-fA-FxXzZ]+|\d+", net) is not None


def logic_depth(instances, inputs):
    """Longest input-to-output path, counted in cells."""
    driver = {}
    for cell, instance, connections in instances:
        outputs = [pin for pin in connections if pin in OUTPUT_PINS]
        for pin in outputs:
            driver[connections[pin]] = (instance, [net for p, net in connections.items() if p not in outputs])
    memo = {}

    def depth(net, trail=()):
        if net in inputs or net not in driver:
            return 0
        if net in trail:
            raise NetlistError(f"combinational loop through {net}")
        if net not in memo:
            instance, fanin = driver[net]
            memo[net] = 1 + max((depth(n, trail + (net,)) for n in fanin), default=0)
        return memo[net]

    return max((depth(net) for net in driver), default=0)


def convert(verilog_path, spice_path, cells_path, command):
    verilog_path = Path(verilog_path)
    if not verilog_path.is_file():
        raise NetlistError(f"netlist not found: {verilog_path}")
    cell_pins = read_cell_pins(cells_path)
    name, order, directions, widths, instances, assigns = parse_verilog(verilog_path.read_text())
    if not instances:
        raise NetlistError(f"module {name} holds no cell instances")

    # Name the port bits, inputs first
    port_bits = []
    for direction in ("input", "output"):
        for port in order:
            if directions[port] == direction:
                port_bits += expand_range(port, widths.get(port))
    if any(directions[port] == "inout" for port in order):
        raise NetlistError("inout ports are not supported")
    nodes = {bit: port_node(bit) for bit in port_bits}
    for reserved in SUPPLY_PINS:
        if reserved in nodes.values():
            raise NetlistError(f"port {reserved} clashes with a supply pin")

    # Merge assigned nets into their port names
    for left, right in assigns:
        if is_constant(right):
            raise NetlistError(f"constant on {left}: map constants to tie cells (hilomap)")
        if left in nodes and right in nodes:
            raise NetlistError(f"ports {left} and {right} share a net: insert a buffer (insbuf)")
        if left in nodes:
            nodes[right] = nodes[left]
        elif right in nodes:
            nodes[left] = nodes[right]
        else:
            raise NetlistError(f"assign between internal nets {left} and {right}")

    # Write one instance line per cell
    lines = []
    floating = 0
    for cell, instance, connections in instances:
        if cell not in cell_pins:
            raise NetlistError(f"unknown cell {cell} (instance {instance})")
        pins = cell_pins[cell]
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"cell {cell} has no pin {', '.join(sorted(extra))} (instance {instance})")
        row = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                row.append(pin)
                continue
            net = connections.get(pin, "")
            if is_constant(net):
                raise NetlistError(f"constant on {instance}.{pin}: map constants to tie cells (hilomap)")
            if not net:
                if pin in OUTPUT_PINS:
                    floating += 1
                    row.append(f"nc_{floating}")
                    continue
                raise NetlistError(f"input pin {instance}.{pin} is unconnected")
            row.append(nodes.get(net) or "n" + spice_name(net))
        lines.append(f"X{spice_name(instance)} {' '.join(row)} {cell}")

    header = " ".join([port_node(bit) for bit in port_bits] + list(SUPPLY_PINS))
    inputs = {bit for bit in port_bits if directions[re.sub(r"\[.*", "", bit)] == "input"}
    depth = logic_depth(instances, inputs)
    text = [
        f"* Generated by `{command}` from {verilog_path.name}; do not edit",
        f"* {len(instances)} cells, {depth} cells on the longest path",
        f".subckt {name} {header}",
        *lines,
        f".ends {name}",
        "",
    ]
    Path(spice_path).parent.mkdir(parents=True, exist_ok=True)
    Path(spice_path).write_text("\n".join(text))
    return len(instances), depth


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys cell netlist as a SPICE subcircuit.")
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--cells", help="kit cell SPICE file (default from $PDK_ROOT)")
    args = parser.parse_args(argv)
    cells = args.cells or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), DEFAULT_CELLS)
    command = "python3 scripts/decoder_spice.py " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        count, depth = convert(args.verilog, args.spice, cells, command)
    except NetlistError as error:
        print(f"decoder_spice: error: {error}", file=sys.stderr)
        return 1
    print(f"decoder_spice: wrote {args.spice} ({count} cells, longest path {depth} cells)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Write a Yosys gate-level netlist of kit cells as a SPICE subcircuit."""

import argparse
import os
import re
import sys
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_SPICE = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
POWER = {"VDD": "VDDD", "VSS": "VSS"}
TIE = {"1'h0": ("sg13g2_tielo", "L_LO"), "1'h1": ("sg13g2_tiehi", "L_HI"),
       "1'b0": ("sg13g2_tielo", "L_LO"), "1'b1": ("sg13g2_tiehi", "L_HI")}


def cell_pins(path):
    """Port order of every .subckt in the kit's cell netlist."""
    pins = {}
    lines = Path(path).read_text().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            words = line.split()
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                words += lines[index][1:].split()
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
        index += 1
    return pins


def strip_comments(text):
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def statements(body):
    """Split a module body into statements, keeping escaped names whole."""
    current, result, escaped = [], [], False
    for char in body:
        if escaped:
            current.append(char)
            escaped = not char.isspace()
            continue
        if char == "\\":
            escaped = True
            current.append(char)
        elif char == ";":
            result.append("".join(current).strip())
            current = []
        else:
            current.append(char)
    tail = "".join(current).strip()
    if tail:
        result.append(tail)
    return result


def net_name(text):
    """A SPICE-safe name for one Verilog bit: count[3] becomes count_3."""
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:].strip()
    text = re.sub(r"\[(\d+)\]$", r"_\1", text)
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


class Netlist:
    def __init__(self, text):
        text = strip_comments(text)
        match = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
        if not match:
            raise ValueError("no module in the netlist")
        self.name = match.group(1)
        self.header = [word.strip().lstrip("\\").strip() for word in match.group(2).split(",")]
        self.width = {}
        self.direction = {}
        self.cells = []
        self.assigns = []
        for statement in statements(match.group(3)):
            self.read(statement)
        missing = [port for port in self.header if port not in self.direction]
        if missing:
            raise ValueError(f"ports without a direction: {missing}")

    def read(self, statement):
        declaration = re.match(r"(input|output|inout|wire)\s*(\[(\d+):(\d+)\])?\s*(.+)$",
                               statement, re.S)
        if declaration:
            kind, _, msb, lsb, names = declaration.groups()
            for name in names.split(","):
                name = name.strip().lstrip("\\").strip()
                if msb is not None:
                    self.width[name] = (int(msb), int(lsb))
                if kind != "wire":
                    self.direction[name] = kind
            return
        assign = re.match(r"assign\s+(.+?)\s*=\s*(.+)$", statement, re.S)
        if assign:
            self.assigns.append((assign.group(1).strip(), assign.group(2).strip()))
            return
        instance = re.match(r"(\S+)\s+(\S+)\s*\((.*)\)$", statement, re.S)
        if instance:
            cell, name, body = instance.groups()
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?:,|$)", body, re.S):
                pins[pin] = net
            self.cells.append((cell, name.lstrip("\\"), pins))
            return
        raise ValueError(f"statement not understood: {statement[:80]}")

    def port_bits(self):
        """Ports in header order, buses bit by bit with the MSB first."""
        bits = []
        for port in self.header:
            if port in self.width:
                msb, lsb = self.width[port]
                step = -1 if msb >= lsb else 1
                bits += [(f"{port}[{index}]", f"{port}{index}")
                         for index in range(msb, lsb + step, step)]
            else:
                bits.append((port, port))
        return bits


def reorder_ports(netlist, reference):
    """Give netlist the port order of reference, a netlist of the same module."""
    if sorted(reference.header) != sorted(netlist.header):
        raise ValueError(f"ports {netlist.header} are not those of the reference {reference.header}")
    netlist.header = list(reference.header)


def convert(netlist, pins):
    ports = netlist.port_bits()
    port_names = {bit: name for bit, name in ports}

    # Nets that are joined by assign statements share one name
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    ties = []
    for left, right in netlist.assigns:
        left = left.lstrip("\\").strip()
        if right in TIE:
            ties.append((left, TIE[right]))
            continue
        right = right.lstrip("\\").strip()
        a, b = find(left), find(right)
        if a in port_names and b in port_names:
            raise ValueError(f"ports {a} and {b} are joined with no cell between them")
        if b in port_names:
            a, b = b, a
        parent[b] = a

    def spice_net(text):
        text = text.strip()
        if text in TIE:
            raise ValueError(f"constant {text} on a cell pin, map it to a tie cell")
        bit = find(text.lstrip("\\").strip())
        return port_names.get(bit, net_name(bit))

    lines = [f"* {netlist.name} as kit standard cells, written by verilog_to_spice.py",
             f".subckt {netlist.name} " + " ".join(name for _, name in ports) + " VDDD VSS"]
    for number, (net, (cell, pin)) in enumerate(ties):
        order = [{pin: spice_net(net), **POWER}[name] for name in pins[cell]]
        lines.append(f"Xtie{number} " + " ".join(order) + f" {cell}")
    for cell, name, connections in netlist.cells:
        if cell not in pins:
            raise ValueError(f"cell {cell} is not in the kit's SPICE netlist")
        order = []
        for pin in pins[cell]:
            if pin in POWER:
                order.append(POWER[pin])
            elif pin in connections and connections[pin]:
                order.append(spice_net(connections[pin]))
            else:
                order.append(f"{net_name(name)}_{pin}_open")
        lines.append(f"X{net_name(name)} " + " ".join(order) + f" {cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--cells", default=str(CELL_SPICE))
    parser.add_argument("--ports-from", help="a netlist of the same module whose port order the subcircuit takes")
    arguments = parser.parse_args()
    try:
        netlist = Netlist(Path(arguments.verilog).read_text())
        if arguments.ports_from:
            reorder_ports(netlist, Netlist(Path(arguments.ports_from).read_text()))
        text = convert(netlist, cell_pins(arguments.cells))
    except ValueError as error:
        sys.exit(f"verilog_to_spice: {error}")
    Path(arguments.spice).write_text(text)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Gate-level Verilog from the flow as a SPICE subcircuit of kit cells.

netlist_to_spice.py NETLIST.v CELLS.spice OUTPUT.spice
"""

import os
import re
import sys

POWER_PINS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.DOTALL)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*({IDENTIFIER})?\s*\)")


class NetlistError(Exception):
    pass


def read_library(text):
    """Port order of every subcircuit in a SPICE library, and its inputs: the
    ports that reach only transistor gates, here or in a nested cell."""
    text = re.sub(r"\n\+", " ", text)
    cells, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2:
            cell = words[1]
            cells[cell] = (words[2:], [])
        elif keyword == ".ends":
            cell = None
        elif cell and keyword[0] in "xmrcdl":
            terms = [word for word in words[1:] if "=" not in word]
            cells[cell][1].append((terms[:-1], terms[-1] if terms else ""))

    library = {}

    def inputs(name):
        if name not in library:
            ports, elements = cells[name]
            gated = set(ports)
            for nodes, model in elements:
                if "fet" in model and len(nodes) == 4:
                    gated -= {nodes[0], nodes[2], nodes[3]}
                elif model in cells:
                    inner_ports, _ = cells[model]
                    inner = inputs(model)
                    gated -= {outer for outer, port in zip(nodes, inner_ports) if port not in inner}
                else:
                    gated -= set(nodes)
            library[name] = (ports, gated)
        return library[name][1]

    for name in cells:
        inputs(name)
    return library


def plain(name):
    return name[1:] if name.startswith("\\") else name


def read_verilog(text):
    """Module name, ports and instances (cell, name, {pin: net}) of a flat netlist."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    statements = [statement.strip() for statement in text.split(";")]
    statements = [statement for statement in statements if statement]
    if not statements or statements[-1] != "endmodule":
        raise NetlistError("netlist does not end with endmodule")
    header = re.fullmatch(rf"module\s+({IDENTIFIER})\s*\(([^()]*)\)", statements[0], re.DOTALL)
    if not header:
        raise NetlistError("netlist does not start with a module header")
    module = plain(header.group(1))
    ports = [plain(port) for port in header.group(2).replace(",", " ").split()]
    if statements[1:-1].count("endmodule") or any(s.startswith("module") for s in statements[1:-1]):
        raise NetlistError("netlist holds more than one module")

    nets, directions, instances = set(ports), {}, []
    for statement in statements[1:-1]:
        words = statement.split()
        if words[0] in ("input", "output", "inout", "wire"):
            if "[" in words[1] and not words[1].startswith("\\"):
                raise NetlistError(f"bus declarations are not handled: {statement}")
            for name in " ".join(words[1:]).replace(",", " ").split():
                nets.add(plain(name))
                if words[0] != "wire":
                    directions[plain(name)] = words[0]
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise NetlistError(f"statement cannot be read: {statement[:60]}")
        body = match.group(3)
        connections = CONNECTION.findall(body)
        if CONNECTION.sub("", body).replace(",", "").strip():
            raise NetlistError(f"connections of {plain(match.group(2))} cannot be read")
        pins = {}
        for pin, net in connections:
            if net:
                pins[plain(pin)] = plain(net)
        instances.append((plain(match.group(1)), plain(match.group(2)), pins))

    if missing := [port for port in ports if port not in directions]:
        raise NetlistError(f"ports without a direction: {', '.join(missing)}")
    for _, name, pins in instances:
        if unknown := [net for net in pins.values() if net not in nets]:
            raise NetlistError(f"{name} connects to undeclared {', '.join(unknown)}")
    return module, ports, instances


def node(name):
    return re.sub(r"\W", "_", name)


def unique(names, what):
    """Fail where two names become one SPICE name, which ngspice folds to lower case."""
    seen = {}
    for original, converted in names:
        folded = converted.lower()
        if seen.setdefault(folded, original) != original:
            raise NetlistError(f"{what} {seen[folded]} and {original} become one name in SPICE")


def to_spice(module, ports, instances, library, source):
    nets = {net for _, _, pins in instances for net in pins.values()} | set(ports)
    nodes = {net: node(net) for net in nets}
    supplies = [(supply, supply) for supply in sorted(set(POWER_PINS.values()))]
    unique(list(nodes.items()) + supplies, "nets")
    unique([(name, f"x{node(name)}") for _, name, _ in instances], "instances")

    lines = [f"* {module}: gates from {source}",
             f".subckt {module} {' '.join(nodes[port] for port in ports)} vpwr vgnd"]
    for cell, name, pins in instances:
        if cell not in library:
            raise NetlistError(f"{name}: cell {cell} is not in the kit's SPICE")
        order, inputs = library[cell]
        if extra := [pin for pin in pins if pin not in order]:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(extra)}")
        terminals = []
        for pin in order:
            if pin in POWER_PINS:
                terminals.append(POWER_PINS[pin])
            elif pin in pins:
                terminals.append(nodes[pins[pin]])
            elif pin in inputs:
                raise NetlistError(f"{name}: input {cell}.{pin} is not connected")
            else:
                terminals.append(f"{node(name)}_{pin.lower()}_open")
        lines.append(f"x{node(name)} {' '.join(terminals)} {cell}")
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    verilog, cells, output = argv[1:]
    try:
        with open(verilog) as handle:
            module, ports, instances = read_verilog(handle.read())
        with open(cells) as handle:
            library = read_library(handle.read())
        text = to_spice(module, ports, instances, library, os.path.basename(verilog))
    except (OSError, NetlistError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

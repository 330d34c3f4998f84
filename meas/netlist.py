"""A Yosys JSON netlist in the kit's standard cells, written as a SPICE subcircuit."""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
MOS = re.compile(r"(?m)^X\S*\s+(?:\S+\s+){4}sky130_fd_pr__\w*fet_\w+")


def kit_cells(text):
    """{cell: (ports, text)} for every .subckt of a kit's cell file."""
    cells = {}
    for match in re.finditer(r"(?ms)^\.subckt[ \t]+(\S+)([^\n]*(?:\n\+[^\n]*)*)\n.*?^\.ends\b[^\n]*", text):
        ports = [word for word in match[2].replace("\n+", " ").split() if "=" not in word]
        cells[match[1]] = (ports, match[0])
    if not cells:
        raise ValueError("the cell file has no .subckt")
    return cells


def top_module(netlist, name):
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict) or name not in modules:
        raise ValueError(f"the netlist has no module {name}")
    return modules[name]


def port_nodes(module):
    """{bit: node} for the module's ports. A bus bit gets its index appended (g[0] is g0)."""
    nodes = {}
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            node = port if len(bits) == 1 else f"{port}{index + entry.get('offset', 0)}"
            if bit in CONSTANTS:
                raise ValueError(f"port {node} is tied to {bit}, which needs a tie cell")
            if bit in nodes:
                raise ValueError(f"ports {nodes[bit]} and {node} share one net, which needs a buffer")
            nodes[bit] = node
    return nodes


def convert(netlist, cells, name, ports):
    """(subcircuit text, used cell names, transistor count)."""
    module = top_module(netlist, name)
    nodes = port_nodes(module)
    expected = set(nodes.values()) | {"vdd", "vss"}
    if set(ports) != expected or len(ports) != len(expected):
        raise ValueError(f"port list {' '.join(ports)} does not match the module's {' '.join(sorted(expected))}")

    def node(bit):
        if bit in CONSTANTS:
            return CONSTANTS[bit]
        return nodes.get(bit, f"n{bit}")

    lines = [f".subckt {name} {' '.join(ports)}"]
    used = {}
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in cells:
            raise ValueError(f"{instance}: {kind} is not a cell of the kit's file")
        order, _ = cells[kind]
        connections = cell["connections"]
        extra = set(connections) - set(order)
        if extra:
            raise ValueError(f"{instance}: {kind} has no pin {' '.join(sorted(extra))}")
        pins = []
        for pin in order:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in connections and len(connections[pin]) == 1:
                pins.append(node(connections[pin][0]))
            else:
                raise ValueError(f"{instance}: pin {pin} of {kind} is not connected to one net")
        lines.append(f"X{number} {' '.join(pins)} {kind}")
        used[kind] = used.get(kind, 0) + 1
    lines.append(f".ends {name}")
    transistors = sum(count * len(MOS.findall(cells[kind][1])) for kind, count in used.items())
    return "\n".join(lines) + "\n", sorted(used), transistors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Yosys write_json output")
    parser.add_argument("cells", type=Path, help="the kit's cell SPICE file")
    parser.add_argument("out", type=Path, help="subcircuit to write; the cells go beside it in NAME_cells.spice")
    parser.add_argument("--top", default="chctl")
    parser.add_argument("--ports", required=True, help="the subcircuit's port order")
    args = parser.parse_args(argv)
    try:
        netlist = json.loads(args.netlist.read_text())
        cells = kit_cells(args.cells.read_text())
        text, used, transistors = convert(netlist, cells, args.top, args.ports.split())
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"netlist: {error}")
    library = args.out.with_name(args.out.stem + "_cells.spice")
    library.write_text(f"* {', '.join(used)}: copied from {args.cells}\n\n"
                       + "\n\n".join(cells[kind][1] for kind in used) + "\n")
    # ngspice finds an .include relative to the file that holds it.
    args.out.write_text(f"* {args.top} from rtl/chctl.sv by rtl/netlist.sh: {len(used)} cell types, "
                        f"{transistors} transistors\n.include {library.name}\n\n{text}")
    print(f"{args.out}: {transistors} transistors in {sum(1 for line in text.splitlines() if line.startswith('X'))} cells")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Write the synthesised sequencer as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import os
import re
import sys

PORTS = ["CLK", "EN", "PORB", "DEC", "CKE", "PRE", "RUN", "PG"]
POWER = {"VPWR": "VCTL", "VPB": "VCTL", "VGND": "VSS", "VNB": "VSS"}
CELL_PREFIX = "sky130_fd_sc_hd__"


class NetlistError(Exception):
    pass


def kit_cells(path):
    pins = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt "):
                fields = line.split()
                pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"no subcircuits found in {path}")
    return pins


def net_name(token):
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:]
    if re.fullmatch(r"\d+'[bhdo][0-9a-fA-FxXzZ]+", token):
        raise NetlistError(f"constant {token} left in the netlist (no tie cell)")
    if not re.fullmatch(r"[A-Za-z_$][\w$.\[\]]*", token):
        raise NetlistError(f"unexpected net expression {token!r}")
    return re.sub(r"[^\w]", "_", token)


def parse_verilog(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    statements = [s.strip() for s in text.split(";") if s.strip()]

    module = None
    ports = {}
    instances = []
    aliases = []
    ended = False
    for statement in statements:
        words = statement.split()
        keyword = words[0]
        if keyword == "module":
            match = re.fullmatch(r"module\s+(\S+)\s*\((.*)\)", statement, flags=re.S)
            if not match:
                raise NetlistError(f"unreadable module header: {statement[:60]}")
            module = match.group(1)
        elif keyword in ("input", "output"):
            if "[" in statement:
                raise NetlistError(f"bus port left unsplit: {statement}")
            ports[net_name(words[1])] = keyword
        elif keyword == "wire":
            continue
        elif keyword == "assign":
            match = re.fullmatch(r"assign\s+(\S+)\s*=\s*(\S+)", statement)
            if not match:
                raise NetlistError(f"unreadable assign: {statement}")
            aliases.append((net_name(match.group(1)), net_name(match.group(2))))
        elif keyword.startswith("endmodule"):
            ended = True
            if statement != "endmodule":
                raise NetlistError("more than one module in the netlist")
        else:
            match = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", statement, flags=re.S)
            if not match:
                raise NetlistError(f"unreadable statement: {statement[:60]}")
            cell, name, body = match.groups()
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", body):
                if not net.strip():
                    continue
                pins[pin] = net_name(net)
            instances.append((cell.lstrip("\\"), net_name(name), pins))

    if module is None or not ended:
        raise NetlistError("no complete module in the netlist")
    return module, ports, instances, aliases


def resolve_aliases(ports, instances, aliases):
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        left, right = find(left), find(right)
        if left == right:
            continue
        if left in ports and right in ports:
            raise NetlistError(f"ports {left} and {right} are joined; a buffer must separate them")
        if right in ports:
            left, right = right, left
        parent[right] = left

    return [(cell, name, {pin: find(net) for pin, net in pins.items()}) for cell, name, pins in instances]


def to_spice(verilog_path, kit_path):
    with open(verilog_path) as handle:
        module, ports, instances, aliases = parse_verilog(handle.read())
    if module != "sequencer":
        raise NetlistError(f"module is {module}, not sequencer")
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"ports are {sorted(ports)}, expected {PORTS}")
    if not instances:
        raise NetlistError("no cells in the netlist")
    instances = resolve_aliases(ports, instances, aliases)
    library = kit_cells(kit_path)

    lines = [
        f"* sequencer, written by rtl/to_spice.py from {verilog_path}",
        ".subckt sequencer " + " ".join(PORTS + ["VCTL", "VSS"]),
    ]
    driven = set()
    for cell, name, pins in instances:
        if not cell.startswith(CELL_PREFIX) or cell not in library:
            raise NetlistError(f"{name}: cell {cell} has no model in {kit_path}")
        order = library[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(sorted(unknown))}")
        last_power = max(index for index, pin in enumerate(order) if pin in POWER)
        outputs = order[last_power + 1:]
        nodes = []
        for pin in order:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin in pins:
                nodes.append(pins[pin])
            elif pin in outputs:
                nodes.append(f"{name}_{pin}_open")
            else:
                raise NetlistError(f"{name}: input {pin} of {cell} is not connected")
        driven.update(pins.values())
        lines.append(f"X{name} " + " ".join(nodes) + f" {cell}")
    for port in PORTS:
        if port not in driven:
            raise NetlistError(f"port {port} reaches no cell")
    lines.append(".ends sequencer")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: to_spice.py SEQUENCER.v SEQUENCER.spice", file=sys.stderr)
        return 2
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit_path = os.path.join(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    try:
        text = to_spice(argv[1], kit_path)
    except (OSError, NetlistError) as error:
        print(f"to_spice: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

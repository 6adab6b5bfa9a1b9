#!/usr/bin/env python3
"""Kit-cell netlist of a logic block."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys

from periphery import wrap

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TRANSISTOR = re.compile(r"sky130_fd_pr__\w*fet\w*")
# ngspice 45 leaves every port after the hundredth of a subcircuit unconnected,
# without a warning (doc/notes/bank_block_ports.rst)
MAX_PORTS = 100


class NetlistError(Exception):
    pass


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    spice = os.path.join(root, KIT_SPICE)
    if not os.path.isfile(spice):
        raise NetlistError(f"no kit cell netlist at {spice}")
    return os.path.abspath(spice)


def read_kit(spice):
    """Return each kit subcircuit's pin order and transistor count."""
    orders = {}
    transistors = {}
    current = None
    header = False
    with open(spice) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1]
                orders[current] = fields[2:]
                transistors[current] = 0
                header = True
                continue
            if keyword == "+" and header:
                orders[current] += fields[1:]
                continue
            header = False
            if keyword == ".ends":
                current = None
            elif current and keyword[0] in "xm" and any(TRANSISTOR.fullmatch(field) for field in fields):
                transistors[current] += 1
    return orders, transistors


def bit_indices(net):
    """Declared index of each bit of a wire, in the order of its bits list."""
    width = len(net["bits"])
    offset = net.get("offset", 0)
    if net.get("upto"):
        return [offset + width - 1 - position for position in range(width)]
    return [offset + position for position in range(width)]


def node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_port_order(path, design):
    """Declared ports as (name, width), from Yosys's portlist."""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines or lines[0] != f"module {design}":
        raise NetlistError(f"{path} does not list the ports of {design}")
    ports = []
    for line in lines[1:]:
        match = re.fullmatch(r"(?:input|output|inout) \[(\d+):(\d+)\] (\S+)", line)
        if not match:
            raise NetlistError(f"{path}: garbled line: {line}")
        first, last, name = match.groups()
        ports.append((name, abs(int(first) - int(last)) + 1))
    return ports


def port_nodes(module, order):
    """Subcircuit ports in declared order, each bus bit 0 first, as (node, bit)."""
    synthesised = {name: len(port["bits"]) for name, port in module["ports"].items()}
    if sorted(order) != sorted(synthesised.items()):
        raise NetlistError(f"declared ports {order} differ from the synthesised {sorted(synthesised.items())}")
    nodes = []
    for name, _ in order:
        port = module["ports"][name]
        if len(port["bits"]) == 1:
            nodes.append((node(name), port["bits"][0]))
            continue
        pairs = sorted(zip(bit_indices(port), port["bits"]))
        nodes += [(f"{node(name)}_{index}", bit) for index, bit in pairs]
    return nodes


def net_names(module, ports):
    names = {}
    for name, bit in ports:
        names[bit] = name
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        single = len(net["bits"]) == 1
        for index, bit in zip(bit_indices(net), net["bits"]):
            names.setdefault(bit, node(name) if single else f"{node(name)}_{index}")
    for net in module["netnames"].values():
        for bit in net["bits"]:
            names.setdefault(bit, f"net{bit}")
    return names


def check_ports(module, ports, used, driven):
    """Fail on a port that is no net, shared, or an output without a driver; note unused inputs."""
    seen = {}
    for name, bit in ports:
        if not isinstance(bit, int):
            raise NetlistError(f"port {name} is tied to {bit}")
        if bit in seen:
            raise NetlistError(f"ports {seen[bit]} and {name} are the same net")
        seen[bit] = name
    nodes = [name for name, _ in ports]
    if len(set(nodes)) != len(nodes) or set(nodes) & set(SUPPLIES.values()):
        raise NetlistError(f"port names clash: {' '.join(nodes)}")

    directions = {}
    for port in module["ports"].values():
        for bit in port["bits"]:
            directions[bit] = port["direction"]
    for name, bit in ports:
        if directions[bit] == "input" and bit in driven:
            raise NetlistError(f"input {name} is driven by {driven[bit]}")
        if directions[bit] != "input" and bit not in driven:
            raise NetlistError(f"output {name} is not driven")
        if directions[bit] == "input" and bit not in used:
            print(f"logic_spice: input {name} drives no cell", flush=True)


def write_netlist(design, module, order, orders, spice, path):
    """Write the subcircuit; return its instances' kit cell types."""
    ports = port_nodes(module, order)
    if len(ports) + 2 > MAX_PORTS:
        raise NetlistError(f"{design} has {len(ports)} ports and two supplies, more than the {MAX_PORTS} "
                           "that ngspice connects")
    names = net_names(module, ports)

    # map each instance onto its kit subcircuit's pins
    instances = []
    used = set()
    driven = {}
    cells = sorted(module["cells"].items(), key=lambda item: (item[1]["type"], item[0]))
    for count, (name, cell) in enumerate(cells, 1):
        kind = cell["type"]
        if kind not in orders:
            raise NetlistError(f"cell {kind} ({name}) is not in the kit netlist")
        unknown = sorted(set(cell["connections"]) - set(orders[kind]))
        if unknown:
            raise NetlistError(f"{name} ({kind}) has pins {', '.join(unknown)} that the kit cell lacks")
        pins = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1 or bits[0] in ("x", "z"):
                raise NetlistError(f"pin {pin} of {name} ({kind}) is not connected")
            bit = bits[0]
            if bit in CONSTANTS:
                pins.append(CONSTANTS[bit])
                continue
            direction = cell.get("port_directions", {}).get(pin)
            if direction == "output":
                if bit in driven:
                    raise NetlistError(f"{name} and {driven[bit]} drive the same net")
                driven[bit] = name
            elif direction == "input":
                used.add(bit)
            else:
                raise NetlistError(f"pin {pin} of {name} ({kind}) has no direction")
            pins.append(names.get(bit, f"net{bit}"))
        short = kind.replace("sky130_fd_sc_hd__", "")
        instances.append(f"X{count}_{short} " + " ".join(pins) + f" {kind}")
    check_ports(module, ports, used, driven)

    lines = [
        f"* {design} kit-cell netlist",
        f"* Generated by scripts/logic_spice.py from rtl/{design}.sv",
        "* through scripts/synth_logic.tcl. Do not edit.",
        f".include {spice}",
        "",
        *wrap(f".subckt {design} " + " ".join(name for name, _ in ports) + " vdd vss"),
        *instances,
        ".ends",
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return [cell["type"] for _, cell in cells]


def synthesise(design, folder):
    if not shutil.which("yosys"):
        raise NetlistError("yosys is not installed")
    log = os.path.join(folder, "yosys.log")
    print(f"logic_spice: running yosys on rtl/{design}.sv", flush=True)
    env = os.environ | {"LOGIC_TOP": design, "LOGIC_OUT": folder}
    result = subprocess.run(["yosys", "-q", "-l", log, "-c", "scripts/synth_logic.tcl"],
                            stdout=subprocess.DEVNULL, env=env)
    if result.returncode:
        raise NetlistError(f"yosys failed, see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", help="top module, read from rtl/DESIGN.sv")
    parser.add_argument("folder", help="output folder for DESIGN.v, DESIGN.json and DESIGN.spice")
    args = parser.parse_args()
    design = args.design
    try:
        if not re.fullmatch(r"[A-Za-z_]\w*", design) or not os.path.isfile(f"rtl/{design}.sv"):
            raise NetlistError(f"no RTL for {design} at rtl/{design}.sv")
        spice = kit_path()

        # clear the old outputs, so a failed run leaves none behind
        os.makedirs(args.folder, exist_ok=True)
        outputs = {suffix: os.path.join(args.folder, f"{design}.{suffix}") for suffix in ("ports", "v", "json", "spice")}
        for path in outputs.values():
            if os.path.exists(path):
                os.remove(path)

        synthesise(design, args.folder)

        # convert
        with open(outputs["json"]) as handle:
            module = json.load(handle)["modules"].get(design)
        if module is None:
            raise NetlistError(f"no {design} module in the synthesis output")
        order = read_port_order(outputs["ports"], design)
        orders, transistors = read_kit(spice)
        kinds = write_netlist(design, module, order, orders, spice, outputs["spice"])
    except (NetlistError, OSError, json.JSONDecodeError) as error:
        sys.exit(f"logic_spice: {error}")
    devices = sum(transistors[kind] for kind in kinds)
    print(f"logic_spice: wrote {outputs['spice']} with {len(kinds)} cells and {devices} transistors", flush=True)


if __name__ == "__main__":
    main()

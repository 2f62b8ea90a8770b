#!/usr/bin/env python3
"""Yosys netlist to SPICE subcircuit"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANT_NETS = {"0": "vss", "1": "vdd"}
LINE_WIDTH = 100


class NetlistError(Exception):
    pass


def default_kit_spice():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set and no --kit file was given")
    return Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_kit_pins(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read kit SPICE {path}: {error}") from None

    # Join continuation lines
    text = re.sub(r"\n\+", " ", text)

    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in kit SPICE {path}")
    return pins


def read_netlist(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not a Yosys JSON netlist: {error}") from None


def find_module(netlist, top):
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError("the netlist has no 'modules' section")
    if top not in modules:
        raise NetlistError(f"module {top} is not in the netlist (found: {', '.join(modules)})")
    module = modules[top]
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} has no '{key}' section")
    return module


def sanitize(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_") or "net"


def name_nets(module):
    ports = []
    names = {}

    # Name port bits, buses LSB first
    for port, info in module["ports"].items():
        bits = info.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        offset = info.get("offset", 0)
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{offset + index}"
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is tied to constant {bit}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} share one net; buffer them")
            names[bit] = name
            ports.append(name)

    # Name internal bits after public wires where possible
    taken = set(names.values()) | set(CONSTANT_NETS.values())
    for wire, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name"):
            continue
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            name = sanitize(wire if len(bits) == 1 else f"{wire}_{index}")
            if name not in taken:
                names[bit] = name
                taken.add(name)
    return ports, names


def net_name(bit, names):
    if isinstance(bit, str):
        if bit not in CONSTANT_NETS:
            raise NetlistError(f"undefined bit '{bit}' in the netlist")
        return CONSTANT_NETS[bit]
    if bit not in names:
        names[bit] = f"n{bit}"
    return names[bit]


def wrap(words):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + len(word) + 1 > LINE_WIDTH:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def convert(netlist, kit_pins, top):
    module = find_module(netlist, top)
    ports, names = name_nets(module)

    lines = [f"* {top}, synthesized to {KIT_PREFIX.rstrip('_')}"]
    lines += wrap([".subckt", top] + ports + ["vdd", "vss"])

    # Instance each cell in kit pin order
    for number, (cell, info) in enumerate(module["cells"].items(), start=1):
        kind = info.get("type", "")
        if not kind.startswith(KIT_PREFIX):
            raise NetlistError(f"cell {cell} is a {kind or 'cell of no type'}, not a kit cell")
        if kind not in kit_pins:
            raise NetlistError(f"cell {cell}: {kind} is not in the kit SPICE")
        connections = info.get("connections", {})
        unknown = sorted(set(connections) - set(kit_pins[kind]))
        if unknown:
            raise NetlistError(f"cell {cell}: {kind} has no pin {', '.join(unknown)}")

        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"cell {cell}: pin {pin} of {kind} is not connected to one net")
            nodes.append(net_name(bits[0], names))
        lines += wrap([f"x{number}"] + nodes + [kind])

    lines.append(f".ends {top}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="tetcap_logic", help="module to convert")
    parser.add_argument("--kit", help="kit standard-cell SPICE (default: from PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        kit_pins = read_kit_pins(arguments.kit or default_kit_spice())
        lines = convert(read_netlist(arguments.netlist), kit_pins, arguments.top)
    except NetlistError as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1

    Path(arguments.output).write_text("\n".join(lines) + "\n")
    cells = sum(1 for line in lines if line.startswith("x"))
    print(f"netlist_to_spice: wrote {cells} cells of {arguments.top} to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

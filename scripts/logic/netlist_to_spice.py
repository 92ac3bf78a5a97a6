#!/usr/bin/env python3
"""Write a Yosys JSON netlist of standard cells as a SPICE subcircuit.

Cells are instantiated by name in the pin order of the kit's SPICE library,
with VPWR and VPB on vdd and VGND and VNB on vss. Anything that cannot be
mapped exactly stops the conversion.
"""

import argparse
import json
import re
import sys

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}


class ConversionError(Exception):
    pass


def read_subckt_pins(path):
    pins = {}
    name = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                name = words[1]
                pins[name] = [w for w in words[2:] if "=" not in w]
            elif words and words[0].startswith("+") and name is not None:
                words = [words[0][1:]] + words[1:]
                pins[name].extend(w for w in words if w and "=" not in w)
            else:
                name = None
    return pins


def port_bit_names(module, renames):
    names = {}
    for port, info in module["ports"].items():
        if info.get("upto"):
            raise ConversionError(f"port {port} is declared ascending, which is not supported")
        bits = info["bits"]
        offset = info.get("offset", 0)
        for position, bit in enumerate(bits):
            key = port if len(bits) == 1 and offset == 0 else f"{port}[{offset + position}]"
            label = renames.pop(key, None)
            if label is None:
                label = key.replace("[", "").replace("]", "")
            if isinstance(bit, str):
                raise ConversionError(f"port bit {key} is tied to constant {bit!r}")
            if bit in names:
                raise ConversionError(f"port bits {names[bit]} and {label} share one net")
            names[bit] = label
    if renames:
        raise ConversionError(f"renamed bits not found: {', '.join(sorted(renames))}")
    return names


def net_name(bit, port_names):
    if isinstance(bit, str):
        if bit in CONSTANTS:
            return CONSTANTS[bit]
        raise ConversionError(f"undefined constant {bit!r} in the netlist")
    return port_names.get(bit, f"n{bit}")


def convert(netlist, kit_pins, top, subckt, renames, port_order=None):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise ConversionError(f"module {top} is not in the netlist")
    module = modules[top]
    port_names = port_bit_names(module, dict(renames))

    ports = list(port_names.values()) + ["vdd", "vss"]
    if port_order is not None:
        if sorted(port_order) != sorted(ports) or len(set(port_order)) != len(port_order):
            missing = sorted(set(ports) - set(port_order))
            extra = sorted(set(port_order) - set(ports))
            raise ConversionError(f"port list does not match the module (missing {missing}, extra {extra})")
        ports = list(port_order)

    instances = []
    for index, (cell_name, cell) in enumerate(module.get("cells", {}).items()):
        cell_type = cell["type"]
        if cell_type not in kit_pins:
            raise ConversionError(f"cell {cell_name} of type {cell_type} is not in the kit library")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        unknown = set(connections) - set(kit_pins[cell_type])
        if unknown:
            raise ConversionError(f"cell {cell_name} ({cell_type}) has pins {sorted(unknown)} the kit cell lacks")
        nets = []
        for pin in kit_pins[cell_type]:
            if pin in SUPPLY_PINS:
                if pin in connections:
                    raise ConversionError(f"cell {cell_name} connects supply pin {pin} in the netlist")
                nets.append(SUPPLY_PINS[pin])
                continue
            if pin not in connections:
                if directions.get(pin) == "output":
                    nets.append(f"unused_{index}_{pin.lower()}")
                    continue
                raise ConversionError(f"cell {cell_name} ({cell_type}) leaves pin {pin} open")
            bits = connections[pin]
            if len(bits) != 1:
                raise ConversionError(f"cell {cell_name} pin {pin} is {len(bits)} bits wide")
            nets.append(net_name(bits[0], port_names))
        instances.append(f"x{index} {' '.join(nets)} {cell_type}")

    if not instances:
        raise ConversionError(f"module {top} holds no cells")

    lines = [f"* {top} on sky130_fd_sc_hd, written from the synthesised netlist"]
    header = f".subckt {subckt}"
    for port in ports:
        if len(header) + len(port) + 1 > 90:
            lines.append(header)
            header = "+"
        header += f" {port}"
    lines.append(header)
    lines.extend(instances)
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


def parse_renames(pairs):
    renames = {}
    for pair in pairs:
        match = re.fullmatch(r"\s*([^=\s]+)\s*=\s*(\S+)\s*", pair)
        if not match:
            raise ConversionError(f"rename {pair!r} is not of the form bit=name")
        renames[match.group(1)] = match.group(2)
    return renames


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--cells", required=True, help="kit SPICE library of the standard cells")
    parser.add_argument("--top", required=True, help="module to convert")
    parser.add_argument("--subckt", help="subcircuit name (default: the module's)")
    parser.add_argument("--rename", action="append", default=[], metavar="BIT=NAME",
                        help="port bit to rename, such as in[6]=clk")
    parser.add_argument("--ports", help="subcircuit ports in order, separated by blanks")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            netlist = json.load(handle)
        kit_pins = read_subckt_pins(args.cells)
        if not kit_pins:
            raise ConversionError(f"no subcircuits found in {args.cells}")
        text = convert(netlist, kit_pins, args.top, args.subckt or args.top,
                       parse_renames(args.rename),
                       args.ports.split() if args.ports else None)
    except (ConversionError, OSError, json.JSONDecodeError, KeyError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

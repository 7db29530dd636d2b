"""Merge the parallel fingers of Magic's extracted divider into one device each.

Magic writes one device for every finger, which makes each simulation that holds the divider slower by half again.
Fingers with the same model, length, gate, bulk and pair of diffusion nets are one device of the schematic: they
are written once with their widths summed, nf set to their count and each net's junction areas and perimeters
summed onto it. Capacitors and resistors pass through unchanged. The ports come from the schematic's .subckt line.
"""

import argparse
import re
import sys
from pathlib import Path

JUNCTIONS = ("ad", "pd", "as", "ps")


class MergeError(Exception):
    pass


def statements(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def subckt_ports(text, cell):
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise MergeError(f"no .subckt {cell} in the schematic")


def parameters(words, line):
    values = {}
    for word in words:
        key, sign, value = word.partition("=")
        if not sign:
            raise MergeError(f"unparsed parameter {word!r} in: {line}")
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"unparsed value {word!r} in: {line}") from None
    return values


def merge(text, cell, ports):
    """The merged subcircuit's text from Magic's netlist of cell."""
    body = []
    inside = False
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1] != cell:
                raise MergeError(f"the netlist holds .subckt {words[1]}, not {cell}")
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append(line)
        elif keyword != ".end":
            raise MergeError(f"a statement outside .subckt {cell}: {line}")
    if not body:
        raise MergeError(f"no .subckt {cell} body in the netlist")

    devices, order, others = {}, [], []
    for line in body:
        words = line.split()
        if words[0][0] in "Xx" and len(words) > 5 and "fet" in words[5]:
            drain, gate, source, bulk, model = words[1:6]
            values = parameters(words[6:], line)
            if "w" not in values or "l" not in values:
                raise MergeError(f"a device without w and l: {line}")
            key = (model, values["l"], gate, bulk, frozenset((drain, source)))
            if key not in devices:
                devices[key] = {"drain": drain, "source": source, "w": 0.0, "nf": 0, "area": {}, "perimeter": {}}
                order.append(key)
            device = devices[key]
            device["w"] += values["w"]
            device["nf"] += 1
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                device["area"][net] = device["area"].get(net, 0.0) + values.get(area, 0.0)
                device["perimeter"][net] = device["perimeter"].get(net, 0.0) + values.get(perimeter, 0.0)
        elif words[0][0] in "XxCcRr":
            others.append(line)
        else:
            raise MergeError(f"an element that the merge does not know: {line}")

    lines = [f".subckt {cell} {' '.join(ports)}"]
    for index, key in enumerate(order):
        model, length, gate, bulk, _ = key
        device = devices[key]
        drain, source = device["drain"], device["source"]
        if drain == source:
            raise MergeError(f"a device with its drain on its source ({drain})")
        lines.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={device['w']:.6g} l={length:g} nf={device['nf']}"
                     f" ad={device['area'][drain]:.6g} as={device['area'][source]:.6g}"
                     f" pd={device['perimeter'][drain]:.6g} ps={device['perimeter'][source]:.6g}")
    lines += others
    lines.append(f".ends {cell}")
    used = {word for line in lines[1:-1] for word in line.split()[1:] if "=" not in word}
    missing = [port for port in ports if port not in used]
    if missing:
        raise MergeError(f"ports on no device or capacitor: {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted subcircuit")
    parser.add_argument("extracted", type=Path, help="Magic's netlist")
    parser.add_argument("schematic", type=Path, help="the schematic, for the port order")
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="quad_div")
    args = parser.parse_args(argv)
    try:
        ports = subckt_ports(args.schematic.read_text(), args.cell)
        merged = merge(args.extracted.read_text(), args.cell, ports)
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = (f"* {args.cell} extracted by Magic (layout/extract.tcl), capacitance only, parallel fingers merged by"
              " layout/merge_fingers.py; generated by make layout\n")
    args.output.write_text(header + merged)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

#!/usr/bin/env python3
"""Writes the extracted converter with the fingers of each transistor merged into one multi-finger device."""

import argparse
import re
import sys
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("w", "ad", "as", "pd", "ps")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def ports_of(text, cell):
    for line in logical_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"no .subckt {cell}")


# Magic writes every finger as its own device, and a BSIM4 device with nf fingers costs
# what one finger does. The kit scales mismatch by a device's total area, so merging
# keeps the statistics. A device with all four terminals on one net carries nothing.
def merge(text, cell, ports):
    lines = logical_lines(text)
    groups = {}
    order = []
    wiring = []
    inside = False
    found = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] == cell
            if inside:
                found = True
                if sorted(words[2:]) != sorted(ports):
                    raise ValueError(f"ports {words[2:]} differ from {ports}")
                order.append(f".subckt {cell} {' '.join(ports)}")
                continue
        if inside and words and words[0].lower() == ".ends":
            inside = False
            # Magic lists the wiring capacitors in another order on every run, and changes a few in
            # their sixth digit, which moves the results by a few parts in a thousand. They are
            # written sorted by their nets and rounded to four digits, so every run sees one netlist.
            wiring = sorted((sorted(words[1:3]), float(f"{number(words[3]):.4g}"), " ".join(words[4:])) for words in wiring)
            order.extend(f"C{index} {nets[0]} {nets[1]} {value:.4g} {comment}".rstrip()
                         for index, (nets, value, comment) in enumerate(wiring))
        if inside and words and words[0][0] in "Cc":
            # Magic marks a capacitor to a floating net with a trailing comment, which is kept
            content, _, comment = line.partition(" $")
            words = content.split()
            if len(words) != 4:
                raise ValueError(f"unparsed capacitor line: {line}")
            number(words[3])
            wiring.append(words + (["$" + comment] if comment else []))
            continue
        if not (inside and words and words[0][0] in "Xx" and len(words) > 5 and "fet" in words[5]):
            order.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        parameters = {}
        for word in words[6:]:
            if "=" not in word:
                raise ValueError(f"unparsed device line: {line}")
            key, value = word.split("=", 1)
            parameters[key.lower()] = number(value)
        missing = [key for key in SUMMED + ("l",) if key not in parameters]
        if missing:
            raise ValueError(f"device without {', '.join(missing)}: {line}")
        if len({drain, gate, source, body}) == 1:
            continue
        # fingers of another width stay apart, so each device keeps one finger width
        key = (model, parameters["l"], parameters["w"], parameters.get("nf", 1), gate, body, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "nf": 0, **{k: 0.0 for k in SUMMED}}
            order.append(key)
        device = groups[key]
        # a finger drawn the other way round has its drain on our source net
        if drain != device["drain"]:
            parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
            parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
        for name in SUMMED:
            device[name] += parameters[name]
        device["nf"] += int(parameters.get("nf", 1))
    if not found:
        raise ValueError(f"no .subckt {cell}")
    output = []
    for item in order:
        if isinstance(item, str):
            output.append(item)
            continue
        model, length, _, _, gate, body, _ = item
        device = groups[item]
        output.append(
            f"{device['name']} {device['drain']} {gate} {device['source']} {body} {model}"
            f" ad={device['ad']:.6g} pd={device['pd']:.6g} as={device['as']:.6g} ps={device['ps']:.6g}"
            f" w={device['w']:.6g} l={length:.6g} nf={device['nf']}"
        )
    return "\n".join(output) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="aq_vi")
    arguments = parser.parse_args()
    ports = ports_of(arguments.schematic.read_text(), arguments.cell)
    arguments.output.write_text(merge(arguments.extracted.read_text(), arguments.cell, ports))


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"merge_fingers: {error}")

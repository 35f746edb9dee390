"""Devices of a netlist's subcircuit found by their terminals, so that a bench reads the schematic and the extracted converter alike."""
import re


def subcircuit(netlist, name):
    """The ports and the body lines of one subcircuit."""
    found = re.search(rf"(?ims)^\.subckt {name} (.*?)$(.*?)^\.ends\b.*?$", netlist)
    if not found:
        raise SystemExit(f"the netlist has no {name}")
    return found[1].strip(), found[2].split("\n")


def terminals(line):
    """Name, nets in lower case and model of a kit device line, or None for any other line."""
    words = line.split()
    if len(words) < 3 or not words[0].lower().startswith("x"):
        return None
    for index, word in enumerate(words[1:], 1):
        if word.lower().startswith("sky130_fd_pr__"):
            return words[0], [net.lower() for net in words[1:index]], word.lower()
    return None


def mosfet(line):
    """Name, drain, gate, source, bulk and model of a transistor line, or None."""
    device = terminals(line)
    if device is None or len(device[1]) != 4 or "fet" not in device[2]:
        return None
    return (device[0], *device[1], device[2])


def channel(device, first, second):
    """Whether a transistor's channel runs between two nets; extraction may swap drain and source."""
    return {device[1], device[3]} == {first, second}


def capacitor(line):
    """Name, the two nets and the rest of a plain capacitor line (the extracted wiring), or None."""
    words = line.split()
    if len(words) < 4 or not words[0].lower().startswith("c"):
        return None
    return words[0], words[1].lower(), words[2].lower(), words[3:]


def listing(text):
    """The netlist of an ngspice `listing logical`, whose lines each start with their number and a colon."""
    return "\n".join(re.sub(r"^\s*\d+\s*:\s?", "", line) for line in text.split("\n"))


# ngspice cuts a listed line at about 4100 characters
LISTING_WIDTH = 4000


def whole(body, name):
    """The body lines of a listed subcircuit, failing where the listing cut one."""
    for line in body:
        if len(line) >= LISTING_WIDTH:
            raise SystemExit(f"a line of {name} is cut in the listing: {line[:80]}")
    return body

#!/usr/bin/env python3
"""Writes the gm bench's Rdeg and fold sink terms from the circuit's listing, finding each finger by its terminals."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import terminals  # noqa: E402

TERMS = "gm_devices.cmd"
PATH = "xvi"
# each half of Rdeg by its ends; drawn halves are parallel strips, each with its own heads
HALVES = {"r_dega": ("a", "rmid"), "r_degb": ("rmid", "b")}
RESISTOR = "sky130_fd_pr__res_high_po"
# the fold sink of side a: its gate on vbn, its channel from fa to vssa
SINK = ("vbn", "fa", "vssa")


def terms(listing):
    """ngspice lines for each Rdeg half, their sum, and the fold sink's gds and cdd summed over fingers."""
    _, body = terminals.subcircuit(listing, "aq_vi")
    terminals.whole(body, "aq_vi")
    strips = {half: [] for half in HALVES}
    sinks = []
    for line in body:
        device, transistor = terminals.terminals(line), terminals.mosfet(line)
        if device and device[2] == RESISTOR:
            for half, ends in HALVES.items():
                if set(device[1][:2]) == set(ends):
                    strips[half].append(device[0].lower())
        if transistor and "nfet" in transistor[5] and transistor[2] == SINK[0] and terminals.channel(transistor, *SINK[1:]):
            sinks.append((transistor[0].lower(), transistor[5]))
    missing = [half for half, found in strips.items() if not found]
    if missing or not sinks:
        raise SystemExit(f"not found in aq_vi: {', '.join(missing + ([] if sinks else ['the fold sink']))}")
    # sums are kept a finger a line, so that no line grows with the finger count
    lines = ["*ng_script"]
    for half, found in strips.items():
        for index, strip in enumerate(found):
            conductance = f"1 / (@r.{PATH}.{strip}.rhead[resistance] + @r.{PATH}.{strip}.rbody[resistance])"
            lines.append(f"let {half}_g = {conductance}" if index == 0 else f"let {half}_g = {half}_g + {conductance}")
        lines.append(f"let {half} = 1 / {half}_g")
    lines.append("let r_deg = " + " + ".join(HALVES))
    for term in ("gds", "cdd"):
        for index, (name, model) in enumerate(sinks):
            probe = f"@m.{PATH}.{name}.m{model}[{term}]"
            lines.append(f"let sink_{term} = {probe}" if index == 0 else f"let sink_{term} = sink_{term} + {probe}")
    return lines


def main():
    folder = Path.cwd()
    (folder / TERMS).unlink(missing_ok=True)
    lines = terms(terminals.listing(Path(sys.argv[1]).read_text()))
    (folder / TERMS).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

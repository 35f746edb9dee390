#!/usr/bin/env python3
"""Loop gain of the cross-coupling, broken at both batteries, from the netlist that signoff hands over."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import terminals  # noqa: E402

# each battery by its plates (gate, source node of the other side), and the test port that takes its bottom plate
BATTERIES = {"a": ("ga", "xb", "break_b"), "b": ("gb", "xa", "break_a")}


def open_converter(netlist):
    """aq_vi with each battery's bottom plate moved to a test port, and a replica battery left on the source node."""
    ports, body = terminals.subcircuit(netlist, "aq_vi")
    # The MIM from gate to source node, finger by finger where extracted, and the gate's pseudo-resistor (gate and one end on the gate).
    batteries, returns = {side: [] for side in BATTERIES}, {}
    for line in body:
        device, transistor = terminals.terminals(line), terminals.mosfet(line)
        if device and "cap_mim" in device[2]:
            for side, (gate, source, port) in BATTERIES.items():
                if device[1] == [gate, source]:
                    batteries[side].append(device[0])
        if transistor and "pfet" in transistor[5] and transistor[2] in (transistor[1], transistor[3]):
            gate = transistor[2]
            returns[gate] = transistor[3] if transistor[1] == gate else transistor[1]
    missing = [side for side in BATTERIES if not batteries[side]]
    if missing:
        raise SystemExit(f"batteries not found in aq_vi: side {', '.join(missing)}")
    for side, (gate, source, port) in BATTERIES.items():
        if gate not in returns:
            raise SystemExit(f"no pseudo-resistor on the gate {gate} of battery {side}")
    lines = []
    for line in body:
        device, wire = terminals.terminals(line), terminals.capacitor(line)
        words = line.split()
        for side, (gate, source, port) in BATTERIES.items():
            replica = batteries[side][0] + "_replica"
            if device and device[0] in batteries[side]:
                lines.append(" ".join([words[0], words[1], port, *words[3:]]))
                # The source node keeps the load of its battery, whose top plate keeps a pseudo-resistor to the gate's own bias node.
                lines.append(" ".join([device[0] + "_replica", f"{replica}_top", source, *words[3:]]))
                if device[0] == batteries[side][0]:
                    bias = returns[gate]
                    lines.append(f"{replica}_bias {replica}_top {replica}_top {bias} {bias} sky130_fd_pr__pfet_01v8 w=0.42 l=0.15")
                break
            # the extracted coupling between the two plates' wiring moves with its battery
            if wire and {wire[1], wire[2]} == {gate, source}:
                lines.append(" ".join([wire[0], gate, port, *wire[3]]))
                lines.append(" ".join([wire[0] + "_replica", f"{replica}_top", source, *wire[3]]))
                break
        else:
            lines.append(line)
    return f".subckt aq_vi_open {ports} break_a break_b\n" + "\n".join(lines) + "\n.ends aq_vi_open\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (folder / "open.spice").write_text(open_converter(netlist))
    bench = (ROOT / "benches" / "loopgain.sp").read_text()
    deck = folder / "loopgain_run.sp"
    deck.write_text(bench.replace("$HEADER", os.environ["SIGNOFF_HEADER"]).replace("$NETLIST", os.environ["SIGNOFF_NETLIST"])
                    .replace("$OPEN", str(folder / "open.spice")).replace("$ROOT", str(ROOT)))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "loopgain_run.log").write_text(done.stdout + done.stderr)
    values = dict(re.findall(r"(?m)^(loop_gain\w*)\s*=\s*(\S+)", done.stdout))
    if done.returncode != 0 or "loop_gain" not in values:
        sys.stderr.write(done.stdout[-3000:] + done.stderr[-2000:])
        raise SystemExit("the loop gain run failed")
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()

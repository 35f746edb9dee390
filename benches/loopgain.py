#!/usr/bin/env python3
"""Loop gain of the cross-coupling, broken at both batteries, from the netlist that signoff hands over."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BATTERIES = {"xcbata": ("xb", "break_b"), "xcbatb": ("xa", "break_a")}


def open_converter(netlist):
    """aq_vi with each battery's bottom plate moved to a test port, and a replica battery left on the source node."""
    found = re.search(r"(?ims)^\.subckt aq_vi (.*?)$(.*?)^\.ends\b.*?$", netlist)
    if not found:
        raise SystemExit("the netlist has no aq_vi")
    # each gate's pseudo-resistor (drain and gate on the gate) and the bias node it returns to
    returns = {}
    for line in found[2].split("\n"):
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[1] == words[2] and "pfet" in words[5]:
            returns[words[1].lower()] = words[3]
    lines, moved = [], set()
    for line in found[2].split("\n"):
        words = line.split()
        if words and words[0].lower() in BATTERIES:
            source, port = BATTERIES[words[0].lower()]
            if len(words) < 3 or words[2].lower() != source:
                raise SystemExit(f"battery {words[0]} does not sit on {source}: {line}")
            moved.add(words[0].lower())
            replica = words[0] + "_replica"
            if words[1].lower() not in returns:
                raise SystemExit(f"no pseudo-resistor on the gate of battery {words[0]}")
            bias = returns[words[1].lower()]
            lines.append(" ".join([words[0], words[1], port, *words[3:]]))
            # The source node keeps the load of its battery, whose top plate keeps a pseudo-resistor to the gate's own bias node.
            lines.append(" ".join([replica, f"{replica}_top", source, *words[3:]]))
            lines.append(f"{replica}_bias {replica}_top {replica}_top {bias} {bias} sky130_fd_pr__pfet_01v8 w=0.42 l=0.15")
        else:
            lines.append(line)
    if moved != set(BATTERIES):
        raise SystemExit(f"batteries not found in aq_vi: {sorted(set(BATTERIES) - moved)}")
    return f".subckt aq_vi_open {found[1].strip()} break_a break_b\n" + "\n".join(lines) + "\n.ends aq_vi_open\n"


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

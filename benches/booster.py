#!/usr/bin/env python3
"""Loop gain of each fold cascode booster, broken at its pair's gate on the fold node, from the netlist that signoff hands over."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# booster input device, fold node it senses, and the test port that replaces it
BOOSTERS = {"xmbfa": ("fa", "sense_a"), "xmbfb": ("fb", "sense_b")}


def open_boosters(netlist, side):
    """aq_vi with one booster's fold-node gate moved to a node driven from the fold node through a test source."""
    found = re.search(r"(?ims)^\.subckt aq_vi (.*?)$(.*?)^\.ends\b.*?$", netlist)
    if not found:
        raise SystemExit("the netlist has no aq_vi")
    lines, moved = [], False
    device = f"xmbf{side}"
    fold, sense = BOOSTERS[device]
    for line in found[2].split("\n"):
        words = line.split()
        if words and words[0].lower() == device:
            if len(words) < 3 or words[2].lower() != fold:
                raise SystemExit(f"booster {words[0]} does not sense {fold}: {line}")
            lines.append(" ".join([words[0], words[1], sense, *words[3:]]))
            # The gate draws no current, so a series source here breaks the loop without loading either side.
            lines.append(f"Vinject {sense} {fold} dc 0 ac 1")
            moved = True
        else:
            lines.append(line)
    if not moved:
        raise SystemExit(f"booster input {device} not found in aq_vi")
    return f".subckt aq_vi_booster {found[1].strip()}\n" + "\n".join(lines) + "\n.ends aq_vi_booster\n", fold, sense


def read_figures(output):
    """The figures one booster run prints; a missing figure or a loop that is positive feedback at low frequency fails."""
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", output)
              if name in ("phase_margin_deg", "dc_gain", "unity_mhz", "dc_phase_deg")}
    if len(values) != 4:
        raise ValueError(f"figures missing from the run: {sorted({'phase_margin_deg', 'dc_gain', 'unity_mhz', 'dc_phase_deg'} - set(values))}")
    if abs(values.pop("dc_phase_deg")) > 5:
        raise ValueError("the loop is not negative feedback at low frequency")
    return values


def worst(results):
    """The side whose loop has the least phase margin."""
    return min(results, key=lambda side: results[side]["phase_margin_deg"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    bench = (ROOT / "benches" / "booster.sp").read_text()
    results = {}
    for side in "ab":
        converter, fold, sense = open_boosters(netlist, side)
        (folder / f"open_{side}.spice").write_text(converter)
        deck = folder / f"booster_{side}.sp"
        deck.write_text(bench.replace("$HEADER", os.environ["SIGNOFF_HEADER"]).replace("$NETLIST", os.environ["SIGNOFF_NETLIST"])
                        .replace("$OPEN", str(folder / f"open_{side}.spice")).replace("$ROOT", str(ROOT))
                        .replace("$FOLD", fold).replace("$SENSE", sense))
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
        (folder / f"booster_{side}.log").write_text(done.stdout + done.stderr)
        try:
            if done.returncode != 0:
                raise ValueError(f"ngspice exited with {done.returncode}")
            results[side] = read_figures(done.stdout)
        except ValueError as error:
            sys.stderr.write(done.stdout[-3000:] + done.stderr[-2000:])
            raise SystemExit(f"the booster {side} run failed: {error}")
        for name, value in results[side].items():
            print(f"{name}_{side} = {value:.4g}")
    least = results[worst(results)]
    print(f"phase_margin_deg = {least['phase_margin_deg']:.4g}")
    print(f"dc_gain = {least['dc_gain']:.4g}")


if __name__ == "__main__":
    main()

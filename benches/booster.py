#!/usr/bin/env python3
"""Loop gain of each fold cascode booster and each bootstrap branch, broken where the loop enters a gate or a capacitor, from the netlist that signoff hands over."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import terminals  # noqa: E402

# the fold node each booster senses with its input's gate, the booster's output that input drives, and the test port
BOOSTERS = {"a": ("fa", "cga", "sense_a"), "b": ("fb", "cgb", "sense_b")}
# each bootstrap capacitor by its plates (pseudo-resistor end, source node it follows), and the test port on its bottom plate
BOOTSTRAPS = {"a": ("pba", "xb", "follow_a"), "b": ("pbb", "xa", "follow_b")}
BOOSTER_FIGURES = ("phase_margin_deg", "dc_gain", "unity_mhz", "dc_phase_deg")
# A bootstrap loop whose gain stays below this at every frequency has no crossover, so it cannot ring.
NO_CROSSOVER = 0.5


def open_loop(netlist, chosen, node, port, name, what):
    """aq_vi with one terminal of the chosen devices (every finger where extracted) moved to a test port, which a series test source drives from the node it left."""
    ports, body = terminals.subcircuit(netlist, "aq_vi")
    lines, moved = [], 0
    for line in body:
        words = line.split()
        terminal = chosen(line)
        if terminal is not None:
            if len(words) <= terminal or words[terminal].lower() != node:
                raise SystemExit(f"{words[0]} does not reach {node}: {line}")
            lines.append(" ".join([*words[:terminal], port, *words[terminal + 1:]]))
            moved += 1
        else:
            lines.append(line)
    if not moved:
        raise SystemExit(f"{what} not found in aq_vi")
    # The series source carries whatever the devices draw, so the loop is broken without loading either side.
    lines.append(f"Vinject {port} {node} dc 0 ac 1")
    return f".subckt {name} {ports}\n" + "\n".join(lines) + f"\n.ends {name}\n", node, port


def open_boosters(netlist, side):
    """aq_vi with one booster input's gate, the pfet from the fold node to the booster's output, moved to a node driven from the fold node through a test source."""
    fold, output, port = BOOSTERS[side]

    def chosen(line):
        device = terminals.mosfet(line)
        if device and "pfet" in device[5] and device[2] == fold and output in (device[1], device[3]):
            return 2
        return None
    return open_loop(netlist, chosen, fold, port, "aq_vi_booster", f"the booster input on {fold}")


def open_bootstrap(netlist, side):
    """aq_vi with one bootstrap capacitor's bottom plate, and the extracted coupling beside it, moved to a node driven from its source node through a test source."""
    top, source, port = BOOTSTRAPS[side]

    def chosen(line):
        device, wire = terminals.terminals(line), terminals.capacitor(line)
        if device:
            return 2 if "cap_mim" in device[2] and device[1] == [top, source] else None
        if wire and {wire[1], wire[2]} == {top, source}:
            return 2 if wire[2] == source else 1
        return None
    return open_loop(netlist, chosen, source, port, "aq_vi_booster", f"the bootstrap capacitor from {top} to {source}")


def read_figures(output):
    """The figures one booster run prints; a missing figure or a loop that is positive feedback at low frequency fails."""
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", output)
              if name in BOOSTER_FIGURES}
    if len(values) != len(BOOSTER_FIGURES):
        raise ValueError(f"figures missing from the run: {sorted(set(BOOSTER_FIGURES) - set(values))}")
    if abs(values.pop("dc_phase_deg")) > 5:
        raise ValueError("the loop is not negative feedback at low frequency")
    return values


def read_peak(output):
    """Peak loop gain of a bootstrap run; a missing figure, or a loop that comes near unity, fails."""
    # the measure and the print both write the figure; the print comes last
    found = re.findall(r"(?m)^peak_gain\s*=\s*(\S+)", output)
    if not found:
        raise ValueError("peak_gain missing from the run")
    peak = float(found[-1])
    if not peak < NO_CROSSOVER:
        raise ValueError(f"the bootstrap loop gain reaches {peak:.3g}, so it needs a phase margin of its own")
    return peak


def worst(results):
    """The side whose loop has the least phase margin."""
    return min(results, key=lambda side: results[side]["phase_margin_deg"])


def run(folder, bench, converter, node, port, tag):
    """One loop-break run; its log is kept beside the deck."""
    (folder / f"open_{tag}.spice").write_text(converter)
    deck = folder / f"loop_{tag}.sp"
    deck.write_text(bench.replace("$HEADER", os.environ["SIGNOFF_HEADER"]).replace("$NETLIST", os.environ["SIGNOFF_NETLIST"])
                    .replace("$OPEN", str(folder / f"open_{tag}.spice")).replace("$ROOT", str(ROOT))
                    .replace("$FOLD", node).replace("$SENSE", port))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / f"loop_{tag}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.stderr.write(done.stdout[-3000:] + done.stderr[-2000:])
        raise SystemExit(f"the {tag} run failed: ngspice exited with {done.returncode}")
    return done.stdout


def measured(folder, bench, opened, tag, reader):
    """One loop-break run read by reader; a figure it cannot read fails the bench."""
    output = run(folder, bench, *opened, tag)
    try:
        return reader(output)
    except ValueError as error:
        sys.stderr.write(output[-3000:])
        raise SystemExit(f"the {tag.replace('_', ' ')} run failed: {error}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    bench = (ROOT / "benches" / "booster.sp").read_text()
    results = {}
    for side in "ab":
        results[side] = measured(folder, bench, open_boosters(netlist, side), f"booster_{side}", read_figures)
        for name, value in results[side].items():
            print(f"{name}_{side} = {value:.4g}")
    least = results[worst(results)]

    # BOOTSTRAP
    # the branch from each source node through Cb and the pseudo-resistor to the gate is a loop of its own
    peaks = {}
    for side in "ab":
        peaks[side] = measured(folder, bench, open_bootstrap(netlist, side), f"bootstrap_{side}", read_peak)
        print(f"bootstrap_peak_gain_{side} = {peaks[side]:.4g}")
    print(f"bootstrap_peak_gain = {max(peaks.values()):.4g}")
    print(f"phase_margin_deg = {least['phase_margin_deg']:.4g}")
    print(f"dc_gain = {least['dc_gain']:.4g}")


if __name__ == "__main__":
    main()

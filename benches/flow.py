#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} matches in the report, expected one")
    return found[0]


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{what}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {word}, so nothing was timed")
    return value


def count(word, what):
    if not word.isdigit():
        raise ReportError(f"{what}: '{word}' is not a count")
    return int(word)


def quiet(text):
    """A report session that warned is not judged, since a warning there can leave a port or a path untimed."""
    complaints = re.findall(r"^.*\b(?:warning|error)\b.*$", text, re.MULTILINE | re.IGNORECASE)
    if complaints:
        raise ReportError(f"the report session complained: {complaints[0].strip()}")


def slacks(text):
    """Worst setup and hold slack (ns) of one corner's report session."""
    return (number(one(r"^worst slack max (\S+)\s*$", text, "setup slack"), "setup slack"),
            number(one(r"^worst slack min (\S+)\s*$", text, "hold slack"), "hold slack"))


def routing_faults(text):
    """Unrouted nets and nets that break the antenna rule, from one report session."""
    unrouted = count(one(r"^unrouted nets (\S+)\s*$", text, "unrouted nets"), "unrouted nets")
    antenna = count(one(r"\bANT-0002\]\s+Found (\S+) net violations", text, "antenna nets"), "antenna nets")
    return unrouted + antenna


def drc_violations(log):
    """Violations left by the detailed router, its count after the last iteration."""
    found = re.findall(r"\bDRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log, re.MULTILINE)
    if not found:
        raise ReportError("the detailed routing log holds no violation count")
    return count(found[-1], "routing violations")


def make(work, *arguments, log):
    if not os.environ.get("FLOW_HOME"):
        raise SystemExit("FLOW_HOME does not name the OpenROAD flow")
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *arguments]
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        sys.stderr.write(Path(log).read_text()[-3000:])
        raise SystemExit(f"{' '.join(arguments)} failed, see {log}")


def main():
    # ORFS works in the run folder, under build/ or outside the checkout, never among the sources.
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    work = Path(folder).resolve()
    if not folder or (ROOT in [work, *work.parents] and ROOT / "build" not in work.parents):
        raise SystemExit("give the flow a run folder under build/ or outside the checkout (SIGNOFF_DIR or the first argument)")
    # A folder with an earlier run would let make skip steps whose inputs it does not track, such as the SDC.
    if (work / "results").exists():
        raise SystemExit(f"{work} holds an earlier run")
    work.mkdir(parents=True, exist_ok=True)

    # FLOW
    start, cpu = time.time(), os.times()
    make(work, "finish", log=work / "flow.log")
    logs = work / "logs" / "sky130hd" / "aq_cal" / "base"
    violations = drc_violations((logs / "5_2_route.log").read_text())

    # ONE CORNER A SESSION
    figures, faults = {}, {}
    for corner in CORNERS:
        log = work / f"report_{corner}.log"
        make(work, "run", f"RUN_SCRIPT={ROOT / 'flow' / 'report.tcl'}", f"RUN_LOG_NAME_STEM=aq_cal_report_{corner}",
             f"AQ_CAL_CORNER={corner}", log=log)
        text = log.read_text()
        quiet(text)
        figures[f"{corner}_setup_slack_ns"], figures[f"{corner}_hold_slack_ns"] = slacks(text)
        faults[corner] = routing_faults(text)
    spent = os.times()

    print(f"route_violations = {violations + faults[CORNERS[0]]}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    children = spent.children_user + spent.children_system - cpu.children_user - cpu.children_system
    print(f"flow_wall_s = {time.time() - start:.0f}")
    print(f"flow_cpu_s = {children:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError) as error:
        raise SystemExit(f"flow: {error}")

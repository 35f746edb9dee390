"""Writes a command bench's own deck into its run folder and runs it in ngspice."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


INCLUDES = ROOT / "benches" / "include"


def expand(text, folder=ROOT / "benches"):
    """The deck with the bench includes written in, since ngspice does not read $ROOT inside an included file.

    An include inside a bench include names its file from that include's own folder, as the plain decks read it,
    so it is written in too, or given its whole path.
    """
    lines = []
    for line in text.split("\n"):
        name = line[len(".include "):].strip() if line.startswith(".include ") else ""
        if name.startswith("$ROOT/") or (name and folder != ROOT / "benches" and not name.startswith(("$", "/"))):
            path = (ROOT / name[len("$ROOT/"):]) if name.startswith("$ROOT/") else (folder / name).resolve()
            if path.parent == INCLUDES:
                lines.append(expand(path.read_text(), path.parent))
            else:
                lines.append(f".include {path}")
        else:
            lines.append(line)
    return "\n".join(lines).replace("$ROOT", str(ROOT))


def simulate(folder, name, values):
    """Runs benches/NAME.sp in the run folder with signoff's header and netlist and the given keys replaced, and returns what ngspice printed."""
    deck = expand((ROOT / "benches" / f"{name}.sp").read_text())
    for key, value in {"$HEADER": os.environ["SIGNOFF_HEADER"], "$NETLIST": os.environ["SIGNOFF_NETLIST"], **values}.items():
        deck = deck.replace(key, value)
    (folder / f"{name}_run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}_run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stdout.lower():
        sys.stderr.write(done.stdout[-3000:] + done.stderr[-2000:])
        raise SystemExit(f"the {name} run failed")
    return done.stdout

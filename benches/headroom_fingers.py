#!/usr/bin/env python3
"""Writes the headroom bench's saves and measures from the circuit's listing, finding each saturated device's fingers by their terminals."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import headroom_gen  # noqa: E402
import terminals  # noqa: E402

RUN = "headroom_run.cmd"
MEASURES = "headroom_measures.cmd"


def owner(finger, devices):
    """The schematic device whose terminals a finger shares, or None for a dummy."""
    name, drain, gate, source, bulk, model = finger
    for device in devices:
        if device[5] == model and device[2] == gate and device[4] == bulk and terminals.channel(device, drain, source):
            return device[0]
    # A dummy has its gate on its source or its drain; anything else that matches no device is an error.
    if gate in (drain, source):
        return None
    raise SystemExit(f"finger {name} ({drain} {gate} {source} {bulk} {model}) matches no device of the schematic")


def fingers(listing, block):
    """Each schematic device of a block with the fingers that the circuit draws for it."""
    devices = list(headroom_gen.schematic(block))
    _, body = terminals.subcircuit(listing, block)
    terminals.whole(body, block)
    found = {device[0]: [] for device in devices}
    for line in body:
        finger = terminals.mosfet(line)
        if finger:
            device = owner(finger, devices)
            if device:
                found[device].append((finger[0].lower(), finger[5]))
    empty = [name for name, drawn in found.items() if not drawn]
    if empty:
        raise SystemExit(f"no finger of {', '.join(empty)} in the {block} of the circuit")
    return found


def write(listing, folder):
    saves = ["*ng_script"]
    measures = ["*ng_script"]
    for block, path in headroom_gen.BLOCKS.items():
        found = fingers(listing, block)
        for device in headroom_gen.saturated(block):
            label = headroom_gen.label(block, device[0])
            margin = f"margin_{label}"
            for index, (finger, model) in enumerate(found[device[0]]):
                probe = f"@m.{path}.{finger}.m{model}"
                saves.append(f"save {probe}[vds] {probe}[vdsat]")
                here = f"abs({probe}[vds]) - abs({probe}[vdsat])"
                if index == 0:
                    measures.append(f"let {margin} = {here}")
                else:
                    # the least over fingers, point by point
                    measures += [f"let finger_margin = {here}",
                                 f"let {margin} = ({margin} + finger_margin - abs({margin} - finger_margin)) / 2"]
            # A probe that was not saved reads as one value of the final point, so a short vector stops the run with an error.
            measures += [f"if length({margin}) < 2", f"echo Error: {margin} was not saved", f"let {margin}_not_saved = {margin}_missing", "end",
                         f"meas tran headroom_{label}_v min {margin} {headroom_gen.WINDOW}"]
    (folder / RUN).write_text("\n".join([*saves, "run"]) + "\n")
    (folder / MEASURES).write_text("\n".join(measures) + "\n")


def main():
    folder = Path.cwd()
    for name in (RUN, MEASURES):
        (folder / name).unlink(missing_ok=True)
    write(terminals.listing(Path(sys.argv[1]).read_text()), folder)


if __name__ == "__main__":
    main()

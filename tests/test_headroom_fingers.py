import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import headroom_fingers  # noqa: E402
import headroom_gen  # noqa: E402

DEVICES = [("xmtopa", "a", "vbp", "vdda", "vdda", "sky130_fd_pr__pfet_01v8"),
           ("xm2a", "xa", "ga", "a", "a", "sky130_fd_pr__pfet_01v8_lvt"),
           ("xmsinka", "fa", "vbn", "vssa", "vssa", "sky130_fd_pr__nfet_01v8_lvt")]


def test_a_finger_belongs_to_the_device_whose_terminals_it_shares():
    assert headroom_fingers.owner(("x4", "vdda", "vbp", "a", "vdda", "sky130_fd_pr__pfet_01v8"), DEVICES) == "xmtopa"
    assert headroom_fingers.owner(("x9", "xa", "ga", "a", "a", "sky130_fd_pr__pfet_01v8_lvt"), DEVICES) == "xm2a"
    # the same nets on another model are not the device
    with pytest.raises(SystemExit):
        headroom_fingers.owner(("x9", "xa", "ga", "a", "a", "sky130_fd_pr__pfet_01v8"), DEVICES)


def test_dummies_are_left_out_and_strays_fail():
    assert headroom_fingers.owner(("x1", "xa", "xa", "xa", "xa", "sky130_fd_pr__pfet_01v8_lvt"), DEVICES) is None
    assert headroom_fingers.owner(("x2", "fa", "vssa", "vssa", "vssa", "sky130_fd_pr__nfet_01v8_lvt"), DEVICES) is None
    with pytest.raises(SystemExit):
        headroom_fingers.owner(("x5", "fa", "vbn", "xa", "vssa", "sky130_fd_pr__nfet_01v8_lvt"), DEVICES)


def test_every_saturated_device_of_the_schematic_is_measured_on_its_own_netlist(tmp_path):
    listing = "\n".join((Path(headroom_gen.ROOT) / "analog" / f"{block}.spice").read_text().lower() for block in headroom_gen.BLOCKS)
    headroom_fingers.write(listing, tmp_path)
    measures = (tmp_path / headroom_fingers.MEASURES).read_text()
    saves = (tmp_path / headroom_fingers.RUN).read_text()
    for block in headroom_gen.BLOCKS:
        for device in headroom_gen.saturated(block):
            assert f"meas tran headroom_{headroom_gen.label(block, device[0])}_v min " in measures
    assert "save @m.xanalog.xvi.xmtopa.msky130_fd_pr__pfet_01v8[vds] " in saves
    assert "xmsha" not in saves and "xmpra" not in saves
    assert saves.startswith("*ng_script\n") and measures.startswith("*ng_script\n")


def test_a_device_with_no_finger_fails(tmp_path):
    listing = "\n".join((Path(headroom_gen.ROOT) / "analog" / f"{block}.spice").read_text().lower() for block in headroom_gen.BLOCKS)
    with pytest.raises(SystemExit):
        headroom_fingers.write(listing.replace("xmtopb b vbp vdda vdda", "xmtopb b vbp vdda vdda_cut"), tmp_path)


def test_fingers_of_one_device_give_their_least_margin(tmp_path):
    listing = "\n".join((Path(headroom_gen.ROOT) / "analog" / f"{block}.spice").read_text().lower() for block in headroom_gen.BLOCKS)
    # the top source split in two fingers, the second written source first
    listing = listing.replace("xmtopa a vbp vdda vdda", "x7 vdda vbp a vdda sky130_fd_pr__pfet_01v8 w=25 l=4\nxmtopa a vbp vdda vdda")
    headroom_fingers.write(listing, tmp_path)
    measures = (tmp_path / headroom_fingers.MEASURES).read_text()
    assert "let margin_vi_topa = abs(@m.xanalog.xvi.x7.msky130_fd_pr__pfet_01v8[vds])" in measures
    assert "let margin_vi_topa = (margin_vi_topa + finger_margin - abs(margin_vi_topa - finger_margin)) / 2" in measures

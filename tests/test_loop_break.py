import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import booster  # noqa: E402
import loopgain  # noqa: E402

CONVERTER = """.subckt aq_vi inp inn outp_i outn_i qfg_short vb vbp vbn vcn vcp vdda vssa
XCbata ga xb sky130_fd_pr__cap_mim_m3_1 w=89 l=89
XCbatb gb xa sky130_fd_pr__cap_mim_m3_1 w=89 l=89
XMpra ga ga pba pba sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMprb gb gb pbb pbb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMbfa cga fa sa sa sky130_fd_pr__pfet_01v8 w=4 l=1
XMbfb cgb fb sb sb sky130_fd_pr__pfet_01v8 w=4 l=1
XCba pba xb sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCbb pbb xa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends aq_vi
"""

# the extracted converter numbers its devices finger by finger, may swap drain and source, and adds the wiring's coupling
EXTRACTED = """.subckt aq_vi inp inn outp_i outn_i qfg_short vb vbp vbn vcn vcp vdda vssa
X3 gb xa sky130_fd_pr__cap_mim_m3_1 l=89 w=89
X7 ga xb sky130_fd_pr__cap_mim_m3_1 l=89 w=89
X8 ga ga pba pba sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X9 pbb gb gb pbb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X10 cga fa sa sa sky130_fd_pr__pfet_01v8 w=4 l=2
X11 sa fa cga sa sky130_fd_pr__pfet_01v8 w=4 l=2
X12 sb fb cgb sb sky130_fd_pr__pfet_01v8 w=4 l=2
X13 cgb fb sb sb sky130_fd_pr__pfet_01v8 w=4 l=2
X14 fa vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=19.5 l=2
X20 pba xb sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X21 pbb xa sky130_fd_pr__cap_mim_m3_1 l=22 w=22
Cw1 ga xb 6.8e-13
Cw2 xa gb 6.8e-13
Cw3 pba xb 4.3e-14
Cw4 xa xb 4.6e-15
.ends
"""

RUN = """dc_gain = 8.1e+01
unity_mhz = 3.6e+01
phase_margin_deg = 5.7e+01
dc_phase_deg = 1.0e-01
"""


def test_booster_gate_moves_to_its_test_source():
    converter, fold, sense = booster.open_boosters(CONVERTER, "a")
    assert (fold, sense) == ("fa", "sense_a")
    assert "XMbfa cga sense_a sa sa" in converter
    assert "Vinject sense_a fa dc 0 ac 1" in converter
    # the other side stays closed
    assert "XMbfb cgb fb sb sb" in converter
    assert converter.startswith(".subckt aq_vi_booster ")


def test_booster_without_its_input_fails():
    with pytest.raises(SystemExit):
        booster.open_boosters(CONVERTER.replace("XMbfa cga fa", "XMbfa cga fb"), "a")
    with pytest.raises(SystemExit):
        booster.open_boosters(CONVERTER.replace("XMbfb cgb fb", "XMbfb cgb fa"), "b")
    with pytest.raises(SystemExit):
        booster.open_boosters("* no converter here\n", "a")


def test_booster_figures_and_worst_side():
    figures = booster.read_figures(RUN)
    assert figures == {"dc_gain": 81.0, "unity_mhz": 36.0, "phase_margin_deg": 57.0}
    low, high = dict(figures, phase_margin_deg=40.0), dict(figures, phase_margin_deg=60.0)
    assert booster.worst({"a": low, "b": high}) == "a"
    assert booster.worst({"a": high, "b": low}) == "b"


def test_booster_garbled_or_positive_feedback_run_fails():
    with pytest.raises(ValueError):
        booster.read_figures(RUN.replace("phase_margin_deg", "phase_margin"))
    with pytest.raises(ValueError):
        booster.read_figures(RUN.replace("dc_phase_deg = 1.0e-01", "dc_phase_deg = 1.8e+02"))
    with pytest.raises(ValueError):
        booster.read_figures("")


def test_loop_break_keeps_each_replica_on_its_own_bias_node():
    opened = loopgain.open_converter(CONVERTER)
    assert "XCbata ga break_b " in opened
    assert "XCbata_replica XCbata_replica_top xb " in opened
    assert "XCbata_replica_bias XCbata_replica_top XCbata_replica_top pba pba " in opened
    assert "XCbatb_replica_bias XCbatb_replica_top XCbatb_replica_top pbb pbb " in opened
    assert opened.startswith(".subckt aq_vi_open inp inn outp_i outn_i qfg_short vb vbp vbn vcn vcp vdda vssa break_a break_b")


def test_loop_break_without_pseudo_resistor_or_battery_fails():
    with pytest.raises(SystemExit):
        loopgain.open_converter(CONVERTER.replace("XMpra ga ga pba pba", "XMpra ga vb pba pba"))
    with pytest.raises(SystemExit):
        loopgain.open_converter(CONVERTER.replace("XCbatb gb xa", "XCbatb gb xb"))
    with pytest.raises(SystemExit):
        loopgain.open_converter("* no converter here\n")


def test_bootstrap_plate_moves_to_its_test_source():
    converter, node, port = booster.open_bootstrap(CONVERTER, "b")
    assert (node, port) == ("xa", "follow_b")
    assert "XCbb pbb follow_b " in converter
    assert "Vinject follow_b xa dc 0 ac 1" in converter
    assert "XCba pba xb " in converter
    with pytest.raises(SystemExit):
        booster.open_bootstrap(CONVERTER.replace("XCba pba xb", "XCba pba xa"), "a")


def test_bootstrap_peak_is_read_and_a_large_one_fails():
    assert booster.read_peak("peak_gain           =  2.6e-02 at=  6.0e+07\npeak_gain = 2.6e-02\n") == pytest.approx(0.026)
    for garbled in ("", "peak = 0.02\n", "peak_gain = 7.0e-01\n", "peak_gain = 1.2e+00\n"):
        with pytest.raises(ValueError):
            booster.read_peak(garbled)


def test_extracted_booster_moves_every_finger_behind_one_test_source():
    converter, fold, sense = booster.open_boosters(EXTRACTED, "a")
    assert "X10 cga sense_a sa sa " in converter
    assert "X11 sa sense_a cga sa " in converter
    assert converter.count("Vinject") == 1
    assert "X12 sb fb cgb sb " in converter
    assert "X14 fa vbn vssa vssa " in converter


def test_extracted_bootstrap_moves_its_coupling_too():
    converter, node, port = booster.open_bootstrap(EXTRACTED, "a")
    assert "X20 pba follow_a " in converter
    assert "Cw3 pba follow_a 4.3e-14" in converter
    assert "Cw4 xa xb 4.6e-15" in converter
    assert "X21 pbb xa " in converter


def test_extracted_loop_break_moves_batteries_and_their_coupling():
    opened = loopgain.open_converter(EXTRACTED)
    assert "X7 ga break_b " in opened
    assert "X7_replica_bias X7_replica_top X7_replica_top pba pba " in opened
    # the pseudo-resistor of side b is written source first, so its bias node is read from the other end
    assert "X3_replica_bias X3_replica_top X3_replica_top pbb pbb " in opened
    assert "Cw1 ga break_b 6.8e-13" in opened
    assert "Cw1_replica X7_replica_top xb 6.8e-13" in opened
    assert "Cw2 gb break_a 6.8e-13" in opened
    assert "Cw2_replica X3_replica_top xa 6.8e-13" in opened
    assert "Cw4 xa xb 4.6e-15" in opened

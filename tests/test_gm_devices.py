import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import gm_devices  # noqa: E402
import terminals  # noqa: E402

EXTRACTED = """.subckt aq_vi inp inn outp_i outn_i qfg_short vb vbp vbn vcn vcp vdda vssa
x17 a rmid vssa sky130_fd_pr__res_high_po w=1 l=29.6
x18 rmid a vssa sky130_fd_pr__res_high_po w=1 l=29.6
x19 rmid b vssa sky130_fd_pr__res_high_po w=1 l=29.6
x20 b rmid vssa sky130_fd_pr__res_high_po w=1 l=29.6
x29 pba vb vssa sky130_fd_pr__res_high_po_0p35 l=2502
x3 fa vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=19.5 l=2
x14 vssa vbn fa vssa sky130_fd_pr__nfet_01v8_lvt w=19.5 l=2
x15 fa vssa vssa vssa sky130_fd_pr__nfet_01v8_lvt w=19.5 l=2
x16 fb vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=19.5 l=2
.ends
"""


def test_parallel_strips_and_sink_fingers_are_found_by_terminals():
    lines = gm_devices.terms(EXTRACTED)
    text = "\n".join(lines)
    assert text.startswith("*ng_script\n")
    assert "let r_dega_g = 1 / (@r.xvi.x17.rhead[resistance] + @r.xvi.x17.rbody[resistance])" in lines
    assert "let r_dega_g = r_dega_g + 1 / (@r.xvi.x18.rhead[resistance] + @r.xvi.x18.rbody[resistance])" in lines
    assert "let r_degb = 1 / r_degb_g" in lines
    assert "let r_deg = r_dega + r_degb" in lines
    # the bootstrap resistor, the dummy and side b's sink stay out
    assert "x29" not in text and "x15" not in text and "x16" not in text
    assert "let sink_gds = sink_gds + @m.xvi.x14.msky130_fd_pr__nfet_01v8_lvt[gds]" in lines


def test_missing_half_or_sink_fails():
    with pytest.raises(SystemExit):
        gm_devices.terms(EXTRACTED.replace("rmid b vssa", "rmid c vssa").replace("b rmid vssa", "c rmid vssa"))
    with pytest.raises(SystemExit):
        gm_devices.terms(EXTRACTED.replace(" vbn ", " vcn "))


def test_listing_lines_lose_their_numbers():
    assert terminals.listing("     1 : title\n  8148 : xmtopa a vbp vdda vdda x\n") == "title\nxmtopa a vbp vdda vdda x\n"


def test_a_line_cut_by_the_listing_fails():
    with pytest.raises(SystemExit):
        gm_devices.terms(EXTRACTED.replace("x3 fa vbn", "x3 " + "x" * 4100 + " fa vbn"))

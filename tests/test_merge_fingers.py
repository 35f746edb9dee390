import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

PORTS = ["inp", "out", "vdda"]


def netlist(*devices, ports="out vdda inp"):
    return "\n".join([f".subckt aq_vi {ports}", *devices, ".ends"]) + "\n"


def devices_of(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_fingers_of_one_device_become_one_with_summed_sizes():
    text = netlist(
        "X0 out inp vdda vdda sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=6 w=10 l=0.5",
        # the second finger is drawn the other way round, so its areas swap
        "X1 vdda inp out vdda sky130_fd_pr__pfet_01v8 ad=3 pd=8 as=0.5 ps=3 w=10 l=0.5",
        "X2 out inp vdda vdda sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=6 w=10 l=0.5",
    )
    merged = devices_of(merge_fingers.merge(text, "aq_vi", PORTS))
    assert list(merged) == ["X0"]
    terminals, sizes = merged["X0"]
    assert terminals == ["out", "inp", "vdda", "vdda", "sky130_fd_pr__pfet_01v8"]
    assert float(sizes["w"]) == pytest.approx(30)
    assert int(sizes["nf"]) == 3
    assert float(sizes["ad"]) == pytest.approx(2.5)
    assert float(sizes["as"]) == pytest.approx(7)
    assert float(sizes["pd"]) == pytest.approx(11)
    assert float(sizes["ps"]) == pytest.approx(20)


def test_other_gates_lengths_and_models_stay_apart():
    text = netlist(
        "X0 out inp vdda vdda sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=0.5",
        "X1 out vdda vdda vdda sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=0.5",
        "X2 out inp vdda vdda sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=1",
        "X3 out inp vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=10 l=0.5",
        "X4 out inp vdda vdda sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5",
    )
    assert sorted(devices_of(merge_fingers.merge(text, "aq_vi", PORTS))) == ["X0", "X1", "X2", "X3", "X4"]


def test_a_dummy_on_one_net_is_left_out_and_capacitors_pass():
    text = netlist(
        "X0 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=0.5",
        "X1 out out out vdda sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=0.5",
        "C0 out vdda 1.5f",
    )
    merged = merge_fingers.merge(text, "aq_vi", PORTS)
    assert list(devices_of(merged)) == ["X1"]
    assert "C0 out vdda 1.5e-15" in merged


def test_the_ports_take_the_schematic_order():
    merged = merge_fingers.merge(netlist(), "aq_vi", PORTS)
    assert ".subckt aq_vi inp out vdda" in merged


def test_units_are_read():
    assert merge_fingers.number("1.25624k") == pytest.approx(1256.24)
    assert merge_fingers.number("2.5u") == pytest.approx(2.5e-6)
    assert merge_fingers.number("3meg") == pytest.approx(3e6)


@pytest.mark.parametrize("text", [
    netlist("X0 out inp vdda vdda sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=ten l=0.5"),
    netlist("X0 out inp vdda vdda sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 l=0.5"),
    netlist("X0 out inp vdda vdda sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=0.5 junk"),
    netlist(ports="out vdda"),
    "* no subcircuit here\n",
])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        merge_fingers.merge(text, "aq_vi", PORTS)


def test_wiring_comes_out_in_one_order_whatever_the_extraction_order():
    first = netlist("C0 out vdda 1.5f", "C1 inp out 0.2f", "C2 vdda inp 3f")
    second = netlist("C0 vdda inp 3.00002f", "C1 out vdda 1.5f", "C2 inp out 0.2f")
    merged = merge_fingers.merge(first, "aq_vi", PORTS)
    assert merged == merge_fingers.merge(second, "aq_vi", PORTS)
    assert "C0 inp out 2e-16" in merged and "C1 inp vdda 3e-15" in merged and "C2 out vdda 1.5e-15" in merged


def test_a_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(netlist("C0 out vdda"), "aq_vi", PORTS)
    with pytest.raises(ValueError):
        merge_fingers.merge(netlist("C0 out vdda lots"), "aq_vi", PORTS)


def test_the_floating_mark_is_kept():
    merged = merge_fingers.merge(netlist("C0 out vdda 1.5f $ **FLOATING"), "aq_vi", PORTS)
    assert "C0 out vdda 1.5e-15 $ **FLOATING" in merged


def test_a_subcircuit_after_the_cell_passes_unchanged():
    text = netlist("C0 out vdda 1.5f") + ".subckt other a b\nC9 a b 2f\n.ends\n"
    merged = merge_fingers.merge(text, "aq_vi", PORTS)
    assert "C0 out vdda 1.5e-15" in merged
    assert ".subckt other a b\nC9 a b 2f\n.ends" in merged


def test_parallel_resistor_strips_stay_apart():
    strips = [f"X{k} vdda out vdda sky130_fd_pr__res_high_po w=1 l=70" for k in range(3)]
    merged = merge_fingers.merge(netlist(*strips), "aq_vi", PORTS)
    assert all(strip in merged for strip in strips)

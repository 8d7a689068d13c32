"""Gate split of a loop"""

import pytest

from shivga.loopbreak import LoopBreakError, split_gates

HIERARCHY = """* amplifier with its output on two cells
.subckt amp VDD VSS INP OUT NB
XM1 OUT INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2
XM2 OUT NB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
XM3 tail NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
XC1 OUT VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends amp
.subckt copy VDD G D
XMP D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4
.ends copy
.subckt top VDD VSS IN NB
Xamp VDD VSS IN cp NB amp
Xa VDD cp da copy
Xb VDD cp db copy
Xc VDD other dc copy
XR1 cp IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=3.96
.ends top
"""

FLAT = """* extracted
.subckt top VDD VSS IN
X0 cp xamp_in xamp_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.57 ps=4.57 w=2 l=1
X1 VDD cp da VDD sky130_fd_pr__pfet_01v8_lvt ad=1.12 pd=8.28 as=2.28 ps=16.57 w=8 l=2
X2 db cp VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.12 pd=8.28
+ as=2.28 ps=16.57 w=8 l=2
X3 cp VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 cp_x IN VSS sky130_fd_pr__res_xhigh_po_0p69 l=3.96
Cw1 cp VDD 2e-15
.ends top
"""


def _line(text: str, name: str) -> str:
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


def test_gates_move_through_the_hierarchy():
    print("gates on cp inside a cell placed twice on cp and once elsewhere")
    text = split_gates(HIERARCHY, "top", "cp", "cp_gates")
    print(text)

    # the copy cell gets the new port; its placement off cp keeps the old net there
    assert ".subckt copy VDD G D cp_gates" in text
    assert _line(text, "XMP").startswith("XMP D cp_gates VDD VDD")
    assert _line(text, "Xa") == "Xa VDD cp da cp_gates copy"
    assert _line(text, "Xb") == "Xb VDD cp db cp_gates copy"
    assert _line(text, "Xc") == "Xc VDD other dc other copy"

    # the amplifier drives cp and has no gate on it, so it is left alone
    assert ".subckt amp VDD VSS INP OUT NB\n" in text
    assert _line(text, "Xamp") == "Xamp VDD VSS IN cp NB amp"
    assert _line(text, "XR1").startswith("XR1 cp IN")
    assert ".subckt top VDD VSS IN NB cp_gates\n" in text


def test_two_nets_of_one_cell_in_turn():
    print("cp, then other: a cell placed on both nets keeps each placement's gates on its own probe")
    text = split_gates(HIERARCHY, "top", "cp", "cp_gates")
    text = split_gates(text, "top", "other", "other_gates")
    print(text)
    assert ".subckt copy VDD G D cp_gates other_gates\n" in text
    assert _line(text, "XMP").startswith("XMP D other_gates VDD VDD")
    assert _line(text, "Xa") == "Xa VDD cp da cp_gates cp_gates copy"
    assert _line(text, "Xc") == "Xc VDD other dc other other_gates copy"
    assert ".subckt top VDD VSS IN NB cp_gates other_gates\n" in text


def test_gate_of_a_cell_port():
    print("the net reaches a gate and a drain inside one cell")
    text = split_gates(HIERARCHY, "top", "IN", "in_gates")
    assert _line(text, "XM1").startswith("XM1 OUT in_gates tail VSS")
    assert ".subckt amp VDD VSS INP OUT NB in_gates" in text
    assert _line(text, "Xamp") == "Xamp VDD VSS IN cp NB in_gates amp"
    assert _line(text, "XR1").startswith("XR1 cp IN")


def test_flat_netlist_moves_only_gates():
    print("flat extracted netlist with a continuation line and wiring capacitance")
    text = split_gates(FLAT, "top", "cp", "cp_gates")
    print(text)
    assert _line(text, "X0").startswith("X0 cp xamp_in xamp_tail VSS")
    assert _line(text, "X1").startswith("X1 VDD cp_gates da VDD")
    assert _line(text, "X2").startswith("X2 db cp_gates VDD VDD")
    assert _line(text, "X2").endswith("w=8 l=2")
    assert _line(text, "X3").startswith("X3 cp VDD")
    assert _line(text, "X4").startswith("X4 cp_x IN")
    assert _line(text, "Cw1") == "Cw1 cp VDD 2e-15"
    assert text.startswith("* extracted\n.subckt top VDD VSS IN cp_gates\n")


def test_mos_elements():
    print("M elements and a device named like a net")
    flat = ".subckt top VDD\nM1 d cp VDD VDD pch w=1u l=1u\nM2 cp g VDD VDD pch w=1u l=1u\n.ends\n"
    text = split_gates(flat, "top", "CP", "cp_gates")
    assert "M1 d cp_gates VDD VDD pch w=1u l=1u" in text
    assert "M2 cp g VDD VDD pch w=1u l=1u" in text


def test_scope_below_top():
    print("net of a cell placed once, brought up to the top")
    netlist = HIERARCHY.replace(".subckt top VDD VSS IN NB", ".subckt mid VDD VSS IN NB").replace(".ends top", ".ends mid")
    netlist += ".subckt chip VDD VSS IN NB\nXmid VDD VSS IN NB mid\n.ends chip\n"
    text = split_gates(netlist, "chip", "cp", "cp_gates", scope="mid")
    assert ".subckt mid VDD VSS IN NB cp_gates\n" in text
    assert _line(text, "Xmid") == "Xmid VDD VSS IN NB cp_gates mid"
    assert ".subckt chip VDD VSS IN NB cp_gates\n" in text


@pytest.mark.parametrize("net, top, scope, new_port, message", [
    ("cq", "top", None, "cq_gates", "no MOS gate"),
    ("da", "top", None, "da_gates", "no MOS gate"),
    ("cp", "tpo", None, "cp_gates", "not found"),
    ("cp", "top", "amq", "cp_gates", "not found"),
    ("cp", "top", None, "other", "already a name"),
])
def test_garbled_or_missing_net(net, top, scope, new_port, message):
    print(f"split of {net} in {scope or top} under {top} onto {new_port} is refused")
    with pytest.raises(LoopBreakError, match=message):
        split_gates(HIERARCHY, top, net, new_port, scope=scope)


def test_cell_placed_twice_below_top():
    print("a scope placed twice cannot bring one new net up")
    netlist = HIERARCHY + ".subckt chip VDD VSS IN NB\nX1 VDD VSS IN NB top\nX2 VDD VSS IN NB top\n.ends chip\n"
    with pytest.raises(LoopBreakError, match="placed 2 times"):
        split_gates(netlist, "chip", "cp", "cp_gates", scope="top")


def test_net_on_a_gate_port_and_a_drain_port():
    print("one net on the gate and the drain port of a cell: only the gate moves")
    netlist = HIERARCHY.replace("Xb VDD cp db copy", "Xb VDD cp db copy\nXd VDD cp cp copy")
    text = split_gates(netlist, "top", "cp", "cp_gates")
    assert _line(text, "Xd") == "Xd VDD cp cp cp_gates copy"
    assert _line(text, "XMP").startswith("XMP D cp_gates VDD VDD")


def test_net_on_two_gate_ports_of_one_cell():
    print("one net on two ports of a cell, each with gates, is refused")
    netlist = HIERARCHY.replace("Xb VDD cp db copy", "Xb VDD cp db copy\nXd VDD cp cp copy")
    netlist = netlist.replace("XMP D G VDD VDD", "XMP D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4\nXMQ G D VDD VDD")
    with pytest.raises(LoopBreakError, match="two of its ports"):
        split_gates(netlist, "top", "cp", "cp_gates")

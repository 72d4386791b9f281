"""Offset sensitivity tests"""
import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import offset_sensitivity as sensitivity  # noqa: E402

NETLIST = """* cells
.subckt other A B
XM1 A B A A sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
.ends
.subckt comparator VDD VSS INP INN
XM1_0 PA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=64
XM1_1 PA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=16
XM2 PB INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=80
XMS5 LA LB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
XRLA PA VDD VSS sky130_fd_pr__res_high_po_0p35 L=107 mult=1 m=1
XCRA LA VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
.ends
"""


def lines():
    return {line.split()[0]: line for line in NETLIST.splitlines() if line.startswith("X")}


def test_device_sigma_from_the_kit_coefficients():
    print("device sigma")
    name, kind, sigma, area = sensitivity.device(lines()["XM2"])
    assert (name, kind) == ("M2", "gate")
    assert sigma == pytest.approx(5.456e-3 / math.sqrt(12))
    assert sensitivity.device(lines()["XMS5"])[2] == pytest.approx(5.856e-3)
    assert sensitivity.device(lines()["XRLA"])[1:3] == ("length", pytest.approx(2.06e-2 / math.sqrt(0.35 * 107)))
    assert sensitivity.device(lines()["XCRA"])[1:3] == ("width", pytest.approx(4.7e-3 / 4))


def test_device_rejects_unknown_model():
    with pytest.raises(ValueError):
        sensitivity.device("XQ1 A B C sky130_fd_pr__npn_05v5 area=1")


def test_shifted_moves_named_gates_of_the_comparator_only():
    text = sensitivity.shifted(NETLIST, {"M1_0", "M1"})
    assert "XM1 A B A A" in text
    assert "XM1_0 PA gate_m1_0 TAIL" in text
    assert f"vshift_m1_0 gate_m1_0 INP dc {5.456e-3 / math.sqrt(9.6):.6e}" in text
    assert text.index("vshift_m1_0") < text.index(".ends\n", text.index(".subckt comparator"))
    assert "XM1_1 PA INP TAIL" in text


def test_shifted_scales_resistor_length_and_capacitor_width():
    text = sensitivity.shifted(NETLIST, {"RLA", "CRA"})
    length = float(text.split("XRLA")[1].split("L=")[1].split()[0])
    assert length == pytest.approx(107 * (1 + 2.06e-2 / math.sqrt(0.35 * 107)))
    assert "XCRA LA VSS sky130_fd_pr__cap_mim_m3_1 W=4.0047 L=4" in text


def test_weight_of_a_side_with_unequal_devices():
    # each device moves by its own sigma, and its sensitivity goes with its area
    sensitivity_groups = sensitivity.GROUPS
    try:
        sensitivity.GROUPS = [("input pair", [r"M1(_\d+)?", r"M2"])]
        runs = sensitivity.sides(NETLIST.replace("XMS5", "* XMS5").replace("XRLA", "* XRLA").replace("XCRA", "* XCRA"))
    finally:
        sensitivity.GROUPS = sensitivity_groups
    areas = [9.6, 2.4]
    assert runs[0][1] == {"M1_0", "M1_1"}
    assert runs[0][2] == pytest.approx(sum(areas) / sum(math.sqrt(area) for area in areas) ** 2)
    assert runs[1][2] == pytest.approx(1.0)


def test_no_comparator_fails():
    with pytest.raises(ValueError):
        sensitivity.comparator_lines(".subckt other A\n.ends\n")


def test_shifted_scales_the_shift():
    text = sensitivity.shifted(NETLIST, {"M2"}, scale=4)
    assert f"vshift_m2 gate_m2 INN dc {4 * 5.456e-3 / math.sqrt(12):.6e}" in text


def test_vector_instances_join_their_group_with_plain_nodes():
    vector = NETLIST.replace("XM1_0 ", "XM1[0] ").replace("XM1_1 ", "XM1[1] ")
    text = sensitivity.shifted(vector, {"M1[0]"})
    assert "XM1[0] PA gate_m1_0_ TAIL" in text
    assert "vshift_m1_0_ gate_m1_0_ INP" in text
    patterns = dict(sensitivity.GROUPS)
    assert re.fullmatch(patterns["input pair"][0], "M1[7]")
    assert re.fullmatch(patterns["trim pairs"][1], "MB5[3]")
    assert re.fullmatch(patterns["trim tails"][0], "MT4[1]")
    assert not re.fullmatch(patterns["trim tails"][0], "MT[3]")

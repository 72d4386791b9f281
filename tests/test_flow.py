"""Flow report tests."""
import json

import pytest

from mysplin import flow

NETLIST = """
module mysplin_ctrl (clk, rst_n, q);
 input clk;
 input rst_n;
 output q;
 wire net1;
 wire net2;
 wire \\sync[1] ;

 sky130_fd_sc_hd__clkdlybuf4s15_1 input1 (.A(rst_n),
    .X(net1));
 sky130_fd_sc_hd__dfrtp_1 \\sync[0]$_DFF_PN0_  (.CLK(clk),
    .D(net2),
    .RESET_B(net1),
    .Q(net2));
 sky130_fd_sc_hd__dfrtp_1 \\sync[1]$_DFF_PN0_  (.CLK(clk),
    .D(net2),
    .RESET_B(net1),
    .Q(\\sync[1] ));
 sky130_fd_sc_hd__dfstp_1 phase (.CLK(clk),
    .D(net2),
    .SET_B(\\sync[1] ),
    .Q(q));
endmodule
"""


def test_reset_reaches_synchroniser_only():
    print("reset flops, synchronised netlist")
    assert flow.reset_flops(NETLIST) == ["\\sync[0]$_DFF_PN0_", "\\sync[1]$_DFF_PN0_"]


def test_reset_bypass_counts_every_flop():
    bypassed = NETLIST.replace(".SET_B(\\sync[1] )", ".SET_B(net1)")
    assert len(flow.reset_flops(bypassed)) == 3


def test_reset_through_logic_is_not_direct():
    gated = NETLIST.replace("sky130_fd_sc_hd__clkdlybuf4s15_1 input1", "sky130_fd_sc_hd__inv_1 input1")
    gated = gated.replace(".X(net1)", ".Y(net1)")
    assert flow.reset_flops(gated) == []


def test_netlist_without_module_fails():
    with pytest.raises(ValueError):
        flow.instances("sky130_fd_sc_hd__buf_1 b (.A(a), .X(x));")


def test_netlist_without_cells_fails():
    with pytest.raises(ValueError):
        flow.instances("module m (a);\n input a;\nendmodule\n")


def test_route_violations_add_drc_and_antenna():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2,
               "detailedroute__route__drc_errors__iter:0": 500}
    assert flow.route_violations(json.dumps(metrics)) == 5


def test_route_violations_missing_key_fails():
    with pytest.raises(ValueError):
        flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(ValueError):
        flow.route_violations("not json")


REPORT = "header\nworst slack max 295.8894\nworst slack min -0.0312\n"


def test_worst_slacks_keep_order_and_sign():
    assert flow.worst_slacks(REPORT) == (295.8894, -0.0312)
    swapped = "worst slack min 2.5\nworst slack max 1.25\n"
    assert flow.worst_slacks(swapped) == (1.25, 2.5)


def test_worst_slacks_missing_or_repeated_fail():
    with pytest.raises(ValueError):
        flow.worst_slacks("worst slack max 1.0\n")
    with pytest.raises(ValueError):
        flow.worst_slacks(REPORT + "worst slack max 2.0\n")
    with pytest.raises(ValueError):
        flow.worst_slacks("worst slack max nan-ish\nworst slack min 1\n")


POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             4.0e-06    1.0e-06    1.0e-11    5.0e-06  37.6%
----------------------------------------------------------------
Total                  7.62e-06   5.64e-06   1.10e-08   1.33e-05 100.0%
"""


def test_total_power_in_microwatts():
    assert flow.total_power_uw(POWER) == pytest.approx(13.3)


def test_power_without_total_fails():
    with pytest.raises(ValueError):
        flow.total_power_uw(POWER.replace("Total ", "Sum "))


def test_deck_constant():
    deck = "* power\nlet analog_uw = 150\nlet controller_uw = 18\n"
    assert flow.deck_constant(deck, "controller_uw") == 18
    with pytest.raises(ValueError):
        flow.deck_constant(deck, "missing_uw")
    with pytest.raises(ValueError):
        flow.deck_constant(deck + "let controller_uw = 20\n", "controller_uw")

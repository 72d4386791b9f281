"""Tests of the logic testbench's log reader"""

import pytest

from mysplin import logic

CLEAN = """mysplin_model: ideal, no parameter file
group reset
group reset checks 3 failed 0
group sweep
group sweep checks 9984 failed 0
group over_range
group over_range checks 18 failed 0
group map_change
group map_change checks 9 failed 0
group mid_reset
group mid_reset checks 6 failed 0
group release
group release checks 12 failed 0
checks = 10032
failures = 0
unknown_outputs = 0
logic_tb: done
benches/logic_tb.sv:307: $finish called at 80528501000 (1ps)
"""

FAILING = """mysplin_model: ideal, no parameter file
group reset
UNKNOWN reset at 201.000 ns: code xxxxxxx valid x map_err x
FAIL reset at 17501.000 ns: release -0.010 ns from a rising edge: first VALID on edge 15, expected 17
group reset checks 3 failed 1
group sweep
FAIL sweep at 900501.000 ns: x -0.77500 map 16/32/48: code 2 map_err 0, expected 1 and 0
FAIL sweep at 916501.000 ns: x -0.77000 map 16/32/48: code 3 map_err 0, expected 2 and 0
group sweep checks 9984 failed 2
group over_range
group over_range checks 18 failed 0
group map_change
group map_change checks 9 failed 0
UNKNOWN clock at 80377000.000 ns: code 0000000 valid x map_err 0
group mid_reset
group mid_reset checks 6 failed 0
group release
group release checks 12 failed 0
checks = 10032
failures = 3
unknown_outputs = 2
logic_tb: done
"""


def test_clean_log_gives_zero_of_each():
    totals, groups = logic.parse(CLEAN)
    assert totals == {"checks": 10032, "failures": 0, "unknown_outputs": 0}
    assert groups["sweep"] == (9984, 0)


def test_failures_and_unknown_outputs_are_counted_apart():
    totals, groups = logic.parse(FAILING)
    assert totals["failures"] == 3
    assert totals["unknown_outputs"] == 2
    assert groups["reset"] == (3, 1)
    assert groups["sweep"] == (9984, 2)


def test_a_log_cut_short_fails():
    with pytest.raises(ValueError):
        logic.parse(CLEAN.split("checks = ")[0])
    with pytest.raises(ValueError):
        logic.parse(CLEAN.replace("logic_tb: done\n", ""))
    with pytest.raises(ValueError):
        logic.parse("")


def test_a_missing_or_empty_group_fails():
    with pytest.raises(ValueError):
        logic.parse(CLEAN.replace("group release checks 12 failed 0\n", "").replace("checks = 10032", "checks = 10020"))
    with pytest.raises(ValueError):
        logic.parse(CLEAN.replace("group over_range checks 18 failed 0", "group over_range checks 0 failed 0")
                    .replace("checks = 10032", "checks = 10014"))


def test_totals_that_disagree_with_the_lines_fail():
    with pytest.raises(ValueError):
        logic.parse(FAILING.replace("failures = 3", "failures = 0"))
    with pytest.raises(ValueError):
        logic.parse(FAILING.replace("unknown_outputs = 2", "unknown_outputs = 0"))
    with pytest.raises(ValueError):
        logic.parse(CLEAN.replace("checks = 10032", "checks = 10031"))


def test_garbled_or_unexpected_lines_fail():
    with pytest.raises(ValueError):
        logic.parse(CLEAN.replace("failures = 0", "failures = none"))
    with pytest.raises(ValueError):
        logic.parse(CLEAN.replace("group sweep\n", "group sweep\nERROR: assertion\n"))
    with pytest.raises(ValueError):
        logic.parse(CLEAN.replace("unknown_outputs = 0\n", "unknown_outputs = 0\nunknown_outputs = 0\n"))
    with pytest.raises(ValueError):
        logic.parse(CLEAN + "FAIL after the end\n")


def test_a_bench_that_cannot_compile_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(RuntimeError):
        logic.run(str(tmp_path / "run"), sources=[str(broken)])
    with pytest.raises(RuntimeError):
        logic.run(str(tmp_path / "run"), sources=[str(tmp_path / "absent.sv")])


def test_main_prints_no_figure_when_the_bench_cannot_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "SOURCES", [str(tmp_path / "absent.sv")])
    assert logic.main(["logic"]) != 0
    assert " = " not in capsys.readouterr().out

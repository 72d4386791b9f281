"""Tests of the step settling measurement"""

import math

import numpy as np
import pytest

from mysplin import step

SUPPLY = 1.8
DT = 1e-9
UNIT = 0.8 / 64


def step_wave(fall_tau=60e-9, rise_tau=40e-9, fall_units=-40, rise_units=40):
    """Bus at code 48 until the fall at 3.5 us, code 16 from 5.5 us, and the rise at 7.5 us"""
    time = np.arange(0, 9.1e-6, DT)
    bus = np.full_like(time, 0.5 + 48 * UNIT)
    fall = time >= 3.5e-6
    bus[fall] += fall_units * UNIT * (1 - np.exp(-(time[fall] - 3.5e-6) / fall_tau))
    bus[time >= 5.5e-6] = 0.5 + 16 * UNIT
    rise = time >= 7.5e-6
    bus[rise] += rise_units * UNIT * (1 - np.exp(-(time[rise] - 7.5e-6) / rise_tau))
    return {
        "time": time,
        "v(vrefl)": bus,
        "v(u16)": np.where((time < 3.5e-6) | (time >= 7.5e-6), SUPPLY, 0.0),
        "v(u48)": np.where(time >= 7.5e-6, SUPPLY, 0.0),
        "v(vrefp)": np.full_like(time, 1.3),
        "v(vrefn)": np.full_like(time, 0.5),
    }


def expected(tau):
    return tau * math.log(40 * UNIT / step.TOLERANCE)


def test_each_step_settles_at_its_known_time():
    results = step.step_settling(step_wave(), SUPPLY)
    assert results["fall"][0] == pytest.approx(expected(60e-9), abs=2e-9)
    assert results["rise"][0] == pytest.approx(expected(40e-9), abs=2e-9)
    assert results["fall"][1] == pytest.approx(-0.5, abs=1e-3)
    assert results["rise"][1] == pytest.approx(0.5, abs=1e-3)


def test_worst_step_is_printed_in_both_orders(capsys, tmp_path, monkeypatch):
    for fall_tau, rise_tau in ((60e-9, 30e-9), (30e-9, 60e-9)):
        columns = step_wave(fall_tau, rise_tau)
        path = tmp_path / "wave.txt"
        names = ["time", "v(vrefl)", "v(u16)", "v(u48)", "v(vrefp)", "v(vrefn)"]
        np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
        monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
        assert step.main(["step", str(path)]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["settle_ns"]) == pytest.approx(expected(60e-9) * 1e9, abs=2)
        assert float(printed["settle_fall_ns"]) == pytest.approx(expected(fall_tau) * 1e9, abs=2)
        assert float(printed["settle_rise_ns"]) == pytest.approx(expected(rise_tau) * 1e9, abs=2)


def test_bus_still_moving_at_the_hold_reads_nearly_the_whole_hold():
    results = step.step_settling(step_wave(fall_tau=300e-9), SUPPLY)
    remaining = 0.5 * math.exp(-step.HOLD / 300e-9)
    leaving = 300e-9 * math.log(1 + step.TOLERANCE / remaining)
    assert results["fall"][0] == pytest.approx(step.HOLD - leaving, abs=3e-9)


def test_bus_that_does_not_follow_fails():
    with pytest.raises(ValueError, match="fall step moved the bus"):
        step.step_settling(step_wave(fall_units=-20), SUPPLY)
    with pytest.raises(ValueError, match="rise step moved the bus"):
        step.step_settling(step_wave(rise_units=-40), SUPPLY)


def test_missing_or_garbled_input_fails(tmp_path, monkeypatch):
    columns = step_wave()
    del columns["v(u48)"]
    with pytest.raises(ValueError, match="no v\\(u48\\)"):
        step.step_settling(columns, SUPPLY)
    columns = step_wave()
    columns["v(u16)"] = np.zeros_like(columns["time"])
    with pytest.raises(ValueError, match="0 falling edges"):
        step.step_settling(columns, SUPPLY)
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(vrefl)\n0 0.6 0.7\n")
    assert step.main(["step", str(garbled)]) == 1
    assert step.main(["step", str(tmp_path / "absent.txt")]) == 1

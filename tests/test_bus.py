"""Tests of the bus settling measurement"""

import math

import numpy as np
import pytest

from mysplin import bus, codes

SUPPLY = 1.8
STEP = 1e-9


def clocked_wave(duration=20e-6, conversions=1):
    """CLK rising every 1 us from 0.5 us, clock 0 of conversion n at 2.5 + 16 n us,
    the tops opening 3 ns after clock 4, both buses flat"""
    time = np.arange(0, duration, STEP)
    clock = np.where(((time - 0.5e-6) % 1e-6) < 0.5e-6, SUPPLY, 0.0)
    clock[time < 0.5e-6] = 0.0
    reset = np.zeros_like(time)
    for index in range(conversions):
        start = 2.5e-6 + 16e-6 * index
        reset[(time >= start) & (time < start + 4e-6 + 3e-9)] = SUPPLY
    return {"time": time, "v(clk)": clock, "v(xdut.xcore.rst)": reset,
            "v(xdut.xcore.vrefl)": np.full_like(time, 0.85), "v(xdut.xcore.vrefh)": np.full_like(time, 0.95)}


def add_step(columns, bus_name, at, amplitude, tau):
    """An exponential step of the bus from time at"""
    time = columns["time"]
    later = time >= at
    columns[bus_name][later] += amplitude * (1 - np.exp(-(time[later] - at) / tau))


def expected_settle(amplitude, tau):
    return tau * math.log(abs(amplitude) / bus.TOLERANCE)


def by_trial(rows):
    return {(trial, name): seconds for trial, name, seconds, _ in rows}


def errors(rows):
    return {(trial, name): error for trial, name, _, error in rows}


def test_step_on_coarse_2_settles_at_its_known_time():
    columns = clocked_wave()
    add_step(columns, "v(xdut.xcore.vrefl)", 8.5e-6, -0.3, 40e-9)   # clock 6 rising
    [(worst, error, rows)] = bus.conversion_settling(columns, SUPPLY)
    assert worst == pytest.approx(expected_settle(0.3, 40e-9), abs=2e-9)
    assert by_trial(rows)[("coarse 2", "L")] == worst
    assert by_trial(rows)[("coarse 2", "H")] == 0.0
    assert abs(error) < 1e-9


def test_a_slow_step_is_not_cut_at_the_next_edge():
    columns = clocked_wave()
    add_step(columns, "v(xdut.xcore.vrefl)", 8.5e-6, 0.5, 120e-9)   # coarse 2, 830 ns to settle
    worst, _, rows = bus.conversion_settling(columns, SUPPLY)[0]
    assert worst == pytest.approx(expected_settle(0.5, 120e-9), abs=2e-9)
    assert worst > 0.8e-6


def test_error_at_the_strobe_has_its_sign_and_size():
    for amplitude in (0.5, -0.5):
        columns = clocked_wave()
        add_step(columns, "v(xdut.xcore.vrefl)", 8.5e-6, amplitude, 250e-9)   # coarse 2, strobe 1.5 us later
        _, error, rows = bus.conversion_settling(columns, SUPPLY)[0]
        remaining = amplitude * (math.exp(-1.5e-6 / 250e-9) - math.exp(-(2e-6 - bus.BEFORE_EDGE) / 250e-9))
        assert errors(rows)[("coarse 2", "L")] == pytest.approx(-remaining, rel=1e-2)
        assert error == errors(rows)[("coarse 2", "L")]
        assert 1.0e-3 < abs(error) < 1.2e-3


def test_worst_bus_is_picked_in_both_orders():
    for low, high in ((0.3, 0.02), (0.02, 0.3)):
        columns = clocked_wave()
        add_step(columns, "v(xdut.xcore.vrefl)", 8.5e-6, low, 40e-9)     # coarse 2
        add_step(columns, "v(xdut.xcore.vrefh)", 13.5e-6, high, 40e-9)   # fine 3, clock 11 rising
        [(worst, _, rows)] = bus.conversion_settling(columns, SUPPLY)
        assert worst == pytest.approx(expected_settle(max(low, high), 40e-9), abs=2e-9)
        table = by_trial(rows)
        assert table[("coarse 2", "L")] == pytest.approx(expected_settle(low, 40e-9), abs=2e-9)
        assert table[("fine 3", "H")] == pytest.approx(expected_settle(high, 40e-9), abs=2e-9)


def test_worst_strobe_error_is_picked_in_both_orders():
    def left(amplitude):
        return -amplitude * (math.exp(-1.5e-6 / 300e-9) - math.exp(-(2e-6 - bus.BEFORE_EDGE) / 300e-9))

    for low, high in ((0.3, -0.6), (-0.6, 0.3)):
        columns = clocked_wave()
        add_step(columns, "v(xdut.xcore.vrefl)", 8.5e-6, low, 300e-9)    # coarse 2, strobe 1.5 us later
        add_step(columns, "v(xdut.xcore.vrefh)", 10.5e-6, high, 300e-9)  # fine 1, strobe 1.5 us later
        _, error, rows = bus.conversion_settling(columns, SUPPLY)[0]
        table = errors(rows)
        assert table[("coarse 2", "L")] == pytest.approx(left(low), rel=1e-2)
        assert table[("fine 1", "H")] == pytest.approx(left(high), rel=1e-2)
        assert error == pytest.approx(left(-0.6), rel=1e-2)


def test_first_coarse_trial_starts_at_the_falling_edge_of_clock_4():
    columns = clocked_wave()
    add_step(columns, "v(xdut.xcore.vrefl)", 7.0e-6, 0.05, 30e-9)
    table = by_trial(bus.conversion_settling(columns, SUPPLY)[0][2])
    assert table[("coarse 1", "L")] == pytest.approx(expected_settle(0.05, 30e-9), abs=2e-9)


def test_fine_trials_are_judged_at_their_own_strobe():
    columns = clocked_wave()
    add_step(columns, "v(xdut.xcore.vrefh)", 12.5e-6, 0.3, 200e-9)   # fine 2, clock 10 rising, strobe 0.5 us later
    _, error, rows = bus.conversion_settling(columns, SUPPLY)[0]
    remaining = 0.3 * (math.exp(-0.5e-6 / 200e-9) - math.exp(-(1e-6 - bus.BEFORE_EDGE) / 200e-9))
    assert errors(rows)[("fine 2", "H")] == pytest.approx(-remaining, rel=1e-2)
    assert error == errors(rows)[("fine 2", "H")]


def test_a_step_after_the_last_hold_is_not_counted():
    columns = clocked_wave()
    add_step(columns, "v(xdut.xcore.vrefl)", 17.0e-6, 0.3, 40e-9)   # clock 14 falling
    worst, error, _ = bus.conversion_settling(columns, SUPPLY)[0]
    assert worst == 0.0
    assert error == 0.0


def test_a_bus_still_away_at_its_strobe_counts_the_time_to_the_strobe():
    columns = clocked_wave()
    add_step(columns, "v(xdut.xcore.vrefh)", 10.5e-6, 0.3, 600e-9)   # fine 1, strobe 1.5 us later
    worst, error, rows = bus.conversion_settling(columns, SUPPLY)[0]
    assert worst == pytest.approx(1.5e-6, abs=1e-9)
    assert by_trial(rows)[("fine 1", "H")] == worst
    assert error < -10e-3


def test_a_kick_after_the_strobe_is_not_counted():
    columns = clocked_wave()
    add_step(columns, "v(xdut.xcore.vrefh)", 12.5e-6, 0.1, 40e-9)     # fine 2, clock 10 rising
    kick = columns["time"] >= 13.0e-6 + 1e-9                            # its strobe, clock 10 falling
    columns["v(xdut.xcore.vrefh)"][kick] -= 2e-3 * np.exp(-(columns["time"][kick] - 13.0e-6) / 20e-9)
    worst, error, rows = bus.conversion_settling(columns, SUPPLY)[0]
    assert worst == pytest.approx(expected_settle(0.1, 40e-9), abs=2e-9)
    assert abs(error) < 1e-6


def test_one_result_per_conversion():
    columns = clocked_wave(duration=36e-6, conversions=2)
    add_step(columns, "v(xdut.xcore.vrefh)", 18.5e-6 + 8e-6, 0.1, 20e-9)   # second conversion, fine 1
    results = bus.conversion_settling(columns, SUPPLY)
    assert [round(worst * 1e9) for worst, _, _ in results] == [0, round(expected_settle(0.1, 20e-9) * 1e9)]


def test_missing_vector_or_short_wave_fails():
    columns = clocked_wave()
    del columns["v(clk)"]
    with pytest.raises(ValueError, match="v\\(clk\\)"):
        bus.conversion_settling(columns, SUPPLY)
    short = clocked_wave(duration=15e-6)
    with pytest.raises(ValueError, match="clock 1[0-4]"):
        bus.conversion_settling(short, SUPPLY)


def test_codes_main_prints_the_bus_figure_and_fails_without_the_buses(tmp_path, capsys, monkeypatch):
    from tests.test_codes import synthetic
    columns = synthetic([0.1031], [80])
    buses = clocked_wave(duration=columns["time"][-1] + STEP)
    add_step(buses, "v(xdut.xcore.vrefl)", 8.5e-6, 0.3, 40e-9)
    for name in ("v(clk)", "v(xdut.xcore.vrefl)", "v(xdut.xcore.vrefh)"):
        columns[name] = np.interp(columns["time"], buses["time"], buses[name])
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "converter_wave.txt"

    def write(names):
        data = np.column_stack([columns[name] for name in names])
        np.savetxt(path, data, header=" ".join(names), comments="")

    names = ["time"] + [name for name in columns if name != "time"]
    write(names)
    assert codes.main(["codes", str(path), "--bus"]) == 0
    out = capsys.readouterr().out.splitlines()
    printed = [line for line in out if line.startswith("bus_settle_ns")]
    assert len(printed) == 1
    assert float(printed[0].split("=")[1]) == pytest.approx(expected_settle(0.3, 40e-9) * 1e9, abs=15)
    printed = [line for line in out if line.startswith("bus_strobe_error_mv")]
    assert len(printed) == 1
    assert abs(float(printed[0].split("=")[1])) < 0.01
    write([name for name in names if name != "v(xdut.xcore.vrefh)"])
    assert codes.main(["codes", str(path), "--bus"]) == 2
    assert codes.main(["codes", str(path)]) == 0

"""Tests of the expected-code and waveform measurements"""

import numpy as np
import pytest

from mysplin import codes, ripple, startup

SUPPLY = 1.8


def synthetic(x_values, codes_out, breakpoints=(24, 32, 40), supply=SUPPLY, rail=None):
    """Waveform of conversions every 16 us: sampling at 6.5 us, VALID at 16.5 us"""
    time = np.arange(0, 16e-6 * len(x_values) + 3e-6, 10e-9)
    columns = {"time": time}
    xp = np.zeros_like(time)
    xn = np.zeros_like(time)
    reset = np.zeros_like(time)
    valid = np.zeros_like(time)
    bits = {name: np.zeros_like(time) for name in codes.CODE_BITS}
    for index, (x, code) in enumerate(zip(x_values, codes_out)):
        start = 2.5e-6 + 16e-6 * index
        window = (time >= start - 2e-6) & (time < start + 14e-6)
        xp[window] = 0.9 + x / 2
        xn[window] = 0.9 - x / 2
        reset[(time >= start) & (time < start + 4e-6)] = supply
        valid[(time >= start + 14e-6) & (time < start + 15e-6)] = supply
        held = time >= start + 14e-6
        for weight, name in enumerate(reversed(codes.CODE_BITS)):
            bits[name][held] = supply * ((code >> weight) & 1)
    columns.update({"v(xp)": xp, "v(xn)": xn, "v(valid)": valid, "v(xdut.xcore.rst)": reset})
    columns.update({f"v({name})": values for name, values in bits.items()})
    for pin, value in zip(("bp1", "bp2", "bp3"), breakpoints):
        for weight in range(6):
            columns[f"v({pin}_{weight})"] = np.full_like(time, supply * ((value >> weight) & 1))
    if rail is not None:
        columns["v(vdd)"] = rail(time)
    return columns


def test_linear_codes_have_12_5_mv_steps():
    assert codes.expected_code(0.0063, (16, 32, 48)) == 64
    assert codes.expected_code(0.0124, (16, 32, 48)) == 64
    assert codes.expected_code(0.0126, (16, 32, 48)) == 65
    assert codes.expected_code(-0.0063, (16, 32, 48)) == 63


def test_narrow_segment_has_6_25_mv_steps_and_keeps_sign():
    assert codes.expected_code(0.1031, (24, 32, 40)) == 80
    assert codes.expected_code(-0.1031, (24, 32, 40)) == 47
    assert codes.expected_code(0.0094, (24, 32, 40)) == 65


def test_wide_end_segment_and_range_ends():
    assert codes.expected_code(-0.4906, (24, 32, 40)) == 16
    assert codes.expected_code(-0.81, (24, 32, 40)) == 0
    assert codes.expected_code(0.8, (24, 32, 40)) == 127


def test_illegal_map_falls_back_to_linear():
    assert codes.effective_map((4, 32, 48)) == (16, 32, 48)
    assert codes.effective_map((16, 20, 48)) == (16, 32, 48)
    assert codes.effective_map((16, 40, 60)) == (16, 32, 48)
    assert codes.effective_map((8, 16, 56)) == (8, 16, 56)


def test_conversions_read_code_map_and_input():
    columns = synthetic([0.1031, -0.1031], [80, 47])
    results = codes.conversions(columns, SUPPLY)
    assert [code for _, _, code in results] == [80, 47]
    assert results[0][1] == (24, 32, 40)
    assert results[0][0] == pytest.approx(0.1031, abs=1e-6)
    assert results[1][0] == pytest.approx(-0.1031, abs=1e-6)


def test_conversions_refuse_a_missing_vector():
    columns = synthetic([0.1031], [80])
    del columns["v(code3)"]
    with pytest.raises(ValueError):
        codes.conversions(columns, SUPPLY)


def test_read_wave_refuses_garbled_and_missing_files(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0.0 1.0\n1e-9 banana\n")
    with pytest.raises(ValueError):
        codes.read_wave(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text("0.0 1.0\n")
    with pytest.raises(ValueError):
        codes.read_wave(headless)
    with pytest.raises(OSError):
        codes.read_wave(tmp_path / "absent.txt")


def test_read_wave_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    columns = codes.read_wave(path)
    assert list(columns["v(b)"]) == [2.0, 4.0]


def test_main_prints_one_error_per_conversion(tmp_path, capsys, monkeypatch):
    columns = synthetic([0.1031, 0.1031], [80, 82])
    names = ["time"] + [name for name in columns if name != "time"]
    data = np.column_stack([columns[name] for name in names])
    path = tmp_path / "converter_wave.txt"
    np.savetxt(path, data, header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert codes.main(["codes", str(path)]) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("code_error")]
    assert printed == ["code_error = 0", "code_error = 2"]


def test_main_fails_without_a_waveform(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert codes.main(["codes", str(tmp_path / "absent.txt")]) != 0


def startup_wave(releases, duration, extra_clocks=0, supply=SUPPLY):
    """Clock rising every 1 us from 0.5 us, and for each release time the controller's
    answer: clock 0 on the third edge after it, the thermometer reset opening 30 ns after
    clock 1, VALID 30 ns after clock 14 (plus extra_clocks) for one clock"""
    time = np.arange(0, duration, 10e-9)
    clock = np.where(((time - 0.5e-6) % 1e-6) < 0.5e-6, supply, 0.0)
    clock[time < 0.5e-6] = 0.0
    edges = 0.5e-6 + 1e-6 * np.arange(int(duration / 1e-6) + 1)
    reset = np.zeros_like(time)
    therm = np.full_like(time, supply)
    valid = np.zeros_like(time)
    for index, release in enumerate(releases):
        stop = releases[index + 1] - 2e-6 if index + 1 < len(releases) else duration
        reset[(time > release) & (time < stop)] = supply
        start = edges[edges > release][2]
        therm[(time > start + 1e-6 + 30e-9) & (time < start + 16e-6)] = 0.0
        done = start + (14 + extra_clocks) * 1e-6 + 30e-9
        valid[(time > done) & (time < done + 1e-6)] = supply
    return {"time": time, "v(clk)": clock, "v(rst_n)": reset, "v(valid)": valid, startup.THERM_RESET: therm}


def test_clock_count_from_clock_0_to_valid():
    columns = startup_wave([0.2e-6], 20e-6)
    assert startup.clocks_to_valid(columns, SUPPLY) == [15]
    assert startup.release_latency(columns, SUPPLY) == [17]


def test_clock_count_sees_a_late_or_early_valid():
    assert startup.clocks_to_valid(startup_wave([0.2e-6], 22e-6, extra_clocks=1), SUPPLY) == [16]
    assert startup.clocks_to_valid(startup_wave([0.2e-6], 22e-6, extra_clocks=-6), SUPPLY) == [9]


def test_clock_count_holds_for_a_release_on_either_side_of_an_edge():
    before = startup_wave([1.48e-6], 21e-6)
    after = startup_wave([1.53e-6], 21e-6)
    assert startup.clocks_to_valid(before, SUPPLY) == [15]
    assert startup.clocks_to_valid(after, SUPPLY) == [15]
    assert startup.release_latency(before, SUPPLY) == [17]
    assert startup.release_latency(after, SUPPLY) == [17]


def test_clock_count_for_each_reset_release():
    columns = startup_wave([0.2e-6, 22.2e-6], 42e-6)
    assert startup.clocks_to_valid(columns, SUPPLY) == [15, 15]
    columns = startup_wave([0.2e-6, 22.7e-6], 42e-6, extra_clocks=1)
    assert startup.clocks_to_valid(columns, SUPPLY) == [16, 16]


def test_clock_count_refuses_a_conversion_that_never_ends():
    columns = startup_wave([0.2e-6], 20e-6)
    columns["v(valid)"] = columns["time"] * 0
    with pytest.raises(ValueError):
        startup.clocks_to_valid(columns, SUPPLY)


def test_clock_count_refuses_a_reset_never_released():
    columns = startup_wave([0.2e-6], 20e-6)
    columns["v(rst_n)"] = columns["time"] * 0
    with pytest.raises(ValueError):
        startup.clocks_to_valid(columns, SUPPLY)


def test_clock_count_refuses_a_garbled_wave():
    columns = startup_wave([0.2e-6], 20e-6)
    columns[startup.THERM_RESET] = np.full_like(columns["time"], SUPPLY)
    with pytest.raises(ValueError):
        startup.clocks_to_valid(columns, SUPPLY)
    columns = startup_wave([0.2e-6], 20e-6)
    del columns[startup.THERM_RESET]
    with pytest.raises(ValueError):
        startup.clocks_to_valid(columns, SUPPLY)
    columns = startup_wave([0.2e-6], 20e-6)
    columns["v(clk)"] = columns["time"] * 0
    with pytest.raises(ValueError):
        startup.clocks_to_valid(columns, SUPPLY)


def test_ripple_shift_and_rail_range_in_both_orders():
    def rail(time):
        return 1.8 + 0.03 * np.sin(2 * np.pi * 1e6 * time) - 0.01 * (time > 30e-6)

    columns = synthetic([0.1031] * 3, [80, 81, 78], rail=rail)
    reference, shifts, low, high = ripple.summary(columns, SUPPLY, settle=2e-6)
    assert reference == 80
    assert shifts == [1, -2]
    assert low == pytest.approx(1.76, abs=1e-3)
    assert high == pytest.approx(1.83, abs=1e-3)
    columns = synthetic([0.1031] * 3, [78, 81, 80], rail=rail)
    assert ripple.summary(columns, SUPPLY, settle=2e-6)[1] == [3, 2]


def test_ripple_needs_a_quiet_and_a_rippled_conversion():
    columns = synthetic([0.1031], [80], rail=lambda time: time * 0 + 1.8)
    with pytest.raises(ValueError):
        ripple.summary(columns, SUPPLY, settle=2e-6)

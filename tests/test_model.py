"""Model measurement tests."""
import math

import numpy as np
import pytest

from mysplin import codes, model

LINEAR = (16, 32, 48)


# printed figures and sweeps

def test_figures_read_by_name():
    text = "topl_8              =  6.005689e-01\nonoise_total = 3.89e-04\nother = 1\n"
    print("figures from an ngspice log")
    assert model.read_figures(text, ["topl_8", "onoise_total"]) == {"topl_8": 0.6005689, "onoise_total": 3.89e-4}


def test_figures_missing_or_garbled_fail():
    with pytest.raises(ValueError, match="onoise_total"):
        model.read_figures("topl_8 = 0.6\n", ["topl_8", "onoise_total"])
    with pytest.raises(ValueError, match="not a number"):
        model.read_figures("topl_8 = failed\n", ["topl_8"])
    with pytest.raises(ValueError):
        model.read_figures("topl_8 = nan\n", ["topl_8"])


def test_sweep_read_with_header(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep preamp\n-1e-3 2e-3\n 0 0\n1e-3 -2e-3\n")
    xs, ys = model.read_sweep(path)
    assert list(xs) == [-1e-3, 0, 1e-3] and list(ys) == [2e-3, 0, -2e-3]


def test_sweep_garbled_or_short_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("-1e-3 2e-3\n0 x\n")
    with pytest.raises(ValueError, match="unreadable"):
        model.read_sweep(path)
    path.write_text("-1e-3 2e-3\n")
    with pytest.raises(ValueError, match="fewer"):
        model.read_sweep(path)
    with pytest.raises(OSError):
        model.read_sweep(tmp_path / "absent.txt")


# fits

def test_line_known_slope_and_sign():
    xs = np.linspace(-0.7, 0.7, 5)
    assert model.fit_line(xs, 2 * xs + 0.1) == pytest.approx((2, 0.1))
    assert model.fit_line(xs, -xs - 0.1) == pytest.approx((-1, -0.1))
    with pytest.raises(ValueError):
        model.fit_line([0.1, 0.1], [1, 2])


@pytest.mark.parametrize("slope", [1, -1])
def test_crossing_either_direction(slope):
    xs = np.linspace(-0.02, 0.02, 41)
    print(f"crossing, slope {slope}")
    assert model.crossing(xs, slope * (xs - 3.3e-3)) == pytest.approx(3.3e-3, abs=1e-9)


def test_crossing_none_or_two_fail():
    xs = np.linspace(-1, 1, 21)
    with pytest.raises(ValueError, match="0 zero"):
        model.crossing(xs, xs + 5)
    with pytest.raises(ValueError, match="2 zero"):
        model.crossing(xs, xs ** 2 - 0.25)


def test_driver_gain_and_offset():
    xs = np.linspace(-0.7, 0.7, 5)
    found = model.driver(xs, 0.9987 * xs + 1.2e-3)
    assert found["drv_gain"] == pytest.approx(0.9987) and found["drv_offset"] == pytest.approx(1.2e-3)


def test_driver_inverted_or_halved_fails():
    xs = np.linspace(-0.7, 0.7, 5)
    with pytest.raises(ValueError, match="far from 1"):
        model.driver(xs, -xs)
    with pytest.raises(ValueError, match="far from 1"):
        model.driver(xs, xs / 2)


def test_thermometer_gain_and_reset_error():
    unit = 0.8 / 64
    levels = {8: 0.9 - 24 * unit * 0.998 + 1e-4, 32: 0.9 + 1e-4, 56: 0.9 + 24 * unit * 0.998 + 1e-4}
    gain, offset = model.thermometer(levels, 1.3, 0.5, 0.9)
    assert gain == pytest.approx(0.998) and offset == pytest.approx(1e-4)
    with pytest.raises(ValueError):
        model.thermometer({8: levels[56], 32: levels[32], 56: levels[8]}, 1.3, 0.5, 0.9)


def test_buffer_offsets_keep_sign():
    found = model.buffer_offsets({8: 0.6, 32: 0.9, 56: 1.2}, {8: 0.6003, 32: 0.8998, 56: 1.2})
    assert [value for pair in found for value in pair] == pytest.approx([0.6, 3e-4, 0.9, -2e-4, 1.2, 0], abs=1e-12)


def nominal_steps(scale):
    return {bit: scale * 2 ** bit / 32 * 0.1 for bit in range(5)}


def test_fine_shares_known():
    shares = model.fine_shares(nominal_steps(0.6), 0.6 / 32 * 0.1, -0.6 / 2 * 0.1 * -1, 0.1, 0.1, 0.1)
    assert shares["fine_share_4"] == pytest.approx(0.3)
    assert shares["fine_share_0"] == pytest.approx(0.6 / 32)
    assert shares["fine_share_term"] == pytest.approx(0.6 / 32)
    assert shares["neg_share"] == pytest.approx(0.3)


def test_fine_shares_swapped_bits_fail():
    steps = nominal_steps(0.6)
    steps[3], steps[2] = steps[2], steps[3]
    with pytest.raises(ValueError, match="bit"):
        model.fine_shares(steps, 0.6 / 32 * 0.1, 0.03, 0.1, 0.1, 0.1)
    with pytest.raises(ValueError, match="add to"):
        model.fine_shares(nominal_steps(1.2), 1.2 / 32 * 0.1, 0.03, 0.1, 0.1, 0.1)


def preamp_sweep(offset, gain=5.0):
    inputs = np.arange(-0.02, 0.0201, 1e-3)
    return inputs, gain * (inputs - offset)


def test_comparator_offsets_and_trim_step():
    sweeps = {"cm_low": preamp_sweep(-1e-3), "cm_mid": preamp_sweep(0.2e-3), "cm_high": preamp_sweep(1.5e-3),
              "trim_low": preamp_sweep(0.2e-3 + 16 * 0.28e-3), "trim_high": preamp_sweep(0.2e-3 - 16 * 0.28e-3)}
    found, gain = model.comparator(sweeps, 16)
    assert found["cmp_offset_low"] == pytest.approx(-1e-3, abs=1e-9)
    assert found["cmp_offset_mid"] == pytest.approx(0.2e-3, abs=1e-9)
    assert found["cmp_offset_high"] == pytest.approx(1.5e-3, abs=1e-9)
    assert found["cmp_trim_step"] == pytest.approx(-0.28e-3, rel=1e-6)
    assert gain == pytest.approx(5.0)


def test_comparator_missing_sweep_fails():
    with pytest.raises(KeyError):
        model.comparator({"cm_low": preamp_sweep(0)}, 16)


# records

def ideal_codes(inputs, breakpoints):
    return [codes.expected_code(x, breakpoints) for x in inputs]


def test_transitions_of_linear_map():
    levels = model.transitions(LINEAR)
    assert levels[0] == pytest.approx(-0.8 + 12.5e-3)
    assert levels[63] == pytest.approx(0.0)
    assert np.diff(levels) == pytest.approx(np.full(126, 12.5e-3))


def test_histogram_ideal_ramp():
    start, step = -0.81, 12.5e-3 / 100
    inputs = model.ramp(start, 0.81, step) + step / 2
    dnl, inl, hits = model.histogram(ideal_codes(inputs, LINEAR), start + step / 2, step, LINEAR)
    print(f"ideal ramp: DNL {dnl.min():+.3f} to {dnl.max():+.3f}, INL {inl.min():+.3f} to {inl.max():+.3f}")
    assert hits[1:127].min() >= 99
    assert abs(dnl).max() <= 0.011 and abs(inl).max() <= 0.011


def test_histogram_shift_and_gain_show_in_inl():
    start, step = -0.81, 12.5e-3 / 100
    inputs = model.ramp(start, 0.81, step)
    dnl, inl, _ = model.histogram(ideal_codes(inputs + 6.25e-3, LINEAR), start, step, LINEAR)
    assert np.median(inl) == pytest.approx(-0.5, abs=0.02)
    dnl, inl, _ = model.histogram(ideal_codes(inputs * 1.02, LINEAR), start, step, LINEAR)
    assert inl[-1] == pytest.approx(-0.02 * (0.8 - 12.5e-3) / 12.5e-3, abs=0.03)
    assert inl[0] == pytest.approx(+0.02 * (0.8 - 12.5e-3) / 12.5e-3, abs=0.03)


@pytest.mark.parametrize("wide", [5, 120])
def test_histogram_finds_a_wide_code_anywhere(wide):
    start, step = -0.81, 12.5e-3 / 100
    inputs = model.ramp(start, 0.81, step)
    results = np.array(ideal_codes(inputs, LINEAR))
    # code wide grows by half an LSB into code wide + 1
    first = np.flatnonzero(results == wide + 1)[:50]
    results[first] = wide
    dnl, inl, _ = model.histogram(results, start, step, LINEAR)
    print(f"wide code {wide}: DNL {dnl[wide - 1]:+.2f} and {dnl[wide]:+.2f}")
    assert dnl[wide - 1] == pytest.approx(0.5, abs=0.02)
    assert dnl[wide] == pytest.approx(-0.5, abs=0.02)
    assert int(np.argmax(dnl)) + 1 == wide and int(np.argmin(dnl)) + 1 == wide + 1
    assert inl[wide] == pytest.approx(0.5, abs=0.02)


def test_histogram_short_ramp_or_bad_codes_fail():
    with pytest.raises(ValueError, match="end codes"):
        model.histogram([0, 1, 2, 3], -0.8, 1e-3, LINEAR)
    with pytest.raises(ValueError, match="range"):
        model.histogram([0, 128], -0.8, 1e-3, LINEAR)
    with pytest.raises(ValueError, match="no codes"):
        model.histogram([], -0.8, 1e-3, LINEAR)


def finest_sine(amplitude_share, count=2048, cycles=67):
    low, high = codes.threshold(24), codes.threshold(32)
    lsb = (high - low) / 32
    return model.sine((low + high) / 2, amplitude_share * ((high - low) / 2 - lsb / 4), count, cycles)


def test_sndr_of_ideal_five_bit_sine():
    breakpoints = (24, 32, 40)
    found = model.sndr_db(ideal_codes(finest_sine(1.0), breakpoints), breakpoints, 67)
    print(f"ideal sine in the finest segment: {found:.2f} dB")
    assert 31.0 < found < 32.5


def test_sndr_falls_with_amplitude_and_noise():
    breakpoints = (24, 32, 40)
    full = model.sndr_db(ideal_codes(finest_sine(1.0), breakpoints), breakpoints, 67)
    half = model.sndr_db(ideal_codes(finest_sine(0.5), breakpoints), breakpoints, 67)
    assert full - half == pytest.approx(6.0, abs=1.0)
    noise = np.random.default_rng(1).normal(0, 6.25e-3, 2048)
    noisy = model.sndr_db(ideal_codes(finest_sine(1.0) + noise, breakpoints), breakpoints, 67)
    assert noisy < full - 3


def test_sine_not_coherent_or_short_fails():
    with pytest.raises(ValueError, match="coherent"):
        model.sine(0, 0.1, 2048, 64)
    with pytest.raises(ValueError, match="short"):
        model.sndr_db([40] * 32, (24, 32, 40), 3)


def test_code_centre_in_a_fine_segment():
    assert model.code_centre(32, (24, 32, 40)) == pytest.approx(-0.2 + 3.125e-3)
    assert model.code_centre(0, LINEAR) == pytest.approx(-0.8 + 6.25e-3)


def test_codes_read_and_garbled_fail():
    assert model.read_codes("model_bench: map\ncode 15\ncode 111\n") == [15, 111]
    with pytest.raises(ValueError, match="unreadable"):
        model.read_codes("code 1x\n")
    with pytest.raises(ValueError, match="no codes"):
        model.read_codes("model_bench: 0 conversions\n")


def test_parameters_written_one_a_line(tmp_path):
    path = tmp_path / "params.txt"
    model.write_parameters(path, {"drv_gain": 0.99866, "cmp_trim_step": -2.79e-4}, "block runs at tt")
    assert path.read_text() == "# block runs at tt\ndrv_gain 0.99866\ncmp_trim_step -0.000279\n"
    assert not math.isnan(float(path.read_text().split()[-1]))


def test_conversions_paired_by_input_in_any_order():
    results = [(0.6969, (8, 28, 56), 111), (-0.7031, (8, 28, 56), 15), (-0.5969, (8, 28, 56), 32)]
    assert model.pair_conversions(results, (-0.7031, -0.5969, 0.6969), (8, 28, 56)) == [15, 32, 111]
    assert model.pair_conversions(results[::-1], (0.6969, -0.7031), (8, 28, 56)) == [111, 15]


def test_conversion_missing_or_in_another_map_fails():
    results = [(-0.7031, (8, 28, 56), 15), (0.6969, (16, 32, 48), 111)]
    with pytest.raises(ValueError, match="696.9"):
        model.pair_conversions(results, (-0.7031, 0.6969), (8, 28, 56))
    with pytest.raises(ValueError, match="596.9"):
        model.pair_conversions(results, (-0.5969,), (8, 28, 56))

"""Trim search tests."""
import pytest

from mysplin import trim


def comparator(offset):
    return lambda level: level > offset


# search on a flip

@pytest.mark.parametrize("offset", [3.1e-3, -7.3e-3, 0.4e-3, 57e-3])
def test_search_finds_known_offset(offset):
    print(f"search, offset {offset * 1e3:+.1f} mV")
    found = trim.search(comparator(offset), 0, 1e-3, 0.25e-3, 256e-3)
    assert found == pytest.approx(offset, abs=0.125e-3)


def test_search_keeps_sign_and_scale():
    assert trim.search(comparator(5e-3), 0, 4e-3, 0.25e-3, 64e-3) == pytest.approx(5e-3, abs=0.13e-3)
    assert trim.search(comparator(-5e-3), 0, 4e-3, 0.25e-3, 64e-3) == pytest.approx(-5e-3, abs=0.13e-3)


def test_search_starts_from_centre():
    assert trim.search(comparator(-20.3e-3), -20e-3, 1e-3, 0.25e-3, 64e-3) == pytest.approx(-20.3e-3, abs=0.13e-3)


def test_search_counts_trials_like_the_deck():
    levels = []

    def decide(level):
        levels.append(level)
        return level > 2.6e-3

    trim.search(decide, 0, 1e-3, 0.25e-3, 64e-3)
    assert levels[:4] == pytest.approx([0, 1e-3, 2e-3, 4e-3])
    assert len(levels) == 7


def test_search_rejects_flip_outside_range():
    with pytest.raises(ValueError):
        trim.search(comparator(300e-3), 0, 1e-3, 0.25e-3, 256e-3)


def test_search_rejects_bad_steps():
    with pytest.raises(ValueError):
        trim.search(comparator(0), 0, 1e-3, 0, 64e-3)
    with pytest.raises(ValueError):
        trim.search(comparator(0), 0, 1e-3, 2e-3, 64e-3)


def test_flip_point_between_last_low_and_first_high():
    trials = [(0.0, True), (-4e-3, False), (-2e-3, True), (-3e-3, False)]
    assert trim.flip_point(trials) == pytest.approx(-2.5e-3)


def test_flip_point_order_does_not_matter():
    trials = [(-3e-3, False), (-2e-3, True), (-4e-3, False), (0.0, True)]
    assert trim.flip_point(trials) == pytest.approx(-2.5e-3)


def test_flip_point_rejects_non_monotonic():
    with pytest.raises(ValueError):
        trim.flip_point([(1e-3, False), (0.0, True), (2e-3, True)])


def test_flip_point_rejects_one_sided():
    with pytest.raises(ValueError):
        trim.flip_point([(1e-3, False), (2e-3, False)])


# best code

def test_best_code_picks_smallest_residual_either_order():
    print("best code, residuals in both orders")
    assert trim.best_code({31: 0.9e-3, 32: -0.3e-3, 33: -1.1e-3}) == 32
    assert trim.best_code({33: -1.1e-3, 32: -0.3e-3, 31: 0.9e-3}) == 32
    assert trim.best_code({40: -0.2e-3, 39: 0.5e-3}) == 40
    assert trim.best_code({39: 0.5e-3, 40: -0.2e-3}) == 40


def test_best_code_uses_magnitude_not_sign():
    assert trim.best_code({20: -0.1e-3, 21: 0.6e-3}) == 20
    assert trim.best_code({20: 0.6e-3, 21: -0.1e-3}) == 21


def test_best_code_tie_goes_towards_32():
    assert trim.best_code({30: 0.5e-3, 31: -0.5e-3}) == 31
    assert trim.best_code({34: 0.5e-3, 33: -0.5e-3}) == 33


def test_best_code_rejects_empty():
    with pytest.raises(ValueError):
        trim.best_code({})


def test_trim_step_sign_and_scale():
    # a larger code lowers the flip point, so the step is positive
    print("trim step")
    assert trim.trim_step({32: 4.6e-3, 35: -0.2e-3}) == pytest.approx(1.6e-3)
    assert trim.trim_step({35: -0.2e-3, 32: 4.6e-3}) == pytest.approx(1.6e-3)
    assert trim.trim_step({32: 4.6e-3, 33: 3.8e-3, 34: 2.2e-3}) == pytest.approx(1.2e-3)
    assert trim.trim_step({30: -1e-3, 31: 0.6e-3}) == pytest.approx(-1.6e-3)


def test_trim_step_needs_two_codes():
    with pytest.raises(ValueError):
        trim.trim_step({32: 1e-3})


def test_check_bracketed_accepts_sign_change():
    trim.check_bracketed({35: 0.4e-3, 36: -1.2e-3}, 35)
    trim.check_bracketed({63: 3e-3}, 63)


def test_check_bracketed_rejects_untested_neighbour():
    with pytest.raises(ValueError):
        trim.check_bracketed({35: 0.4e-3, 34: 2.0e-3}, 35)


def test_check_bracketed_rejects_same_sign_neighbour():
    with pytest.raises(ValueError):
        trim.check_bracketed({35: 0.4e-3, 36: 0.9e-3}, 35)


# simulator output

LOG = """
Circuit: comparator offset
trial 32 0 1.80002
trial 32 -0.032 -5.68e-05
trial 32 -0.016 1.79
trial 31 0.004 1.80001
trial 31 0.002 -1.2e-05
search done
"""


def test_parse_trials_groups_by_code():
    print("parse trials")
    groups = trim.parse_trials(LOG, 0.9)
    assert sorted(groups) == [31, 32]
    assert groups[32] == [(0.0, True), (-0.032, False), (-0.016, True)]
    assert trim.flip_point(groups[32]) == pytest.approx(-0.024)
    assert trim.flip_point(groups[31]) == pytest.approx(0.003)


def test_parse_trials_uses_threshold():
    groups = trim.parse_trials("trial 32 0.001 1.0\ntrial 32 -0.001 0.8\n", 0.9)
    assert groups[32] == [(0.001, True), (-0.001, False)]


@pytest.mark.parametrize("text", [
    "",
    "no trials here\n",
    "trial 32 0.001\n",
    "trial 32 abc 1.8\n",
    "trial 64 0.001 1.8\n",
    "trial 31.5 0.001 1.8\n",
])
def test_parse_trials_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        trim.parse_trials(text, 0.9)


# checks at the ends of the range and at the supply limits

CHECKS = """
trial 32 0 1.8
trial 32 -0.004 1e-07
drive trial 0.0031
endlow 30 0.7006 1.8
endlow 30 0.6996 4e-07
drive endlow 0.7034
endhigh 30 -0.6994 1.8
endhigh 30 -0.7004 4e-07
drive endhigh -0.6979
heldlow 30 0.0003 1.62
heldlow 30 -0.0002 1e-07
"""


def test_parse_trials_keeps_labels_apart():
    print("labelled trials")
    assert sorted(trim.parse_trials(CHECKS, 0.9)) == [32]
    assert trim.parse_trials(CHECKS, 0.9, "endlow") == {30: [(0.7006, True), (0.6996, False)]}
    assert trim.parse_trials(CHECKS, 0.81, "heldlow") == {30: [(0.0003, True), (-0.0002, False)]}


def test_check_residual_adds_the_input():
    # flip at -x plus the residual, so x = -0.7 flipping at 0.7001 leaves +0.1 mV
    assert trim.check_residual(CHECKS, "endlow", -0.7, 0.9) == pytest.approx(0.1e-3)
    assert trim.check_residual(CHECKS, "endhigh", 0.7, 0.9) == pytest.approx(0.1e-3)
    assert trim.check_residual(CHECKS, "heldlow", 0, 0.81) == pytest.approx(0.05e-3)


def test_check_residual_needs_one_code():
    with pytest.raises(ValueError):
        trim.check_residual(CHECKS + "endlow 31 0.69 1.8\n", "endlow", -0.7, 0.9)
    with pytest.raises(ValueError):
        trim.check_residual(CHECKS, "heldhigh", 0, 0.99)


def test_driven_x_from_the_driver_output():
    print("input seen through the driver")
    # VOP - VON = drive(0) - x for a driver of gain -1
    assert trim.driven_x(CHECKS, "endlow") == pytest.approx(0.0031 - 0.7034)
    assert trim.driven_x(CHECKS, "endhigh") == pytest.approx(0.0031 + 0.6979)
    assert trim.driven_x(CHECKS, "endlow") < 0 < trim.driven_x(CHECKS, "endhigh")


@pytest.mark.parametrize("text", [
    CHECKS.replace("drive trial 0.0031\n", ""),
    CHECKS.replace("drive endlow 0.7034", "drive endlow"),
    CHECKS.replace("drive endlow 0.7034", "drive endlow abc"),
    CHECKS.replace("drive endlow 0.7034", "drive endlow 99"),
    CHECKS + "drive endlow 0.7\n",
])
def test_driven_x_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        trim.driven_x(text, "endlow")

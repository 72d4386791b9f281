"""Offset summary tests"""
import math

import pytest

from mysplin import offset_summary


def sample_text(raw=-3.2, trimmed=0.4, code=30, step=1.2, ends=(0.5, -0.9), held=(0.3, -0.2)):
    lines = [f"offset: code {code} flips", f"raw_mv = {raw}", f"trimmed_mv = {trimmed}", f"trim_code = {code}",
             f"trim_step_mv = {step}"]
    lines += [f"ends_mv = {value}" for value in ends]
    lines += [f"held_mv = {value}" for value in held]
    return "\n".join(lines) + "\n"


def sample(**changes):
    return offset_summary.parse_sample(sample_text(**changes))


# one sample

def test_parse_sample_reads_every_figure():
    print("parse one sample")
    figures = sample()
    assert figures["raw_mv"] == pytest.approx(-3.2)
    assert figures["trim_code"] == 30
    assert figures["ends_mv"] == [0.5, -0.9]
    assert figures["held_mv"] == [0.3, -0.2]


@pytest.mark.parametrize("text", [
    "",
    sample_text().replace("raw_mv = -3.2\n", ""),
    sample_text().replace("held_mv = -0.2\n", ""),
    sample_text() + "trimmed_mv = 0.1\n",
    sample_text().replace("raw_mv = -3.2", "raw_mv = abc"),
    sample_text().replace("raw_mv = -3.2", "raw_mv = nan"),
])
def test_parse_sample_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        offset_summary.parse_sample(text)


# statistics

def test_sigma_known_answer():
    assert offset_summary.sigma([1.0, -1.0, 1.0, -1.0]) == pytest.approx(math.sqrt(4 / 3))
    assert offset_summary.sigma([2.0, 6.0]) == pytest.approx(2 * math.sqrt(2))
    with pytest.raises(ValueError):
        offset_summary.sigma([1.0])


def test_worst_keeps_sign_either_order():
    print("worst value, both orders")
    assert offset_summary.worst([0.4, -1.1, 0.9]) == -1.1
    assert offset_summary.worst([0.9, -1.1, 0.4]) == -1.1
    assert offset_summary.worst([1.3, -0.2]) == 1.3
    assert offset_summary.worst([-0.2, 1.3]) == 1.3
    with pytest.raises(ValueError):
        offset_summary.worst([])


def test_outside_needs_an_end_code_and_more_than_half_a_step():
    assert offset_summary.outside(sample(code=63, trimmed=0.9, step=1.2))
    assert offset_summary.outside(sample(code=0, trimmed=-0.9, step=1.2))
    assert not offset_summary.outside(sample(code=63, trimmed=0.5, step=1.2))
    assert not offset_summary.outside(sample(code=62, trimmed=0.9, step=1.2))


def test_summarize_known_answer():
    print("summary of three samples")
    samples = [sample(raw=-4.0, trimmed=0.2), sample(raw=2.0, trimmed=-0.7, ends=(1.2, 0.1)),
               sample(raw=8.0, trimmed=0.9, code=63, step=1.2, held=(-1.4, 0.0))]
    summary = offset_summary.summarize(samples)
    assert summary["samples"] == 3
    assert summary["raw_mean_mv"] == pytest.approx(2.0)
    assert summary["raw_sigma_mv"] == pytest.approx(6.0)
    assert summary["outside_share"] == pytest.approx(1 / 3)
    assert summary["trimmed_worst_mv"] == pytest.approx(0.9)
    assert summary["ends_worst_mv"] == pytest.approx(1.2)
    assert summary["held_worst_mv"] == pytest.approx(-1.4)
    reversed_summary = offset_summary.summarize(samples[::-1])
    assert reversed_summary == pytest.approx(summary)


# contributors

SENSITIVITY = """nominal_mv = 0.6
sigma_mv.input_pair = 3.0
sigma_mv.latch_NMOS = 4.0
sigma_mv.comparator = 5.0
"""


def test_breakdown_shares_add_up_and_sort():
    print("contributor breakdown")
    rows = offset_summary.breakdown(offset_summary.parse_sensitivity(SENSITIVITY), 13.0)
    names = [name for name, _, _ in rows]
    assert names == [offset_summary.DRIVER, "latch NMOS", "input pair"]
    assert rows[0][1] == pytest.approx(12.0)
    assert sum(share for _, _, share in rows) == pytest.approx(1.0)
    assert rows[1][2] == pytest.approx(16 / 169)


def test_breakdown_clips_a_negative_rest():
    rows = offset_summary.breakdown(offset_summary.parse_sensitivity(SENSITIVITY), 4.0)
    assert dict((name, value) for name, value, _ in rows)[offset_summary.DRIVER] == 0


@pytest.mark.parametrize("text", [
    "",
    "sigma_mv.input_pair = 3.0\n",
    "sigma_mv.comparator = 5.0\n",
    SENSITIVITY.replace("4.0", "four"),
    SENSITIVITY.replace("4.0", "-4.0"),
])
def test_parse_sensitivity_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        offset_summary.parse_sensitivity(text)


def test_main_reads_a_run_folder(tmp_path, capsys):
    for index, raw in enumerate((-4.0, 2.0, 8.0), start=1):
        folder = tmp_path / "offset" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(sample_text(raw=raw))
    (tmp_path / "sensitivity.txt").write_text(SENSITIVITY)
    status = offset_summary.main(["", str(tmp_path / "offset"), str(tmp_path / "sensitivity.txt"), "3"])
    out = capsys.readouterr().out
    assert status == 0
    assert "Samples finished: 3 of 3" in out
    assert "sigma: 6.00 mV" in out


def test_main_fails_on_missing_samples(tmp_path):
    folder = tmp_path / "offset" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(sample_text())
    (tmp_path / "offset" / "tt_sample_2").mkdir()
    (tmp_path / "offset" / "tt_sample_2" / "command.log").write_text("offset: ngspice exited with 1\n")
    (tmp_path / "sensitivity.txt").write_text(SENSITIVITY)
    assert offset_summary.main(["", str(tmp_path / "offset"), str(tmp_path / "sensitivity.txt"), "2"]) == 1

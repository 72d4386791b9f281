"""Datasheet plot input tests."""
import pytest

from mysplin import plots


def test_columns_by_name(tmp_path):
    wave = tmp_path / "loop_gain.txt"
    wave.write_text(" frequency mdiff pdiff\n 1e3 3000 -42\n 1e6 1.5 -110\n")
    columns = plots.read_columns(wave)
    assert list(columns["mdiff"]) == [3000, 1.5]
    assert list(columns["pdiff"]) == [-42, -110]


def test_garbled_columns_fail(tmp_path):
    wave = tmp_path / "loop_gain.txt"
    wave.write_text(" frequency mdiff pdiff\n 1e3 3000\n")
    with pytest.raises(ValueError):
        plots.read_columns(wave)
    wave.write_text(" frequency mdiff pdiff\n")
    with pytest.raises(ValueError):
        plots.read_columns(wave)


def test_values_by_corner(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\n"
                     "offset_trimmed,tt sample 1,0.25,mV,schematic\n"
                     "offset_untrimmed,tt sample 1,4.5,mV,schematic\n"
                     "offset_trimmed,ff_hot sample 2,-0.5,mV,schematic\n")
    assert plots.read_values(table, "offset_trimmed") == {"tt": [0.25], "ff_hot": [-0.5]}
    with pytest.raises(ValueError):
        plots.read_values(table, "offset_held")


def test_record_pairs_inputs_with_codes(tmp_path):
    (tmp_path / "ramp_inputs.txt").write_text("-0.5\n0.0\n0.5\n")
    (tmp_path / "ramp.log").write_text("model_bench: map 16/32/48\ncode 24\ncode 64\ncode 104\n")
    inputs, results = plots.read_record(tmp_path, "ramp")
    assert list(inputs) == [-0.5, 0.0, 0.5]
    assert list(results) == [24, 64, 104]


def test_record_with_a_missing_code_fails(tmp_path):
    (tmp_path / "ramp_inputs.txt").write_text("-0.5\n0.0\n0.5\n")
    (tmp_path / "ramp.log").write_text("code 24\ncode 64\n")
    with pytest.raises(ValueError):
        plots.read_record(tmp_path, "ramp")

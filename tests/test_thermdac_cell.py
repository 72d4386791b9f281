"""Tests of the thermometer DAC deck's level and parasitic figures"""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "thermdac_cell.sp"
PARAMS = ".param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9\n"
FIGURES = ("error32_units", "error8_units", "error56_units", "parasitic_pct", "breakpoint_units")


def stub(unit_farads, parasitic_farads=0.0):
    """Ideal thermometer DAC: one capacitor a unit, switched bottoms, a switch to VCM"""
    ports = " ".join(f"ub{k}" for k in range(64))
    lines = [f".subckt thermdac vdd vss vrefp vrefn vcm top guard rst rstb {ports}"]
    for k, farads in enumerate(unit_farads):
        lines.append(f"b{k} b{k} vss v = v(ub{k}) < 0.9 ? v(vrefp) : v(vrefn)")
        lines.append(f"c{k} top b{k} {farads}")
    lines.append("sreset top vcm rst vss reset")
    lines.append(".model reset sw vt=0.9 ron=10 roff=1e15")
    if parasitic_farads:
        lines.append(f"cpar top vss {parasitic_farads}")
    lines.append(".ends thermdac")
    return "\n".join(lines) + "\n"


def run(tmp_path, units, parasitic=0.0, edit=None):
    """Run the deck on a stub and return the figures it printed"""
    title, rest = DECK.read_text().split("\n", 1)
    if edit:
        rest = edit(rest)
    deck = tmp_path / "deck.sp"
    deck.write_text(title + "\n" + PARAMS + stub(units, parasitic) + rest)
    print(f"running the thermometer deck on a stub in {tmp_path}")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    figures = {}
    for name in FIGURES:
        found = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.MULTILINE)
        if found:
            figures[name] = float(found.group(1))
    return figures


def test_known_parasitic(tmp_path):
    units = [100e-15] * 64
    figures = run(tmp_path, units, parasitic=64e-15)
    share = 64e-15 / (6.4e-12 + 64e-15)
    assert figures["parasitic_pct"] == pytest.approx(100 * share, rel=2e-3)
    assert figures["error8_units"] == pytest.approx(24 * share, rel=2e-3)
    assert figures["error56_units"] == pytest.approx(-24 * share, rel=2e-3)
    assert figures["breakpoint_units"] == pytest.approx(24 * share, rel=2e-3)
    assert abs(figures["error32_units"]) < 1e-3


@pytest.mark.parametrize("large, worst_name", [(20, "error8_units"), (40, "error56_units")])
def test_worst_level_in_both_orders(tmp_path, large, worst_name):
    units = [100e-15] * 64
    units[large] = 200e-15
    figures = run(tmp_path, units)
    # One unit of double size in the switched group moves that code by 1/65 of 0.8 V
    worst = (0.8 * 25 / 65 - 0.3) / 0.0125
    assert figures[worst_name] == pytest.approx(-worst if large < 32 else worst, rel=2e-3)
    assert figures["breakpoint_units"] == pytest.approx(worst, rel=2e-3)


def test_short_run_gives_no_figure(tmp_path):
    figures = run(tmp_path, [100e-15] * 64, edit=lambda text: text.replace("tran 1n 7u", "tran 1n 5.5u"))
    assert "breakpoint_units" not in figures
    assert "parasitic_pct" not in figures


def test_missing_cell_gives_no_figure(tmp_path):
    figures = run(tmp_path, [100e-15] * 64, edit=lambda text: text.replace("+ thermdac\n", "+ thermdac_missing\n"))
    assert not figures

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import line  # noqa: E402
from jalousie import netlist, ngspice  # noqa: E402

HEADER = ".temp 25\n.param vdd=0.7\n"
CELLS = """.subckt dline x line t1 t2 t3 vctrl vpre itail preset band0 band1 band2 band3 vdd vss
Np1a sp1 vp vdd vdd pmos_slvt l=42n nfin=6
Np1b sp1 vp vdd vdd pmos_slvt l=42n nfin=6
Np1c sp1 vp vdd vdd pmos_slvt l=42n nfin=6
Ni1p t1 x sp1 vdd pmos_lvt l=21n nfin=24
.ends
.subckt injmux line ref sel selb x vdd vss
Nml1 pl line vdd vdd pmos_lvt l=21n nfin=16
Nml2 x sel pl vdd pmos_lvt l=21n nfin=16
.ends
.subckt other a vss
N1 a a vss vss nmos_slvt l=42n nfin=3
N2 a a vss vss nmos_slvt l=42n nfin=3
.ends
"""
POINTS = [(band, vctrl) for vctrl in (0.5, 0.3) for band in range(3)]
BIAS = line.Bias(0.4, 7.5e-6)


def test_deck_merges_repeated_transistors():
    text = line.deck(HEADER, CELLS, POINTS, BIAS)
    assert "Np1a sp1 vp vdd vdd pmos_slvt l=42n nfin=6 m=3" in text
    assert "Np1b" not in text and "Np1c" not in text
    assert ".subckt other" not in text
    cells = ["dline", "injmux"]
    assert netlist.devices(line.subcircuits(text, cells)) == netlist.devices(line.subcircuits(CELLS, cells)) == 6


def test_deck_keeps_merged_netlist():
    merged = netlist.merge_parallel(CELLS)
    assert line.deck(HEADER, merged, POINTS, BIAS) == line.deck(HEADER, CELLS, POINTS, BIAS)


def test_fixed_step_without_cycle_steps():
    text = line.deck(HEADER, CELLS, POINTS, BIAS)
    assert re.findall(r"(?m)^set step = (\S+)$", text) == ["1e-12"] * len(POINTS)
    assert "let step" not in text
    assert len(re.findall(r"(?m)^tran 1p \$stop 0 \$step$", text)) == len(POINTS)


def test_first_step():
    text = line.deck(HEADER, CELLS, POINTS, BIAS, cycle_steps=150, first_step=3e-12)
    assert re.findall(r"(?m)^set step = (\S+)$", text)[0] == "3e-12"
    assert line.deck(HEADER, CELLS, POINTS, BIAS, first_step=3e-12).count("set step = 1e-12") == len(POINTS) - 1


def test_step_follows_a_faster_point():
    text = line.deck(HEADER, CELLS, POINTS, BIAS, cycle_steps=150)
    sources = re.findall(r"(?m)^(?:set step = 1e-12|let step = \$(\w+) / 150)$", text)
    # the first point keeps 1 ps; a group's first point follows the first point of the group before
    assert sources == ["", "prior", "prior", "lead", "prior", "prior"]


def test_step_lines_clamp(tmp_path):
    lines = []
    for index, period in enumerate((1e-10, 3e-10, 6e-10, 3e-9)):
        lines += [f"set prior = {period:g}"] + line.step_lines("prior", 150) + [f"echo step {index} $step"]
    deck = "* step\nr1 a 0 1\nv1 a 0 1\n.control\n" + "\n".join(lines) + "\nop\n.endc\n.end\n"
    log = ngspice.run(deck, tmp_path, "step")
    steps = [float(value) for value in re.findall(r"(?m)^step \d+ (\S+)", log)]
    assert steps == pytest.approx([1e-12, 2e-12, 3e-12, 3e-12], rel=1e-5)


def test_deck_feeds_the_preset_level_and_the_tail():
    text = line.deck(HEADER, CELLS, POINTS, BIAS)
    assert "Vpre vpre 0 0.4" in text
    assert "Itail vdd itail 7.5e-06" in text
    assert "Xline x line t1 t2 t3 vctrl vpre itail preset band0 band1 band2 band3 vdd 0 dline" in text


def test_figures():
    frequencies = {(0, 0.34): 4.0e9, (0, 0.46): 6.0e9, (1, 0.34): 3.5e9, (1, 0.46): 5.0e9,
                   (2, 0.34): 3.0e9, (2, 0.46): 4.2e9}
    fmin, fmax, overlap = line.figures(frequencies, 0.34, 0.46)
    assert fmin == pytest.approx(3.0)
    assert fmax == pytest.approx(6.0)
    assert overlap == pytest.approx(100 * (4.2 / 3.5 - 1))

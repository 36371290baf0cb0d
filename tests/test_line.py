import re
import sys
from pathlib import Path

import numpy as np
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


PERIOD = 222e-12
STEP_AT = 2.5e-9


def rings(shares, change=-0.5e-12, before=12, after=30):
    """Rising edges of a held ring and of a stepped one whose periods after STEP_AT take the given
    shares of change, then the whole change."""
    periods = [PERIOD] * before + [PERIOD + change * share for share in shares]
    periods += [PERIOD + change] * (after - len(shares))
    stepped = np.concatenate([[0.0], np.cumsum(periods)]) + STEP_AT - before * PERIOD + 1e-12
    held = np.arange(len(stepped)) * PERIOD + stepped[0]
    return stepped, held


def period_end(stepped, index):
    """End of the index-th period that starts after the step, from the step."""
    return stepped[np.flatnonzero(stepped > STEP_AT)[index + 1]] - STEP_AT


def test_settling_known_answer():
    stepped, held = rings([0.25, 0.6, 0.95])
    settle, change = line.settling(stepped, held, STEP_AT)
    assert change == pytest.approx(-0.5e-12, rel=1e-6)
    assert settle == pytest.approx(period_end(stepped, 2), abs=1e-15)
    slow, _ = line.settling(*rings([0.25, 0.4, 0.5, 0.6, 0.7, 0.8, 0.95]), STEP_AT)
    assert slow == pytest.approx(period_end(rings([0.25, 0.4, 0.5, 0.6, 0.7, 0.8, 0.95])[0], 6), abs=1e-15)
    assert slow > 2 * settle


def test_settling_keeps_the_sign():
    settle, change = line.settling(*rings([0.25, 0.6, 0.95], change=+0.5e-12), STEP_AT)
    assert change == pytest.approx(+0.5e-12, rel=1e-6)
    stepped, held = rings([0.25, 0.6, 0.95])
    assert line.settling(held, stepped, STEP_AT)[1] == pytest.approx(+0.5e-12, rel=1e-6)


def test_settling_waits_for_overshoot_and_late_excursions():
    stepped, _ = rings([0.5, 1.5, 1.2, 1.05])
    assert line.settling(*rings([0.5, 1.5, 1.2, 1.05]), STEP_AT)[0] == pytest.approx(period_end(stepped, 3), abs=1e-15)
    late = [0.5, 0.95, 1.0, 1.0, 0.8, 1.0]
    stepped, held = rings(late)
    assert line.settling(stepped, held, STEP_AT)[0] == pytest.approx(period_end(stepped, 5), abs=1e-15)
    early = [0.5, 0.8, 1.0, 1.0, 0.95, 1.0]
    stepped, held = rings(early)
    assert line.settling(stepped, held, STEP_AT)[0] == pytest.approx(period_end(stepped, 2), abs=1e-15)


@pytest.mark.parametrize("damage", ["short", "flat", "apart", "nan", "late"])
def test_settling_rejects_bad_runs(damage):
    stepped, held = rings([0.25, 0.6, 0.95])
    if damage == "short":
        stepped, held = stepped[:4], held[:4]
    elif damage == "flat":
        stepped = held.copy()
    elif damage == "apart":
        stepped[:5] -= np.arange(5) * 0.2e-12
    elif damage == "nan":
        stepped[20] = np.nan
    elif damage == "late":
        stepped, held = stepped[:14], held[:14]
    with pytest.raises(ngspice.SimulationError):
        line.settling(stepped, held, STEP_AT)


def test_step_deck_steps_one_line_and_holds_its_twin():
    text = line.step_deck(HEADER, CELLS, BIAS, 0.3976)
    assert f"Vctrl vctrl 0 pwl(0 0.3976 {line.STEP_AT:.6e} 0.3976 {line.STEP_AT + line.STEP_RAMP:.6e} 0.3978)" in text
    assert "Vheld vheld 0 0.3976" in text
    assert "Xsline s_x s_line s_t1 s_t2 s_t3 vctrl vpre itail s_preset" in text
    assert "Xhline h_x h_line h_t1 h_t2 h_t3 vheld vpre_h itail_h h_preset" in text
    assert "Itail vdd itail 7.5e-06" in text and "Itail_h vdd itail_h 7.5e-06" in text
    # preset low on both, so the reference and tail filters stay in circuit
    assert "Vs_preset vs_preset_in 0 0" not in text
    assert "Vs_preset s_preset_in 0 0" in text and "Vh_preset h_preset_in 0 0" in text
    # band 4 through one inverter: only band2 driven high
    assert "Vs_band2 s_band2_in 0 0" in text and "Vs_band0 s_band0_in 0 0.7" in text

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from jalousie import ngspice  # noqa: E402

HEADER = ".include models.pm\n.temp 25\n.param vdd=0.7\n.param cwire=0.15f\n"
BIAS = {"xbias.pgate": 0.414, "xbias.pmirror": 0.415}
POINT = {"vdd": 0.7, "vctrl": 0.402, "xdut.icp": 0.463, "xdut.iline": 0.29, "xdut.rep": 0.4021,
         "xdut.xline.tgate": 0.2899}


def fake_run(decks, names):
    """Stands in for ngspice: keeps each deck and writes one row of the named vectors."""
    def run(deck, folder, name, stop=None):
        decks.append(deck)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "point.txt").write_text(" time " + " ".join(names) + "\n"
                                          + " 1e-12 " + " ".join(str(POINT.get(node, 0.1)) for node in names) + "\n")
        return ""
    return run


def test_held_point_leaves_out_the_logic_and_holds_the_bias(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(ngspice, "run", fake_run(decks, list(POINT) + ["n.xdut.xline.ntd#di", "vdd#branch"]))
    point = loop.held_point("", HEADER, tmp_path, 18, 5, 0.402, BIAS)
    assert point == POINT

    text = decks[0]
    instances = {row.split()[0] for row in text.splitlines() if row[:1] == "x"}
    assert {"xbias", "xcp", "xamp", "xline", "xmux", "xpfd", "xrefin"} <= instances
    assert not instances & set(loop.LEFT_OUT)
    assert "vheld_sel sel vdd 0" in text and "vheld_fb fb vss 0" in text
    assert ".ic v(xdut.xbias.pgate)=0.414 v(xdut.xbias.pmirror)=0.415" in text
    assert "tran 1p 1p" in text and " uic" not in text


def test_held_point_without_a_port_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", fake_run([], ["vdd", "vctrl", "xdut.icp", "xdut.rep"]))
    with pytest.raises(ngspice.SimulationError, match="xdut.iline"):
        loop.held_point("", HEADER, tmp_path, 18, 5, 0.402, BIAS)


def test_held_run_holds_every_node_but_the_sources():
    state = POINT | {"vset": 0.402, "tie_hi": 0.7, "xdut.sel": 0.7}
    text = loop.testbench("", HEADER, 18, 5, 0.402, [1e-9, 3e-9], 4e-9, "10p", state=state, tail=1e-9)
    held = dict(re.findall(r"v\((\S+?)\)=(\S+)", re.search(r"(?m)^\.ic .*$", text)[0]))
    assert held == {"xdut.icp": "0.463", "xdut.iline": "0.29", "xdut.rep": "0.4021", "xdut.xline.tgate": "0.2899",
                    "tie_hi": "0.7", "xdut.sel": "0.7"}
    assert " uic" not in text

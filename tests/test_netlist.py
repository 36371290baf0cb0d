import numpy as np
import pytest

from jalousie import netlist, ngspice

BLOCK = """.subckt stage a y vdd vss
N1a s a vss vss nmos_slvt l=42n nfin=3
N1b s a vss vss nmos_slvt l=42n nfin=3
N1c s a vss vss nmos_slvt l=42n nfin=3
N2 s a vss vss nmos_slvt l=42n nfin=2
N3 y a s vss nmos_slvt l=21n nfin=3
N4 y a vdd vdd pmos_slvt l=21n nfin=3 m=2
N5 y a vdd vdd pmos_slvt l=21n nfin=3 m=2
c1 y vss 1f
.ends
.subckt other a vss
N1 a a vss vss nmos_slvt l=42n nfin=3
.ends
.subckt third a vss
N1 a a vss vss nmos_slvt l=42n nfin=3
N2 a a vss vss nmos_slvt l=42n nfin=3
.ends
"""


def test_merges_exact_copies_only():
    merged = netlist.merge_parallel(BLOCK).split("\n")
    assert "N1a s a vss vss nmos_slvt l=42n nfin=3 m=3" in merged
    assert "N2 s a vss vss nmos_slvt l=42n nfin=2" in merged
    assert "N3 y a s vss nmos_slvt l=21n nfin=3" in merged
    assert not any(line.startswith(("N1b", "N1c")) for line in merged)


def test_leaves_given_multipliers_and_passives():
    merged = netlist.merge_parallel(BLOCK)
    assert "N4 y a vdd vdd pmos_slvt l=21n nfin=3 m=2\nN5 y a vdd vdd pmos_slvt l=21n nfin=3 m=2" in merged
    assert "c1 y vss 1f" in merged


def test_never_merges_across_subcircuits():
    merged = netlist.merge_parallel(BLOCK)
    assert ".subckt other a vss\nN1 a a vss vss nmos_slvt l=42n nfin=3\n.ends" in merged
    assert ".subckt third a vss\nN1 a a vss vss nmos_slvt l=42n nfin=3 m=2\n.ends" in merged


def test_device_count_kept():
    assert netlist.devices(BLOCK) == netlist.devices(netlist.merge_parallel(BLOCK)) == 12


def test_merged_current_equals_repeated(tmp_path):
    header = ngspice.header("tt")
    repeated = "\n".join(f"N{index} d g 0 0 nmos_slvt l=42n nfin=3" for index in range(8))
    currents = []
    for body in (repeated, netlist.merge_parallel(repeated)):
        deck = f"* merge\n{header}\nvd d 0 0.35\nvg g 0 0.4\n{body}\n.control\nop\nprint -i(vd)\n.endc\n.end\n"
        log = ngspice.run(deck, tmp_path, "merge")
        currents.append(float(log.split("-i(vd) = ")[1].split()[0]))
    assert currents[0] > 1e-5
    assert currents[1] == pytest.approx(currents[0], rel=1e-9)


SINGLE = """.subckt pair a b vss
N1 a a vss vss nmos_slvt l=42n nfin=4
N2 b a vss vss nmos_slvt l=42n nfin=4
c1 a vss 1f
.ends
"""


def offsets(text):
    return [float(word.split("=")[1]) for line in text.split("\n") for word in line.split() if word.startswith("delvtrand=")]


def test_mismatch_gives_every_transistor_an_offset_and_leaves_passives():
    text = netlist.with_mismatch(SINGLE, seed=1)
    assert len(offsets(text)) == 2
    assert "c1 a vss 1f" in text
    assert text.split("\n")[1].startswith("N1 a a vss vss nmos_slvt l=42n nfin=4 delvtrand=")


def test_mismatch_repeats_with_the_seed_and_differs_between_seeds():
    assert netlist.with_mismatch(SINGLE, seed=3) == netlist.with_mismatch(SINGLE, seed=3)
    assert offsets(netlist.with_mismatch(SINGLE, seed=3)) != offsets(netlist.with_mismatch(SINGLE, seed=4))


def test_mismatch_sigma_is_the_one_asked_for():
    many = ".subckt big a vss\n" + "\n".join(f"N{index} a a vss vss nmos_slvt l=42n nfin=1" for index in range(4000)) + "\n.ends\n"
    assert abs(np.std(offsets(netlist.with_mismatch(many, seed=5))) - 0.015) < 0.0008
    assert abs(np.std(offsets(netlist.with_mismatch(many, seed=5, sigma=0.030))) - 0.030) < 0.0016


def test_mismatch_refuses_merged_or_already_offset_instances():
    with pytest.raises(ValueError):
        netlist.with_mismatch(netlist.merge_parallel(BLOCK), seed=1)
    with pytest.raises(ValueError):
        netlist.with_mismatch(netlist.with_mismatch(SINGLE, seed=1), seed=2)


def test_instance_mismatch_follows_cell_and_name_and_keeps_other_cells_clean():
    text = (".subckt one a b\nNa a b 0 0 nmos_lvt l=21n nfin=1\nNb a b 0 0 nmos_lvt l=21n nfin=1\n.ends\n"
            ".subckt two a b\nNa a b 0 0 nmos_lvt l=21n nfin=1\n.ends")
    both = netlist.with_instance_mismatch(text, 5)
    values = [line.split("delvtrand=")[1] for line in both.split("\n") if "delvtrand=" in line]
    assert len(values) == 3 and len(set(values)) == 3
    assert netlist.with_instance_mismatch(text, 5) == both != netlist.with_instance_mismatch(text, 6)
    only = netlist.with_instance_mismatch(text, 5, cells={"two"})
    assert only.count("delvtrand=") == 1 and only.split("\n")[-2] == both.split("\n")[-2]


def test_instance_mismatch_limits_a_cell_to_its_named_devices():
    text = (".subckt one a b\nNsrca a b 0 0 nmos_lvt l=21n nfin=1\nNswa a b 0 0 nmos_lvt l=21n nfin=1\n.ends\n"
            ".subckt two a b\nNa a b 0 0 nmos_lvt l=21n nfin=1\n.ends")
    every = netlist.with_instance_mismatch(text, 5)
    sources = netlist.with_instance_mismatch(text, 5, cells={"one"}, devices={"one": r"Nsrc\w*"})
    lines = sources.split("\n")
    assert [line for line in lines if "delvtrand=" in line] == [every.split("\n")[1]]
    switches = netlist.with_instance_mismatch(text, 5, devices={"one": r"Nsw\w*"})
    assert switches.count("delvtrand=") == 2 and "Nsrca a b 0 0 nmos_lvt l=21n nfin=1" in switches

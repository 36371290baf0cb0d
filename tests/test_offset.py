import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import offset  # noqa: E402
from jalousie import ngspice  # noqa: E402
from jalousie.measure import MeasurementError  # noqa: E402

LEVEL = 0.7
HEADER = ".temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n.param cwire=0.15f\n"

SELCNT = """.subckt selcnt t1 t2 t3 line mult0 mult1 inj_en free sel selb fb vdd vss
Nxd arm_n1 line arm_n2 vss nmos_lvt l=21n nfin=10
Nfpa fbn line vdd vdd pmos_rvt l=21n nfin=2
Nfpb fbn fben vdd vdd pmos_rvt l=21n nfin=2
Nfna fbn line fb_n vss nmos_rvt l=21n nfin=2
Nfnb fb_n fben vss vss nmos_rvt l=21n nfin=2
Nfip fb fbn vdd vdd pmos_rvt l=21n nfin=2
Nfin fb fbn vss vss nmos_rvt l=21n nfin=2
.ends
"""
BIAS = """.subckt bias ref en icp iamp iline vpre vdd vss
NPCa icp pmirror vdd vdd pmos_slvt l=84n nfin=1
NPCb icp pmirror vdd vdd pmos_slvt l=84n nfin=1
NPCc icp pmirror vdd vdd pmos_slvt l=84n nfin=1
NPCd icp pmirror vdd vdd pmos_slvt l=84n nfin=1
Rtop vdd vpre {6k *rscale}
Rbot vpre vss {8k *rscale}
.ends
"""
PATH = "".join(f""".subckt {name} a b vdd vss
N{name}1 a b vss vss nmos_lvt l=21n nfin=2
N{name}2 a b vss vss nmos_lvt l=21n nfin=2
.ends
""" for name in offset.PATH_CELLS)
NETLIST = PATH + SELCNT + BIAS


def waves_for(offsets, zero, slope, ref_path, idle=0.0):
    """Synthetic run: each cycle's charge steps after its edge by slope times (offset - zero), x falls after each edge."""
    edges = offset.schedule(offsets)
    time = np.linspace(0.0, edges["stop"], 20001)
    charge = idle * time
    x = np.full_like(time, LEVEL)
    for start, shift in zip(edges["starts"], offsets):
        charge = charge + slope * (shift - zero) * (time >= start + 50e-12)
        x = np.where((time >= start + ref_path) & (time < start + ref_path + 100e-12), 0.0, x)
    return dict(time=time, charge=charge, **{"v(x)": x, "i(vmeter)": np.full_like(time, idle)}), edges


def test_charges_and_reference_path_known_answer():
    offsets = [3e-12, 9e-12]
    waves, edges = waves_for(offsets, zero=5e-12, slope=40e-6, ref_path=46e-12)
    charges = offset.compared_charges(waves, len(offsets))
    assert charges == pytest.approx([-80e-18, 160e-18], abs=1e-21)
    assert offset.zero_offset(offsets, charges) == pytest.approx(5e-12, abs=1e-15)
    assert offset.reference_delay(waves, edges, LEVEL) == pytest.approx(46e-12, abs=1e-13)


def test_charges_add_the_idle_current_over_the_rest_of_a_reference_period():
    offsets = [3e-12, 9e-12]
    idle = 1e-9
    waves, _ = waves_for(offsets, zero=5e-12, slope=40e-6, ref_path=46e-12, idle=idle)
    charges = offset.compared_charges(waves, len(offsets))
    assert charges == pytest.approx([-80e-18 + idle * offset.T_REF, 160e-18 + idle * offset.T_REF], abs=1e-21)


def test_line_delay_known_answer():
    time = np.linspace(0.0, offset.LINE_EDGE + 200e-12, 4001)
    x = np.where(time < offset.LINE_EDGE + 48e-12, LEVEL, 0.0)
    assert offset.line_delay({"time": time, "v(x)": x}, LEVEL) == pytest.approx(48e-12, abs=1e-13)
    with pytest.raises(MeasurementError):
        offset.line_delay({"time": time, "v(x)": np.full_like(time, LEVEL)}, LEVEL)


def test_error_sign_follows_the_paths():
    early = offset.settle(dict(ref_delay=40e-12), zero=2e-12, slope=40e-6, line=45e-12)
    late = offset.settle(dict(ref_delay=45e-12), zero=2e-12, slope=40e-6, line=40e-12)
    assert early["error"] == pytest.approx(-7e-12)
    assert late["error"] == pytest.approx(3e-12)


def test_reference_delay_needs_every_x_edge():
    offsets = [0.0, 6e-12]
    waves, edges = waves_for(offsets, zero=2e-12, slope=40e-6, ref_path=40e-12)
    waves["v(x)"] = np.where(waves["time"] > edges["starts"][1] - 50e-12, LEVEL, waves["v(x)"])
    with pytest.raises(MeasurementError):
        offset.reference_delay(waves, edges, LEVEL)


def test_charges_reject_a_short_run():
    offsets = [0.0, 6e-12]
    waves, edges = waves_for(offsets, zero=2e-12, slope=40e-6, ref_path=40e-12)
    keep = waves["time"] < edges["stop"] - offset.CYCLE / 2
    short = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(MeasurementError):
        offset.compared_charges(short, len(offsets))


def test_zero_offset_interpolates_and_extrapolates():
    assert offset.zero_offset([0.0, 6e-12], [-40e-18, 200e-18]) == pytest.approx(1e-12)
    assert offset.zero_offset([0.0, 6e-12], [40e-18, 280e-18]) == pytest.approx(-1e-12)
    assert offset.zero_offset([6e-12, 0.0], [200e-18, -40e-18]) == pytest.approx(1e-12)


@pytest.mark.parametrize("offsets, charges", [([0.0, 6e-12], [200e-18, -40e-18]), ([0.0, 0.0], [1e-18, 2e-18]),
                                              ([0.0, 6e-12], [np.nan, 2e-18]), ([0.0, 6e-12], [5e-18, 5e-18])])
def test_zero_offset_rejects_a_falling_flat_or_missing_charge(offsets, charges):
    with pytest.raises(MeasurementError):
        offset.zero_offset(offsets, charges)


def test_statistics_known_answer():
    errors = {1: 1e-12, 2: 2e-12, 3: 3e-12, 4: -2e-12}
    summary = offset.statistics(errors)
    values = np.array(list(errors.values()))
    assert summary["mean"] == pytest.approx(1e-12)
    assert summary["sigma"] == pytest.approx(values.std(ddof=1))
    assert summary["figure"] == pytest.approx(3 * values.std(ddof=1))
    assert summary["worst"] == 3 and summary["worst_error"] == pytest.approx(3e-12)


def test_statistics_takes_the_mean_where_it_is_larger():
    summary = offset.statistics({1: 6.0e-12, 2: 6.2e-12, 3: 5.8e-12})
    assert summary["figure"] == pytest.approx(6e-12)


@pytest.mark.parametrize("errors, worst", [({1: -4e-12, 2: 3e-12}, 1), ({1: 3e-12, 2: -4e-12}, 2),
                                           ({1: 4e-12, 2: -3e-12}, 1), ({1: -3e-12, 2: 4e-12}, 2)])
def test_statistics_worst_seed_in_both_orders(errors, worst):
    assert offset.statistics(errors)["worst"] == worst


@pytest.mark.parametrize("errors", [{1: 1e-12}, {1: 1e-12, 2: np.nan}, {}])
def test_statistics_rejects_too_few_or_missing_errors(errors):
    with pytest.raises(MeasurementError):
        offset.statistics(errors)


def test_operating_point_keeps_nodes(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" ref   ref   xcp.nup   n.xcp.nsrca#di   vdd#branch\n 0.1   0.1   0.4   0.3   -1e-5\n")
    assert offset.operating_point(path) == {"ref": 0.1, "xcp.nup": 0.4}


@pytest.mark.parametrize("text", ["", " ref xcp.nup\n", " ref xcp.nup\n 0.1\n", " ref xcp.nup\n 0.1 abc\n"])
def test_operating_point_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        offset.operating_point(path)


def test_operating_point_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        offset.operating_point(tmp_path / "op.txt")


def test_divider_reads_the_vpre_resistors():
    assert offset.divider(NETLIST) == (6e3, 8e3)
    assert offset.lock_point(".param vdd=0.7\n", NETLIST, None) == pytest.approx(0.4)
    swapped = NETLIST.replace("Rtop vdd vpre {6k", "Rtop vdd vpre {8k").replace("Rbot vpre vss {8k", "Rbot vpre vss {6k")
    assert offset.lock_point(".param vdd=0.7\n", swapped, None) == pytest.approx(0.3)
    with pytest.raises(ngspice.SimulationError):
        offset.divider(NETLIST.replace("Rbot vpre vss", "Rbot vpre ngate"))
    with pytest.raises(ngspice.SimulationError):
        offset.divider(NETLIST.replace("Rtop vdd vpre {6k *rscale}", "Rtop vdd vpre {abc *rscale}"))


def test_feedback_gate_takes_the_gate_pair_only():
    gate = offset.feedback_gate(NETLIST)
    names = [line.split()[0] for line in gate.splitlines() if line.startswith("N")]
    assert names == list(offset.GATE_DEVICES)
    assert gate.startswith(".subckt fbgate line fben fb vdd vss")
    with pytest.raises(ngspice.SimulationError):
        offset.feedback_gate(NETLIST.replace("Nfnb", "Nxx"))


def test_path_cells_give_every_instance_its_own_offset():
    cells = offset.path_cells(NETLIST, seed=3)
    devices = [line for line in cells.splitlines() if line.startswith("N")]
    assert len(devices) == 2 * len(offset.PATH_CELLS) + len(offset.GATE_DEVICES)
    assert all("delvtrand=" in line and " m=" not in line for line in devices)
    assert offset.path_cells(NETLIST, seed=3) == cells != offset.path_cells(NETLIST, seed=4)
    assert "delvtrand" not in offset.path_cells(NETLIST)


def test_schedule_starts_high_and_pulses_sel_around_each_edge():
    edges = offset.schedule([1e-12, 2e-12])
    assert edges["starts"] == pytest.approx([offset.FIRST, offset.FIRST + offset.CYCLE])
    assert edges["ref"][0] == edges["line"][0] == offset.FALL < edges["starts"][0] - offset.LEAD
    assert edges["ref"][1::2] == pytest.approx(edges["starts"])
    assert edges["line"][1::2] == pytest.approx([edges["starts"][0] + 1e-12, edges["starts"][1] + 2e-12])
    assert edges["sel"][0::2] == pytest.approx([start + offset.SEL_RISE for start in edges["starts"]])
    assert edges["starts"][-1] < edges["stop"] < edges["ref"][-1]


def test_testbench_places_each_block_once():
    cells = offset.path_cells(NETLIST, seed=1)
    text, _ = offset.testbench(HEADER, cells, 0.39, [0.0, 0.0, 6e-12])
    for name in ["refin", "pfd", "cp", "opamp", "injmux", "fbgate"]:
        assert sum(line.split()[-1] == name for line in text.splitlines() if line.startswith("x")) == 1
    assert "wrdata op.txt" not in text and ".nodeset" not in text and "gminsteps=0" in text
    guided, _ = offset.testbench(HEADER, cells, 0.39, [0.0, 0.0, 6e-12], start={"rep": 0.39, "xcp.nup": 0.43}, write_op=True)
    assert ".nodeset v(rep)=0.39 v(xcp.nup)=0.43" in guided and "wrdata op.txt all" in guided
    assert "gminsteps=0" in guided
    stepped, _ = offset.testbench(HEADER, cells, 0.39, [0.0, 0.0, 6e-12], start={"rep": 0.39}, stepping=True)
    assert "gminsteps" not in stepped


def test_path_cells_keep_each_offset_when_an_instance_is_added():
    grown = NETLIST.replace("Npfd2 a b vss vss nmos_lvt l=21n nfin=2\n",
                            "Npfd2 a b vss vss nmos_lvt l=21n nfin=2\nNpfd3 a b vss vss nmos_lvt l=21n nfin=2\n")
    before = [line for line in offset.path_cells(NETLIST, seed=5).splitlines() if line.startswith("N")]
    after = [line for line in offset.path_cells(grown, seed=5).splitlines() if line.startswith("N")]
    assert [line for line in after if not line.startswith("Npfd3")] == before
    assert len(set(line.split("delvtrand=")[1] for line in after)) == len(after)


def test_path_cells_offsets_have_the_stated_sigma():
    values = [float(line.split("delvtrand=")[1]) for seed in range(200)
              for line in offset.path_cells(NETLIST, seed=seed).splitlines() if line.startswith("N")]
    assert np.std(values) == pytest.approx(offset.SIGMA, rel=0.05)
    assert abs(np.mean(values)) < 0.1 * offset.SIGMA


def fake_runs(monkeypatch, charge):
    calls = []

    def simulate(header, cells, folder, name, point, offsets, start=None, keep=False):
        calls.append(offsets)
        return dict(charges=[charge(shift) for shift in offsets], ref_delay=40e-12)

    monkeypatch.setattr(offset, "simulate", simulate)
    monkeypatch.setattr(offset, "line_path", lambda *args: 45e-12)
    monkeypatch.setattr(offset, "path_cells", lambda text, seed=None: "")
    return calls


def test_seed_search_moves_to_a_far_zero(monkeypatch):
    calls = fake_runs(monkeypatch, lambda shift: 40e-6 * (shift - 20e-12))
    result = offset.seed_search("", "", "", 1, 0.4, dict(zero=0.0, slope=40e-6, start={}))
    assert result["zero"] == pytest.approx(20e-12)
    assert result["error"] == pytest.approx(40e-12 - 20e-12 - 45e-12)
    assert len(calls) == 2


def test_seed_search_gives_up_on_a_flat_charge(monkeypatch):
    calls = fake_runs(monkeypatch, lambda shift: -500e-18)
    with pytest.raises(MeasurementError):
        offset.seed_search("", "", "", 1, 0.4, dict(zero=0.0, slope=40e-6, start={}))
    assert len(calls) == offset.SEARCHES

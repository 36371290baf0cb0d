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
Nfml1a fb_pl line vdd vdd pmos_lvt l=21n nfin=1
Nfml1b fb_pl line vdd vdd pmos_lvt l=21n nfin=1
Nfml1c fb_pl line vdd vdd pmos_lvt l=21n nfin=1
Nfml1d fb_pl line vdd vdd pmos_lvt l=21n nfin=1
Nfml2a fb_x vss fb_pl vdd pmos_lvt l=21n nfin=1
Nfml2b fb_x vss fb_pl vdd pmos_lvt l=21n nfin=1
Nfml2c fb_x vss fb_pl vdd pmos_lvt l=21n nfin=1
Nfml2d fb_x vss fb_pl vdd pmos_lvt l=21n nfin=1
Nfml3a fb_x fben fb_nl vss nmos_lvt l=21n nfin=1
Nfml3b fb_x fben fb_nl vss nmos_lvt l=21n nfin=1
Nfml3c fb_x fben fb_nl vss nmos_lvt l=21n nfin=1
Nfml4a fb_nl line vss vss nmos_lvt l=21n nfin=1
Nfml4b fb_nl line vss vss nmos_lvt l=21n nfin=1
Nfml4c fb_nl line vss vss nmos_lvt l=21n nfin=1
Nfmr1 fb_pr vss vdd vdd pmos_lvt l=21n nfin=1
Nfmr2 fb_x fben fb_pr vdd pmos_lvt l=21n nfin=1
Nfmr3 fb_x vss vss vss nmos_lvt l=21n nfin=3
Nfxpa fb fb_x vdd vdd pmos_slvt l=21n nfin=1
Nfxpb fb fb_x vdd vdd pmos_slvt l=21n nfin=1
Nfxpc fb fb_x vdd vdd pmos_slvt l=21n nfin=1
Nfxpd fb fb_x vdd vdd pmos_slvt l=21n nfin=1
Nfxpe fb fb_x vdd vdd pmos_slvt l=21n nfin=1
Nfxpf fb fb_x vdd vdd pmos_slvt l=21n nfin=1
Nfxna fb fb_x vss vss nmos_slvt l=21n nfin=1
Nfxnb fb fb_x vss vss nmos_slvt l=21n nfin=1
Nfxnc fb fb_x vss vss nmos_slvt l=21n nfin=1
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
    time = np.linspace(0.0, edges["stop"], 400001)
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
    early = offset.settle({}, zero=2e-12, slope=40e-6, ref=40e-12, line=45e-12)
    late = offset.settle({}, zero=2e-12, slope=40e-6, ref=45e-12, line=40e-12)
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
    assert summary["mean"] == pytest.approx(1e-12)
    assert summary["sigma"] == pytest.approx(np.sqrt(14 / 3) * 1e-12)
    assert summary["figure"] == pytest.approx(1e-12 + 3 * np.sqrt(14 / 3) * 1e-12)
    assert summary["worst"] == 3 and summary["worst_error"] == pytest.approx(3e-12)


def test_statistics_adds_the_mean_to_three_sigma():
    summary = offset.statistics({1: 2e-12, 2: 4e-12})
    assert summary["mean"] == pytest.approx(3e-12)
    assert summary["sigma"] == pytest.approx(np.sqrt(2) * 1e-12)
    assert summary["figure"] == pytest.approx(3e-12 + 3 * np.sqrt(2) * 1e-12)


def test_statistics_scales_with_the_errors():
    errors = {1: 1.5e-12, 2: -0.5e-12, 3: 2.5e-12}
    doubled = {seed: 2 * error for seed, error in errors.items()}
    assert offset.statistics(doubled)["figure"] == pytest.approx(2 * offset.statistics(errors)["figure"])


def test_statistics_takes_the_magnitude_of_a_negative_mean():
    errors = {1: 1.5e-12, 2: -0.5e-12, 3: 2.5e-12}
    flipped = offset.statistics({seed: -error for seed, error in errors.items()})
    summary = offset.statistics(errors)
    assert flipped["mean"] == pytest.approx(-summary["mean"])
    assert flipped["figure"] == pytest.approx(summary["figure"])
    assert flipped["figure"] == pytest.approx(abs(flipped["mean"]) + 3 * flipped["sigma"])
    assert flipped["figure"] > 3 * flipped["sigma"] + 1e-12


@pytest.mark.parametrize("errors, worst", [({1: -4e-12, 2: 3e-12}, 1), ({1: 3e-12, 2: -4e-12}, 2),
                                           ({1: 4e-12, 2: -3e-12}, 1), ({1: -3e-12, 2: 4e-12}, 2)])
def test_statistics_worst_seed_in_both_orders(errors, worst):
    assert offset.statistics(errors)["worst"] == worst


@pytest.mark.parametrize("errors", [{1: 1e-12}, {1: 1e-12, 2: np.nan}, {}, {1: 1e-12, 2: None}, {1: 1e-12, 2: "2e-12x"},
                                    {1: 1e-12, 2: np.inf}])
def test_statistics_rejects_too_few_missing_or_garbled_errors(errors):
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
    assert [line.split()[1] for line in gate.splitlines() if line.startswith("Cw")] == list(offset.GATE_NETS)
    assert "Nxd" not in gate
    with pytest.raises(ngspice.SimulationError):
        offset.feedback_gate(NETLIST.replace("Nfml3b", "Nxx"))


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
    assert edges["starts"][-1] < edges["ref"][-1] < edges["stop"]
    assert np.diff(offset.windows(2)) == pytest.approx([offset.CYCLE] * 2)


def test_testbench_places_each_block_once():
    cells = offset.path_cells(NETLIST, seed=1)
    text, _ = offset.testbench(HEADER, cells, 0.39, [0.0, 0.0, 6e-12], 1)
    for name in ["refin", "pfd", "cp", "opamp", "injmux", "fbgate"]:
        assert sum(line.split()[-1] == name for line in text.splitlines() if line.startswith("x")) == 1
    assert "wrdata op.txt" not in text and ".nodeset" not in text and "gminsteps=0" in text
    guided, _ = offset.testbench(HEADER, cells, 0.39, [0.0, 0.0, 6e-12], 1, start={"rep": 0.39, "xcp.nup": 0.43},
                                 write_op=True)
    assert ".nodeset v(rep)=0.39 v(xcp.nup)=0.43" in guided and "wrdata op.txt all" in guided
    assert "gminsteps=0" in guided
    stepped, _ = offset.testbench(HEADER, cells, 0.39, [0.0, 0.0, 6e-12], 1, start={"rep": 0.39}, stepping=True)
    assert "gminsteps" not in stepped
    assert ".ic" not in guided


def test_testbench_forces_the_floating_nodes_only_while_the_operating_point_is_found():
    cells = offset.path_cells(NETLIST, seed=1)
    text, _ = offset.testbench(HEADER, cells, 0.39, [0.0, 6e-12], 1, held={"xpfd.rst_p": 0.67})
    assert ".ic v(xpfd.rst_p)=0.67" in text and " uic" not in text
    kept, _ = offset.testbench(HEADER, cells, 0.39, [0.0, 6e-12], 1, write_op=True)
    assert "wrdata waves.txt charge v(x) i(vmeter) v(xpfd.rst_p)" in kept


@pytest.mark.parametrize("code, pins", [(1, "tie_hi tie_lo tie_lo tie_lo"), (11, "tie_hi tie_hi tie_lo tie_hi"),
                                        (0, "tie_lo tie_lo tie_lo tie_lo"), (8, "tie_lo tie_lo tie_lo tie_hi")])
def test_testbench_ties_the_pump_code_lsb_first(code, pins):
    text, _ = offset.testbench(HEADER, offset.path_cells(NETLIST), 0.39, [0.0, 6e-12], code)
    pump = [line for line in text.splitlines() if line.startswith("xcp ")]
    assert pump == [f"xcp up upb dn dnb tie_lo tie_lo tie_lo {pins} icp vpre pump rep vbp vdd 0 cp"]
    with pytest.raises(ValueError):
        offset.blocks(16)


def test_blocks_load_every_signal_net_once():
    _, nets = offset.blocks(1)
    assert sorted(nets) == sorted(["ref_pad", "ref", "ref_pfd", "fb", "line", "x", "sel", "selb", "up", "upb", "dn",
                                   "dnb", "icp", "iamp", "vpre", "rep", "vbp"])


@pytest.mark.parametrize("process, code", [("TT", 1), ("SS", 10), ("FF", 0)])
def test_trim_code_follows_the_process(process, code):
    header = f".include /opt/pdk/asap7/models/ngspice/7nm_{process}.pm\n.temp 125\n"
    assert offset.trim_code(header) == code


@pytest.mark.parametrize("header", ["", ".temp 25\n", ".include /pdk/7nm_SF.pm\n",
                                    ".include /pdk/7nm_TT.pm\n.include /pdk/7nm_SS.pm\n"])
def test_trim_code_rejects_an_unknown_or_missing_process(header):
    with pytest.raises(ngspice.SimulationError):
        offset.trim_code(header)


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


def test_path_cells_mismatch_only_the_blocks_named():
    cells = offset.path_cells(NETLIST, seed=3, mismatched={"pfd"})
    devices = [line for line in cells.splitlines() if line.startswith("N")]
    assert [line.split()[0] for line in devices if "delvtrand=" in line] == ["Npfd1", "Npfd2"]
    assert [line for line in devices if line.startswith("Npfd")] == \
        [line for line in offset.path_cells(NETLIST, seed=3).splitlines() if line.startswith("Npfd")]
    gate = offset.path_cells(NETLIST, seed=3, mismatched={"fbgate"})
    assert sum("delvtrand=" in line for line in gate.splitlines()) == len(offset.GATE_DEVICES)
    with pytest.raises(ngspice.SimulationError):
        offset.path_cells(NETLIST, seed=3, mismatched={"selcnt"})



PUMP = PATH.replace("Ncp1 a b", "Nsrca a b").replace("Ncp2 a b", "Nswup a b")


@pytest.mark.parametrize("part, device", [("cp-sources", "Nsrca"), ("cp-switches", "Nswup")])
def test_path_cells_mismatch_one_part_of_the_pump(part, device):
    text = PUMP + SELCNT + BIAS
    cells = offset.path_cells(text, seed=3, mismatched={part})
    assert [line.split()[0] for line in cells.splitlines() if "delvtrand=" in line] == [device]
    whole = offset.path_cells(text, seed=3, mismatched={"cp"})
    assert [line for line in cells.splitlines() if line.startswith(device)] == \
        [line for line in whole.splitlines() if line.startswith(device)]


def test_path_cells_reject_a_block_with_its_part():
    with pytest.raises(ngspice.SimulationError):
        offset.path_cells(PUMP + SELCNT + BIAS, seed=3, mismatched={"cp", "cp-sources"})


def fake_runs(monkeypatch, charge):
    calls = []

    def simulate(header, cells, folder, name, point, offsets, trim, start=None, keep=False, held=None):
        calls.append(offsets)
        return dict(charges=[charge(shift) for shift in offsets])

    monkeypatch.setattr(offset, "simulate", simulate)
    monkeypatch.setattr(offset, "line_path", lambda *args: 45e-12)
    monkeypatch.setattr(offset, "ref_path", lambda *args: 40e-12)
    monkeypatch.setattr(offset, "path_cells", lambda text, seed=None, mismatched=None: "")
    return calls


NOMINAL = dict(zero=0.0, slope=40e-6, start={}, held={})


def kinked(zero, near=160e-6, far=70e-6, width=2e-12):
    """A charge that rises at near within width of its zero and at far beyond it, as the trimmed pump's does."""
    def charge(shift):
        distance = shift - zero
        inside = np.clip(distance, -width, width)
        return near * inside + far * (distance - inside)
    return charge


def test_seed_search_takes_a_zero_inside_the_pair_at_once(monkeypatch):
    calls = fake_runs(monkeypatch, lambda shift: 40e-6 * (shift - 2e-12))
    result = offset.seed_search("", "", "", 1, 0.4, 1, NOMINAL)
    assert result["zero"] == pytest.approx(2e-12)
    assert result["error"] == pytest.approx(40e-12 - 2e-12 - 45e-12)
    assert result["slope"] == pytest.approx(40e-6)
    assert calls == [[-offset.SPAN, offset.SPAN]] and result["searches"] == 1


def test_seed_search_moves_to_a_far_zero(monkeypatch):
    calls = fake_runs(monkeypatch, lambda shift: 40e-6 * (shift - 20e-12))
    result = offset.seed_search("", "", "", 1, 0.4, 1, NOMINAL)
    assert result["zero"] == pytest.approx(20e-12)
    assert result["error"] == pytest.approx(40e-12 - 20e-12 - 45e-12)
    assert len(calls) == 2


@pytest.mark.parametrize("zero", [9e-12, -9e-12, 14e-12, -14e-12])
def test_seed_search_brackets_a_kinked_charge_from_either_side(monkeypatch, zero):
    calls = fake_runs(monkeypatch, kinked(zero))
    result = offset.seed_search("", "", "", 1, 0.4, 1, dict(zero=0.0, slope=160e-6, start={}, held={}))
    assert len(calls) <= offset.SEARCHES
    low, high = calls[-1]
    assert low - offset.MARGIN <= result["zero"] <= high + offset.MARGIN
    assert result["zero"] == pytest.approx(zero, abs=0.6e-12)


def test_seed_search_follows_a_flat_charge_to_a_far_zero(monkeypatch):
    steep = kinked(0.0, near=50e-6, far=18e-6)
    calls = fake_runs(monkeypatch, lambda shift: steep(shift) - steep(-30e-12))
    result = offset.seed_search("", "", "", 1, 0.4, 1, dict(zero=0.0, slope=50e-6, start={}, held={}))
    assert result["zero"] == pytest.approx(-30e-12, abs=0.1e-12)
    assert len(calls) <= 4


def test_next_centre_steps_along_the_pair_and_at_most_the_wide_span():
    assert offset.next_centre([(0.0, 100e-18), (6e-12, 220e-18)], [0.0, 6e-12], [100e-18, 220e-18], 50e-6) == \
        pytest.approx(3e-12 - 160e-18 / 20e-6)
    assert offset.next_centre([(0.0, -100e-18), (6e-12, -40e-18)], [0.0, 6e-12], [-100e-18, -40e-18], 50e-6) == \
        pytest.approx(3e-12 + 70e-18 / 10e-6)
    far = offset.next_centre([(0.0, 1000e-18), (6e-12, 1006e-18)], [0.0, 6e-12], [1000e-18, 1006e-18], 50e-6)
    assert far == pytest.approx(3e-12 - offset.NOMINAL_SPAN)
    falling = offset.next_centre([(0.0, 130e-18), (6e-12, 70e-18)], [0.0, 6e-12], [130e-18, 70e-18], 50e-6)
    assert falling == pytest.approx(3e-12 - 100e-18 / 50e-6)


def test_next_centre_interpolates_between_charges_of_both_signs():
    points = [(-3e-12, -300e-18), (3e-12, -100e-18), (9e-12, 500e-18), (15e-12, 900e-18)]
    assert offset.next_centre(points, [9e-12, 15e-12], [500e-18, 900e-18], 40e-6) == pytest.approx(4e-12)
    assert offset.next_centre(points[::-1], [9e-12, 15e-12], [500e-18, 900e-18], 40e-6) == pytest.approx(4e-12)


def test_next_centre_rejects_a_charge_that_falls_with_the_offset():
    points = [(-3e-12, 300e-18), (3e-12, -100e-18)]
    with pytest.raises(MeasurementError):
        offset.next_centre(points, [-3e-12, 3e-12], [300e-18, -100e-18], 40e-6)


def test_seed_search_fails_on_a_flat_charge(monkeypatch):
    calls = fake_runs(monkeypatch, lambda shift: -500e-18)
    with pytest.raises(MeasurementError, match="seed1"):
        offset.seed_search("", "", "", 1, 0.4, 1, NOMINAL)
    assert len(calls) == offset.SEARCHES


def test_seed_search_fails_on_a_falling_charge(monkeypatch):
    fake_runs(monkeypatch, lambda shift: -40e-6 * (shift - 20e-12))
    with pytest.raises(MeasurementError):
        offset.seed_search("", "", "", 1, 0.4, 1, NOMINAL)


def test_seed_search_fails_on_a_missing_charge(monkeypatch):
    fake_runs(monkeypatch, lambda shift: np.nan)
    with pytest.raises(MeasurementError):
        offset.seed_search("", "", "", 1, 0.4, 1, NOMINAL)


def test_ref_bench_keeps_the_line_edge_out():
    text, edges = offset.ref_bench(HEADER, offset.path_cells(NETLIST))
    instances = [line for line in text.splitlines() if line.startswith("x") and not line.startswith("xsrc")]
    assert instances == ["xrefin ref_pad ref ref_pfd vdd 0 refin", "xmux tie_lo ref sel selb x vdd 0 injmux"]
    assert "vline" not in text and len(edges["starts"]) == 2 and "gminsteps=0" in text
    assert "gminsteps" not in offset.ref_bench(HEADER, offset.path_cells(NETLIST), stepping=True)[0]
    assert "method=gear" in offset.ref_bench(HEADER, offset.path_cells(NETLIST), method="gear")[0]


def test_run_tried_goes_through_the_retries_in_order(monkeypatch):
    tried = []

    def run(deck, folder, name, stop=None):
        tried.append(deck)
        if len(tried) < 3:
            raise ngspice.SimulationError("Timestep too small")

    monkeypatch.setattr(ngspice, "run", run)
    edges = offset.run_tried("", "x", lambda stepping=False, method="trap": (f"{stepping} {method}", {"stop": 1e-9}))
    assert edges == {"stop": 1e-9}
    assert tried == ["False trap", "False gear", "True trap"]


def test_run_tried_fails_when_every_retry_fails(monkeypatch):
    def run(deck, folder, name, stop=None):
        raise ngspice.SimulationError(deck)

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError, match="True gear"):
        offset.run_tried("", "x", lambda stepping=False, method="trap": (f"{stepping} {method}", {"stop": 1e-9}))


def test_simulate_compares_the_cycles_after_the_warm_up(monkeypatch, tmp_path):
    offsets = [3e-12, 9e-12]
    cycles = [offsets[0]] * offset.WARM_UP + offsets
    waves, edges = waves_for(cycles, zero=5e-12, slope=40e-6, ref_path=46e-12)
    first = edges["starts"][0] + 60e-12
    waves["charge"] = waves["charge"] + 500e-18 * (waves["time"] >= first)
    built = []

    def run_tried(folder, name, build):
        built.append(build)
        return edges

    monkeypatch.setattr(offset, "run_tried", run_tried)
    monkeypatch.setattr(offset, "read_waveforms", lambda path, probes: waves)
    result = offset.simulate("", "", tmp_path, "run", 0.4, offsets, 1)
    assert result["charges"] == pytest.approx([-80e-18, 160e-18], abs=1e-21)
    assert len(built) == 1

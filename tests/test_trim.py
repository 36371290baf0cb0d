import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump  # noqa: E402
import trim  # noqa: E402
from jalousie import ngspice  # noqa: E402

ICP = 39.2e-6
ACQUISITION = 306e-9


def ideal(errors=None, idle=-0.05e-9, replica=0.1e-3, mismatch=0.0, acquisition=None):
    """Rows of a pump that meets (3 + code)/4 exactly, with errors[(code, side)] as fractions added."""
    errors = errors or {}
    acquisition = acquisition or {}
    rows = {}
    for code in trim.CODES:
        for point in trim.POINTS:
            slope = 1 + 0.02 * (point - 0.40)
            up = ICP * trim.nominal(code) * slope * (1 + errors.get((code, "up"), 0.0) + mismatch)
            down = ICP * trim.nominal(code) * slope * (1 + errors.get((code, "dn"), 0.0))
            row = {"up": up, "dn": down, "idle": idle, "replica": replica}
            if code in trim.ACQUISITION_CODES:
                row |= {"acq_up": ACQUISITION * (1 + acquisition.get((code, "acq_up"), 0.0)),
                        "acq_dn": ACQUISITION * (1 + acquisition.get((code, "acq_dn"), 0.0))}
            rows[(code, point)] = row
    return rows


def test_ideal_pump_known_answer():
    figures = trim.figures(ideal())
    assert figures["ratio_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["match_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["acquisition_change_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["replica_mv"] == pytest.approx(0.1)
    assert figures["idle_na"] == pytest.approx(0.05)
    assert figures["icp_code1_ua"] == pytest.approx(39.2)
    assert figures["span"] == pytest.approx(6.0)


def test_ratio_error_and_a_doubled_code():
    assert trim.figures(ideal({(7, "up"): 0.02}))["ratio_error_pct"] == pytest.approx(2.0)
    assert trim.figures(ideal({(15, "dn"): 1.0}))["ratio_error_pct"] == pytest.approx(100.0)


def test_reference_code_error_moves_every_ratio():
    # code 1 low by 2 % makes every other code read about 2 % high
    assert trim.figures(ideal({(1, "up"): -0.02}))["ratio_error_pct"] == pytest.approx(100 * (1 / 0.98 - 1))


@pytest.mark.parametrize("first, second", [((3, -0.025), (12, 0.01)), ((3, 0.01), (12, -0.025))])
def test_worst_ratio_in_both_orders(first, second):
    errors = {(first[0], "up"): first[1], (second[0], "up"): second[1]}
    assert trim.figures(ideal(errors))["ratio_error_pct"] == pytest.approx(2.5)


def test_match_and_its_sign():
    # up against down over their mean
    assert trim.figures(ideal(mismatch=0.004))["match_pct"] == pytest.approx(0.4 / 1.002)
    assert trim.figures(ideal(mismatch=-0.004))["match_pct"] == pytest.approx(0.4 / 0.998)


@pytest.mark.parametrize("change", [{(15, "acq_up"): 0.03, (15, "acq_dn"): -0.01}, {(15, "acq_up"): -0.01, (15, "acq_dn"): 0.03}])
def test_acquisition_change_in_both_orders(change):
    assert trim.figures(ideal(acquisition=change))["acquisition_change_pct"] == pytest.approx(3.0)


def test_missing_case_fails():
    rows = ideal()
    del rows[(9, 0.46)]
    with pytest.raises(ValueError, match="no result"):
        trim.figures(rows)


def test_missing_acquisition_fails():
    rows = ideal()
    del rows[(15, 0.40)]["acq_up"]
    with pytest.raises(ValueError, match="acquisition"):
        trim.figures(rows)


def test_swapped_sign_fails():
    rows = ideal()
    rows[(4, 0.34)]["dn"] = -rows[(4, 0.34)]["dn"]
    with pytest.raises(ValueError, match="not positive"):
        trim.figures(rows)


def test_by_case_signs_and_acquisition():
    cases = [(0, 0.34), (15, 0.34), (1, 0.34)]
    found = {"up": [30e-6, 180e-6, 40e-6], "dn": [-30e-6, -180e-6, -40e-6], "idle": [-1e-11, -2e-11, -1e-11],
             "vrep": [0.3402, 0.3401, 0.3399], "acq_up": [3e-7, 3.1e-7, None], "acq_dn": [-3e-7, -3e-7, None]}
    rows = trim.by_case(cases, found)
    assert rows[(15, 0.34)]["dn"] == pytest.approx(180e-6)
    assert rows[(0, 0.34)]["replica"] == pytest.approx(0.2e-3)
    assert rows[(15, 0.34)]["acq_up"] == pytest.approx(3.1e-7 + 2e-11)
    assert rows[(15, 0.34)]["acq_dn"] == pytest.approx(3e-7 - 2e-11)
    assert "acq_up" not in rows[(1, 0.34)]
    with pytest.raises(ValueError, match="twice"):
        trim.by_case([(0, 0.34), (0, 0.34)], {name: values[:2] for name, values in found.items()})


def test_sweep_order_switches_one_group_a_step():
    assert sorted(trim.SWEEP_ORDER) == list(trim.CODES)
    for first, second in zip(trim.SWEEP_ORDER, trim.SWEEP_ORDER[1:]):
        assert bin(first ^ second).count("1") == 1


def test_trim_levels():
    assert pump.trim_levels(5).split("\n") == ["vtrim0 trim0 0 {vdd}", "vtrim1 trim1 0 {0}", "vtrim2 trim2 0 {vdd}",
                                               "vtrim3 trim3 0 {0}"]
    for code in (-1, 16):
        with pytest.raises(ValueError):
            pump.trim_levels(code)


def test_schedule():
    assert pump.schedule("x", "n", [0.4]) == "vx n 0 0.4"
    assert pump.schedule("x", "n", [0.0, 0.7]) == "bx n 0 v = pwl(v(case), 0, 0, 1, 0.7)"


def write(path, rows, header="v-sweep i(vctrl) v(vrep)"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_table_reads_its_cases(tmp_path):
    rows = [[3 + k, 1e-6 * k, 0.4 + k] for k in range(3)]
    write(tmp_path / "a.txt", rows)
    assert pump.table(tmp_path / "a.txt", 2, 3, 3) == [[0.0, 1e-6, 2e-6], [0.4, 1.4, 2.4]]


@pytest.mark.parametrize("rows", [
    [[3 + k, 1e-6, 0.4] for k in range(2)],
    [[3 + k, 1e-6, 0.4] for k in (0, 2, 1)],
    [[0 + k, 1e-6, 0.4] for k in range(3)],
    [[3, 1e-6, 0.4], [4, 1e-6], [5, 1e-6, 0.4]],
])
def test_table_rejects_short_shifted_or_reordered(tmp_path, rows):
    write(tmp_path / "a.txt", rows)
    with pytest.raises(ngspice.SimulationError):
        pump.table(tmp_path / "a.txt", 2, 3, 3)


@pytest.mark.parametrize("text", ["v-sweep i(vctrl)\n0 1e-6\n1 nonsense\n", "v-sweep i(vctrl)\n0 1e-6\n1 nan\n", ""])
def test_table_rejects_garbled(tmp_path, text):
    (tmp_path / "a.txt").write_text(text)
    with pytest.raises(ngspice.SimulationError):
        pump.table(tmp_path / "a.txt", 1, 0, 2)


def test_table_rejects_missing(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        pump.table(tmp_path / "missing.txt", 1, 0, 2)

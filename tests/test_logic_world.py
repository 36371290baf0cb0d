import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import logic_cases  # noqa: E402
from logic_world import TOGGLE_CYCLES, synthetic_parameters, toggles  # noqa: E402


def run_toggles(per_period, periods, accumulated=0.0):
    count = 0
    for _ in range(periods):
        fractions, accumulated = toggles(accumulated, per_period)
        assert fractions == sorted(fractions)
        assert all(0 < fraction <= 1 for fraction in fractions)
        count += len(fractions)
    return count, accumulated


@pytest.mark.parametrize("per_period, periods, expected", [(18, 8, 36), (16, 10, 40), (14, 8, 28)])
def test_toggles_carry_the_fraction(per_period, periods, expected):
    count, accumulated = run_toggles(per_period, periods)
    assert count == expected
    assert accumulated == pytest.approx(0.0, abs=1e-9) or accumulated == pytest.approx(TOGGLE_CYCLES)


def test_toggles_follow_a_one_percent_offset():
    count, _ = run_toggles(18 * 1.01, 1024)
    assert abs(count / 2 - 128 * 18 * 1.01) <= 1


def test_toggles_even_inside_the_period():
    fractions, _ = toggles(2.0, 16.0)
    assert fractions == pytest.approx([2 / 16, 6 / 16, 10 / 16, 14 / 16])


def test_unreachable_tables_are_out_of_reach():
    parameters = synthetic_parameters()
    goal = 16 * parameters.f_ref
    fast = logic_cases.unreachable(parameters, 16, True)
    slow = logic_cases.unreachable(parameters, 16, False)
    assert min(min(row) for row in fast.frequency) >= 1.10 * goal * 0.9999
    assert max(max(row) for row in slow.frequency) <= 0.90 * goal * 1.0001
    assert fast.frequency[0][0] > fast.frequency[15][0]


def test_scaled_table_leaves_the_error_at_the_band():
    parameters = synthetic_parameters()
    band = logic_cases.nearest_band(parameters, 18)
    factor = 18 * parameters.f_ref * 0.98 / parameters.ring_frequency(band, parameters.vpre)
    table = logic_cases.scaled(parameters, factor)
    assert table.ring_frequency(band, table.vpre) / (18 * table.f_ref) == pytest.approx(0.98)
    assert parameters.frequency[band][0] != table.frequency[band][0]


def test_bench_refuses_missing_parameters(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.full(tmp_path, tmp_path / "missing.json")


def test_synthesis_check_catches_a_latch(tmp_path):
    (tmp_path / "rtl").mkdir()
    for source in (ROOT / "rtl").glob("*.sv"):
        (tmp_path / "rtl" / source.name).write_text(source.read_text())
    top = tmp_path / "rtl" / "mdll_ctrl.sv"
    text = top.read_text().replace("endmodule", "  logic held;\n  always_latch if (rst_n) held = early;\n"
                                   "  assign unused_held = held;\nendmodule")
    top.write_text(text.replace("output logic        mon_err", "output logic        mon_err,\n"
                                "  output logic        unused_held"))
    with pytest.raises(logic.BenchError):
        logic.synthesise(tmp_path, root=tmp_path)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_corner_tables_load_with_their_leakage(corner):
    table = logic_cases.corner_parameters(corner)
    hot = logic_cases.corner_parameters(corner, leakage=logic_cases.SLOW_LEAKAGE)
    assert len(table.frequency) == 16
    assert abs(table.leakage) < 1e-9
    assert hot.leakage == -20e-9
    assert hot.frequency == table.frequency


def test_corner_cold_starts_are_cases():
    for corner in ("ss", "ff"):
        for mult in (14, 16, 18):
            assert hasattr(logic_cases, f"cold_start_{corner}_{mult}")
    assert hasattr(logic_cases, "hot_leakage_ss")

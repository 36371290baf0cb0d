import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402
from jalousie import ngspice  # noqa: E402

LOW = crossings.Row("range_high", "line.fmax_ghz", 4.6, None)
HIGH = crossings.Row("range_low", "line.fmin_ghz", None, 3.4)
BOTH = crossings.Row("static_error", "loop.static_error_ps", -5, 5)
OVERLAP = crossings.Row("band_overlap", "line.overlap_pct", 3, None)
LIMITS = {"line.fmax_ghz": [LOW], "line.fmin_ghz": [HIGH], "line.overlap_pct": [OVERLAP]}

OUTPUT = """preset level 0.4012 V, tail feed 3.100 uA (bias block, schematic)
band 5 for N = 14: nominal ring 3.512 GHz, clk_out 50.010 %
cpu time 41 s
fmin_ghz = 2.0512
fmax_ghz = 5.1200
overlap_pct = 47.00
"""


def result(text, code=0, bench="line"):
    figures, garbled = crossings.parse(bench, text)
    return crossings.Result("ss_cold", bench, code, 1.0, figures, garbled, "exit 1: stopped" if code else "")


def statuses(verdicts):
    return {verdict.figure.split(" ")[0]: verdict.status for verdict in verdicts}


# headers

def test_slow_cold_header():
    text = crossings.header(crossings.corners()["ss"], {"temp": -40})
    assert text.splitlines() == [".include /opt/pdk/asap7/models/ngspice/7nm_SS.pm", ".temp -40", ".param vdd=0.665",
                                 ".param rscale=1.2", ".param cscale=1.2", ".param cwire=0.15f"]


def test_fast_hot_low_supply_header():
    text = crossings.header(crossings.corners()["ff"], {"temp": 125, "vdd": 0.665})
    assert "7nm_FF.pm" in text and ".temp 125\n" in text
    assert ngspice.vdd(text) == 0.665
    assert ".param rscale=0.8\n" in text and ".param cscale=0.8\n" in text


def test_passive_crossing_keeps_corner_temperature_and_wire():
    text = crossings.header(crossings.corners()["ss"], {"rscale": 0.8, "cscale": 0.8})
    assert ".temp 125\n" in text and ngspice.vdd(text) == 0.665
    assert ".param rscale=0.8\n" in text and ".param cscale=0.8\n" in text
    assert ngspice.wire_scaled(text, "1") == text


def test_every_crossing_moves_away_from_its_corner():
    known = crossings.corners()
    for base, changes in crossings.CROSSINGS.values():
        assert crossings.header(known[base], changes) != crossings.header(known[base], {})


def test_unknown_change_fails():
    with pytest.raises(ValueError, match="wire"):
        crossings.header(crossings.corners()["tt"], {"wire": 2})


# parsing

def test_figures_are_read_and_other_lines_ignored():
    figures, garbled = crossings.parse("line", OUTPUT)
    assert figures == {"line.fmin_ghz": 2.0512, "line.fmax_ghz": 5.12, "line.overlap_pct": 47.0}
    assert garbled == {}


def test_bench_prefix_is_not_doubled():
    figures, _ = crossings.parse("refdet", "refdet.timeout_ns = 12.5\nrecovery_ns = -0.25\n")
    assert figures == {"refdet.timeout_ns": 12.5, "refdet.recovery_ns": -0.25}


@pytest.mark.parametrize("value", ["3.2 GHz", "nan", "inf", ""])
def test_garbled_value_is_kept_as_text(value):
    figures, garbled = crossings.parse("line", f"fmin_ghz = {value}\n")
    assert figures == {} and garbled == {"line.fmin_ghz": value}


# judging

@pytest.mark.parametrize("value, row, status", [
    (4.7, LOW, "met"), (4.5, LOW, "missed"), (4.6, LOW, "met"),
    (3.3, HIGH, "met"), (3.5, HIGH, "missed"), (3.4, HIGH, "met"),
    (4.9, BOTH, "met"), (-4.9, BOTH, "met"), (5.1, BOTH, "missed"), (-5.1, BOTH, "missed"),
])
def test_judge_both_directions(value, row, status):
    assert crossings.judge(value, row) == status


def test_rows_met_and_missed():
    text = OUTPUT.replace("fmin_ghz = 2.0512", "fmin_ghz = 3.5").replace("overlap_pct = 47.00", "overlap_pct = 2.5")
    assert statuses(crossings.verdicts(result(text), LIMITS)) == {
        "line.fmin_ghz": "missed", "line.fmax_ghz": "met", "line.overlap_pct": "missed"}


def test_missing_figure_is_not_a_pass():
    text = OUTPUT.replace("fmax_ghz = 5.1200\n", "")
    assert statuses(crossings.verdicts(result(text), LIMITS))["line.fmax_ghz"] == "missing"


def test_garbled_figure_is_not_a_pass():
    text = OUTPUT.replace("fmax_ghz = 5.1200", "fmax_ghz = 5.1.2")
    verdicts = crossings.verdicts(result(text), LIMITS)
    assert statuses(verdicts)["line.fmax_ghz"] == "garbled"


def test_garbled_figure_without_row_is_not_a_pass():
    verdicts = crossings.verdicts(result(OUTPUT + "kd_ps_per_v = x\n"), LIMITS)
    assert statuses(verdicts)["line.kd_ps_per_v"] == "garbled"


def test_failed_bench_fails_every_row_despite_printed_figures():
    verdicts = crossings.verdicts(result(OUTPUT, code=1), LIMITS)
    assert set(statuses(verdicts).values()) == {"failed"} and len(verdicts) == 3


def test_failed_bench_without_rows_is_listed():
    verdicts = crossings.verdicts(result("timeout_ns = 63\n", code=1, bench="refdet"), LIMITS)
    assert [(verdict.figure, verdict.status) for verdict in verdicts] == [("(bench run)", "failed")]


def test_figure_without_row_is_listed_unjudged():
    verdicts = crossings.verdicts(result("timeout_ns = 63\n", bench="refdet"), LIMITS)
    listed = [(verdict.figure, verdict.value, verdict.status) for verdict in verdicts]
    assert listed == [("refdet.timeout_ns", "63", "no row")]


def test_rows_of_the_limits_file():
    limits = crossings.rows()
    assert limits["line.fmin_ghz"] == [crossings.Row("range_low", "line.fmin_ghz", None, 3.4)]
    assert limits["duty.min_pct"] == [crossings.Row("duty_low", "duty.min_pct", 47, None)]
    assert [row.name for row in limits["loop.spur_dbc"]] == ["spur"]


# runs

def test_bench_exiting_non_zero_is_failed(tmp_path):
    script = tmp_path / "bench.py"
    script.write_text("import os, sys\nprint('fmin_ghz = 2.0')\nprint(os.environ['SIGNOFF_HEADER'])\n"
                      "sys.exit('line: the transient stopped short')\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n")
    done = crossings.run("ss_cold", "line", [sys.executable, str(script)], header, tmp_path)
    assert done.code == 1
    assert done.error == "exit 1: line: the transient stopped short"
    assert str(header) in (tmp_path / "line.out").read_text()
    assert statuses(crossings.verdicts(done, LIMITS)) == {
        "line.fmin_ghz": "failed", "line.fmax_ghz": "failed", "line.overlap_pct": "failed"}


def test_bench_run_clears_outer_settings(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("JALOUSIE_WIRE", "2")
    script = tmp_path / "bench.py"
    script.write_text("import os\nprint('temp_set =', int('SIGNOFF_TEMP' in os.environ))\n"
                      "print('wire_set =', int('JALOUSIE_WIRE' in os.environ))\n"
                      "print('dir_ok =', int(os.environ['SIGNOFF_DIR'].endswith('/bias')))\n")
    done = crossings.run("ss_cold", "bias", [sys.executable, str(script)], tmp_path / "header.spice", tmp_path)
    assert done.code == 0 and done.error == ""
    assert done.figures == {"bias.temp_set": 0, "bias.wire_set": 0, "bias.dir_ok": 1}

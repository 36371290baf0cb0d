import pytest

from jalousie import ngspice

HEADER = ".include models.pm\n.temp 25\n.param vdd=0.7\n.param cwire=0.15f\n.param cscale=1.0\n"


def test_doubles_the_wire_load_only():
    doubled = ngspice.wire_scaled(HEADER, "2")
    assert ".param cwire=0.3f" in doubled
    assert doubled.replace(".param cwire=0.3f", ".param cwire=0.15f") == HEADER


def test_factor_one_leaves_the_header():
    assert ngspice.wire_scaled(HEADER, "1") == HEADER


def test_header_of_a_corner_follows_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("JALOUSIE_WIRE", "2")
    assert ".param cwire=0.3f" in ngspice.header("ss")
    monkeypatch.setenv("JALOUSIE_WIRE", "1")
    assert ".param cwire=0.15f" in ngspice.header("ss")


@pytest.mark.parametrize("factor", ["two", "", "0", "-1"])
def test_garbled_factor_fails(factor):
    with pytest.raises(ngspice.SimulationError):
        ngspice.wire_scaled(HEADER, factor)


@pytest.mark.parametrize("text", [HEADER.replace(".param cwire=0.15f\n", ""),
                                  HEADER + ".param cwire=0.2f\n",
                                  HEADER.replace("0.15f", "0.15p")])
def test_missing_or_doubtful_wire_load_fails(text):
    with pytest.raises(ngspice.SimulationError):
        ngspice.wire_scaled(text, "2")


def test_header_at_another_supply_and_temperature(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = ngspice.header("ff", temp=125, vdd=0.665)
    assert ".param vdd=0.665\n" in text and ".temp 125\n" in text
    assert "7nm_FF.pm" in text and ".param rscale=0.8" in text
    assert ngspice.vdd(ngspice.header("ff")) == 0.735

import pytest

from mercer import sim


def test_locked_corners_are_read():
    corners = sim.corners()
    assert set(corners) == {"tt", "ss_hot", "ff_cold"}
    assert corners["ss_hot"].vdd == pytest.approx(1.71)
    assert corners["ff_cold"].temp == pytest.approx(-20)
    assert corners["ss_hot"].param("coil_l_scale") == pytest.approx(1.03)


def test_header_swaps_passive_corner(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    text = sim.header(sim.corners()["ss_hot"])
    assert "res_high" in text and "res_nom" not in text
    assert ".temp 100" in text and ".param vdd=1.71" in text
    assert ".param coil_l_scale=1.03" in text


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("MERCER_CORNER", "nokit")
    with pytest.raises(sim.SimulationError):
        sim.corner()


def test_values_drop_failed_measures():
    log = "freq = 3.2e9\nwidth = failed\nwidth = 1e-9\nwidth = failed\n"
    assert sim.values(log) == {"freq": 3.2e9}


def test_values_read_measures_with_their_windows():
    log = "tper = 3.125e-10 targ= 1.2e-08 trig= 1.16875e-08\nduty = 0.5 from= 1e-09 to= 2e-09\n"
    assert sim.values(log) == {"tper": 3.125e-10, "duty": 0.5}

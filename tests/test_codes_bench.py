import json

import numpy as np
import pytest

from mercer import sim
from mercer.bench import character, codes, pfdcp
from mercer.logic import loop_codes


# FAKE MEASUREMENTS
# Each figure carries its code, vctrl and temperature, so a figure filed under the wrong one shows.

def own_zero(code, point):
    return (10 + code + 10 * point) * 1e-12


def static_phase_error(points, folder=None, details=False, gain=False, serial=False, code=None):
    assert details and gain and serial and len(points) == 1
    zero = own_zero(code, points[0])
    samples = [(zero - 1e-12, -1.0), (zero + 1e-12, 1.0)]
    return points, [zero], [1e-3], [samples], [(code + 1) * 60e-6 + points[0] * 10e-6]


def pump_currents(points, folder=None, code=None):
    points = np.asarray(points)
    return points, (code + 1) * 75e-6 + 0 * points, (code + 1) * 77e-6 + 0 * points


def filter_impedance(place, band, vlock, rsel_codes, temperature):
    assert band == codes.FILTER_BAND and list(rsel_codes) == list(range(8))
    return {code: (27.0 if temperature is None else temperature, vlock) for code in rsel_codes}


def filter_figures(impedances):
    return {code: (17e3 + 5e3 * code + 10 * temperature + 2e3 * vlock, 10e-12, 1e-12, 0.4e6, 4e6)
            for code, (temperature, vlock) in impedances.items()}


def gain_at(point, guess, place, code, temperature=None, steps=character.GAIN_STEPS):
    assert guess == pytest.approx(own_zero(code, point)), "the guess is the zero of the same code and point"
    return (code + 1) * 50e-6 + temperature * 1e-7, guess + 2e-12


@pytest.fixture
def faked(monkeypatch):
    monkeypatch.setattr(pfdcp, "static_phase_error", static_phase_error)
    monkeypatch.setattr(pfdcp, "pump_currents", pump_currents)
    monkeypatch.setattr(character, "filter_impedance", filter_impedance)
    monkeypatch.setattr(character, "filter_figures", filter_figures)
    monkeypatch.setattr(character, "gain_at", gain_at)
    monkeypatch.setenv("MERCER_JOBS", "2")
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "MERCER_AT"):
        monkeypatch.delenv(name, raising=False)


@pytest.mark.parametrize("corner, others", [("tt", ["-20", "100"]), ("ss_hot", ["-20"]), ("ff_cold", ["100"])])
def test_every_candidate_code_is_measured_at_both_temperature_ends(faked, monkeypatch, tmp_path, corner, others):
    monkeypatch.setenv("MERCER_CORNER", corner)
    contents, times = codes.measure_codes(tmp_path, (3, 6))
    own = codes.label(sim.corners()[corner].temp)
    window = contents["window_v"]
    assert window == pytest.approx(list(pfdcp.window(contents["vdd"], 5)))
    assert sorted(contents["icp"]) == ["3", "6"] and sorted(contents["filters"]) == sorted(others + [own])
    fitted = contents["filter_vctrl_v"]
    assert len(fitted) == 17 and fitted[0] == pytest.approx(window[0]) and fitted[-1] == pytest.approx(window[-1])
    assert np.diff(fitted) == pytest.approx([0.05] * 16)
    for code in (3, 6):
        found = contents["icp"][str(code)]
        assert found["pump_up_a"] == pytest.approx([(code + 1) * 75e-6] * len(contents["pump_vctrl"]))
        assert found["pump_dn_a"] == pytest.approx([(code + 1) * 77e-6] * len(contents["pump_vctrl"]))
        assert found["charge_gain_a"][own] == pytest.approx([(code + 1) * 60e-6 + point * 10e-6 for point in window])
        assert found["zero_skew_s"][own] == pytest.approx([own_zero(code, point) for point in window])
        for where in others:
            assert found["charge_gain_a"][where] == pytest.approx([(code + 1) * 50e-6 + float(where) * 1e-7] * 5)
            assert found["zero_skew_s"][where] == pytest.approx([own_zero(code, point) + 2e-12 for point in window])
    for where in others:
        fits = contents["filters"][where]["5"]
        assert [fit[0] for fit in fits] == pytest.approx([42e3 + 10 * float(where) + 2e3 * vctrl for vctrl in fitted])
    assert contents["filters"][own]["2"][0][0] == pytest.approx(27e3 + 270 + 2e3 * fitted[0]), "no .temp line"
    assert set(times) == {"own_temperature", "other_temperatures"}


def test_the_bench_writes_its_file_and_prints_each_figure(faked, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("MERCER_CORNER", "ss_hot")
    assert codes.main() == 0
    contents = json.loads((tmp_path / loop_codes.CODES_FILE).read_text())
    assert sorted(contents["icp"]) == [str(code) for code in codes.CANDIDATES]
    printed = capsys.readouterr().out
    assert "# icp 6 at 1.255 V, -20 C: charge gain 348.0 uA, 0.654 of the mean DC current" in printed
    assert "# rsel 7 at 1.255 V, -20 C: R 54.31 kohm" in printed
    assert printed.count("pump_gain_icp3 = ") == 10


def test_a_failed_measurement_fails_the_bench_and_writes_no_file(faked, monkeypatch, tmp_path):
    def failing(*arguments, **keywords):
        raise character.measure.MeasureError("the charge gain found no zero")

    monkeypatch.setattr(character, "gain_at", failing)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("MERCER_CORNER", "ff_cold")
    assert codes.main() == 1
    assert not (tmp_path / loop_codes.CODES_FILE).exists()


def test_the_candidates_hold_the_reset_code():
    assert loop_codes.ICP_CODE in codes.CANDIDATES

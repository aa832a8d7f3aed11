import math

import numpy as np
import pytest

from mercer import measure
from mercer.bench import spur

PERIOD = 10e-9


def _ripple(amplitude, phase=0.3, drift=2e-3, start=2e-9, cycles=3, points=20000):
    moments = np.sort(np.concatenate([np.linspace(0, start + cycles * PERIOD, points), [start]]))
    glitch = 5e-3 * np.exp(-((moments % PERIOD) - 1e-9) ** 2 / 1e-21)
    value = (0.9 + drift * moments / PERIOD + amplitude * np.cos(2 * np.pi * moments / PERIOD + phase)
             + 3 * amplitude * np.cos(4 * np.pi * moments / PERIOD) + glitch)
    return moments, value


# RIPPLE

@pytest.mark.parametrize("amplitude", [1e-3, 17.9e-3])
def test_ripple_amplitude_of_a_known_fundamental(amplitude):
    moments, value = _ripple(amplitude)
    glitch = 2 * 5e-3 * math.sqrt(np.pi * 1e-21) / PERIOD  # fundamental of the narrow Gaussian glitch
    found = spur.ripple_amplitude(moments, value, PERIOD, 2e-9, 3)
    assert found == pytest.approx(abs(amplitude * np.exp(0.3j) + glitch * np.exp(-2j * np.pi * 1e-9 / PERIOD)),
                                  rel=1e-3)


def test_ripple_amplitude_ignores_drift_and_harmonics():
    moments, value = _ripple(2e-3)
    _, flat = _ripple(2e-3, drift=0.0)
    assert spur.ripple_amplitude(moments, value, PERIOD, 2e-9, 3) == pytest.approx(
        spur.ripple_amplitude(moments, flat, PERIOD, 2e-9, 3), rel=1e-6)


def test_ripple_amplitude_needs_the_whole_window():
    moments, value = _ripple(1e-3, cycles=2)
    with pytest.raises(measure.MeasureError):
        spur.ripple_amplitude(moments, value, PERIOD, 2e-9, 3)


def test_ripple_amplitude_refuses_garbled_waveforms():
    moments, value = _ripple(1e-3)
    value[100] = np.nan
    with pytest.raises(measure.MeasureError):
        spur.ripple_amplitude(moments, value, PERIOD, 2e-9, 3)
    with pytest.raises(measure.MeasureError):
        spur.ripple_amplitude(moments[::-1], value[::-1], PERIOD, 2e-9, 3)


# SIDEBAND

def test_sideband_of_the_planned_ripple():
    assert spur.sideband_dbc(17.9e-3, 63e6, 100e6) == pytest.approx(-45.0, abs=0.05)


def test_sideband_grows_6_db_for_twice_the_ripple_or_gain():
    base = spur.sideband_dbc(2e-3, 50e6, 100e6)
    assert spur.sideband_dbc(4e-3, 50e6, 100e6) == pytest.approx(base + 20 * math.log10(2), abs=0.01)
    assert spur.sideband_dbc(2e-3, 100e6, 100e6) == pytest.approx(base + 20 * math.log10(2), abs=0.01)
    assert spur.sideband_dbc(2e-3, 50e6, 200e6) == pytest.approx(base - 20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("amplitude, kvco", [(0.0, 50e6), (-1e-3, 50e6), (1e-3, 0.0), (float("nan"), 50e6),
                                             (1.0, 500e6)])
def test_sideband_refuses_bad_inputs(amplitude, kvco):
    with pytest.raises(ValueError):
        spur.sideband_dbc(amplitude, kvco, 100e6)


def test_known_ripple_gives_the_known_sideband():
    moments = np.linspace(0, 32e-9, 40001)
    value = 0.9 + 1e-3 * moments / PERIOD + 17.9e-3 * np.sin(2 * np.pi * moments / PERIOD)
    amplitude = spur.ripple_amplitude(moments, value, PERIOD, 2e-9, 3)
    assert spur.sideband_dbc(amplitude, 63e6, 100e6) == pytest.approx(-45.0, abs=0.05)

import re

import pytest

from mercer import ROOT, sim
from mercer.bench import deck, pfdcp, quad, vco

VECTOR = re.compile(r"\b([vi])\(([\w.#]+)\)", re.I)


def saved(text):
    """Vectors named on the .save lines of a deck, continuation lines included."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    return {match.group(0).lower() for line in lines if line.lower().startswith(".save ")
            for match in VECTOR.finditer(line)}


def used(text):
    """Vectors that meas, let and wrdata lines read."""
    lines = [line for line in text.split("\n") if re.match(r"\s*(meas|let|wrdata)\b", line)]
    return {match.group(0).lower() for line in lines for match in VECTOR.finditer(line)}


class _Recorder:
    name = "recorder"

    def __init__(self):
        self.text = []

    def command(self, text):
        self.text.append(text)
        return ""


def test_the_pfdcp_deck_saves_what_each_measure_reads(monkeypatch):
    monkeypatch.setattr(sim, "corner", lambda: sim.Corner("tt", "tt", 1.8, 27))
    recorder = _Recorder()
    with pytest.raises(sim.SimulationError):
        pfdcp._transient(recorder, 0.0, pfdcp.sample_times())
    with pytest.raises(sim.SimulationError):
        pfdcp.pump_charge(recorder, 0.0)
    needed = used("\n".join(recorder.text)) | {"v(up)", "v(dn)"}
    assert needed >= {"v(vctrl)", "v(xlf.c1)", "i(vpower)", "v(ref)", "v(fb)", "i(vmeter)"}
    assert needed <= saved(pfdcp.metered(pfdcp._body(pfdcp.DECK)))
    assert "i(vmeter)" not in saved(pfdcp._body(pfdcp.DECK))


def test_the_band_deck_saves_what_the_points_read():
    control = vco._control([(32, 0.9), (33, 0.9)]) + "\n" + vco._settle_control([7], 0.9)
    needed = used(control)
    assert needed >= {"v(ta)", "v(tb)", "i(vcore)", "v(vctrl)", "v(xvco.tail)"}
    assert needed <= saved(deck.body(vco.TEMPLATE))


def test_the_quad_deck_saves_what_its_control_block_reads():
    text = quad.quad_deck(28, 1.1, 0.5, 0.9)
    control = text.split(".control", 1)[1]
    control = re.sub(r"(?m)^\.include (\S+)$", lambda line: (ROOT / line[1]).read_text(), control)
    needed = used(control)
    assert {"v(ph0)", "v(ph270)", "v(vdd)", "i(vdivider)", "i(vconvdummy)"} <= needed
    assert needed <= saved(text)


def test_a_vector_left_off_the_list_is_caught():
    text = deck.body(vco.TEMPLATE).replace(" i(vcore)", "")
    assert not used(vco._control([(32, 0.9)])) <= saved(text)


def test_pulse_deck_saves_what_pulse_charge_reads():
    from mercer.bench import loop
    saved = " ".join(line.lower() for line in loop.pulse_deck(1.8, 28, 1.13).split("\n") if line.lower().startswith(".save"))
    for vector in ("i(vmeter)", "v(vctrl)"):
        assert vector in saved

import inspect
import tomllib
from pathlib import Path

import pytest

from mercer import ROOT
from mercer.bench import character, loop, model, noise, pfdcp, spur
from mercer.logic import loop_codes, registers
from model.edges import Loop
from model.parameters import Parameters

CASE = Parameters.load(Path(__file__).parent / "cases" / "model_typical.json")


def table_resets():
    table = tomllib.loads((ROOT / "rtl" / "registers.toml").read_text())
    fields = next(register["field"] for register in table["register"] if register["name"] == "LOOP")
    return {field["name"]: field["reset"] for field in fields}


# ONE SOURCE

def test_codes_are_the_register_table_resets():
    resets = table_resets()
    assert (loop_codes.ICP_CODE, loop_codes.RSEL_CODE) == (resets["icp"], resets["rsel"])
    assert (registers.FIELDS["LOOP"]["icp"]["reset"], registers.FIELDS["LOOP"]["rsel"]["reset"]) == \
        (resets["icp"], resets["rsel"])
    for module in (character, loop, model):
        assert (module.ICP_CODE, module.RSEL_CODE) == (resets["icp"], resets["rsel"]), module.__name__


@pytest.mark.parametrize("function", [spur.lock, spur.spur_dbc, noise.estimate, noise.jitter, model.loop_figures])
def test_bench_defaults_are_the_register_table_resets(function):
    resets = table_resets()
    parameters = inspect.signature(function).parameters
    assert (parameters["icp"].default, parameters["rsel"].default) == (resets["icp"], resets["rsel"])


def test_the_model_has_no_code_of_its_own():
    with pytest.raises(TypeError):
        Loop(CASE, band=27)
    with pytest.raises(TypeError):
        Loop(CASE, 27, 3)


# CODES WRITTEN INTO DECKS

def test_codes_are_written_into_the_pump_deck():
    text = character.deck.body(pfdcp.DECK)
    coded = character.with_code(character.with_code(text, "i", 5), "r", 6)
    lines = set(coded.split("\n"))
    assert {"vi2 i2 0 {vdd}", "vi1 i1 0 0", "vi0 i0 0 {vdd}"} <= lines
    assert {"vr2 r2 0 {vdd}", "vr1 r1 0 {vdd}", "vr0 r0 0 0"} <= lines
    assert len(coded.split("\n")) == len(text.split("\n"))


def test_charge_gain_runs_at_the_loop_codes(monkeypatch, tmp_path):
    bodies = []

    class Session:
        name = "gain"

        def __init__(self, body, *arguments, **keywords):
            bodies.append(body)

        def command(self, text):
            return ""

        def close(self):
            pass

    monkeypatch.setattr(character.sim, "Session", Session)
    with pytest.raises(character.sim.SimulationError):
        character.charge_gain(11e-12, 0.9, tmp_path)
    lines = set(bodies[0].split("\n"))
    for prefix, code in (("i", loop_codes.ICP_CODE), ("r", loop_codes.RSEL_CODE)):
        for bit in range(3):
            assert f"v{prefix}{bit} {prefix}{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" in lines


def test_the_loaded_deck_runs_the_filter_at_the_loop_code():
    lines = set(character.loaded_deck([(27, 0.9)]).split("\n"))
    for bit in range(3):
        assert f"vr{bit} r{bit} 0 {'{vdd}' if loop_codes.RSEL_CODE >> bit & 1 else 0}" in lines


def test_the_impedance_deck_runs_the_pump_at_the_loop_code(monkeypatch, tmp_path):
    texts = []
    monkeypatch.setattr(character.sim, "run", lambda text, *arguments, **keywords: texts.append(text))
    with pytest.raises(character.measure.MeasureError):
        character.filter_impedance(tmp_path, 27, 0.9, [loop_codes.RSEL_CODE])
    lines = set(texts[0].split("\n"))
    for bit in range(3):
        assert f"vi{bit} i{bit} 0 {'{vdd}' if loop_codes.ICP_CODE >> bit & 1 else 0}" in lines


@pytest.mark.parametrize("text, code", [("vi1 i1 0 {vdd}\nvi0 i0 0 0", 3), ("vi2 i2 0 0\nvi1 i1 0 0\nvi0 i0 0 0", 8),
                                        ("", 3)])
def test_a_deck_without_the_code_sources_or_a_wide_code_raises(text, code):
    with pytest.raises(ValueError):
        character.with_code(text, "i", code)

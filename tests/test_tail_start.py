import os
import re
import subprocess

import pytest

from mercer import ROOT, sim
from mercer.bench import tailstart

DECK = ROOT / "benches/tail_start.sp"
FINAL = 0.93


def deck_parts():
    """The deck's own parameter lines and control block."""
    text = DECK.read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.S | re.M)
    assert match, "benches/tail_start.sp has no control block"
    parameters = [line for line in text.split("\n") if line.startswith((".param", ".csparam"))]
    return parameters, match[0]


def run_measure(tmp_path, error=0.0, release=0.0, gate="gate", ramp=None):
    """Runs the deck's own measurement on a stand-in gate: FINAL under hold at rest=0, and from rest a ramp
    that reaches FINAL + error at 0.5 us and steps by release 20 ns after the warm-up, or the ramp's own
    (time, volts) points."""
    parameters, control = deck_parts()
    if ramp is None:
        points = ["0.5u {final+error}", "{ton+warm+20n} {final+error}", "{ton+warm+21n} {final+error+release}",
                  "2u {final+error+release}"]
    else:
        points = [f"{moment:g} {volts:g}" for moment, volts in ramp]
    lines = ["* tail_start measurement check", ".param vdd=1.8", *parameters,
             f".param final={FINAL} error={error} release={release}",
             ".subckt standin ta",
             f"vgate {gate} 0 pwl(0 {{final*(1-rest)}} {' '.join(points)})",
             "vta ta 0 sin(0.97 0.6 3.2g)",
             ".ends standin",
             "xvco ta standin",
             "rta ta 0 1k",
             control, ".end", ""]
    (tmp_path / "check.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    log = done.stdout + done.stderr
    assert "non-increasing" not in log
    return sim.values(log), log, done.returncode


@pytest.mark.parametrize("error", [0.4e-3, -0.4e-3, 0.8e-3])
def test_gate_error_against_its_value_under_hold(tmp_path, error):
    figures, log, _ = run_measure(tmp_path, error=error)
    assert figures["tail_gate_final_v"] == pytest.approx(FINAL, abs=1e-9), log
    assert figures["tail_gate_error_mv"] == pytest.approx(error * 1e3, abs=1e-3)
    assert figures["tail_gate_release_mv"] == pytest.approx(0.0, abs=1e-3)


def test_a_gate_still_rising_after_the_warm_up_reads_its_shortfall(tmp_path):
    # A ramp from 0 that reaches FINAL at 2 us averages FINAL x 1.019 / 2 over the read, 1.018 to 1.020 us.
    figures, _, _ = run_measure(tmp_path, ramp=[(2e-6, FINAL)])
    assert figures["tail_gate_error_mv"] == pytest.approx((FINAL * 1.019 / 2 - FINAL) * 1e3, abs=0.01)


@pytest.mark.parametrize("release", [-0.9e-3, 0.45e-3])
def test_release_step_keeps_its_sign_and_size(tmp_path, release):
    figures, _, _ = run_measure(tmp_path, error=0.1e-3, release=release)
    assert figures["tail_gate_release_mv"] == pytest.approx(release * 1e3, abs=1e-3)
    assert figures["tail_gate_error_mv"] == pytest.approx(0.1, abs=1e-3)


def test_tank_swing_is_peak_to_peak(tmp_path):
    figures, _, _ = run_measure(tmp_path)
    assert figures["tank_swing_v"] == pytest.approx(1.2, rel=0.01)


def test_a_missing_gate_fails_the_run(tmp_path):
    figures, log, code = run_measure(tmp_path, gate="other")
    assert sim.ERROR.search(log) or code != 0
    assert "tail_gate_error_mv" not in figures


def test_bench_module_emits_the_deck_figures(monkeypatch, capsys):
    log = "tail_gate_final_v = 0.93\ntail_gate_error_mv = 0.058\ntail_gate_release_mv = -0.95\ntank_swing_v = 1.2\n"
    monkeypatch.setattr(tailstart.deck, "run", lambda path, leaves, bench: log)
    tailstart.main()
    assert capsys.readouterr().out.split("\n")[1] == "tail_gate_error_mv = 0.058"


def test_bench_module_fails_on_a_missing_figure(monkeypatch):
    monkeypatch.setattr(tailstart.deck, "run", lambda path, leaves, bench: "tail_gate_final_v = 0.93\n")
    with pytest.raises(sim.SimulationError, match="tail_gate_error_mv"):
        tailstart.main()

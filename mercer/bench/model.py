import dataclasses
import sys
import time
from pathlib import Path

from model import loop
from .. import measure, sim, sweeps
from ..logic import expect, run
from ..logic.loop_codes import ICP_CODE, RSEL_CODE
from . import character, logic, noise, pfdcp, spur

REFERENCES = (97.5e6, 100e6, 102.5e6)
WINDOW = 0.4  # the tuning window is vdd/2 +- this


# LOOP POINTS

@dataclasses.dataclass(frozen=True)
class Point:
    name: str
    band: int
    vctrl: float
    reference_hz: float
    lock: bool  # a lock point, where Kvco is held to its own row


def loop_points(parameters, in_use, references=REFERENCES):
    """The lock point of every band in use ({reference: [band, ...]}) at its reference."""
    points = []
    for reference in references:
        for band in in_use[reference]:
            curve = parameters.curve(band)
            vctrl, _ = character.lock_point(curve.voltages, curve.values, reference * parameters.ratio)
            points.append(Point(f"lock {reference / 1e6:g} MHz", band, float(vctrl), reference, True))
    return points


def window_points(parameters, in_use, references=REFERENCES, window=WINDOW):
    """The window's low end, middle and high end of every band in use ({reference: [band, ...]}) at its reference.

    vctrl can sit anywhere in the window on any band in use before relock after drift, so each is an operating point.
    """
    middle = parameters.vdd / 2
    ends = (("low", middle - window), ("middle", middle), ("high", middle + window))
    return [Point(f"window {name} {reference / 1e6:g} MHz", band, vctrl, reference, False)
            for reference in references for band in in_use[reference] for name, vctrl in ends]


def window_gains(parameters, points):
    """{band: [Kvco (Hz/V) at each window point of that band]}, in the order of the points, each band once."""
    gains = {}
    for point in points:
        if not point.lock:
            gains.setdefault(point.band, {})[round(point.vctrl, 6)] = float(parameters.kvco(point.band, point.vctrl))
    return {band: [found[vctrl] for vctrl in sorted(found)] for band, found in gains.items()}


def loop_figures(parameters, point, icp=ICP_CODE, rsel=RSEL_CODE):
    """Icp near lock, the charge gain and Kvco there, and the sampled loop's figures at one point."""
    icp_a = float(parameters.loop_current(point.vctrl, icp))
    kvco = float(parameters.kvco(point.band, point.vctrl))
    r, c1, c2 = parameters.filter(rsel)
    found = loop.figures(icp_a, kvco, parameters.ratio, r, c1, c2, point.reference_hz)
    return {"icp_a": icp_a, "pump_gain": float(parameters.gain(point.vctrl)), "kvco_hz_v": kvco, **found}


def crossed(parameters, temperature, found, rsel=RSEL_CODE):
    """The parameters with the filter and the charge gain table characterised at another temperature."""
    r, c1, c2, _, _ = found["filter"]
    return dataclasses.replace(parameters, corner=f"{parameters.corner} at {temperature:g} C",
                               filter_r_ohm={str(rsel): r}, filter_c1_f=c1, filter_c2_f=c2,
                               pump_gain=found["pump_gain"], pump_gain_vctrl=found.get("pump_gain_vctrl", []))


def describe(point, found):
    return (f"band {point.band} at {point.vctrl:.3f} V ({point.name}): charge gain {found['pump_gain']:.3f}, "
            f"Icp {found['icp_a'] * 1e6:.1f} uA, "
            f"Kvco {found['kvco_hz_v'] / 1e6:.1f} MHz/V, crossover {found['crossover_hz'] / 1e6:.2f} MHz, "
            f"margin {found['phase_margin_deg']:.1f} deg, bandwidth {found['bandwidth_hz'] / 1e6:.3f} MHz, "
            f"peaking {found['peaking_db']:.2f} dB")


# PARTS

class Parts(character.Clock):
    """Wall and CPU seconds of each part, printed and emitted as it ends."""

    def run(self, name, function, *arguments):
        result = super().run(name, function, *arguments)
        wall, cpu = self.parts[name]
        sim.emit(f"runtime_{name}_s", wall)
        sim.emit(f"cpu_{name}_s", cpu)
        return result


def lock_times(parameters_json, place, references=REFERENCES):
    """Seconds from reset release to lock of pll_ctrl around the model at each reference."""
    return {reference: run.lock_time(parameters_json, reference, Path(place) / f"logic_{reference / 1e6:g}")
            for reference in references}


def failure_cases(parameters, parameters_json, place):
    """The logic's failure cases around the model on this corner's parameters; prints each and returns the misses."""
    bound = expect.dead_pump_bound(parameters, parameters.reference_hz)
    print(f"# dead pump bound: a residual under {bound / 1e3:.1f} kHz at {parameters.reference_hz / 1e6:g} MHz can "
          f"read as lock (lock_win threshold {parameters.lock_threshold_s * 1e9:.3f} ns, "
          f"{expect.LOCK_CYCLES} clean cycles)")
    outcomes = run.failure_cases(parameters_json, place)
    for outcome in outcomes:
        print(f"# failure case, pll_ctrl in Icarus around the model: {logic.describe(outcome)}")
    return sum(not outcome["passed"] for outcome in outcomes)


def jitter(parameters, place):
    """The random-jitter estimate at the 100 MHz lock point, with the charge gain folded into the pump tables."""
    band, vctrl = noise.lock_point(parameters, parameters.ratio * parameters.reference_hz)
    started = time.monotonic()
    result = noise.estimate(parameters.gain_in_tables(), band, vctrl, place, ICP_CODE, RSEL_CODE)
    return band, vctrl, result, time.monotonic() - started


# BENCH

def main():
    place = sim.folder("model")
    print(f"# commit: {sweeps.tree()}")
    parts = Parts()
    figures = {}
    try:
        parameters = parts.run("characterise", character.characterise, place / "character", "model", figures)
        character.report(parameters, figures)
        parameters_json = place / "character" / "parameters.json"

        # Loop figures at every lock point and across the window
        points = loop_points(parameters, figures["in_use"]) + window_points(parameters, figures["in_use"])
        for band, gains in sorted(window_gains(parameters, points).items()):
            print(f"# Kvco of band {band} at the window's low end, middle and high end: "
                  f"{', '.join(f'{gain / 1e6:.1f}' for gain in gains)} MHz/V, high end x{gains[-1] / gains[0]:.2f} of low end")
            sim.emit("kvco_window_low_mhz_v", gains[0] / 1e6)
            sim.emit("kvco_window_high_mhz_v", gains[-1] / 1e6)
        for point in points:
            found = loop_figures(parameters, point)
            print(f"# {describe(point, found)}")
            sim.emit("bandwidth_mhz", found["bandwidth_hz"] / 1e6)
            sim.emit("peaking_db", found["peaking_db"])
            if point.lock:
                sim.emit("kvco_lock_mhz_v", found["kvco_hz_v"] / 1e6)
        for temperature, found_there in figures["crossed"].items():
            other = crossed(parameters, temperature, found_there)
            for point in points:
                found = loop_figures(other, point)
                print(f"# at {temperature:g} C: {describe(point, found)}")
                sim.emit("crossed_bandwidth_mhz", found["bandwidth_hz"] / 1e6)
                sim.emit("crossed_peaking_db", found["peaking_db"])

        # Logic around the model, and the spur
        jobs = [lambda: lock_times(parameters_json, place),
                lambda: spur.spur_dbc(parameters, place / "spur", ICP_CODE, RSEL_CODE)]
        times, spur_dbc = parts.run("lock_time_and_spur", sim.parallel, lambda job: job(), jobs)
        for reference, seconds in times.items():
            print(f"# lock time at {reference / 1e6:g} MHz: {seconds * 1e6:.2f} us, pll_ctrl in Icarus around the model")
            sim.emit("lock_time_us", seconds * 1e6)
        print("# reference spur from the transistor pfd, cp and lf in lock and the curve's Kvco (schematic)")
        sim.emit("spur_dbc", spur_dbc)

        # Failure cases of the logic on these parameters
        misses = parts.run("failure_cases", failure_cases, parameters, parameters_json, place / "failure")
        sim.emit("failure_case_misses", misses)

        # Random jitter
        band, vctrl, result, wall = parts.run("jitter", jitter, parameters, place / "noise")
        print(f"# random jitter estimate from .noise and the impulse sensitivity, 10 kHz to 40 MHz, band {band} "
              f"at {vctrl:.4f} V, Icp taken with the charge gain there, {float(parameters.gain(vctrl)):.3f}")
        noise.report(result, wall)
        noise.write_phase_noise(result, place / "noise" / "phase_noise.csv")
    except (sim.SimulationError, measure.MeasureError, pfdcp.SearchError, noise.NoiseError, run.BenchError,
            ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # Power
    for block, watts in sorted(parameters.powers_w.items()):
        print(f"# power of {block}: {watts * 1e3:.3f} mW")
        sim.emit(f"power_{block}_mw", watts * 1e3)
    sim.emit("power_mw", sum(parameters.powers_w.values()) * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())

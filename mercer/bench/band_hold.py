import argparse
import contextlib
import dataclasses
import os
import sys
import time
from pathlib import Path

import numpy as np

from .. import ROOT, measure, sim, sweeps
from . import character, loop_measure, quad, vco

CORNERS = ("tt", "ss_hot", "ff_cold")
TEMPERATURES = (-20.0, 40.0, 100.0)  # both ends of the range and its middle
SUPPLIES = (1.71, 1.8, 1.89)
TOLERANCE = 1e6  # at the oscillator; the lock point is then found on the secant to well under a millivolt
POINTS = 5
LARGEST = 0.6
RAIL_MARGIN = 0.05  # presets stay this far inside the rails


@dataclasses.dataclass
class Hold:
    temp: float
    vdd: float
    lock_vctrl: float | None = None  # where the band runs TARGET on the loaded deck
    reached: bool = False  # a loaded point ran within TOLERANCE of TARGET
    frequency: float | None = None  # of the point nearest TARGET
    points: int = 0
    error: str = ""

    @property
    def low(self):
        return self.vdd / 2 - vco.WINDOW

    @property
    def high(self):
        return self.vdd / 2 + vco.WINDOW

    @property
    def margin(self):
        """Distance (V) of the lock point inside the nearer end of the window; negative outside."""
        if self.lock_vctrl is None:
            return None
        return min(self.lock_vctrl - self.low, self.high - self.lock_vctrl)

    @property
    def holds(self):
        return self.reached and self.margin is not None and self.margin >= 0


@contextlib.contextmanager
def at(corner, moves=""):
    """mercer/sim.py's corner set to corner moved by moves, for the runs inside."""
    before = {name: os.environ.get(name) for name in ("MERCER_CORNER", "MERCER_AT")}
    os.environ["MERCER_CORNER"], os.environ["MERCER_AT"] = corner, moves
    try:
        sim.corner()
        yield
    finally:
        for name, value in before.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def lock_estimate(points, target=character.TARGET, gain=character.PLAN_KVCO):
    """vctrl where the line through the two (vctrl, Hz) points nearest target meets it, or one point and gain."""
    if not points:
        raise measure.MeasureError("no loaded point to place the lock point by")
    nearest = sorted(points, key=lambda point: abs(point[1] - target))
    (v1, f1) = nearest[0]
    slope = gain
    if len(nearest) > 1:
        (v2, f2) = nearest[1]
        if v2 != v1 and 1 / 3 < (f2 - f1) / (v2 - v1) / gain < 3:
            slope = (f2 - f1) / (v2 - v1)
    return v1 + (target - f1) / slope


def find_lock(read, vdd, guess, points=POINTS, tolerance=TOLERANCE, gain=character.PLAN_KVCO):
    """Loaded points of one band by a secant on the settled vctrl until one runs within tolerance of TARGET.

    read(preset) runs one loaded point from preset and returns (settled vctrl, Hz). The next preset
    is the secant's vctrl less the push that the last point showed. Presets stay inside the rails, so
    a band that can't reach TARGET in 0 to vdd ends on a rail with reached False. Returns
    (lock vctrl, reached, [(vctrl, Hz), ...]).
    """
    found, preset = [], float(np.clip(guess, RAIL_MARGIN, vdd - RAIL_MARGIN))
    for _ in range(points):
        vctrl, frequency = read(preset)
        found.append((vctrl, frequency))
        if abs(frequency - character.TARGET) <= tolerance:
            break
        wanted = loop_measure.secant_step(found, character.TARGET, gain, LARGEST)
        step = float(np.clip(wanted - (vctrl - preset), RAIL_MARGIN, vdd - RAIL_MARGIN))
        if step == preset:
            break
        preset = step
    reached = any(abs(frequency - character.TARGET) <= tolerance for _, frequency in found)
    return lock_estimate(found, gain=gain), reached, found


def loaded_reader(band, place):
    """read(preset) for find_lock on the loaded deck, the first point after a warm-up, the rest from its tail."""
    state = {"begin": None, "count": 0}

    def read(preset):
        folder = Path(place) / f"point{state['count']}"
        state["count"] += 1
        point, = character.loaded_points([(band, preset)], folder, begin=state["begin"])
        state["begin"] = (point.common, point.tail)
        return point.vctrl, point.frequency

    return read


def corner_band(corner, place):
    """The band that the loop's characterisation chooses at the corner, and its loaded point near lock."""
    with at(corner):
        vdd = sim.corner().vdd
        search = character.Search(Path(place) / "search", vdd)
        band, _, near, _ = quad.search_band(search, Path(place) / "search", vdd)
    return band, near


def order(values, first):
    """values nearest first first, so that each point starts from the lock of its nearest neighbour."""
    return sorted(values, key=lambda value: (abs(value - first), value))


def sweep_corner(corner, temperatures, supplies, place):
    """Band of the corner, then its lock point at each temperature and supply; returns (band, near point, [Hold])."""
    nominal = sim.corners()[corner]
    band, near = corner_band(corner, Path(place) / "search")
    guess = near.vctrl + (character.TARGET - near.frequency) / character.PLAN_KVCO
    holds, guesses = [], {}
    for temperature in order(temperatures, nominal.temp):
        start = guesses.get(min(guesses, key=lambda key: abs(key - temperature)), guess) if guesses else guess
        for supply in order(supplies, nominal.vdd):
            hold = Hold(temperature, supply)
            folder = Path(place) / f"t{temperature:g}_v{supply:g}"
            try:
                with at(corner, f"temp={temperature:g},vdd={supply:g}"):
                    hold.lock_vctrl, hold.reached, found = find_lock(loaded_reader(band, folder), supply, start)
                hold.points = len(found)
                hold.frequency = min((frequency for _, frequency in found), key=lambda hz: abs(hz - character.TARGET))
                start = hold.lock_vctrl
                guesses.setdefault(temperature, hold.lock_vctrl)
            except (sim.SimulationError, measure.MeasureError, ValueError) as error:
                hold.error = str(error)
            holds.append(hold)
            print(f"# {corner} band {band} at {temperature:g} C, {supply:g} V: {describe(hold)}", flush=True)
    holds.sort(key=lambda hold: (hold.temp, hold.vdd))
    return band, near, holds


def describe(hold):
    if hold.error:
        return f"failed: {hold.error}"
    words = f"lock at {hold.lock_vctrl:.3f} V, window {hold.low:.3f} to {hold.high:.3f} V, "
    words += f"margin {hold.margin * 1e3:+.0f} mV" if hold.reached else (
        f"3.2 GHz not reached in 0 to vdd (nearest {hold.frequency / 1e9:.4f} GHz)")
    return words + (", holds" if hold.holds else ", does not hold")


def table(holds):
    lines = ["| Temperature (C) | Supply (V) | Lock vctrl (V) | Window (V) | Margin (mV) | Points | Holds |",
             "|---|---|---|---|---|---|---|"]
    for hold in holds:
        if hold.error:
            lines.append(f"| {hold.temp:g} | {hold.vdd:g} | failed: {hold.error} | | | {hold.points} | no |")
            continue
        margin = f"{hold.margin * 1e3:+.0f}" if hold.reached else "not reached"
        lines.append(f"| {hold.temp:g} | {hold.vdd:g} | {hold.lock_vctrl:.3f} | {hold.low:.3f} to {hold.high:.3f} | "
                     f"{margin} | {hold.points} | {'yes' if hold.holds else 'no'} |")
    return "\n".join(lines)


def verdict(corner, band, holds, temperatures):
    """The sentence on whether the band chosen at the corner's temperature holds lock at the other end."""
    own = sim.corners()[corner].temp
    ends = [end for end in (min(temperatures), max(temperatures)) if abs(end - own) > 1e-6]
    sentences = []
    for end in ends:
        there = [hold for hold in holds if abs(hold.temp - end) < 1e-6]
        failed = [hold for hold in there if hold.error]
        held = [hold for hold in there if hold.holds]
        supplies = ", ".join(f"{hold.vdd:g}" for hold in there)
        if failed:
            state = f"could not be judged at {len(failed)} of its supplies (a run failed)"
        elif len(held) == len(there):
            state = "holds lock"
        elif held:
            state = f"holds lock at {', '.join(f'{hold.vdd:g}' for hold in held)} V only"
        else:
            state = "does not hold lock"
        sentences.append(f"{corner}: band {band}, chosen at {own:g} C, {state} at {end:g} C (supplies {supplies} V).")
    return sentences


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mercer.bench.band_hold")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--temperatures", default=",".join(f"{value:g}" for value in TEMPERATURES))
    parser.add_argument("--supplies", default=",".join(f"{value:g}" for value in SUPPLIES))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--place", default=str(ROOT / "build" / "sweeps" / "band-hold"))
    options = parser.parse_args(arguments)
    corners = options.corners.split(",")
    temperatures = [float(value) for value in options.temperatures.split(",")]
    supplies = [float(value) for value in options.supplies.split(",")]

    place = Path(options.place)
    os.environ["MERCER_JOBS"] = str(options.jobs)
    try:
        os.environ["MERCER_NETLIST"] = str(sweeps.write_netlist(place / "cells.spice"))
    except sweeps.SweepError as error:
        print(f"band-hold failed: {error}", file=sys.stderr)
        return 1
    print("# Outside signoff, through mercer/sim.py: the kit's models from its header() at each corner moved by")
    print("# MERCER_AT, and " + sweeps.netlist_words(character.LOADED_LEAVES) + " from MERCER_NETLIST.")
    print("# The band is the one that the loop's characterisation chooses at the corner (mercer.bench.quad.search_band).")
    print("# At each point the loaded deck (oscillator loaded as in the top level, filter on vctrl) runs that band, and")
    print(f"# a secant on its settled vctrl finds where it runs {character.TARGET / 1e9:g} GHz, within "
          f"{TOLERANCE / 1e6:g} MHz, against the window vdd/2 +- {vco.WINDOW:g} V.")
    failures, sentences = 0, []
    for corner in corners:
        wall = time.monotonic()
        try:
            band, near, holds = sweep_corner(corner, temperatures, supplies, place / corner)
        except (sim.SimulationError, measure.MeasureError, ValueError, KeyError) as error:
            print(f"== {corner}: failed: {error}", flush=True)
            sentences.append(f"{corner}: failed before any point: {error}")
            failures += 1
            continue
        failures += sum(bool(hold.error) for hold in holds)
        print(f"== {corner}: band {band} chosen at the corner, its loaded point near lock {near.frequency / 1e9:.5f} GHz "
              f"at {near.vctrl:.3f} V; {time.monotonic() - wall:.0f} s wall")
        print(table(holds), flush=True)
        sentences += verdict(corner, band, holds, temperatures)
    print("== band hold")
    print("\n".join(sentences))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

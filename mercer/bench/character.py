import dataclasses
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from model import loop
from model.parameters import Parameters
from .. import ROOT, measure, sim
from ..logic.loop_codes import ICP_CODE, RSEL_CODE
from . import deck, divider, pfdcp, vco

REFERENCE_HZ = 100e6
RATIO = 32
TARGET = REFERENCE_HZ * RATIO
BITS = 6
CURVE_STEP = 0.1  # inside the tuning window
OUTSIDE_STEP = 0.2  # from the window's ends towards the rails
TEMPERATURES = (-20.0, 100.0)  # ends of the temperature range
RACE_CYCLES = 512
SEARCH_DOUBT = 1e6  # a sixth of a count, so that a race read within it of a count boundary goes both ways
FIRST_TRIAL = 1 << (BITS - 1)
PUSH_GUESS = 0.05  # vctrl lift of a loaded point over its preset, before one is measured
PLAN_KVCO = 55e6  # places a loaded point near a lock point before the band's curve is read

LOADED = ROOT / "benches" / "vco_loaded.sp"
LOADED_LEAVES = ["bias", "coil", "vco", "lf", "cml_div2", "cml2cmos", "tspc_div2", "retime_ff"]
SUPPLIES = {"bias": "vbias", "vco": "vcore", "cml_div2": "vdivider", "spine_converters": "vspine",
            "divider_converters": "vclock", "dummy_load": "vdummy", "feedback_load": "vfeedback", "lf": "vfilter"}
PROBES = ["v(ta)", "v(tb)", "v(vctrl)", "v(clk)", "v(xvco.tail)"] + [f"i({source})" for source in SUPPLIES.values()]
POINT_STOP, POINT_FROM, POINT_PERIODS = vco.STOP, vco.SAVE_FROM, vco.PERIODS
POWER_STOP = 14e-9  # the converters' trip-point loops settle in about 8 ns
POWER_FROM = 8.5e-9
POWER_PERIODS = 16
SEARCH_OFFSET = 0.05  # the two points of a searched band lie this far either side of mid-rail

IMPEDANCE = ROOT / "benches" / "vctrl_impedance.sp"
IMPEDANCE_LEAVES = ["bias", "coil", "vco", "pfd", "cp", "lf", "vwin"]
# The vco's isolation RC bends the impedance away from a second-order filter above about 20 MHz.
IMPEDANCE_FROM, IMPEDANCE_TO, IMPEDANCE_PER_DECADE = 10e3, 20e6, 20

PUMP_FLOOR = 1e-6  # past the rail a side cannot reach it reads its leakage, tens of nA when hot, as zero
LOCKWIN = ROOT / "benches" / "lockwin.sp"
LOCK_HALVINGS = 6  # 0.2 to 1 ns in 12.5 ps steps, where the model compares it with errors of hundreds of ps
VWIN = ROOT / "benches" / "vwin.sp"
GAIN_STEPS = 4  # straight-line steps of a charge gain towards its own zero
GAIN_APART = 0.005  # lock points closer than this to a table point share its gain


# BAND SEARCH

def choose_band(frequency_at, target=TARGET, bits=BITS):
    """Band whose frequency at mid-rail is nearest target; code 0 is the fastest band.

    A successive approximation keeps each trial bit while the trial band is still faster than
    target, then compares the slowest fast band with the next slower one. frequency_at(code)
    is called at most bits + 1 times. Returns (code, {code: Hz}).
    """
    known = {}

    def evaluate(code):
        if code not in known:
            known[code] = float(frequency_at(code))
        return known[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if evaluate(trial) > target:
            code = trial
    candidates = [code, min(code + 1, 2 ** bits - 1)]
    return min(candidates, key=lambda candidate: abs(evaluate(candidate) - target)), known


def lock_point(vctrl, frequency, target=TARGET):
    """Tuning voltage where the band curve crosses target, nearest mid-range, and the gain there (Hz/V)."""
    vctrl, frequency = np.asarray(vctrl, float), np.asarray(frequency, float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or len(vctrl) < 2 or np.any(np.diff(vctrl) <= 0):
        raise measure.MeasureError("band curve needs rising tuning voltages and one frequency each")
    if not np.all(np.isfinite(frequency)):
        raise measure.MeasureError("band curve holds nan or inf")
    offset = frequency - target
    segments = np.nonzero(np.sign(offset[:-1]) != np.sign(offset[1:]))[0]
    if len(segments) == 0:
        raise measure.MeasureError(f"band curve {frequency.min() / 1e9:.4f} to {frequency.max() / 1e9:.4f} GHz misses the target")
    middle = (vctrl[0] + vctrl[-1]) / 2
    crossings = []
    for index in segments:
        slope = (frequency[index + 1] - frequency[index]) / (vctrl[index + 1] - vctrl[index])
        crossings.append((vctrl[index] - offset[index] / slope, slope))
    return min(crossings, key=lambda crossing: abs(crossing[0] - middle))


def race_counts(frequency, target, doubt=0.0):
    """Counts that one race can read on a band: its count rounded either way, widened by doubt (Hz)."""
    if not (math.isfinite(frequency) and frequency > 0 and target > 0 and doubt >= 0):
        raise ValueError(f"race of {frequency} Hz against {target} Hz with a doubt of {doubt} Hz")
    low, high = (RACE_CYCLES * (frequency + sign * doubt) / target for sign in (-1, 1))
    return range(math.floor(low), math.ceil(high) + 1)


def race_paths(frequency_at, target, doubt=0.0, bits=BITS):
    """Codes that the logic's band search may race for one target, and the codes it may end on.

    A race keeps a trial bit when its count exceeds RACE_CYCLES, and a count reads one edge either
    way, so a trial that may read either way is followed both ways. The search ends on the slowest
    code read fast and the code one slower, read slow last, and takes the slower only when its count
    lies strictly nearer RACE_CYCLES. A search that clears every bit races code 0 as well.
    Returns (codes raced, codes chosen).
    """
    raced, chosen = set(), set()

    def counts(code):
        raced.add(code)
        return race_counts(float(frequency_at(code)), target, doubt)

    def walk(code, bit, fast, slow):
        if bit < 0:
            if fast is None:
                fast = counts(code)
            if slow is None:
                chosen.add(code)
                return
            for ahead in fast:
                for behind in slow:
                    chosen.add(code + 1 if abs(behind - RACE_CYCLES) < abs(ahead - RACE_CYCLES) else code)
            return
        trial = code | 1 << bit
        possible = counts(trial)
        above = [count for count in possible if count > RACE_CYCLES]
        below = [count for count in possible if count <= RACE_CYCLES]
        if above:
            walk(trial, bit - 1, above, slow)
        if below:
            walk(code, bit - 1, fast, below)

    walk(0, bits - 1, None, None)
    return raced, chosen


# LOADED OSCILLATOR

@dataclasses.dataclass(frozen=True)
class Point:
    code: int
    preset: float  # vctrl and C1 at time 0
    vctrl: float  # mean over the measured periods
    frequency: float
    amplitude: float
    clock_delay: float  # rising tank crossing to the rising clk edge that follows it
    powers: dict
    tail: float = 0.0  # running level of the vco tail node
    common: float = 0.0  # tank common mode that the run started from


def mean_over(time, value, start, stop):
    """Time average of value from start to stop, by the trapezoid rule on the samples inside."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or not stop > start:
        raise measure.MeasureError("fewer than two samples in the averaging window")
    return float(np.trapezoid(value[inside], time[inside]) / np.ptp(time[inside]))


def through(first, second, vctrl):
    """Frequency at vctrl on the line through two (vctrl, Hz) points."""
    (v1, f1), (v2, f2) = first, second
    if not np.all(np.isfinite([v1, f1, v2, f2, vctrl])) or v1 == v2:
        raise measure.MeasureError("two finite points at different tuning voltages are needed for a line")
    return float(f1 + (f2 - f1) * (vctrl - v1) / (v2 - v1))


def measure_point(vectors, vdd, periods):
    """Frequency, amplitude, mean vctrl, clock delay and supply powers over the last periods of one run."""
    time = vectors["time"]
    tank = vectors["v(ta)"] - vectors["v(tb)"]
    frequency, amplitude, _ = vco.oscillation(time, tank, np.zeros_like(time), periods)
    edges = measure.crossings(time, tank, 0.0)
    first, last = edges[-periods - 1], edges[-1]

    # Divided clock
    clock = measure.crossings(time, vectors["v(clk)"], vdd / 2)
    clock = clock[(clock > first) & (clock <= last)]
    if abs(len(clock) - periods / 2) > 1:
        raise measure.MeasureError(f"{len(clock)} clk edges in {periods} tank periods: the divider is not running")
    delay = float(np.mean(clock - edges[np.searchsorted(edges, clock) - 1]))

    powers = {block: -vdd * mean_over(time, vectors[f"i({source})"], first, last) for block, source in SUPPLIES.items()}
    return {"vctrl": mean_over(time, vectors["v(vctrl)"], first, last), "frequency": float(frequency),
            "amplitude": float(amplitude), "clock_delay": delay, "powers": powers,
            "tail": mean_over(time, vectors["v(xvco.tail)"], first, last)}


def _point_lines(index, code, preset, stop, start, begin=None, warm=False):
    """One run of the loaded deck, started from begin (tank common mode, tail level), or after a warm-up."""
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"band code {code} outside 0 to {2 ** BITS - 1}")
    lines = [f"alterparam code{bit}={(code >> bit) & 1}" for bit in range(BITS)] + [f"alterparam vstart={preset:.6g}"]
    if begin is not None:
        lines += [f"alterparam common={begin[0]:.6g}", f"alterparam tail={begin[1]:.6g}"]
    elif warm:
        lines += vco.warm_up_lines(stop, start)
    return lines + ["reset", f"save {' '.join(PROBES)}", f"tran {vco.MAX_STEP:g} {stop:g} {start:g} {vco.MAX_STEP:g}",
                    f"wrdata point{index}.txt {' '.join(PROBES)}", *vco.carry_lines(start, stop), "destroy all"]


def loaded_deck(requests, stop=POINT_STOP, start=POINT_FROM, begin=None):
    """The loaded deck with one run for each (code, preset), each started from the running tail of the one before."""
    lines = [sim.WRDATA]
    for index, (code, preset) in enumerate(requests):
        lines += _point_lines(index, code, preset, stop, start, begin if index == 0 else None, index == 0)
    return with_code(deck.body(LOADED), "r", RSEL_CODE).replace("{control}", "\n".join(lines))


def _loaded_batch(job):
    """A Point for each run of a batch, or the MeasureError that its measurement raised."""
    requests, place, stop, start, periods, begin = job
    log = sim.run(loaded_deck(requests, stop, start, begin), "vco_loaded", place, title="vco_loaded", leaves=LOADED_LEAVES)
    common = begin[0] if begin is not None else sim.values(log).get("common_op")
    if common is None:
        raise sim.SimulationError(f"vco_loaded: no common_op in {place}")
    vdd, found = sim.corner().vdd, []
    for index, (code, preset) in enumerate(requests):
        try:
            vectors = measure.read_vectors(Path(place) / f"point{index}.txt", PROBES)
            found.append(Point(code, preset, **measure_point(vectors, vdd, periods), common=common))
        except measure.MeasureError as error:
            found.append(error)
    return found


def _spread(requests, place, stop, start, periods, begin):
    count = max(1, min(sim.workers(), len(requests)))
    batches = [requests[first::count] for first in range(count)]
    jobs = [(batch, Path(place) / f"batch{index}", stop, start, periods, begin) for index, batch in enumerate(batches)]
    results = [None] * len(requests)
    for first, found in enumerate(sim.parallel(_loaded_batch, jobs)):
        results[first::count] = found
    return results


def loaded_points(requests, place, stop=POINT_STOP, start=POINT_FROM, periods=POINT_PERIODS, begin=None):
    """A Point for each (code, preset) of the loaded deck, in batches across the workers.

    Each batch starts from begin, the (tank common mode, tail level) of a run of the same band.
    Without it the first point runs alone after a warm-up and gives it to the rest. A point whose
    tank is still settling at the end of its run gets a second, longer run.
    """
    requests = [(int(code), float(preset)) for code, preset in requests]
    results = []
    if begin is None and len(requests) > 1:
        results = _spread(requests[:1], Path(place) / "first", stop, start, periods, None)
        if not isinstance(results[0], measure.MeasureError):
            begin = (results[0].common, results[0].tail)
        results += _spread(requests[1:], place, stop, start, periods, begin)
    else:
        results = _spread(requests, place, stop, start, periods, begin)
    late = [index for index, result in enumerate(results) if isinstance(result, measure.MeasureError)]
    if late:
        print(f"# {len(late)} loaded points ran again for {vco.LATE_STOP * 1e9:g} ns", flush=True)
        again = _spread([requests[index] for index in late], Path(place) / "late", max(stop, vco.LATE_STOP),
                        max(start, vco.LATE_FROM), periods, begin)
        for index, result in zip(late, again):
            if isinstance(result, measure.MeasureError):
                raise measure.MeasureError(f"band {requests[index][0]} from {requests[index][1]:.3f} V: {result}")
            results[index] = result
    return results


# THE VCO BENCH'S DECK

def curve_voltages(vdd):
    """Tuning voltages of a band in use: CURVE_STEP across the window, OUTSIDE_STEP from its ends to the rails."""
    count = round(2 * vco.WINDOW / CURVE_STEP)
    window = vdd / 2 + CURVE_STEP * (np.arange(count + 1) - count / 2)
    below = window[0] - OUTSIDE_STEP * np.arange(1, int(window[0] / OUTSIDE_STEP + 1e-9) + 1)
    above = window[-1] + OUTSIDE_STEP * np.arange(1, int((vdd - window[-1]) / OUTSIDE_STEP + 1e-9) + 1)
    return np.round(np.concatenate([below[::-1], window, above]), 6)


def _code_lines(code):
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"band code {code} outside 0 to {2 ** BITS - 1}")
    return [f"alterparam code{bit}={(code >> bit) & 1}" for bit in range(BITS)]


class Search:
    """Frequency of a band at mid-rail on the vco bench's deck plus offset, for the band search.

    Each trial of a search depends on the one before, so one ngspice session runs them in turn, each
    from the running tail of the last, after one warm-up. A trial whose tank is still settling runs
    again for longer. points keeps (vctrl, Hz) of each band as the deck read it at mid-rail.
    """

    def __init__(self, place, vdd, offset=0.0):
        self.place, self.vdd, self.offset = Path(place), vdd, offset
        self.points = {}
        self.session = None
        self.runs = 0

    def _run(self, code, vtune, stop, start):
        name = f"point{self.runs}_{code}_{stop * 1e9:g}ns.txt"
        self.runs += 1
        self.session.command("\n".join(_code_lines(code) + [
            f"alterparam vtune={vtune:.6g}", "reset", f"tran {vco.MAX_STEP:g} {stop:g} {start:g} {vco.MAX_STEP:g}",
            f"wrdata {name} v(ta) v(tb) i(vcore) v(vctrl)", *vco.carry_lines(start, stop), "destroy all"]))
        return vco.point(self.place / name)

    def read(self, code, vtune):
        """(vctrl, Hz) of one band at one tuning voltage, as the deck reads it."""
        if self.session is None:
            warm = _code_lines(code) + [f"alterparam vtune={vtune:.6g}"] + vco.warm_up_lines(vco.STOP, vco.SAVE_FROM)
            body = deck.body(vco.TEMPLATE).replace("{points}", "\n".join(warm))
            self.session = sim.Session(body, "search", self.place, leaves=vco.LEAVES)
        try:
            frequency, _, _, vctrl = self._run(code, vtune, vco.STOP, vco.SAVE_FROM)
        except measure.MeasureError:
            frequency, _, _, vctrl = self._run(code, vtune, vco.LATE_STOP, vco.LATE_FROM)
        return float(vctrl), float(frequency)

    def __call__(self, code):
        if code not in self.points:
            self.points[code] = self.read(code, self.vdd / 2)
        return self.points[code][1] + self.offset

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None


def light_curves(codes, place, vdd, known=None):
    """{code: (vctrl, Hz)} of each band at curve_voltages on the vco bench's deck.

    known may give (vctrl, Hz) of a band read at mid-rail already, as the search does, which is
    then not read again.
    """
    grid = curve_voltages(vdd)
    middle = int(np.argmin(np.abs(grid - vdd / 2)))
    known = known or {}
    codes = sorted(set(int(code) for code in codes))
    wanted = [(code, index) for code in codes for index in range(len(grid)) if not (index == middle and code in known)]
    found = dict(zip(wanted, vco.simulate([(code, grid[index]) for code, index in wanted], place)))
    curves = {}
    for code in codes:
        points = [known[code] if (code, index) not in found else (found[code, index][3], found[code, index][0])
                  for index in range(len(grid))]
        vctrl = np.array([point[0] for point in points])
        if np.any(np.diff(vctrl) <= 0):
            raise measure.MeasureError(f"band {code}: the vctrl read does not rise with the tuning voltage")
        curves[code] = (vctrl, np.array([point[1] for point in points]))
    return curves


# FILTER IMPEDANCE

def _impedance_control(codes, band, vlock):
    lines = [f"alterparam code{bit}={(band >> bit) & 1}" for bit in range(BITS)] + [f"alterparam vlock={vlock:.6g}"]
    for code in codes:
        lines += [f"alterparam rbit{bit}={(code >> bit) & 1}" for bit in range(3)]
        lines += ["reset", f"ac dec {IMPEDANCE_PER_DECADE} {IMPEDANCE_FROM:g} {IMPEDANCE_TO:g}",
                  "let zreal = real(-1 / i(vprobe))", "let zimag = imag(-1 / i(vprobe))",
                  f"wrdata impedance{code}.txt zreal zimag", "destroy all"]
    return "\n".join(["set wr_singlescale"] + lines)


def read_impedance(path):
    """(frequency Hz, complex ohms) from a wrdata file of the real and imaginary parts."""
    data = measure.read_columns(path, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def with_code(text, prefix, code):
    """Deck text with the fixed sources of a 3-bit control (vi2 i2 0 ... for prefix "i") set to code.

    The pfdcp, vctrl_impedance and vco_loaded decks fix the pump and filter codes in their sources, so
    the loop's own codes are written into the text here.
    """
    pattern = re.compile(rf"(?im)^v{prefix}([0-2]) {prefix}\1 0 .*$")
    if sorted(pattern.findall(text)) != ["0", "1", "2"] or not 0 <= int(code) < 8:
        raise ValueError(f"can't set code {code} on the sources v{prefix}2 to v{prefix}0 of the deck")
    return pattern.sub(lambda bit: f"v{prefix}{bit[1]} {prefix}{bit[1]} 0 {'{vdd}' if int(code) >> int(bit[1]) & 1 else 0}",
                       text)


def temperature_line(temperature):
    """A .temp line that, placed after the corner's header, runs the deck at another temperature."""
    return "" if temperature is None else f"\n.temp {float(temperature):g}"


def filter_impedance(place, band, vlock, codes=(RSEL_CODE,), temperature=None):
    """{rsel code: (frequency, impedance)} at vctrl, with the oscillator, pump, filter and vwin attached."""
    codes = [int(code) for code in codes]
    if not codes or any(not 0 <= code < 8 for code in codes):
        raise ValueError(f"rsel codes {codes} outside 0 to 7")
    text = with_code(deck.body(IMPEDANCE), "i", ICP_CODE).replace("{control}", _impedance_control(codes, band, vlock))
    text += temperature_line(temperature)
    sim.run(text, "vctrl_impedance", place, title="vctrl_impedance", leaves=IMPEDANCE_LEAVES)
    return {code: read_impedance(Path(place) / f"impedance{code}.txt") for code in codes}


def filter_figures(impedances):
    """{rsel code: (R, C1, C2, zero Hz, pole Hz)} fitted to each measured impedance."""
    figures = {}
    for code, (frequency, impedance) in impedances.items():
        r, c1, c2 = loop.filter_from_impedance(frequency, impedance)
        figures[code] = (r, c1, c2, *loop.impedance_poles(r, c1, c2))
    return figures


# BLOCK POWERS

def block_powers(point, chain_w, pump_w, lock_win_w, vwin_w):
    """Supply power (W) of each block: the loaded deck's blocks from its power point, the rest from their benches.

    The loaded deck's tspc_div2 and retime_ff on the clock converter stand for the feedback divider
    as a load only, so the divider chain's power comes from its own bench.
    """
    powers = {block: watts for block, watts in point.powers.items() if block != "feedback_load"}
    powers |= {"feedback_divider": chain_w, "pfd_cp": pump_w, "lock_win": lock_win_w, "vwin": vwin_w}
    for block, watts in powers.items():
        if not np.isfinite(watts) or watts < -1e-7:
            raise measure.MeasureError(f"power of {block} is {watts} W")
    return {block: max(float(watts), 0.0) for block, watts in powers.items()}


# SHORT BENCHES

def deck_figures(path, leaves, place, names):
    """Figures that a signoff deck prints, run at this corner in place; a missing one raises."""
    numbers = sim.values(sim.run(deck.body(path), path.stem, place, title=path.stem, leaves=leaves))
    missing = [name for name in names if name not in numbers]
    if missing:
        raise sim.SimulationError(f"{path.stem}: no figure {', '.join(missing)}")
    return {name: numbers[name] for name in names}


def lock_window_control(halvings=LOCK_HALVINGS):
    """Control block for the lockwin deck's circuit: the threshold by a short bisection, and the cell power.

    As in the lockwin bench, a 1 ns UP pulse must set wide and a 0.2 ns one must leave it clear, each
    trial keeps the width seen at the cell, and the cell power is read under short UP and DN pulses
    in two cycles.
    """
    def trial(flat):
        return [f"alterparam flat={flat}", "reset", "tran 2p 17n 0 5p", "meas tran trial_v find v(wide) at=16.9n",
                "meas tran trial_width trig v(up) val=$level rise=1 targ v(up) val=$level fall=1"]

    lines = [".control", "let level = supply / 2", 'set level = "$&level"',
             *trial("1n"), "let long_v = trial_v / supply", "print long_v", 'set high_width = "$&trial_width"',
             *trial("0.2n"), "let short_v = trial_v / supply", "print short_v", 'set low_width = "$&trial_width"',
             "set low = 0.2e-9", "set high = 1e-9", f"repeat {int(halvings)}",
             "  let middle = ($low + $high) / 2", '  set trial = "$&middle"',
             *[f"  {line}" for line in trial("$trial")],
             "  if trial_v > $level", "    set high = $trial", '    set high_width = "$&trial_width"',
             "  else", "    set low = $trial", '    set low_width = "$&trial_width"', "  end", "end",
             "let threshold_ns = 1e9 * ($low_width + $high_width) / 2", "print threshold_ns",
             "alterparam flat=0.2n", "alterparam dn_on=1", "alterparam period=10n", "reset", "tran 2p 30n 0 5p",
             "meas tran cell_avg avg i(vcell) from=7n to=27n", "let cell_uw = -1e6 * cell_avg * supply",
             "print cell_uw", ".endc"]
    return "\n".join(lines)


def lock_window(place):
    """lock_win's threshold (ns) and cell power (uW) from the circuit of the lockwin deck."""
    circuit = deck.body(LOCKWIN).split("\n.control")[0]
    numbers = sim.values(sim.run(circuit + "\n" + lock_window_control(), "lock_window", place, leaves=["lock_win"]))
    missing = [name for name in ("long_v", "short_v", "threshold_ns", "cell_uw") if name not in numbers]
    if missing:
        raise sim.SimulationError(f"lock_window: no figure {', '.join(missing)} in {place}")
    if not (numbers["long_v"] > 0.9 and numbers["short_v"] < 0.1):
        raise measure.MeasureError(f"lock_win reads {numbers['long_v']:.2f} vdd after 1 ns and {numbers['short_v']:.2f} "
                                   "vdd after 0.2 ns, so its threshold is not between them")
    return {"threshold_ns": numbers["threshold_ns"], "cell_uw": numbers["cell_uw"]}


def pump_tables(up, down, floor=PUMP_FLOOR):
    """UP and DN currents with readings within floor of zero, past the rail a side cannot reach, set to zero."""
    tables = []
    for name, current in (("UP", up), ("DN", down)):
        current = np.asarray(current, float)
        if not np.all(np.isfinite(current)) or np.any(current < -floor):
            raise measure.MeasureError(f"{name} current {current.min():.3g} A runs the wrong way")
        tables.append(np.clip(current, 0.0, None))
    return tables


def charge_gain(zero, point, place, code, temperature=None):
    """Net pump charge per second of skew (A) through the zero-charge source skew, at vctrl point and icp code.

    Two transients of the pfdcp deck at icp code and the loop's rsel code sit pfdcp.NEAR either side of
    zero, and the charge of each is the pump's output current integrated over whole cycles. The
    filter's voltages would miss the charge still held outside C1 and C2 at the samples, which grows
    with R. The shift from zero of the zero of the straight line through the two charges is returned
    too. Returns (A, s).
    """
    body = pfdcp.metered(with_code(with_code(deck.body(pfdcp.DECK), "i", code), "r", RSEL_CODE))
    session = sim.Session(body + temperature_line(temperature), "gain", Path(place), leaves=pfdcp.CELLS)
    try:
        session.command(f"alterparam point={point:.6f}")
        low, high = (pfdcp.pump_charge(session, skew) for skew in (zero - pfdcp.NEAR, zero + pfdcp.NEAR))
    finally:
        session.close()
    try:
        return pfdcp.gain_through(low, high)
    except ValueError as error:
        raise measure.MeasureError(str(error)) from None


def gain_at(point, guess, place, code, temperature=None, steps=GAIN_STEPS):
    """Charge gain (A) at vctrl point and icp code around its own zero, and that zero (source skew, s).

    Each step measures the charge pfdcp.NEAR either side of the zero guessed so far, and moves the guess to the
    zero of the line through the two. The gain is taken once the pair straddles the zero within a quarter of NEAR,
    because the slopes either side of a zero differ and a pair off the zero reads more of one side.
    """
    zero = guess
    for step in range(steps):
        gain, shift = charge_gain(zero, point, Path(place) / f"step{step}", code, temperature)
        if abs(shift) < pfdcp.NEAR / 4:
            return gain, zero + shift
        zero += shift
    raise measure.MeasureError(f"the charge gain at {point:.3f} V found no zero within {steps} steps from "
                               f"{guess * 1e12:+.1f} ps")


def gain_ratios(voltages, gains, grid, up, down):
    """Charge gains over the mean DC current of UP and DN at each voltage, read from the pump tables."""
    middle = np.interp(np.asarray(voltages, float), np.asarray(grid, float), (np.asarray(up) + np.asarray(down)) / 2)
    try:
        return pfdcp.gain_ratios(gains, middle, middle)
    except ValueError as error:
        raise measure.MeasureError(str(error)) from None


def table_voltages(window, locks, apart=GAIN_APART):
    """Rising voltages of the gain table: the window's points and every lock point, one of any two closer than apart."""
    voltages = []
    for voltage in sorted(float(value) for value in list(window) + list(locks)):
        if not voltages or voltage - voltages[-1] >= apart:
            voltages.append(voltage)
    return voltages


def crossed_temperatures(temperature):
    """Ends of the temperature range other than the corner's own."""
    return [end for end in TEMPERATURES if abs(end - temperature) > 1e-6]


# CHARACTERISATION

@dataclasses.dataclass(frozen=True)
class Scope:
    references: tuple
    rsel_codes: tuple
    powers: bool
    logic: bool  # every band that the logic's search may race or choose is covered
    crossed: bool  # filter and pump gain again at the other ends of the temperature range
    gain_points: int  # points across the window where the charge gain is measured, besides the lock points


SCOPES = {"model": Scope((97.5e6, 100e6, 102.5e6), tuple(range(8)), True, True, True, 5),
          "loop": Scope((100e6,), (RSEL_CODE,), False, False, False, 3)}


class Clock:
    """Wall and CPU seconds of a part, ngspice included."""

    def __init__(self):
        self.parts = {}

    @staticmethod
    def cpu():
        own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def run(self, name, function, *arguments):
        wall, cpu = time.monotonic(), self.cpu()
        result = function(*arguments)
        self.parts[name] = (time.monotonic() - wall, self.cpu() - cpu)
        return result


def first_search(search, place, vdd, scope, first=FIRST_TRIAL):
    """The first loaded point, and the project's band search for each reference shifted by its offset.

    The vco bench's deck reads under 1 MHz from the loaded deck at tt and about 25 MHz below it at
    ff_cold, where the bank's plates are still settling when either deck is read, so one loaded point
    on the first trial band shifts the search. Returns the point and {reference: band}.
    """
    start, = loaded_points([(first, vdd / 2 - PUSH_GUESS)], Path(place) / "loaded")
    search.offset = start.frequency - search.read(first, start.vctrl)[1]
    return start, {reference: choose_band(search, reference * RATIO)[0] for reference in scope.references}


def reference_offsets(search, chosen, place, vdd, power_reference, begin):
    """A loaded point near the lock point of the band chosen for each reference, and its offset (Hz).

    The band is read on both decks at the vctrl the loaded point settled to. The point of
    power_reference runs long enough for the supply currents. Every point starts from begin, the
    (tank common mode, tail level) of a loaded run before. Returns ({reference: Point}, {reference: Hz}).
    """
    references = list(chosen)

    def point(reference):
        code, target = chosen[reference], reference * RATIO
        preset = float(np.clip(vdd / 2 + (target - search(code)) / PLAN_KVCO, vdd / 2 - vco.WINDOW,
                               vdd / 2 + vco.WINDOW)) - PUSH_GUESS
        length = (POWER_STOP, POWER_FROM, POWER_PERIODS) if reference == power_reference else ()
        return loaded_points([(code, preset)], Path(place) / f"band{code}", *length, begin=begin)[0]

    points = dict(zip(references, sim.parallel(point, references)))
    offsets = {reference: found.frequency - search.read(chosen[reference], found.vctrl)[1]
               for reference, found in points.items()}
    return points, offsets


def bands_in_use(search, offsets, scope):
    """The band chosen for each reference with its own offset, and the bands in use for each.

    For a scope that covers the logic, every band its search may end on is in use as well as the one
    chosen. Returns ({reference: band}, {reference: [band, ...]}).
    """
    chosen, in_use = {}, {}
    for reference in scope.references:
        search.offset = offsets[reference]
        target = reference * RATIO
        chosen[reference], _ = choose_band(search, target)
        ends = {chosen[reference]}
        if scope.logic:
            ends |= race_paths(search, target, SEARCH_DOUBT)[1]
        in_use[reference] = sorted(ends)
    return chosen, in_use


def _benches(place, vdd, grid, search_job, gain_points=3):
    """The band search and the benches that need no band, side by side across the workers.

    The static phase error runs at gain_points across the window, the middle one at vdd/2, each with the charge
    gain around its own zero.
    """
    jobs = {"search": search_job,
            "phase": lambda: pfdcp.static_phase_error(pfdcp.window(vdd, gain_points), folder=place / "phase",
                                                      details=True, gain=True, serial=True, code=ICP_CODE),
            "divider": lambda: divider.measure(folder=place / "divider"),
            "lockwin": lambda: lock_window(place / "lockwin"),
            "pump": lambda: pfdcp.pump_currents(grid, folder=place / "pump", code=ICP_CODE),
            "width": lambda: pfdcp.reset_width(folder=place / "width"),
            "vwin": lambda: deck_figures(VWIN, ["vwin"], place / "vwin", ["above_on_v", "below_on_v", "power_uw"])}
    names = list(jobs)
    return dict(zip(names, sim.parallel(lambda name: jobs[name](), names)))


def check_search(parameters, references):
    """Raises when the logic's search at a reference may race a band without a reading, or end on one without a curve."""
    for reference in references:
        try:
            raced, ends = race_paths(lambda code: parameters.frequency(code, parameters.vdd / 2), reference * RATIO)
        except ValueError as error:
            raise measure.MeasureError(f"the logic's search at {reference / 1e6:g} MHz: {error}") from None
        short = sorted(code for code in ends if parameters.one_point(code))
        if short:
            raise measure.MeasureError(f"the logic's search at {reference / 1e6:g} MHz may end on band "
                                       f"{', '.join(map(str, short))}, read at mid-rail only")


def characterise(place, scope="model", figures=None):
    """Parameters of the loop at this run's corner from the block benches, saved as place/parameters.json.

    The band search reads the vco bench's deck at mid-rail, one point a band. Each band in use gets
    a curve on that deck, shifted by the offset that one point of the loaded deck near the lock point
    of its reference measures, and each band that the search only visits keeps its one reading,
    shifted by the offset of the reference whose target lies nearest. figures, if given, is filled
    with the figures behind the parameters and the time of each part.
    """
    scope = SCOPES[scope] if isinstance(scope, str) else scope
    corner = sim.corner()
    vdd, place = corner.vdd, Path(place)
    figures = {} if figures is None else figures
    clock = Clock()

    # Band search and the benches that need no band
    grid = vco.curve_voltages(vdd, CURVE_STEP)
    search = Search(place / "search", vdd)
    try:
        benches = clock.run("search_and_benches", _benches, place, vdd, grid,
                            lambda: first_search(search, place / "search", vdd, scope), scope.gain_points)
        start, chosen = benches["search"]
        power_reference = REFERENCE_HZ if REFERENCE_HZ in chosen else scope.references[0]
        first_offset = search.offset

        # Bands in use, each reference with the offset of a loaded point near its own lock point
        points, offsets = clock.run("loaded_points", reference_offsets, search, chosen, place / "loaded", vdd,
                                    power_reference, (start.common, start.tail))
        chosen, in_use = clock.run("bands_in_use", bands_in_use, search, offsets, scope)
    finally:
        search.close()
    searched = dict(search.points)
    owner = {code: reference for reference in reversed(scope.references) for code in in_use[reference]}
    light = clock.run("curves", light_curves, owner, place / "curves", vdd, searched)
    curves = {code: (vctrl, hz + offsets[owner[code]]) for code, (vctrl, hz) in light.items()}
    band = chosen[power_reference]
    power_point = points[power_reference]
    lock_vctrl, kvco = lock_point(*curves[band], power_reference * RATIO)

    # Filter and charge gain at the corner, and at the other ends of the temperature range
    up, down = pump_tables(benches["pump"][1], benches["pump"][2])
    window, skews, pump_powers, samples, window_gains = benches["phase"]
    centre = len(window) // 2
    zero = pfdcp.zero_skew(samples[centre])
    window_zeros = [pfdcp.zero_skew(found) for found in samples]
    locks = sorted({round(float(lock_point(*curves[code], reference * RATIO)[0]), 6)
                    for reference in scope.references for code in in_use[reference]})
    voltages = table_voltages(window, locks)
    measured = {round(float(point), 6): (float(gain), skew) for point, gain, skew in zip(window, window_gains, window_zeros)}
    temperatures = [None] + (crossed_temperatures(corner.temp) if scope.crossed else [])

    def guess(voltage):
        return float(np.interp(voltage, window, window_zeros))

    def job(item):
        kind, temperature, voltage = item
        folder = place / ("filter" if temperature is None else f"filter_{temperature:g}C")
        if kind == "filter":
            codes = scope.rsel_codes if temperature is None else (RSEL_CODE,)
            return filter_figures(filter_impedance(folder / "impedance", band, lock_vctrl, codes, temperature))
        return gain_at(voltage, guess(voltage), folder / f"gain_{voltage:.4f}", ICP_CODE, temperature)

    jobs = [("filter", temperature, None) for temperature in temperatures]
    jobs += [("gain", None, voltage) for voltage in voltages if round(voltage, 6) not in measured]
    # At the other temperatures the gain is read at the window's points alone, to bound the bench's time.
    jobs += [("gain", temperature, float(voltage)) for temperature in temperatures[1:] for voltage in window]
    results = dict(zip(jobs, clock.run("filter_and_gain", sim.parallel, job, jobs)))
    filters = results["filter", None, None]
    gains = [measured[round(voltage, 6)][0] if round(voltage, 6) in measured else results["gain", None, voltage][0]
             for voltage in voltages]
    ratios = gain_ratios(voltages, gains, grid, up, down)
    crossed = {}
    for temperature in temperatures[1:]:
        there = [results["gain", temperature, float(voltage)][0] for voltage in window]
        crossed[temperature] = {"filter": results["filter", temperature, None][RSEL_CODE],
                                "pump_gain_vctrl": [float(voltage) for voltage in window], "charge_gain_a": there,
                                "pump_gain": [float(ratio) for ratio in gain_ratios(window, there, grid, up, down)]}
    chain = benches["divider"]

    powers = {}
    if scope.powers:
        powers = block_powers(power_point, chain["divider_power_mw"] * 1e-3, pump_powers[centre] * vdd,
                              benches["lockwin"]["cell_uw"] * 1e-6, benches["vwin"]["power_uw"] * 1e-6)

    # Curves of the bands in use, and the one reading of each band visited only
    codes = sorted(set(searched) | set(curves))
    band_vctrl, band_hz = [], []
    for code in codes:
        if code in curves:
            vctrl, hz = curves[code]
        else:
            reading = searched[code][1]
            nearest = min(scope.references, key=lambda reference: abs(reading + offsets[reference] - reference * RATIO))
            vctrl, hz = [searched[code][0]], [reading + offsets[nearest]]
        band_vctrl.append([float(value) for value in vctrl])
        band_hz.append([float(value) for value in hz])

    r, c1, c2, _, _ = filters[RSEL_CODE] if RSEL_CODE in filters else next(iter(filters.values()))
    parameters = Parameters(
        corner=corner.name, vdd=vdd, reference_hz=REFERENCE_HZ, ratio=RATIO,
        band_codes=codes, band_vctrl=band_vctrl, band_hz=band_hz,
        pump_vctrl=[float(value) for value in grid], pump_up_a=[float(value) for value in up],
        pump_dn_a=[float(value) for value in down], icp_code_measured=ICP_CODE,
        reset_width_s=float(benches["width"]), filter_r_ohm={str(code): fit[0] for code, fit in filters.items()},
        filter_c1_f=c1, filter_c2_f=c2, fb_delay_s=power_point.clock_delay + float(chain["fb_delay_s"]),
        static_phase_error_s=float(skews[centre]), lock_threshold_s=benches["lockwin"]["threshold_ns"] * 1e-9,
        window_low_v=benches["vwin"]["below_on_v"], window_high_v=benches["vwin"]["above_on_v"],
        oscillator_start_s=0.0, powers_w=powers, pump_gain=[float(ratio) for ratio in ratios],
        pump_gain_vctrl=voltages,
        source=f"block benches at corner {corner.name}, {'signoff netlist' if 'SIGNOFF_NETLIST' in os.environ else 'schematics'}")
    if scope.logic:
        check_search(parameters, scope.references)
    place.mkdir(parents=True, exist_ok=True)
    parameters.save(place / "parameters.json")

    figures.update({"chosen": chosen, "in_use": in_use, "searched": searched, "offsets": offsets,
                    "first_offset": (start.code, first_offset),
                    "push_v": power_point.vctrl - power_point.preset, "lock_vctrl_v": lock_vctrl, "kvco_hz_v": kvco,
                    "filters": filters, "charge_gain_a": gains, "lock_points_v": locks, "zero_skew_s": zero,
                    "crossed": crossed, "tank_to_clk_s": power_point.clock_delay,
                    "clk_to_fb_s": float(chain["fb_delay_s"]), "amplitude_v": power_point.amplitude,
                    "times": clock.parts})
    return parameters


# REPORT

def report(parameters, figures):
    """Prints the figures behind the parameters, and the time of each part."""
    for reference, code in figures["chosen"].items():
        uses = ", ".join(str(used) for used in figures["in_use"][reference])
        print(f"# reference {reference / 1e6:g} MHz: band {code} chosen by the search, bands in use {uses}")
        sim.emit(f"band_{reference / 1e6:g}".replace(".", "p"), code)
    first, offset = figures["first_offset"]
    print(f"# the loaded deck reads band {first} at mid-rail {offset / 1e6:+.2f} MHz from the vco bench's deck")
    sim.emit("search_offset_mhz", offset / 1e6)
    print("# read on the vco bench's deck at mid-rail: " + ", ".join(
        f"band {code} {hz / 1e9:.5f} GHz" for code, (_, hz) in sorted(figures["searched"].items())))
    for reference, offset in figures["offsets"].items():
        print(f"# reference {reference / 1e6:g} MHz: the loaded deck near the lock point reads {offset / 1e6:+.2f} MHz "
              "from the vco bench's deck")
        sim.emit("loaded_offset_mhz", offset / 1e6)
    for code in sorted(code for codes in figures["in_use"].values() for code in codes):
        index = parameters.band_codes.index(code)
        vctrl, hz = parameters.band_vctrl[index], parameters.band_hz[index]
        print(f"# curve of band {code}: {len(vctrl)} points, {hz[0] / 1e9:.5f} GHz at {vctrl[0]:.3f} V "
              f"to {hz[-1] / 1e9:.5f} GHz at {vctrl[-1]:.3f} V")
        sim.emit("fit_vctrl_min_v", vctrl[0])
        sim.emit("fit_vctrl_max_v", vctrl[-1])
    sim.emit("lock_vctrl_v", figures["lock_vctrl_v"])
    sim.emit("kvco_mhz_v", figures["kvco_hz_v"] / 1e6)
    sim.emit("amplitude_v", figures["amplitude_v"])
    sim.emit("push_mv", figures["push_v"] * 1e3)
    for code, (r, c1, c2, zero, pole) in sorted(figures["filters"].items()):
        print(f"# rsel {code}: R {r / 1e3:.2f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.3f} pF, "
              f"zero {zero / 1e6:.3f} MHz, pole {pole / 1e6:.2f} MHz")
        sim.emit("filter_zero_mhz", zero / 1e6)
        sim.emit("filter_pole_mhz", pole / 1e6)
    sim.emit("filter_c1_pf", parameters.filter_c1_f * 1e12)
    sim.emit("filter_c2_pf", parameters.filter_c2_f * 1e12)
    sim.emit("pump_up_mid_ua", float(np.interp(parameters.vdd / 2, parameters.pump_vctrl, parameters.pump_up_a)) * 1e6)
    sim.emit("pump_dn_mid_ua", float(np.interp(parameters.vdd / 2, parameters.pump_vctrl, parameters.pump_dn_a)) * 1e6)
    locks = figures["lock_points_v"]
    for (voltage, ratio), gain in zip(parameters.gain_points(), figures["charge_gain_a"]):
        where = "lock point" if any(abs(voltage - lock) < GAIN_APART for lock in locks) else "window"
        print(f"# charge gain at {voltage:.3f} V ({where}), icp {ICP_CODE} and rsel {RSEL_CODE}, around its own zero: "
              f"{gain * 1e6:.1f} uA, {ratio:.3f} of the mean DC current")
        sim.emit("charge_gain_ua", gain * 1e6)
        sim.emit("pump_gain", ratio)
    for temperature, crossed in figures["crossed"].items():
        r, c1, c2, zero, pole = crossed["filter"]
        print(f"# at {temperature:g} C: rsel {RSEL_CODE} R {r / 1e3:.2f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.3f} pF, "
              f"zero {zero / 1e6:.3f} MHz, pole {pole / 1e6:.2f} MHz")
        for voltage, gain, ratio in zip(crossed["pump_gain_vctrl"], crossed["charge_gain_a"], crossed["pump_gain"]):
            print(f"# at {temperature:g} C: charge gain at {voltage:.3f} V {gain * 1e6:.1f} uA, "
                  f"{ratio:.3f} of the mean DC current at the corner's own temperature")
    sim.emit("reset_width_ps", parameters.reset_width_s * 1e12)
    sim.emit("tank_to_clk_ps", figures["tank_to_clk_s"] * 1e12)
    sim.emit("clk_to_fb_ps", figures["clk_to_fb_s"] * 1e12)
    sim.emit("fb_delay_ps", parameters.fb_delay_s * 1e12)
    sim.emit("static_phase_error_ps", parameters.static_phase_error_s * 1e12)
    sim.emit("lock_threshold_ns", parameters.lock_threshold_s * 1e9)
    sim.emit("window_low_v", parameters.window_low_v)
    sim.emit("window_high_v", parameters.window_high_v)
    for name, (wall, cpu) in figures["times"].items():
        print(f"# characterise {name}: {wall:.1f} s wall, {cpu:.1f} s CPU")


# BENCH

def main():
    place = sim.folder("character")
    figures = {}
    try:
        parameters = characterise(place, sys.argv[1] if len(sys.argv) > 1 else "model", figures)
    except (sim.SimulationError, measure.MeasureError, pfdcp.SearchError, ValueError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    report(parameters, figures)
    for block, watts in parameters.powers_w.items():
        sim.emit(f"power_{block}_mw", watts * 1e3)
    if parameters.powers_w:
        sim.emit("power_sum_mw", sum(parameters.powers_w.values()) * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())

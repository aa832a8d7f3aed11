import dataclasses
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from model import loop
from model.parameters import Parameters
from .. import ROOT, measure, sim
from . import deck, divider, pfdcp, vco

REFERENCE_HZ = 100e6
RATIO = 32
TARGET = REFERENCE_HZ * RATIO
BITS = 6
ICP_CODE = 3
RSEL_CODE = 3
CURVE_STEP = 0.1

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
VWIN = ROOT / "benches" / "vwin.sp"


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
    return deck.body(LOADED).replace("{control}", "\n".join(lines))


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


class MidRail:
    """Frequency of a band at mid-rail in the loaded deck, for the band search.

    The tank's start lifts vctrl by tens of millivolts, so each preset sits that much below the
    voltage wanted, as found on the band before. With pair set, a band is read at two points
    either side of mid-rail and the frequency is taken on the line through them; otherwise at
    one point, within a few millivolts of mid-rail.
    """

    def __init__(self, place, vdd, pair=True):
        self.place, self.vdd, self.pair = Path(place), vdd, pair
        self.push = None
        self.begin = None
        self.points = {}

    def __call__(self, code):
        if code not in self.points:
            middle = self.vdd / 2 - (self.push or 0.0)
            presets = [middle - SEARCH_OFFSET, middle + SEARCH_OFFSET] if self.pair or self.push is None else [middle]
            found = loaded_points([(code, preset) for preset in presets], self.place / f"band{code}", begin=self.begin)
            self.push = float(np.mean([point.vctrl - point.preset for point in found]))
            self.begin = (found[0].common, found[-1].tail)
            self.points[code] = found
        found = self.points[code]
        if len(found) == 1:
            return found[0].frequency
        return through((found[0].vctrl, found[0].frequency), (found[-1].vctrl, found[-1].frequency), self.vdd / 2)

    def offset(self, code):
        """Distance of the points of a band from mid-rail, the largest (V)."""
        return max(abs(point.vctrl - self.vdd / 2) for point in self.points[code])


def band_curves(codes, place, vdd, begins=None):
    """{code: (vctrl, Hz)} of each band from presets of 0 V to vdd in 0.1 V steps, at the vctrl each settles to.

    begins may give the (tank common mode, tail level) to start each band from.
    """
    presets = vco.curve_voltages(vdd, CURVE_STEP)
    curves = {}
    for code in sorted(set(int(code) for code in codes)):
        begin = (begins or {}).get(code)
        points = loaded_points([(code, preset) for preset in presets], Path(place) / f"band{code}", begin=begin)
        vctrl = np.array([point.vctrl for point in points])
        if np.any(np.diff(vctrl) <= 0):
            raise measure.MeasureError(f"band {code}: the settled vctrl does not rise with the preset")
        curves[code] = (vctrl, np.array([point.frequency for point in points]))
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


def filter_impedance(place, band, vlock, codes=(RSEL_CODE,)):
    """{rsel code: (frequency, impedance)} at vctrl, with the oscillator, pump, filter and vwin attached."""
    codes = [int(code) for code in codes]
    if not codes or any(not 0 <= code < 8 for code in codes):
        raise ValueError(f"rsel codes {codes} outside 0 to 7")
    text = deck.body(IMPEDANCE).replace("{control}", _impedance_control(codes, band, vlock))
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


def pump_tables(up, down, floor=PUMP_FLOOR):
    """UP and DN currents with readings within floor of zero, past the rail a side cannot reach, set to zero."""
    tables = []
    for name, current in (("UP", up), ("DN", down)):
        current = np.asarray(current, float)
        if not np.all(np.isfinite(current)) or np.any(current < -floor):
            raise measure.MeasureError(f"{name} current {current.min():.3g} A runs the wrong way")
        tables.append(np.clip(current, 0.0, None))
    return tables


# CHARACTERISATION

@dataclasses.dataclass(frozen=True)
class Scope:
    references: tuple
    rsel_codes: tuple
    powers: bool


SCOPES = {"model": Scope((97.5e6, 100e6, 102.5e6), tuple(range(8)), True),
          "loop": Scope((100e6,), (RSEL_CODE,), False)}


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


def _benches(place, vdd, grid):
    """The benches that need no band, side by side across the workers."""
    jobs = {"phase": lambda: pfdcp.static_phase_error([vdd / 2], folder=place / "phase", details=True),
            "divider": lambda: divider.measure(folder=place / "divider"),
            "lockwin": lambda: deck_figures(LOCKWIN, ["lock_win"], place / "lockwin", ["threshold_ns", "cell_uw"]),
            "pump": lambda: pfdcp.pump_currents(grid, folder=place / "pump", code=ICP_CODE),
            "width": lambda: pfdcp.reset_width(folder=place / "width"),
            "vwin": lambda: deck_figures(VWIN, ["vwin"], place / "vwin", ["above_on_v", "below_on_v", "power_uw"])}
    names = list(jobs)
    return dict(zip(names, sim.parallel(lambda name: jobs[name](), names)))


def characterise(place, scope="model", figures=None):
    """Parameters of the loop at this run's corner from the block benches, saved as place/parameters.json.

    The band search runs for each reference of the scope. Each band it visits gets two points
    either side of mid-rail, and each band it chooses a curve from 0 V to vdd. figures, if given,
    is filled with the figures behind the parameters and the time of each part.
    """
    scope = SCOPES[scope] if isinstance(scope, str) else scope
    corner = sim.corner()
    vdd, place = corner.vdd, Path(place)
    figures = {} if figures is None else figures
    clock = Clock()

    # Oscillator
    midrail = MidRail(place / "search", vdd)
    chosen = {}
    for reference in scope.references:
        chosen[reference], _ = clock.run(f"search_{reference / 1e6:g}", choose_band, midrail, reference * RATIO)
    begins = {code: (points[0].common, points[-1].tail) for code, points in midrail.points.items()}
    curves = clock.run("curves", band_curves, set(chosen.values()), place / "curves", vdd, begins)
    band = chosen[REFERENCE_HZ] if REFERENCE_HZ in chosen else chosen[scope.references[0]]
    lock_vctrl, kvco = lock_point(*curves[band], REFERENCE_HZ * RATIO)
    [power_point] = clock.run("power_point", loaded_points, [(band, vdd / 2 - midrail.push)], place / "power",
                              POWER_STOP, POWER_FROM, POWER_PERIODS, begins[band])

    # Filter and the benches that need no band
    impedances = clock.run("impedance", filter_impedance, place / "impedance", band, lock_vctrl, scope.rsel_codes)
    filters = filter_figures(impedances)
    grid = vco.curve_voltages(vdd, CURVE_STEP)
    benches = clock.run("benches", _benches, place, vdd, grid)
    up, down = pump_tables(benches["pump"][1], benches["pump"][2])
    _, skews, pump_powers, _ = benches["phase"]
    chain = benches["divider"]

    powers = {}
    if scope.powers:
        powers = block_powers(power_point, chain["divider_power_mw"] * 1e-3, pump_powers[0] * vdd,
                              benches["lockwin"]["cell_uw"] * 1e-6, benches["vwin"]["power_uw"] * 1e-6)

    # Curves: the searched points of each visited band, the whole curve of each chosen one
    codes = sorted(set(midrail.points) | set(curves))
    band_vctrl, band_hz = [], []
    for code in codes:
        if code in curves:
            vctrl, hz = curves[code]
        else:
            vctrl = [point.vctrl for point in midrail.points[code]]
            hz = [point.frequency for point in midrail.points[code]]
        band_vctrl.append([float(value) for value in vctrl])
        band_hz.append([float(value) for value in hz])

    r, c1, c2, _, _ = filters[RSEL_CODE] if RSEL_CODE in filters else next(iter(filters.values()))
    parameters = Parameters(
        corner=corner.name, vdd=vdd, reference_hz=REFERENCE_HZ, ratio=RATIO,
        band_codes=codes, band_vctrl=band_vctrl, band_hz=band_hz,
        pump_vctrl=[float(value) for value in grid], pump_up_a=[float(value) for value in up],
        pump_dn_a=[float(value) for value in down], icp_code_measured=ICP_CODE,
        reset_width_s=float(benches["width"]), filter_r_ohm={str(code): found[0] for code, found in filters.items()},
        filter_c1_f=c1, filter_c2_f=c2, fb_delay_s=power_point.clock_delay + float(chain["fb_delay_s"]),
        static_phase_error_s=float(skews[0]), lock_threshold_s=benches["lockwin"]["threshold_ns"] * 1e-9,
        window_low_v=benches["vwin"]["below_on_v"], window_high_v=benches["vwin"]["above_on_v"],
        oscillator_start_s=0.0, powers_w=powers,
        source=f"block benches at corner {corner.name}, {'signoff netlist' if 'SIGNOFF_NETLIST' in os.environ else 'schematics'}")
    place.mkdir(parents=True, exist_ok=True)
    parameters.save(place / "parameters.json")

    figures.update({"chosen": chosen, "searched": {code: [dataclasses.asdict(point) for point in points]
                                                   for code, points in midrail.points.items()},
                    "push_v": midrail.push, "lock_vctrl_v": lock_vctrl, "kvco_hz_v": kvco, "filters": filters,
                    "tank_to_clk_s": power_point.clock_delay, "clk_to_fb_s": float(chain["fb_delay_s"]),
                    "amplitude_v": power_point.amplitude, "times": clock.parts})
    return parameters


# BENCH

def main():
    place = sim.folder("character")
    figures = {}
    try:
        parameters = characterise(place, sys.argv[1] if len(sys.argv) > 1 else "model", figures)
    except (sim.SimulationError, measure.MeasureError, pfdcp.SearchError, ValueError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1

    for reference, code in figures["chosen"].items():
        print(f"# reference {reference / 1e6:g} MHz: band {code}")
        sim.emit(f"band_{reference / 1e6:g}".replace(".", "p"), code)
    for code, points in sorted(figures["searched"].items()):
        print(f"# searched band {code}: " + ", ".join(f"{point['frequency'] / 1e9:.5f} GHz at {point['vctrl']:.4f} V"
                                                      for point in points))
    for code in sorted(set(figures["chosen"].values())):
        index = parameters.band_codes.index(code)
        vctrl, hz = parameters.band_vctrl[index], parameters.band_hz[index]
        print(f"# curve of band {code}: {len(vctrl)} points, {hz[0] / 1e9:.5f} GHz at {vctrl[0]:.3f} V "
              f"to {hz[-1] / 1e9:.5f} GHz at {vctrl[-1]:.3f} V")
        sim.emit("fit_vctrl_min_v", vctrl[0])
        sim.emit("fit_vctrl_max_v", vctrl[-1])
    sim.emit("lock_vctrl_v", figures["lock_vctrl_v"])
    sim.emit("kvco_mhz_v", figures["kvco_hz_v"] / 1e6)
    sim.emit("amplitude_v", figures["amplitude_v"])
    for code, (r, c1, c2, zero, pole) in sorted(figures["filters"].items()):
        print(f"# rsel {code}: R {r / 1e3:.2f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.3f} pF, "
              f"zero {zero / 1e6:.3f} MHz, pole {pole / 1e6:.2f} MHz")
        sim.emit("filter_zero_mhz", zero / 1e6)
        sim.emit("filter_pole_mhz", pole / 1e6)
    sim.emit("filter_c1_pf", parameters.filter_c1_f * 1e12)
    sim.emit("filter_c2_pf", parameters.filter_c2_f * 1e12)
    sim.emit("pump_up_mid_ua", float(np.interp(parameters.vdd / 2, parameters.pump_vctrl, parameters.pump_up_a)) * 1e6)
    sim.emit("pump_dn_mid_ua", float(np.interp(parameters.vdd / 2, parameters.pump_vctrl, parameters.pump_dn_a)) * 1e6)
    sim.emit("reset_width_ps", parameters.reset_width_s * 1e12)
    sim.emit("tank_to_clk_ps", figures["tank_to_clk_s"] * 1e12)
    sim.emit("clk_to_fb_ps", figures["clk_to_fb_s"] * 1e12)
    sim.emit("fb_delay_ps", parameters.fb_delay_s * 1e12)
    sim.emit("static_phase_error_ps", parameters.static_phase_error_s * 1e12)
    sim.emit("lock_threshold_ns", parameters.lock_threshold_s * 1e9)
    sim.emit("window_low_v", parameters.window_low_v)
    sim.emit("window_high_v", parameters.window_high_v)
    for block, watts in parameters.powers_w.items():
        sim.emit(f"power_{block}_mw", watts * 1e3)
    if parameters.powers_w:
        sim.emit("power_sum_mw", sum(parameters.powers_w.values()) * 1e3)
    for name, (wall, cpu) in figures["times"].items():
        print(f"# {name}: {wall:.1f} s wall, {cpu:.1f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())

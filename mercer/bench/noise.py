import dataclasses
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from model import loop, noise
from .. import ROOT, measure, sim
from ..logic.loop_codes import ICP_CODE, RSEL_CODE

ISF_DECK = ROOT / "benches" / "isf.sp"
EDGE_DECK = ROOT / "benches" / "feedback_edges.sp"
ISF_CELLS = ["bias", "coil", "vco", "cml_div2", "cml2cmos", "tspc_div2", "retime_ff"]
OSCILLATOR_CELLS = ["bias", "coil", "vco", "cml_div2"]
EDGE_CELLS = ["bias", "cml2cmos", "tspc_div2", "retime_ff", "pfd", "cp", "lock_win"]
BITS = 6

# Kicks
KICKS = 24
KICK_SPACING = 4  # cycles from kick to kick; the settling that overlaps the next kick is fitted
KICK_START = 4e-9  # the tank's amplitude has settled to 0.1 % by 3 ns, and six cycles before the kicks fix the drift
PERIOD_FROM = 3e-9  # the unkicked run reads the deck's own period from here to a nanosecond past KICK_START
GATE_TOLERANCE = 0.5e-3  # the tail gate against ib_vco; a millivolt moves the tank by about 0.6 MHz
KICK_CHARGE = 30e-15  # about 2 % of the tank's peak charge, small enough to stay linear
KICK_EDGE = 3e-12
KICK_FLAT = 4e-12
GOLDEN = (math.sqrt(5) - 1) / 2  # kick phases advance by this fraction of a cycle, so they fill it evenly
ISF_STEP = 1.56e-12  # 200 steps a cycle; half of it moves the kicks' shifts by about 1 %
COIL_HENRY = 2.0e-9  # the coil cell's inductance, which only scales the reported Gamma
ISF_SAVE_FROM = 2e-9
ISF_TAIL = 6  # cycles after the last kick
HARMONICS = 4
# The deck whose tail gate starts at its running level drifts in a shape that degree 6 missed: the fit then took
# the drift for a settling of 0.9 a crossing and gave twice the Gamma rms. From degree 8 on the fit holds.
DRIFT_DEGREE = 10
DRIFT_AGREEMENT = 0.05  # Gamma rms with two more degrees of drift must agree within this share
MAX_GAP = 0.15  # largest phase gap between kicks, in cycles

# Tank noise
BIAS_POINTS = 16
FEED_HENRY = 1e3  # holds a node at its bias at dc and lets it move freely from 1 kHz up
SIGN_HZ = 100e3
NOISE_SWEEP = "dec 4 1k 10g"
WHITE_EDGE_HZ = 1e9  # held edge stages show only their thermal floor here
OVERLAP = 30e-12  # a node coupled from one side of a pair can cross a little before the pair's difference does

# Feedback edges
EDGE_STEP = 4e-12
EDGE_STOP = 11e-9
CLOCK_PERIOD = 625e-12
CLOCK_START = 0.2e-9
DATA_EDGE = CLOCK_START + 12 * CLOCK_PERIOD + 300e-12  # counter data changes about 300 ps after a clock edge
FB_EXPECTED = CLOCK_START + 13 * CLOCK_PERIOD + 200e-12

# Sources, as printed
OSCILLATOR = "oscillator"
PUMP = "pump and PFD"
BIAS = "bias"
FILTER = "filter resistor"
DIVIDERS = "dividers and retiming"
OUTPUT = "CML divider and converters"
SOURCES = [OSCILLATOR, PUMP, BIAS, FILTER, DIVIDERS, OUTPUT]
FREE_RUNNING_HZ = 1e6


class NoiseError(RuntimeError):
    pass


# ngspice only warns when its last resort for an operating point fails, then goes on from an unsolved point.
UNSOLVED = re.compile(r"singular matrix|source stepping failed|no convergence", re.I)


def _run(body, name, place, **options):
    log = sim.run(body, name, place, **options)
    found = UNSOLVED.search(log)
    if found:
        raise NoiseError(f"{name}: {found[0]} in {place}")
    return log


# CELLS AND DECKS

def cell_elements(cell):
    """Ports of one leaf cell and {element: (terminals, model)} of its subcircuit."""
    text = (ROOT / "cells" / f"{cell}.sp").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise NoiseError(f"no subcircuit {cell} in cells/{cell}.sp")
    elements = {}
    for line in match[2].split("\n"):
        words = line.split("$")[0].split()
        if not words or words[0].startswith(("*", ".")):
            continue
        kind = words[0][0].lower()
        if kind == "x":
            nets = [word for word in words[1:] if "=" not in word]
            elements[words[0].lower()] = (nets[:-1], nets[-1])
        elif kind in "rclvi":
            elements[words[0].lower()] = (words[1:3], kind)
        else:
            raise NoiseError(f"cells/{cell}.sp: element {words[0]} of an unknown kind")
    return match[1].split(), elements


def cell_nodes(cell):
    """Ports and internal nodes of one leaf cell, in the order they first appear."""
    ports, elements = cell_elements(cell)
    internal = []
    for terminals, _ in elements.values():
        for node in terminals:
            if node not in ports and node != "0" and node not in internal:
                internal.append(node)
    return ports, internal


def instance_nets(deck_text, instance):
    """Cell name and the nets on the ports of one instance line of a deck."""
    for line in deck_text.split("\n"):
        words = line.split("$")[0].split()
        if words and words[0].lower() == instance:
            nets = [word for word in words[1:] if "=" not in word]
            return nets[-1], nets[:-1]
    raise NoiseError(f"no instance {instance} in the deck")


def instance_map(deck_text, instance):
    """Cell name and {cell node: net of the deck} for every node of one instance."""
    cell, nets = instance_nets(deck_text, instance)
    ports, internal = cell_nodes(cell)
    if len(ports) != len(nets):
        raise NoiseError(f"{instance} connects {len(nets)} nets to the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, nets))
    mapping.update({node: f"{instance}.{node}" for node in internal})
    return cell, mapping


def _bits(code):
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"band code {code} outside 0 to {2 ** BITS - 1}")
    return [f"alterparam code{bit}={(code >> bit) & 1}" for bit in range(BITS)]


def _vector(net):
    return f"v({net})"


def read_table(path):
    """A wrdata file under wr_singlescale and wr_vecnames as {name: column}; a missing, empty or garbled file raises."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from None
    if not names or data.shape[0] < 1 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: header of {len(names)} names over data of shape {data.shape}")
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name.lower(), data[:, index])
    return table


# IMPULSE SENSITIVITY

def kick_times(period, count=KICKS, spacing=KICK_SPACING, start=KICK_START):
    """Centres of the kicks, spacing cycles apart plus a golden fraction of a cycle each."""
    if not period > 0 or count < 1 or spacing < 2:
        raise ValueError("kicks need a positive period, one or more kicks and two or more cycles between them")
    return np.array([start + period * (index * spacing + (index * GOLDEN) % 1) for index in range(count)])


def kick_source(times, charge=KICK_CHARGE):
    """PWL current source from ground into ta, one trapezoid of the given charge at each time."""
    height = charge / (KICK_EDGE + KICK_FLAT)
    points = ["0 0"]
    for centre in times:
        start = centre - KICK_EDGE - KICK_FLAT / 2
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {height:.6e}",
                   f"{start + KICK_EDGE + KICK_FLAT:.6e} {height:.6e}", f"{start + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
    lines = ["ikick 0 ta pwl("] + [f"+ {point}" for point in points] + ["+ )"]
    return "\n".join(lines)


def kick_shifts(crossings, rising, kicks, width, degree=DRIFT_DEGREE, ratios=np.linspace(0.05, 0.95, 91)):
    """Lasting shift (s) of the tank's crossings after each kick, the settling ratio a crossing, and the fit's rms.

    Crossing n lies at P(n), a slow polynomial drift of the unkicked oscillator, plus for every kick before it a
    lasting shift and a settling term a r^m, m crossings after the kick, with one a for rising and one for falling
    crossings. Crossings within width of a kick are left out. r is chosen from ratios by the least residual.
    """
    crossings = measure.edge_times(crossings, "crossings")
    rising = np.asarray(rising, bool)
    kicks = measure.edge_times(kicks, "kicks")
    if rising.shape != crossings.shape:
        raise measure.MeasureError("one polarity for each crossing")
    if np.count_nonzero(crossings < kicks[0] - width) < 8:
        raise measure.MeasureError("too few crossings before the first kick to fix the drift")
    after = [crossings > kick + width for kick in kicks]
    for index, later in enumerate(after):
        following = crossings[later]
        limit = kicks[index + 1] - width if index + 1 < len(kicks) else np.inf
        if np.count_nonzero(following < limit) < 3:
            raise measure.MeasureError(f"kick {index} is followed by fewer than three crossings")
    keep = np.ones(len(crossings), bool)
    for kick in kicks:
        keep &= np.abs(crossings - kick) > width

    span = np.arange(len(crossings), dtype=float)
    drift = np.polynomial.legendre.legvander(2 * span / span[-1] - 1, degree)
    since = [np.cumsum(later) - 1 for later in after]
    period = np.median(np.diff(crossings)) * 2
    target = (crossings - crossings[0]) / period
    best = None
    for ratio in ratios:
        columns = [drift, np.column_stack(after).astype(float)]
        for later, count in zip(after, since):
            settle = np.where(later, ratio ** np.maximum(count, 0), 0.0)
            columns.append(np.column_stack([settle * rising, settle * ~rising]))
        design = np.column_stack(columns)
        solution, *_ = np.linalg.lstsq(design[keep], target[keep], rcond=None)
        residual = float(np.sqrt(np.mean((design[keep] @ solution - target[keep]) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, ratio, solution)
    residual, ratio, solution = best
    shifts = solution[degree + 1:degree + 1 + len(kicks)] * period
    return shifts, float(ratio), residual * period


def kick_phases(rises, period, kicks):
    """Phase (rad) of each kick after the last rising crossing before it."""
    rises = measure.edge_times(rises, "rising crossings")
    places = np.searchsorted(rises, kicks) - 1
    if np.any(places < 0):
        raise measure.MeasureError("a kick comes before the first rising crossing")
    return 2 * np.pi * (((np.asarray(kicks) - rises[places]) / period) % 1)


def largest_gap(phases):
    """Largest gap between the sorted phases around the cycle, in cycles."""
    cycle = np.sort(np.asarray(phases, float) % (2 * np.pi)) / (2 * np.pi)
    if len(cycle) < 2:
        raise measure.MeasureError("two or more phases are needed")
    return float(max(np.max(np.diff(cycle)), 1 - cycle[-1] + cycle[0]))


@dataclasses.dataclass
class Sensitivity:
    """Impulse sensitivity of ta alone. By the tank's symmetry tb's is the same half a cycle later."""

    frequency: float  # oscillator, Hz
    peak: float  # differential tank amplitude, V
    charge: float  # q_max, C
    phases: np.ndarray  # kick phases, rad
    shifts: np.ndarray  # phase shift per coulomb into ta of each kick, rad/C
    coefficients: np.ndarray  # Fourier series of the shift per coulomb into ta
    ratio: float  # settling of the phase after a kick, per crossing
    residual: float  # rms of the crossing fit, s
    origin: float  # a rising crossing before the kicks, where phase zero lies
    period: float

    def gamma_a(self, phase):
        return noise.isf_value(self.coefficients, phase) * self.charge

    def gamma_b(self, phase):
        return self.gamma_a(np.asarray(phase) + np.pi)

    def _part(self, odd):
        orders = np.concatenate([[0], np.repeat(np.arange(1, (len(self.coefficients) - 1) // 2 + 1), 2)])
        return self.coefficients * 2 * ((orders % 2 == 1) == odd) * self.charge

    @property
    def gamma_rms(self):
        """RMS of the differential ISF, Gamma_a - Gamma_b, which keeps the odd harmonics twice."""
        return noise.isf_rms(self._part(odd=True))

    @property
    def common_dc(self):
        """DC of the common-mode ISF, Gamma_a + Gamma_b, which sets the upconversion of slow common-mode noise."""
        return noise.isf_dc(self._part(odd=False))


def tank_charge(frequency, peak, inductance):
    """q_max = C V_peak, with C the differential capacitance that resonates with the coil."""
    return peak / ((2 * np.pi * frequency) ** 2 * inductance)


def sensitivity(table, kicks, inductance, charge=KICK_CHARGE, degree=DRIFT_DEGREE):
    """Impulse sensitivity from the tank waveform of the kicked run, refused where more drift terms change it."""
    moments = table["time"]
    tank = table["v(ta)"] - table["v(tb)"]
    rises = measure.crossings(moments, tank, 0.0)
    falls = measure.crossings(moments, tank, 0.0, "fall")
    crossings = np.concatenate([rises, falls])
    order = np.argsort(crossings)
    rising = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])[order]
    crossings = crossings[order]

    width = 2 * KICK_EDGE + KICK_FLAT
    delays, ratio, residual = kick_shifts(crossings, rising, kicks, width, degree)
    more, _, _ = kick_shifts(crossings, rising, kicks, width, degree + 2)
    before = rises[rises < kicks[0] - width]
    if len(before) < 4:
        raise measure.MeasureError("too few rising crossings before the first kick")
    period = float(np.mean(np.diff(before[-4:])))
    phases = kick_phases(rises, period, kicks)
    if largest_gap(phases) > MAX_GAP:
        raise measure.MeasureError(f"the kicks leave a gap of {largest_gap(phases):.2f} cycle in the phase")

    # Crossings that come later are a phase lag, so the shift per coulomb is minus the delay over the period.
    shifts = -2 * np.pi * delays / period / charge
    coefficients = noise.isf_fit(phases, shifts, HARMONICS)
    check = noise.isf_fit(phases, -2 * np.pi * more / period / charge, HARMONICS)
    change = abs(noise.isf_rms(check) / noise.isf_rms(coefficients) - 1)
    if change > DRIFT_AGREEMENT:
        raise measure.MeasureError(f"two more drift terms move the ISF's rms by {change * 100:.1f} %: the drift fit "
                                   f"of degree {degree} has not converged")
    origin = float(before[-2])
    window = (moments >= origin) & (moments <= origin + period)
    peak = float(np.ptp(tank[window]) / 2)
    return Sensitivity(1 / period, peak, tank_charge(1 / period, peak, inductance), phases, shifts, coefficients,
                       ratio, residual, origin, period)


# SWITCHING EDGES

@dataclasses.dataclass
class Stage:
    instance: str
    cell: str
    nodes: tuple  # one node, or a pair (p, n) read as a difference
    time: float = 0.0  # crossing
    slew: float = 0.0  # V/s at the crossing
    swing: float = 0.0  # peak to peak around it
    bias: dict = dataclasses.field(default_factory=dict)  # {cell node: V} at the crossing


def _signal(table, mapping, nodes):
    value = table[_vector(mapping[nodes[0]])]
    return value - table[_vector(mapping[nodes[1]])] if len(nodes) == 2 else value


def _crossing(moments, value, level, before, window):
    """Last crossing of level (either way) before a time, with its slew and the swing around it."""
    shifted = value - level
    index = np.nonzero(np.sign(shifted[:-1]) != np.sign(shifted[1:]))[0]
    fraction = shifted[index] / (shifted[index] - shifted[index + 1])
    moments_at = moments[index] + fraction * (moments[index + 1] - moments[index])
    index, moments_at = index[moments_at <= before], moments_at[moments_at <= before]
    if len(index) == 0:
        raise measure.MeasureError("no crossing before the edge that follows it")
    index, moment = index[-1], moments_at[-1]
    slew = (value[index + 1] - value[index]) / (moments[index + 1] - moments[index])
    near = (moments > moment - window) & (moments < moment + window)
    return float(moment), float(slew), float(np.ptp(value[near]))


def trace_path(table, deck_text, path, final, window, supply):
    """Crossings of each stage of a path, walking back from a rising crossing of its last stage near final.

    A single node switches at the middle of its own swing, a pair where the difference crosses zero.
    Returns the stages with their crossing, slew, swing and the voltage of every node of their cell then.
    """
    moments = table["time"]
    stages = []
    limit = None
    for instance, nodes in reversed(path):
        cell, mapping = instance_map(deck_text, instance)
        value = _signal(table, mapping, nodes)
        near = (moments > final - window) & (moments < final + window)
        level = 0.0 if len(nodes) == 2 else (value[near].max() + value[near].min()) / 2
        if limit is None:
            rises = measure.crossings(moments, value, level)
            later = rises[rises >= final - window / 2]
            if len(later) == 0:
                raise measure.MeasureError(f"{instance} {nodes[0]} has no rising edge near {final * 1e9:.3f} ns")
            limit = later[0] + 1e-15
        moment, slew, swing = _crossing(moments, value, level, limit, window)
        bias = {}
        for node, net in mapping.items():
            if net == "0":
                bias[node] = 0.0
            elif net == "vdd":
                bias[node] = supply
            else:
                bias[node] = float(np.interp(moment, moments, table[_vector(net)]))
        stages.append(Stage(instance, cell, tuple(nodes), moment, slew, swing, bias))
        limit = moment + OVERLAP
    return stages[::-1]


def edge_deck(stages):
    """Every node of each stage's cell held at its crossing bias; one sense a stage on the switching node's current."""
    lines = []
    for index, stage in enumerate(stages):
        ports, internal = cell_nodes(stage.cell)
        nets = [f"s{index}_{port}" for port in ports]
        lines.append(f"xs{index} {' '.join(nets)} {stage.cell}")
        for node in ports + internal:
            net = f"s{index}_{node}" if node in ports else f"xs{index}.{node}"
            excite = " ac 1" if node == stage.nodes[0] else ""
            lines.append(f"vh{index}_{node} {net} 0 dc {stage.bias[node]:.6g}{excite}")
        if len(stage.nodes) == 2:
            lines += [f"hs{index}p sense{index} mid{index} vh{index}_{stage.nodes[0]} 1",
                      f"hs{index}n mid{index} 0 vh{index}_{stage.nodes[1]} -1"]
        else:
            lines.append(f"hs{index} sense{index} 0 vh{index}_{stage.nodes[0]} 1")
    control = [".control", sim.WRDATA, "op"]
    for index, stage in enumerate(stages):
        other = f" - i(vh{index}_{stage.nodes[1]})" if len(stage.nodes) == 2 else ""
        control += [f"let current{index} = abs(i(vh{index}_{stage.nodes[0]}){other})", f"print current{index}"]
    control += ["destroy all", f"ac lin 1 {WHITE_EDGE_HZ:g} {WHITE_EDGE_HZ:g}"]
    for index, stage in enumerate(stages):
        control += [f"let admittance{index} = abs(imag(i(vh{index}_{stage.nodes[0]})))", f"print admittance{index}"]
    for index, stage in enumerate(stages):
        control += [f"noise v(sense{index}) vh{index}_{stage.nodes[0]} {NOISE_SWEEP}", "setplot noise1",
                    f"wrdata edge{index}.txt onoise_spectrum", "destroy all"]
    return "\n".join(lines + control + [".endc"])


@dataclasses.dataclass
class EdgeNoise:
    variance: float  # s^2, white, one crossing
    flicker: np.ndarray  # s^2/Hz at the offsets
    stages: list


def edge_noise(stages, offsets, place, name):
    """White variance and flicker timing density of one path, summed over its stages."""
    log = _run(edge_deck(stages), name, place, leaves=sorted({stage.cell for stage in stages}))
    numbers = sim.values(log)
    variance, flicker, report = 0.0, np.zeros_like(offsets), []
    for index, stage in enumerate(stages):
        if f"admittance{index}" not in numbers or f"current{index}" not in numbers:
            raise NoiseError(f"{name}: no admittance or current for stage {index}")

        # A port also carries the next stage's load, which only the device current over the slew shows, and a
        # node driven through a capacitor draws almost no device current, so the larger of the two is taken.
        capacitance = max(numbers[f"admittance{index}"] / (2 * np.pi * WHITE_EDGE_HZ),
                          numbers[f"current{index}"] / abs(stage.slew))
        table = read_table(Path(place) / f"edge{index}.txt")
        frequency, density = table["frequency"], table["onoise_spectrum"] ** 2
        white = float(np.exp(np.interp(np.log(WHITE_EDGE_HZ), np.log(frequency), np.log(density))))
        excess = np.maximum(_loglog(offsets, frequency, density) - white, 0.0)
        stage_variance = noise.edge_variance(white, capacitance, stage.slew, stage.swing)
        variance += stage_variance
        flicker = flicker + noise.edge_flicker(excess, capacitance, stage.slew, stage.swing)
        report.append((stage, capacitance, white, math.sqrt(stage_variance)))
    return EdgeNoise(variance, flicker, report)


def _loglog(new, frequency, density):
    """Density at new frequencies, interpolated in log-log where it is positive."""
    density = np.asarray(density, float)
    if np.all(density > 0):
        return np.exp(np.interp(np.log(new), np.log(frequency), np.log(density)))
    return np.interp(np.log(new), np.log(frequency), density)


# ISF RUN

def _isf_saved(deck_text):
    nets = ["ta", "tb"]
    for instance in ["xvco", "xcoil", "xquad", "xbuf0", "xbufclk"]:
        _, mapping = instance_map(deck_text, instance)
        nets += [net for net in mapping.values() if net not in ("0", "vdd") and net not in nets]
    for net in ["ibvco", "ibcml", "ibbuf", "ibcp"]:
        if net not in nets:
            nets.append(net)
    return nets


def tank_period(table, start=PERIOD_FROM):
    """Mean period (s) of ta - tb over its whole cycles from start."""
    if "time" not in table or "v(ta)" not in table or "v(tb)" not in table:
        raise measure.MeasureError("the period needs time, v(ta) and v(tb)")
    return 1 / measure.frequency(table["time"], table["v(ta)"] - table["v(tb)"], 0.0, start=start)


def gate_offset(table, start):
    """Mean (V) of the tail gate less ib_vco from start to the end of the run."""
    names = ["time", "v(xvco.gate)", "v(ibvco)"]
    if any(name not in table for name in names):
        raise measure.MeasureError("the gate's offset needs time, v(xvco.gate) and v(ibvco)")
    moments, offset = table["time"], table["v(xvco.gate)"] - table["v(ibvco)"]
    inside = moments >= start
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(offset[inside])):
        raise measure.MeasureError(f"no finite gate offset after {start * 1e9:.3f} ns")
    return float(np.trapezoid(offset[inside], moments[inside]) / np.ptp(moments[inside]))


@dataclasses.dataclass(frozen=True)
class DeckStart:
    period: float  # s, of the unkicked deck around the first kick's time
    gate_op: float  # V, the tail gate at the operating point
    gate_shift: float  # V, added to the gate's start so that it runs at ib_vco
    gate_offset: float  # V, the gate less ib_vco that is left in the unkicked run so started


def deck_start(band, vctrl, place):
    """The isf deck's own period and the tail gate's start, from three unkicked runs.

    The tank's start carries the tail gate off ib_vco. The first run finds how far, the second starts the gate
    that far the other way, and the third takes the secant of the two, because a gate started lower also
    slows the tank's start. The last run gives the period over the cycles around the first kick's time. The
    kicks are spaced by this period, not by the band curve's, because the kicked deck can run a few tenths of
    a percent away from the curve (3.183 against 3.200 GHz at ff_cold), and over 24 kicks that leaves gaps in
    the phases that the fit does not accept.
    """
    stop = KICK_START + 1e-9

    def run(index):
        return ["reset", f"tran 1p {stop:.6e} {ISF_SAVE_FROM:.6e} {ISF_STEP:.6e}",
                "wrdata period.txt v(ta) v(tb) v(xvco.gate) v(ibvco)", "let gate_less_ib = v(xvco.gate) - v(ibvco)",
                f"meas tran carried{index} avg gate_less_ib from={PERIOD_FROM:.6e} to={stop:.6e}",
                f'set carried{index} = "$&carried{index}"']

    control = "\n".join(_bits(band) + [
        f"alterparam vtune={vctrl:.6g}", "reset", "op", "let gate_op = v(xvco.gate)", "print gate_op",
        "alterparam gateop = $&gate_op", sim.WRDATA, "save v(ta) v(tb) v(xvco.gate) v(ibvco)",
        "alterparam gateshift = 0", *run(0),
        "let shift1 = -($carried0)", 'set shift1 = "$&shift1"', "alterparam gateshift = $shift1", *run(1),
        "let gate_shift = ($shift1) - ($carried1) * ($shift1) / (($carried1) - ($carried0))", "print gate_shift",
        "alterparam gateshift = $&gate_shift", *run(2)])
    deck = ISF_DECK.read_text().replace("{kicks}", "").replace("{control}", control)
    body = "\n".join(line for line in deck.split("\n")[1:] if line.strip().lower() != ".end")
    numbers = sim.values(_run(body, "isf_start", place, title="isf_start", leaves=ISF_CELLS))
    if "gate_op" not in numbers or "gate_shift" not in numbers:
        raise NoiseError(f"isf_start: no gate_op or gate_shift in the log in {place}")
    table = read_table(Path(place) / "period.txt")
    return DeckStart(tank_period(table), numbers["gate_op"], numbers["gate_shift"], gate_offset(table, PERIOD_FROM))


def isf_run(band, vctrl, place):
    """The kicked transient of the loaded tank; returns (table of saved nets, kick times, deck text)."""
    start = deck_start(band, vctrl, place)
    if abs(start.gate_offset) > GATE_TOLERANCE:
        raise NoiseError(f"the started tail gate still runs {start.gate_offset * 1e3:+.3f} mV off ib_vco")
    period = start.period
    kicks = kick_times(period)
    template = ISF_DECK.read_text()
    circuit = template.replace("{kicks}", kick_source(kicks)).replace("{control}", "")
    nets = _isf_saved(circuit)
    stop = kicks[-1] + ISF_TAIL * period
    control = "\n".join(_bits(band) + [f"alterparam vtune={vctrl:.6g}", f"alterparam gateop={start.gate_op:.9g}",
                                       f"alterparam gateshift={start.gate_shift:.9g}", "reset", sim.WRDATA,
                                       "save " + " ".join(_vector(net) for net in nets),
                                       f"tran 1p {stop:.6e} {ISF_SAVE_FROM:.6e} {ISF_STEP:.6e}",
                                       "wrdata isf.txt " + " ".join(_vector(net) for net in nets)])
    deck = template.replace("{kicks}", kick_source(kicks)).replace("{control}", control)
    body = "\n".join(line for line in deck.split("\n")[1:] if line.strip().lower() != ".end")
    _run(body, "isf", place, title="isf", leaves=ISF_CELLS)
    table = read_table(Path(place) / "isf.txt")
    missing = [net for net in nets if _vector(net) not in table]
    if missing or "time" not in table:
        raise measure.MeasureError(f"isf.txt lacks {missing[:3]}")
    offset = gate_offset(table, kicks[0])
    if abs(offset) > GATE_TOLERANCE:
        raise NoiseError(f"the tail gate runs {offset * 1e3:+.3f} mV off ib_vco across the kicks")
    return table, kicks, circuit


# TANK NOISE

def oscillator_deck(band, vctrl, deck_text, snapshots, gains):
    """Bias, oscillator, coil and divider with the tank held at each bias point in turn.

    ta and tb are held by sources, whose currents are the noise currents into the tank. The sense weights them
    by the ISF of each node at that point, so its noise is the phase drive Gamma_a i_a + Gamma_b i_b with every
    correlation kept. Every other node is held at its bias through a large inductor, so it keeps its dc point
    and moves freely at noise frequencies.
    """
    # The coil's inner node is tied to ta by the coil at dc, so a feed of its own would close a loop of sources.
    fixed = {"0", "vdd", "ta", "tb", "vctrl", "xcoil.mid"} | {f"b{bit}" for bit in range(BITS)}
    held = {}
    for instance in ["xvco", "xcoil", "xquad"]:
        _, mapping = instance_map(deck_text, instance)
        for net in mapping.values():
            if net not in fixed:
                held.setdefault(net, f"feed{len(held)}")
    for net in ["ibvco", "ibcml", "ibbuf", "ibcp"]:
        held.setdefault(net, f"feed{len(held)}")
    first = snapshots[0]
    lines = ["vsupply vdd 0 {vdd}",
             "xbias vdd 0 vdd ibvco ibcp ibcml ibbuf bias",
             f"vtune vctrl 0 dc {vctrl:.6g}",
             *[f"vb{bit} b{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in range(BITS)],
             "xcoil ta tb 0 coil",
             "xvco vdd 0 ta tb vctrl b5 b4 b3 b2 b1 b0 ibvco 0 vco",
             "xquad vdd 0 ta tb ip in qp qn ibcml cml_div2",
             f"vta ta 0 dc {first['ta']:.6g}",
             f"vtb tb 0 dc {first['tb']:.6g}",
             f"hsa sense mid vta {gains[0][0]:.6g}",
             f"hsb mid 0 vtb {gains[0][1]:.6g}",
             "itest 0 xvco.tail dc 0 ac 1"]
    for net, feed in held.items():
        lines += [f"l{feed} {feed}n {net} {FEED_HENRY:g}", f"v{feed} {feed}n 0 dc {first[net]:.6g}"]
    control = [".control", sim.WRDATA]
    for index, snapshot in enumerate(snapshots):
        control += [f"alter vta = {snapshot['ta']:.6g}", f"alter vtb = {snapshot['tb']:.6g}",
                    f"alter @hsa[gain] = {gains[index][0]:.6g}", f"alter @hsb[gain] = {gains[index][1]:.6g}"]
        control += [f"alter v{feed} = {snapshot[net]:.6g}" for net, feed in held.items()]
        control += [f"ac lin 1 {SIGN_HZ:g} {SIGN_HZ:g}", f"let steer{index} = real(v(sense))", f"print steer{index}",
                    "destroy all", f"noise v(sense) itest {NOISE_SWEEP} 1", "setplot noise1",
                    f"wrdata tank{index}.txt all", "destroy all"]
    control += ["alter @vtune[acmag] = 1", f"noise v(xvco.tune) vtune {NOISE_SWEEP}", "setplot noise1",
                "wrdata tune.txt onoise_spectrum", "destroy all", ".endc"]
    return "\n".join(lines + control)


def device_densities(table):
    """{device: (total, flicker)} densities (A^2/Hz) from a noise table written with every contribution."""
    names = [name[len("onoise") + 1:] for name in table if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(names)
    parts = set()
    for name in names:
        for separator in (".", "_"):
            parent, _, _ = name.rpartition(separator)
            if parent in present:
                parts.add(name)
    devices = {}
    for name in names:
        if name in parts:
            continue
        total = table[f"onoise.{name}"] if f"onoise.{name}" in table else table[f"onoise_{name}"]
        flicker = np.zeros_like(total)
        for separator in (".", "_"):
            key = f"onoise{separator}{name}{separator}1overf"
            if key in table:
                flicker = table[key]
        devices[name] = (total ** 2, np.minimum(flicker ** 2, total ** 2))
    if not devices:
        raise measure.MeasureError("the noise table holds no device contributions")
    return devices


def _device_path(device):
    """Instance path of a device contribution, without its element letter and model name."""
    return device.split(".", 1)[1] if "." in device else device


def device_terminals(deck_text, instances):
    """{instance.element: (net, net)} for the two ends of each noisy element, drain and source of a transistor."""
    terminals = {}
    for instance in instances:
        cell, mapping = instance_map(deck_text, instance)
        _, elements = cell_elements(cell)
        for element, (nodes, model) in elements.items():
            ends = (nodes[0], nodes[2]) if "fet" in model else (nodes[0], nodes[1])
            terminals[f"{instance}.{element}"] = tuple(mapping.get(node, node) for node in ends)
    return terminals


def slow_sign(ends, gamma_a, gamma_b, steering):
    """Sign of the phase drive of a slow current through an element, J(to) - J(from).

    At low frequency a current into ta or tb (the coil's inner node sits on ta) drives the phase by its ISF and a
    current into the tail node by the steering, which the ac run measures. An element that touches none of these
    reaches the tank only through the tail, as the bias does.
    """
    drive = {"ta": gamma_a, "tb": gamma_b, "xcoil.mid": gamma_a, "xvco.tail": steering}
    if ends is None or not any(end in drive for end in ends):
        return np.sign(steering)
    return np.sign(drive.get(ends[1], 0.0) - drive.get(ends[0], 0.0))


def oscillator_noise(parameters, band, vctrl, deck_text, table, isf, offsets, place):
    """Free-running phase noise (rad^2/Hz at the offsets) of the tank's devices, by source, and details.

    At each offset, a device's noise at that offset drives the phase through the mean of its signed drive over
    the cycle, and its noise at the carrier through the mean square. The second term also holds a dc share that
    the first already counts, so the sum errs slightly high.
    """
    moments = table["time"]
    points = isf.origin + isf.period * np.arange(BIAS_POINTS) / BIAS_POINTS
    phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    gains = [(float(isf.gamma_a(phase)), float(isf.gamma_b(phase))) for phase in phases]
    nets = [name[2:-1] for name in table if name.startswith("v(")]
    snapshots = [{net: float(np.interp(point, moments, table[_vector(net)])) for net in nets} for point in points]
    log = _run(oscillator_deck(band, vctrl, deck_text, snapshots, gains), "tank", place,
                  leaves=OSCILLATOR_CELLS)
    numbers = sim.values(log)
    try:
        steering = np.array([numbers[f"steer{index}"] for index in range(BIAS_POINTS)])
    except KeyError as missing:
        raise NoiseError(f"tank noise: {missing} missing from the log") from None

    terminals = device_terminals(deck_text, ["xvco", "xcoil", "xquad", "xbias"])
    groups = {}
    for index in range(BIAS_POINTS):
        for device, (total, _) in device_densities(read_table(Path(place) / f"tank{index}.txt")).items():
            groups.setdefault(device, []).append(total)
    frequency = read_table(Path(place) / "tank0.txt")["frequency"]
    weight = np.full(BIAS_POINTS, 1 / isf.charge)
    fast, slow = {OSCILLATOR: 0.0, BIAS: 0.0}, {OSCILLATOR: 0.0, BIAS: 0.0}
    by_device = {}
    for device, samples in groups.items():
        if len(samples) != BIAS_POINTS:
            raise NoiseError(f"tank noise: {device} is missing at some bias points")
        path = _device_path(device)
        source = BIAS if path.startswith("xbias.") else OSCILLATOR
        ends = terminals.get(".".join(path.split(".")[:2]))
        signs = np.array([slow_sign(ends, *gains[index], steering[index]) for index in range(BIAS_POINTS)])
        carrier = np.array([_loglog([isf.frequency], frequency, total)[0] for total in samples])
        amplitudes = np.array([sign * np.sqrt(_loglog(offsets, frequency, total))
                               for sign, total in zip(signs, samples)])
        device_fast = noise.white_phase_noise(offsets, weight, carrier)
        device_slow = noise.slow_phase_noise(offsets, weight, amplitudes)
        fast[source] = fast[source] + device_fast
        slow[source] = slow[source] + device_slow
        by_device[path] = device_fast + device_slow

    tune = read_table(Path(place) / "tune.txt")
    tuning = noise.tuning_phase_noise(offsets, _loglog(offsets, tune["frequency"], tune["onoise_spectrum"] ** 2),
                                      parameters.kvco(band, vctrl))
    free = {OSCILLATOR: fast[OSCILLATOR] + slow[OSCILLATOR] + tuning, BIAS: fast[BIAS] + slow[BIAS]}
    return free, {"fast": fast, "slow": slow, "tuning": tuning, "steering": steering, "devices": by_device,
                  "gains": gains}


# PUMP AND FILTER

def _pump_body(vctrl, code):
    from . import pfdcp

    return "\n".join([pfdcp.PUMP, "hsense sense 0 vout 1", ".control", sim.WRDATA,
                      f"alterparam point={vctrl:.6f}", "alterparam upon=1", "alterparam dnon=1",
                      f"alterparam code2={code >> 2 & 1}", f"alterparam code1={code >> 1 & 1}",
                      f"alterparam code0={code & 1}", "reset",
                      "alter @vout[acmag] = 1", f"noise v(sense) vout {NOISE_SWEEP} 1", "setplot noise1",
                      "wrdata pump.txt all", ".endc"])


def pump_noise(vctrl, code, place):
    """Noise current into vctrl held at the lock point with both switches on: frequencies and {source: A^2/Hz}."""
    _run(_pump_body(vctrl, code), "pump", place, leaves=["cp", "bias"])
    table = read_table(Path(place) / "pump.txt")
    frequency = table["frequency"]
    split = {PUMP: np.zeros_like(frequency), BIAS: np.zeros_like(frequency)}
    for device, (total, _) in device_densities(table).items():
        split[BIAS if _device_path(device).startswith("xbias.") else PUMP] += total
    return frequency, split


FILTER_BODY = """vsupply vdd 0 {{vdd}}
vhold hold 0 0
vr2 r2 0 {r2}
vr1 r1 0 {r1}
vr0 r0 0 {r0}
xlf vdd 0 vctrl r2 r1 r0 hold lf
vout vctrl 0 dc {vctrl:.6f} ac 1
hsense sense 0 vout 1
.control
{wrdata}
noise v(sense) vout {sweep}
setplot noise1
wrdata filter.txt onoise_spectrum
.endc
"""


def filter_noise(vctrl, code, offsets, place, vdd):
    """Noise current (A^2/Hz) of the filter into vctrl held at the lock point, at the offsets."""
    bits = {f"r{bit}": vdd * (code >> bit & 1) for bit in range(3)}
    body = FILTER_BODY.format(vctrl=vctrl, wrdata=sim.WRDATA, sweep=NOISE_SWEEP, **bits)
    _run(body, "filter", place, leaves=["lf"])
    table = read_table(Path(place) / "filter.txt")
    return _loglog(offsets, table["frequency"], table["onoise_spectrum"] ** 2)


# FEEDBACK EDGES RUN

def feedback_run(parameters, vctrl, code, place):
    """The clock converter, retiming flop, pfd, pump and lock_win around one fb edge; returns (table, deck text)."""
    template = EDGE_DECK.read_text()
    body = "\n".join(line for line in template.split("\n")[1:] if line.strip().lower() != ".end")
    nets = []
    for instance in ["xretime", "xpfd"]:
        _, mapping = instance_map(body, instance)
        nets += [net for net in mapping.values() if net not in ("0", "vdd") and net not in nets]
    control = "\n".join([f"alterparam vtune={vctrl:.6g}", f"alterparam icp2={code >> 2 & 1}",
                         f"alterparam icp1={code >> 1 & 1}", f"alterparam icp0={code & 1}",
                         f"alterparam tdata={DATA_EDGE:.6e}",
                         f"alterparam tref={FB_EXPECTED + parameters.static_phase_error_s:.6e}", "reset",
                         sim.WRDATA, "save " + " ".join(_vector(net) for net in nets),
                         f"tran 1p {EDGE_STOP:.6e} 0 {EDGE_STEP:.6e}",
                         "wrdata edges.txt " + " ".join(_vector(net) for net in nets)])
    body = body.replace("{control}", control)
    _run(body, "feedback_edges", place, title="feedback_edges", leaves=EDGE_CELLS)
    return read_table(Path(place) / "edges.txt"), body


# ESTIMATE

PATHS = {
    OUTPUT: [("xquad", ("ckpi", "ckni")), ("xquad", ("ip", "in")), ("xbuf0", ("xp", "xn")), ("xbuf0", ("y",)),
             ("xbuf0", ("a1",)), ("xbuf0", ("a2",)), ("xbuf0", ("a3",)), ("xbuf0", ("out",))],
    "clock": [("xbufclk", ("xp", "xn")), ("xbufclk", ("y",)), ("xbufclk", ("a1",)), ("xbufclk", ("a2",)),
              ("xbufclk", ("a3",)), ("xbufclk", ("out",))],
    "retime": [("xretime", ("x",)), ("xretime", ("q",))],
    "up": [("xpfd", ("bu",)), ("xpfd", ("ri",)), ("xpfd", ("ru",)), ("xpfd", ("up",))],
    "dn": [("xpfd", ("bd",)), ("xpfd", ("fi",)), ("xpfd", ("fu",)), ("xpfd", ("dn",))],
}


@dataclasses.dataclass
class Estimate:
    offsets: np.ndarray
    phase_noise: dict  # {source: rad^2/Hz at the carrier, at the offsets, as the loop shapes it}
    jitter: dict  # {source: s rms, "total": s rms}
    isf: Sensitivity
    details: dict


def estimate(parameters, band, vctrl, place, icp=ICP_CODE, rsel=RSEL_CODE):
    """Random-jitter estimate from .noise and the impulse sensitivity at this run's corner.

    ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an
    estimate: device noise from .noise at bias points of the cycle, shaped by the loop's transfer functions.
    """
    place = Path(place)
    vdd = sim.corner().vdd
    offsets = noise.offsets()
    ratio = parameters.ratio
    carrier = ratio * parameters.reference_hz
    up, down = parameters.pump(vctrl, icp)
    pump_current = (float(up) + float(down)) / 2
    kvco = float(parameters.kvco(band, vctrl))
    r, c1, c2 = parameters.filter(rsel)
    duty = parameters.reset_width_s * parameters.reference_hz
    inductance = COIL_HENRY * float(sim.corner().param("coil_l_scale", 1.0))

    # Simulations
    jobs = [lambda: isf_run(band, vctrl, place / "isf"),
            lambda: (feedback_run(parameters, vctrl, icp, place / "edges"),
                     pump_noise(vctrl, icp, place / "pump"),
                     filter_noise(vctrl, rsel, offsets, place / "filter", vdd))]
    found = sim.parallel(lambda job: job(), jobs)
    (table, kicks, isf_text), ((edge_table, edge_text), (pump_hz, pump), filtered) = found
    isf = sensitivity(table, kicks, inductance)

    def output_path():
        stages = trace_path(table, isf_text, PATHS[OUTPUT], table["time"][-1] - 2 * isf.period, 1e-9, vdd)
        return edge_noise(stages, offsets, place / "edges_output", "output")

    def feedback_paths():
        clock = trace_path(table, isf_text, PATHS["clock"], table["time"][-1] - 2 * isf.period, 1e-9, vdd)
        fb = trace_path(edge_table, edge_text, PATHS["retime"], FB_EXPECTED, 5e-9, vdd)
        return edge_noise(clock + fb, offsets, place / "edges_feedback", "feedback")

    def pfd_paths():
        stages = []
        for name in ("up", "dn"):
            stages += trace_path(edge_table, edge_text, PATHS[name], FB_EXPECTED, 5e-9, vdd)
        return edge_noise(stages, offsets, place / "edges_pfd", "pfd")

    def tank():
        return oscillator_noise(parameters, band, vctrl, isf_text, table, isf, offsets, place / "tank")

    output, feedback, detector, (free, tank_details) = sim.parallel(lambda job: job(),
                                                                    [output_path, feedback_paths, pfd_paths, tank])

    # Loop transfers
    # The continuous H(s) shapes the noise, because the sampled response exists only at the reference edges
    # and folds about 50 MHz, inside the band.
    closed = loop.closed_loop(offsets, pump_current, kvco, ratio, r, c1, c2)
    error = loop.error_transfer(offsets, pump_current, kvco, ratio, r, c1, c2)

    # Shaping
    def through_pump(current):
        return noise.shaped(noise.pump_phase_noise(current, pump_current), closed)

    def through_feedback(timing):
        return noise.shaped(noise.timing_phase_noise(timing, carrier), closed / ratio)

    # The CML divider and the spine converters add to the output phases outside the loop.
    reference = parameters.reference_hz
    parts = {
        (OSCILLATOR, "tank devices"): noise.shaped(free[OSCILLATOR], error),
        (PUMP, "pump"): through_pump(noise.gated(offsets, pump_hz, pump[PUMP], duty, reference)),
        (PUMP, "pfd edges"): through_feedback(noise.sampled_density(detector.variance, reference, offsets)
                                              + detector.flicker),
        (BIAS, "into the tail"): noise.shaped(free[BIAS], error),
        (BIAS, "into the pump"): through_pump(noise.gated(offsets, pump_hz, pump[BIAS], duty, reference)),
        (FILTER, "filter"): through_pump(filtered),
        (DIVIDERS, "clock converter and retime_ff"): through_feedback(
            noise.sampled_density(feedback.variance, reference, offsets) + feedback.flicker),
        (OUTPUT, "cml_div2 and spine converter"): noise.timing_phase_noise(
            noise.sampled_density(output.variance, carrier / 2, offsets) + output.flicker, carrier),
    }
    densities = {source: sum(density for (owner, _), density in parts.items() if owner == source) for source in SOURCES}
    jitter = noise.integrated_jitter(offsets, densities, carrier)
    named = {f"{source}: {part}": density for (source, part), density in parts.items()}
    devices = {name: noise.shaped(density, error) for name, density in tank_details["devices"].items()}
    details = {"free": free, "tank": tank_details, "devices": noise.integrated_jitter(offsets, devices, carrier),
               "edges": {"output": output, "feedback": feedback, "pfd": detector},
               "parts": noise.integrated_jitter(offsets, named, carrier), "pump": (pump_hz, pump), "filter": filtered,
               "loop": {"icp": pump_current, "kvco": kvco, "r": r, "c1": c1, "c2": c2, "duty": duty}}
    return Estimate(offsets, densities, jitter, isf, details)


def jitter(parameters, band, vctrl, place, icp=ICP_CODE, rsel=RSEL_CODE):
    """Integrated random jitter estimate, 10 kHz to 40 MHz: {source: s rms, "total": s rms}."""
    return estimate(parameters, band, vctrl, place, icp, rsel).jitter


def phase_noise(result):
    """Estimated phase noise L(f) (dBc/Hz at the oscillator) by source and in total.

    A plot of these curves must say that they are an estimate from .noise and the impulse sensitivity.
    """
    curves = {name: noise.dbc(np.maximum(density, 1e-300)) for name, density in result.phase_noise.items()}
    curves["total"] = noise.dbc(sum(result.phase_noise.values()))
    return result.offsets, curves


def write_phase_noise(result, path):
    """phase_noise() as CSV: the offset and each source's estimated curve and the total, in dBc/Hz."""
    offsets, curves = phase_noise(result)
    names = list(curves)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([offsets] + [curves[name] for name in names]), fmt="%.6e", delimiter=",",
               header=",".join(["offset_hz"] + names), comments="")


# BENCH

def lock_point(parameters, target):
    """Band and tuning voltage where the band curve nearest mid-rail crosses target."""
    from .character import choose_band, lock_point as crossing

    band, _ = choose_band(lambda code: parameters.frequency(code, parameters.vdd / 2), target)
    curve = parameters.curve(band)
    vctrl, _ = crossing(curve.voltages, curve.values, target)
    return band, float(vctrl)


def free_running_dbc(offsets, free, offset=FREE_RUNNING_HZ):
    """L (dBc/Hz) of the free-running oscillator, tank and bias devices together, at offset, in log-log."""
    offsets = np.asarray(offsets, float)
    missing = [name for name in (OSCILLATOR, BIAS) if name not in free]
    if missing:
        raise NoiseError(f"free-running phase noise lacks {', '.join(missing)}")
    total = np.asarray(free[OSCILLATOR], float) + np.asarray(free[BIAS], float)
    if offsets.ndim != 1 or total.shape != offsets.shape or np.any(np.diff(offsets) <= 0):
        raise NoiseError("free-running phase noise needs one density at each of its rising offsets")
    if not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise NoiseError("free-running phase noise must be positive and finite")
    if not offsets[0] <= offset <= offsets[-1]:
        raise NoiseError(f"{offset:g} Hz lies outside the offsets {offsets[0]:g} to {offsets[-1]:g} Hz")
    return float(noise.dbc([np.exp(np.interp(np.log(offset), np.log(offsets), np.log(total)))])[0])


def report(result, wall):
    for name in SOURCES:
        share = (result.jitter[name] / result.jitter["total"]) ** 2 * 100
        print(f"# estimate, {name}: {result.jitter[name] * 1e12:.3f} ps rms ({share:.1f} % of the variance)")
    isf = result.isf
    print(f"# isf: {len(isf.phases)} kicks into ta, differential Gamma rms {isf.gamma_rms:.3f}, "
          f"common-mode Gamma dc {isf.common_dc:+.4f}, "
          f"q_max {isf.charge * 1e12:.3f} pC, settling {isf.ratio:.2f} a crossing, "
          f"fit rms {isf.residual * 1e15:.1f} fs, largest phase gap {largest_gap(isf.phases):.3f} cycle")
    devices = {name: value for name, value in result.details["devices"].items() if name != "total"}
    for name in sorted(devices, key=devices.get, reverse=True)[:6]:
        print(f"# estimate, tank device {name.split('.msky130')[0]}: {devices[name] * 1e12:.3f} ps rms")
    for name, value in result.details["parts"].items():
        if name != "total":
            print(f"# estimate, part {name}: {value * 1e12:.3f} ps rms")
    level = free_running_dbc(result.offsets, result.details["free"])
    print(f"# estimate, free-running oscillator at 1 MHz: {level:.1f} dBc/Hz, from .noise and the impulse sensitivity")
    sim.emit("jitter_ps", result.jitter["total"] * 1e12)
    sim.emit("free_running_dbc_hz", level)
    sim.emit("jitter_estimate_wall_s", wall)


def main(argv):
    from model.parameters import Parameters

    if len(argv) not in (1, 3):
        print("usage: python -m mercer.bench.noise PARAMETERS_JSON [BAND VCTRL]", file=sys.stderr)
        return 2
    try:
        parameters = Parameters.load(argv[0])
        if len(argv) == 3:
            band, vctrl = int(argv[1]), float(argv[2])
        else:
            band, vctrl = lock_point(parameters, parameters.ratio * parameters.reference_hz)
        started = time.monotonic()
        result = estimate(parameters, band, vctrl, sim.folder("noise"))
    except (sim.SimulationError, measure.MeasureError, NoiseError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"# band {band}, vctrl {vctrl:.4f} V, corner {sim.corner().name}, schematic, "
          "estimate from .noise and the impulse sensitivity")
    report(result, time.monotonic() - started)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

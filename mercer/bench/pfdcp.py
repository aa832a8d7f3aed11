import re
import sys

import numpy as np

from .. import ROOT, sim
from ..logic.loop_codes import ICP_CODE, RSEL_CODE

DECK = ROOT / "benches" / "pfdcp.sp"
CELLS = ["pfd", "cp", "lf", "bias", "lock_win"]

C1 = 10e-12                  # filter caps, nominal; only their ratio moves the zero
C2 = 0.38e-12
PERIOD = 10e-9
START = 2e-9
# The gains are read in the third and fourth cycles, because vctrl walks off the point with a large charge and
# the charge of a cycle follows it. Near the zero vctrl holds still, so the search reads the second and third.
WARM_CYCLES = 1
CYCLES = 2                   # cycles over which the net charge is read
PHASE = 0.5                  # of a period after the pulses, where the charge is sampled
SEARCH_WARM_CYCLES = 0
SEARCH_CYCLES = 2
SEARCH_PHASE = 0.5
# The charge gain still rises over the first cycles of a run, while the vctrl ripple and the dummy node settle, and
# the loop near lock sees the settled gain, so it is read after three cycles.
GAIN_WARM_CYCLES = 3
MAX_STEP = 100e-12           # quiet stretches only, the truncation control sets the steps at the pump's edges
STEPS = 12                   # bound of the skew search
RESOLUTION = 0.1e-12         # search stops once the zero is known this well
SLOPE = 300e-6               # nominal Icp, charge per cycle per second of skew
GAIN = 200e-6                # first step, near the 175 to 247 uA measured at mid-window over the corners
OVERSHOOT = 1.2
POINTS = 5
NEAR = 10e-12                # skews either side of the zero, where a dead zone would flatten the charge
FAR = 100e-12                # skews where the pulse difference sets the charge
WIDTH_STOP = START + 1.6 * PERIOD


class SearchError(RuntimeError):
    pass


# ARITHMETIC

def window(vdd, count=POINTS):
    """vctrl points across vdd/2 +- 0.4 V, both ends included."""
    if count < 2:
        raise ValueError("a window needs two or more points")
    return np.linspace(vdd / 2 - 0.4, vdd / 2 + 0.4, count)


def filter_charge(v_ctrl, v_c1, c1=C1, c2=C2):
    """Total charge on C1 and C2 from their voltages."""
    v_ctrl, v_c1 = np.asarray(v_ctrl, float), np.asarray(v_c1, float)
    if v_ctrl.shape != v_c1.shape or not (np.all(np.isfinite(v_ctrl)) and np.all(np.isfinite(v_c1))):
        raise ValueError("cap voltages must be finite arrays of one shape")
    return c1 * v_c1 + c2 * v_ctrl


def charge_per_cycle(v_ctrl, v_c1, c1=C1, c2=C2):
    """Mean net charge per cycle from the cap voltages sampled once a cycle, between pump pulses."""
    charge = filter_charge(v_ctrl, v_c1, c1, c2)
    if charge.ndim != 1 or len(charge) < 2:
        raise ValueError("two or more samples, one a cycle, are needed")
    return float((charge[-1] - charge[0]) / (len(charge) - 1))


def next_skew(samples, slope=GAIN):
    """Next skew to try from (skew, charge) samples of a charge that rises with skew.

    With both signs seen, it takes the secant zero of the nearest pair around the zero (the midpoint should rounding
    put it outside). With one sign only, it steps past the zero by the charge over the gain, or by the secant of the
    last two samples once they differ, and never by less than the resolution, so that the next sample can close the
    bracket.
    """
    if not samples:
        return 0.0
    skews = np.array([skew for skew, _ in samples], float)
    charges = np.array([charge for _, charge in samples], float)
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))) or slope <= 0:
        raise ValueError("samples and slope must be finite, slope positive")
    below, above = charges < 0, charges > 0
    if np.any(charges == 0):
        return float(skews[charges == 0][0])
    if np.any(below) and np.any(above):
        low = np.max(skews[below])
        high = np.min(skews[above])
        if low > high:
            raise SearchError("charge falls with skew: the samples are not monotonic")
        q_low = charges[below][np.argmax(skews[below])]
        q_high = charges[above][np.argmin(skews[above])]
        guess = low - q_low * (high - low) / (q_high - q_low)
        return float(guess if low < guess < high else (low + high) / 2)
    step = -OVERSHOOT * charges[-1] / slope
    if len(samples) > 1 and charges[-1] != charges[-2]:
        secant = -OVERSHOOT * charges[-1] * (skews[-1] - skews[-2]) / (charges[-1] - charges[-2])
        step = secant if secant * step > 0 else step
    return float(skews[-1] + np.sign(step) * max(abs(step), RESOLUTION))


def bracket_width(samples):
    """Width of the narrowest bracket around the zero, inf when no sign change is seen yet."""
    below = [skew for skew, charge in samples if charge < 0]
    above = [skew for skew, charge in samples if charge > 0]
    if any(charge == 0 for _, charge in samples):
        return 0.0
    if not below or not above:
        return np.inf
    return min(above) - max(below)


def converged(samples, slope=SLOPE, resolution=RESOLUTION):
    """True once the zero is bracketed and either the bracket or the last charge is worth under the resolution."""
    width = bracket_width(samples)
    return width <= resolution or (width < np.inf and abs(samples[-1][1]) / slope < resolution)


def zero_skew(samples):
    """Best zero of the charge: the secant zero of the narrowest bracket. Raises when no bracket was found."""
    if not samples:
        raise SearchError("no samples")
    if bracket_width(samples) == np.inf:
        raise SearchError("the search never saw both signs of charge")
    return next_skew(samples) if bracket_width(samples) > 0 else [skew for skew, charge in samples if charge == 0][0]


def input_offset(skews, arrivals):
    """Mean skew that the clock drivers add, arrival at the pfd minus source skew, from one pair a transient."""
    skews, arrivals = np.asarray(skews, float), np.asarray(arrivals, float)
    if skews.size == 0 or skews.shape != arrivals.shape or not (np.all(np.isfinite(skews)) and np.all(np.isfinite(arrivals))):
        raise ValueError("skews and arrivals must be finite arrays of one shape")
    return float(np.mean(arrivals - skews))


def worst(errors):
    """Largest magnitude of the signed errors."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a non-empty finite list")
    return float(np.max(np.abs(errors)))


def span(errors):
    """Max minus min of the signed errors across the window."""
    errors = np.asarray(errors, float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("a span needs two or more finite errors")
    return float(np.max(errors) - np.min(errors))


def overlap(up_rise, up_fall, dn_rise, dn_fall):
    """Time UP and DN are both high in one cycle, from the later rise to the earlier fall."""
    edges = np.array([up_rise, up_fall, dn_rise, dn_fall], float)
    if not np.all(np.isfinite(edges)):
        raise ValueError("every edge time must be finite")
    if up_fall <= up_rise or dn_fall <= dn_rise:
        raise ValueError("a pulse falls before it rises")
    width = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if width <= 0:
        raise ValueError("UP and DN do not overlap")
    return float(width)


def charge_gains(skews, charges):
    """Pump gain (A) near the zero and over the far skews, on each side, from five transients.

    skews run z - far, z - near, z, z + near, z + far, with z the zero-charge skew. Returns (near, far) slopes,
    each as a pair (below z, above z). UP and DN leading have gains of their own, so each side has its own far slope.
    """
    skews, charges = np.asarray(skews, float), np.asarray(charges, float)
    if skews.shape != (5,) or charges.shape != (5,):
        raise ValueError("five skews and five charges are needed")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise ValueError("skews and charges must be finite")
    if not np.all(np.diff(skews) > 0):
        raise ValueError("skews must rise")

    def slope(first, last):
        return float((charges[last] - charges[first]) / (skews[last] - skews[first]))

    near, far = (slope(1, 2), slope(2, 3)), (slope(0, 2), slope(2, 4))
    if min(far) <= 0:
        raise ValueError("the charge does not rise with skew over the far skews")
    return near, far


# NGSPICE SESSION

def code_params(icp=ICP_CODE, rsel=RSEL_CODE):
    """The .param line that sets the deck's pump and filter code bits."""
    if not (0 <= icp < 8 and 0 <= rsel < 8):
        raise ValueError(f"icp code {icp} or rsel code {rsel} outside 0 to 7")
    bits = [f"{name}{bit}={code >> bit & 1}" for name, code in (("icp", icp), ("rsel", rsel)) for bit in (2, 1, 0)]
    return ".param " + " ".join(bits)


def _body(path, icp=ICP_CODE):
    lines = [line for line in path.read_text().split("\n")[1:] if line.strip().lower() != ".end"]
    return "\n".join(lines + [code_params(icp)])


# STATIC PHASE ERROR

def _measures(log):
    """meas results, 'name = number' with or without the from/to tail."""
    return {name.lower(): float(number) for name, number in
            re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", log)}


def sample_times(warm=WARM_CYCLES, cycles=CYCLES, phase=PHASE):
    """Times (s) at which the filter charge is sampled, once a cycle, phase periods after the pulses."""
    if warm < 0 or cycles < 1 or not 0 < phase < 1:
        raise ValueError(f"{cycles} cycles after {warm} warm ones at phase {phase} can't be read")
    return [START + (warm + k + phase) * PERIOD for k in range(cycles + 1)]


def _transient(session, skew, times):
    stop = times[-1] + 0.2e-9
    lines = [f"alterparam skew={skew:.6e}", "reset", f"tran 5p {stop:.6e} 0 {MAX_STEP:.6e}"]
    for k, time in enumerate(times):
        lines.append(f"meas tran vctrl_{k} find v(vctrl) at={time:.6e}")
        lines.append(f"meas tran vc1_{k} find v(xlf.c1) at={time:.6e}")
    lines.append(f"meas tran ipower avg i(vpower) from={times[0]:.6e} to={times[-1]:.6e}")
    half = sim.corner().vdd / 2
    for clock in ["ref", "fb"]:
        lines.append(f"meas tran t{clock} when v({clock})={half:.6f} rise=1 td={times[0]:.6e}")
    lines.append("destroy all")
    numbers = _measures(session.command("\n".join(lines)))
    try:
        v_ctrl = [numbers[f"vctrl_{k}"] for k in range(len(times))]
        v_c1 = [numbers[f"vc1_{k}"] for k in range(len(times))]
        power = -numbers["ipower"]
        arrival = numbers["tfb"] - numbers["tref"]
    except KeyError as missing:
        raise sim.SimulationError(f"{session.name}: measure {missing} failed") from None
    return charge_per_cycle(v_ctrl, v_c1), power, arrival


def metered(text):
    """The pfdcp deck with a 0 V source (vmeter) between the pump's output and vctrl."""
    pattern = re.compile(r"(?im)^(xcp(?:[ \t]+\S+){6})[ \t]+vctrl[ \t]")
    if len(pattern.findall(text)) != 1:
        raise ValueError("the deck has no single pump instance xcp driving vctrl")
    return pattern.sub(lambda line: f"vmeter pump_out vctrl 0\n.save i(vmeter)\n{line[1]} pump_out ", text)


def pump_charge(session, skew, warm=GAIN_WARM_CYCLES, cycles=CYCLES):
    """Net pump charge per cycle (C) at one source skew, vmeter's current integrated between pump pulses."""
    times = sample_times(warm, cycles, PHASE)
    lines = [f"alterparam skew={skew:.6e}", "reset", f"tran 5p {times[-1] + 0.2e-9:.6e} 0 {MAX_STEP:.6e}",
             f"meas tran pump_charge integ i(vmeter) from={times[0]:.6e} to={times[-1]:.6e}", "destroy all"]
    numbers = _measures(session.command("\n".join(lines)))
    if "pump_charge" not in numbers:
        raise sim.SimulationError(f"{session.name}: measure pump_charge failed")
    return numbers["pump_charge"] / cycles


def gain_through(low, high, near=NEAR):
    """Net charge per second of skew (A) from the charges near either side of a zero, and the zero's shift (s)."""
    if not (np.isfinite(low) and np.isfinite(high)) or near <= 0:
        raise ValueError("charges must be finite and the skew step positive")
    gain = (high - low) / (2 * near)
    if not gain > 0:
        raise ValueError(f"pump charge {low:.3g} C then {high:.3g} C across the zero: no gain")
    return float(gain), float(-(low + high) / 2 / gain)


def _search(point, index, place, gain=False, code=ICP_CODE):
    """Zero-charge skew at the pfd at one point, the pfd and cp supply current, the samples, and the charge gain.

    The pump runs at icp code. The charge gain is measured around this point's own zero, because the near and far
    slopes differ and a pair of skews that does not straddle the zero reads a slope of one side. It is None unless
    gain is set.
    """
    session = sim.Session(metered(_body(DECK, code)), f"point{index}", place, leaves=CELLS)
    found = None
    try:
        session.command(f"alterparam point={point:.6f}")
        samples, arrivals, power = [], [], None
        search_times = sample_times(SEARCH_WARM_CYCLES, SEARCH_CYCLES, SEARCH_PHASE)
        for _ in range(STEPS):
            skew = next_skew(samples)
            charge, power, arrival = _transient(session, skew, search_times)
            samples.append((skew, charge))
            arrivals.append(arrival)
            if converged(samples):
                break
        if gain:
            zero = zero_skew(samples)
            found = gain_through(*(pump_charge(session, zero + sign * NEAR) for sign in (-1, 1)))[0]
    finally:
        session.close()
    offset = input_offset([skew for skew, _ in samples], arrivals)
    return zero_skew(samples) + offset, power, samples, found


def static_phase_error(points=None, folder=None, details=False, gain=False, serial=False, code=ICP_CODE):
    """Zero-charge skew (s) at each vctrl point, positive when ref leads fb at the pfd's own inputs.

    The bench's clock drivers are kit devices, so under mismatch they add a skew of their own. The search steps the
    source skew, and the result is shifted by the skew that the drivers added, measured at ref and fb of the pfd.

    A positive result means the loop settles with the reference edge ahead of the divided edge, which is what an
    UP current weaker than DN asks for. Points default to five across vdd/2 +- 0.4 V. With details it returns
    (points, skews, supply currents, samples, charge gains), the gains (A) None unless gain is set. serial runs
    the points one after the other, for a caller that already shares the workers among its own jobs. The pump
    runs at icp code.
    """
    vdd = sim.corner().vdd
    points = window(vdd) if points is None else np.asarray(points, float)
    place = sim.folder("pfdcp") / "phase" if folder is None else folder
    items = list(enumerate(points))
    search = lambda item: _search(item[1], item[0], place, gain, code)
    results = [search(item) for item in items] if serial else sim.parallel(search, items)
    skews = np.array([result[0] for result in results])
    if details:
        return (points, skews, [result[1] for result in results], [result[2] for result in results],
                [result[3] for result in results])
    return skews


def gain_ratios(gains, up, dn):
    """Charge gain over the mean DC current of UP and DN at each point."""
    gains, up, dn = (np.asarray(values, float) for values in (gains, up, dn))
    if gains.ndim != 1 or gains.size == 0 or gains.shape != up.shape or gains.shape != dn.shape:
        raise ValueError("one gain and one UP and DN current are needed at each point")
    middle = (up + dn) / 2
    if not (np.all(np.isfinite(gains)) and np.all(np.isfinite(middle)) and np.all(middle > 0)):
        raise ValueError("gains and currents must be finite and the currents positive")
    return gains / middle


# LINEARITY THROUGH ZERO

def linearity(zero, point=None, folder=None):
    """Pump gains as charge_gains returns them, around zero (the source skew of zero charge) at vctrl point.

    point defaults to vdd/2.
    """
    point = sim.corner().vdd / 2 if point is None else point
    place = sim.folder("pfdcp") / "linearity" if folder is None else folder
    skews = [zero - FAR, zero - NEAR, zero, zero + NEAR, zero + FAR]
    session = sim.Session(_body(DECK), "linearity", place, leaves=CELLS)
    try:
        session.command(f"alterparam point={point:.6f}")
        charges = [_transient(session, skew, sample_times())[0] for skew in skews]
    finally:
        session.close()
    return charge_gains(skews, charges)


# RESET WIDTH

def reset_width(folder=None):
    """Time UP and DN are both high at zero skew (s), pfd loaded by the pump and lock_win, vctrl at vdd/2."""
    place = sim.folder("pfdcp") / "width" if folder is None else folder
    half = sim.corner().vdd / 2
    after = START + 0.75 * PERIOD
    lines = [".control", f"tran 2p {WIDTH_STOP:.6e} 0 {MAX_STEP:.6e}"]
    for name in ["up", "dn"]:
        lines.append(f"meas tran {name}_rise when v({name})={half:.6f} rise=1 td={after:.6e}")
        lines.append(f"meas tran {name}_fall when v({name})={half:.6f} fall=1 td={after:.6e}")
    lines.append(".endc")
    log = sim.run(_body(DECK) + "\n" + "\n".join(lines), "width", place, leaves=CELLS)
    numbers = sim.values(log)
    try:
        return overlap(numbers["up_rise"], numbers["up_fall"], numbers["dn_rise"], numbers["dn_fall"])
    except KeyError as missing:
        raise sim.SimulationError(f"reset width: measure {missing} failed, see {place}") from None


# PUMP CURRENTS

PUMP = """.param point={vdd/2} upon=1 dnon=0
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vout vctrl 0 {point}
vup up 0 {vdd*upon}
vupb upb 0 {vdd*(1-upon)}
vdn dn 0 {vdd*dnon}
vdnb dnb 0 {vdd*(1-dnon)}
vi2 i2 0 {vdd*code2}
vi1 i1 0 {vdd*code1}
vi0 i0 0 {vdd*code0}
.param code2=0 code1=1 code0=1
xbias vdd 0 en ib_vco ib_cp ib_cml ib_buf bias
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode like the blocks' own
xdcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode like the blocks' own
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode like the blocks' own
xcp vdd 0 up upb dn dnb vctrl ib_cp i2 i1 i0 cp
"""


def _pump_control(points, code):
    lines = [".control", f"alterparam code2={code >> 2 & 1}", f"alterparam code1={code >> 1 & 1}",
             f"alterparam code0={code & 1}"]
    for index, point in enumerate(points):
        for name, upon in [("up", 1), ("dn", 0)]:
            lines += [f"alterparam point={point:.6f}", f"alterparam upon={upon}", f"alterparam dnon={1 - upon}",
                      "reset", "op", f"let {name}_{index} = {'' if upon else '-'}i(vout)", f"print {name}_{index}",
                      "destroy all"]
    return "\n".join(lines + [".endc"])


def pump_currents(points=None, folder=None, code=ICP_CODE):
    """UP and DN currents (A, both positive) of the pump alone at each vctrl point, held by a source.

    Points default to 0 V to vdd in 0.1 V steps. Returns (points, up, dn) arrays.
    """
    vdd = sim.corner().vdd
    points = np.round(np.arange(0, vdd + 1e-9, 0.1), 6) if points is None else np.asarray(points, float)
    place = sim.folder("pfdcp") / "pump" if folder is None else folder
    # KLU only here: the noise bench reads the same network with .noise, which ngspice does not run under KLU.
    log = sim.run(PUMP + ".options klu\n" + _pump_control(points, code), f"pump{code}", place, leaves=["cp", "bias"])
    numbers = sim.values(log)
    try:
        up = np.array([numbers[f"up_{index}"] for index in range(len(points))])
        dn = np.array([numbers[f"dn_{index}"] for index in range(len(points))])
    except KeyError as missing:
        raise sim.SimulationError(f"pump currents: {missing} missing from the log") from None
    return points, up, dn


def main():
    vdd = sim.corner().vdd
    seeded = sim.seeded()
    points, skews, powers, samples, gains = static_phase_error(details=True, gain=not seeded)
    for skew in skews:
        sim.emit("phase_error_ps", abs(skew) * 1e12)
    sim.emit("phase_error_span_ps", span(skews) * 1e12)
    for point, skew in zip(points, skews):
        print(f"signed error at vctrl {point:.3f} V: {skew * 1e12:+.2f} ps", flush=True)
    _, up, dn = pump_currents(points)
    middle = len(points) // 2
    sim.emit("up_ua", up[middle] * 1e6)
    sim.emit("dn_ua", dn[middle] * 1e6)
    sim.emit("pfd_cp_power_mw", powers[middle] * vdd * 1e3)

    # Under a mismatch sample only the static phase error is judged, so the charge gain, the reset width and the
    # linearity, whose rows hold at the corners, are left out to save their transients.
    if seeded:
        print("mismatch sample: charge gain, reset width and pump linearity are measured at the corners only", flush=True)
        return

    for point, gain, ratio in zip(points, gains, gain_ratios(gains, up, dn)):
        print(f"charge gain at vctrl {point:.3f} V around its own zero: {gain * 1e6:.1f} uA, "
              f"{ratio:.3f} of the mean DC current {(up + dn)[list(points).index(point)] / 2 * 1e6:.1f} uA", flush=True)
        sim.emit("charge_gain", ratio)

    sim.emit("reset_width_ps", reset_width() * 1e12)

    near, far = linearity(zero_skew(samples[middle]), points[middle])
    for gain in near:
        sim.emit("charge_gain_ua", gain * 1e6)
    for gain in far:
        sim.emit("charge_gain_far_ua", gain * 1e6)
    for ratio in np.divide(near, far):
        sim.emit("charge_gain_ratio", ratio)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, SearchError, ValueError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)

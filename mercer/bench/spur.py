import math
import sys
from pathlib import Path

import numpy as np
from scipy import special

from .. import ROOT, measure, sim
from ..logic.loop_codes import ICP_CODE, RSEL_CODE
from . import pfdcp
from .noise import UNSOLVED

DECK = ROOT / "benches" / "spur.sp"
CELLS = ["bias", "pfd", "cp", "lf", "vco", "lock_win", "vwin"]
SEARCH_CYCLES = 2  # cycles over which the net charge and the ripple are read
WARM_CYCLES = 1
MAX_STEP = 10e-12  # spur.sp keeps the default tolerances, so the step stays fine throughout
HARMONICS = 20
GRID = 2000  # samples a reference period for the ripple fit


# ARITHMETIC

def ripple_amplitude(moments, value, period, start, cycles):
    """Peak amplitude (V) of the reference-rate component of value over whole periods from start.

    A straight line, the fundamental and its harmonics are fitted together, so a slow drift of the
    loop does not leak into the fundamental.
    """
    moments, value = np.asarray(moments, float), np.asarray(value, float)
    if moments.ndim != 1 or moments.shape != value.shape or len(moments) < 2:
        raise measure.MeasureError("time and vctrl must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(moments)) and np.all(np.isfinite(value))) or np.any(np.diff(moments) <= 0):
        raise measure.MeasureError("the waveform holds nan or inf, or its time does not rise")
    if not period > 0 or cycles < 1:
        raise measure.MeasureError("the ripple needs a positive period and one or more cycles")
    stop = start + cycles * period
    if start < moments[0] or stop > moments[-1] * (1 + 1e-12):
        raise measure.MeasureError(f"the waveform does not cover {cycles} cycles from {start * 1e9:.3f} ns")
    grid = start + np.arange(cycles * GRID) * period / GRID
    sampled = np.interp(grid, moments, value)
    phase = 2 * np.pi * (grid - start) / period
    columns = [np.ones_like(grid), (grid - start) / period]
    for order in range(1, HARMONICS + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), sampled, rcond=None)
    return float(math.hypot(solution[2], solution[3]))


def sideband_dbc(amplitude, kvco, reference_hz):
    """Reference spur (dBc) of an oscillator whose tuning voltage carries a sine of amplitude (V) at reference_hz.

    The peak phase deviation is beta = Kvco A / f_ref, with Kvco in Hz/V, and the first sideband
    stands J1(beta) / J0(beta) below the carrier, beta / 2 for a small ripple.
    """
    amplitude, kvco, reference_hz = float(amplitude), float(kvco), float(reference_hz)
    if not (math.isfinite(amplitude) and amplitude > 0 and math.isfinite(kvco) and kvco > 0 and reference_hz > 0):
        raise ValueError("ripple, Kvco and reference must be finite and positive")
    beta = kvco * amplitude / reference_hz
    if beta >= 2.4:
        raise ValueError(f"phase deviation {beta:.3g} rad is beyond narrowband FM")
    return float(20 * math.log10(special.jv(1, beta) / special.jv(0, beta)))


# SIMULATION

def _body():
    return "\n".join(line for line in DECK.read_text().split("\n")[1:] if line.strip().lower() != ".end")


def _settings(parameters, band, vctrl, icp, rsel):
    bits = {f"code{bit}": band >> bit & 1 for bit in range(6)}
    bits.update({f"icp{bit}": icp >> bit & 1 for bit in range(3)})
    bits.update({f"rsel{bit}": rsel >> bit & 1 for bit in range(3)})
    lines = [f"alterparam point={vctrl:.6f}", f"alterparam period={1 / parameters.reference_hz:.6e}"]
    return "\n".join(lines + [f"alterparam {name}={value}" for name, value in bits.items()])


def _measures(session, skew, cycles, period, waveform=None):
    """Net charge per cycle over the last cycles, arrival skew at the pfd, and the vctrl waveform when asked."""
    times = [pfdcp.START + (WARM_CYCLES + k + 0.5) * period for k in range(cycles + 1)]
    lines = [f"alterparam skew={skew:.6e}", "reset", f"tran 5p {times[-1] + 0.2e-9:.6e} 0 {MAX_STEP:.6e}"]
    for k, moment in enumerate(times):
        lines += [f"meas tran vctrl_{k} find v(vctrl) at={moment:.6e}",
                  f"meas tran vc1_{k} find v(xlf.c1) at={moment:.6e}"]
    half = sim.corner().vdd / 2
    lines += [f"meas tran tref when v(ref)={half:.6f} rise=1 td={times[0]:.6e}",
              f"meas tran tfb when v(fb)={half:.6f} rise=1 td={times[0]:.6e}"]
    if waveform:
        lines += [sim.WRDATA, f"wrdata {waveform} v(vctrl)"]
    lines.append("destroy all")
    output = session.command("\n".join(lines))
    if UNSOLVED.search(output):
        raise sim.SimulationError(f"{session.name}: {UNSOLVED.search(output)[0]}")
    numbers = sim.values(output)
    try:
        v_ctrl = [numbers[f"vctrl_{k}"] for k in range(len(times))]
        v_c1 = [numbers[f"vc1_{k}"] for k in range(len(times))]
        arrival = numbers["tfb"] - numbers["tref"]
    except KeyError as missing:
        raise sim.SimulationError(f"{session.name}: measure {missing} failed") from None
    return pfdcp.charge_per_cycle(v_ctrl, v_c1), arrival, times


def lock(parameters, band, vctrl, place, icp=ICP_CODE, rsel=RSEL_CODE):
    """Zero-charge skew at the lock point by the pfdcp bench's search, then the ripple at that skew.

    Returns (skew at the pfd inputs, ripple amplitude at the reference rate, samples of the search).
    """
    period = 1 / parameters.reference_hz
    session = sim.Session(_body(), "spur", Path(place), leaves=CELLS)
    try:
        session.command(_settings(parameters, band, vctrl, icp, rsel))
        samples, arrivals, start = [], [], None

        # The search starts from the static phase error of the characterisation, and the ripple is read from
        # its last run, whose charge is within the search's resolution of zero.
        for step in range(pfdcp.STEPS):
            skew = parameters.static_phase_error_s if step == 0 else pfdcp.next_skew(samples)
            charge, arrival, times = _measures(session, skew, SEARCH_CYCLES, period, f"ripple{step}.txt")
            samples.append((skew, charge))
            arrivals.append(arrival)
            start = times[0]
            if pfdcp.converged(samples):
                break
        zero = pfdcp.zero_skew(samples)
    finally:
        session.close()
    table = measure.read_vectors(Path(place) / f"ripple{len(samples) - 1}.txt", ["v(vctrl)"])
    amplitude = ripple_amplitude(table["time"], table["v(vctrl)"], period, start, SEARCH_CYCLES)
    return zero + pfdcp.input_offset([skew for skew, _ in samples], arrivals), amplitude, samples


def spur_dbc(parameters, place, icp=ICP_CODE, rsel=RSEL_CODE):
    """Reference spur (dBc at the oscillator) from the transistor pfd, cp and lf in lock and the measured Kvco."""
    from .noise import lock_point

    band, vctrl = lock_point(parameters, parameters.ratio * parameters.reference_hz)
    _, amplitude, _ = lock(parameters, band, vctrl, place, icp, rsel)
    return sideband_dbc(amplitude, float(parameters.kvco(band, vctrl)), parameters.reference_hz)


def main(argv):
    from model.parameters import Parameters
    from .noise import lock_point

    if len(argv) not in (1, 3):
        print("usage: python -m mercer.bench.spur PARAMETERS_JSON [BAND VCTRL]", file=sys.stderr)
        return 2
    try:
        parameters = Parameters.load(argv[0])
        if len(argv) == 3:
            band, vctrl = int(argv[1]), float(argv[2])
        else:
            band, vctrl = lock_point(parameters, parameters.ratio * parameters.reference_hz)
        skew, amplitude, samples = lock(parameters, band, vctrl, sim.folder("spur"))
        kvco = float(parameters.kvco(band, vctrl))
        spur = sideband_dbc(amplitude, kvco, parameters.reference_hz)
    except (sim.SimulationError, measure.MeasureError, pfdcp.SearchError, ValueError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    print(f"# band {band}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V, {len(samples)} search runs, "
          f"zero-charge skew {skew * 1e12:+.2f} ps, schematic")
    sim.emit("ripple_mv", amplitude * 1e3)
    sim.emit("spur_dbc", spur)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

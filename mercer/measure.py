import numpy as np


class MeasureError(ValueError):
    pass


def read_columns(path, columns):
    """A wrdata file as an array of (rows, columns); a missing, empty or garbled file raises."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected {columns} finite columns, got shape {data.shape}")
    return data


def read_vectors(path, names, scale="time"):
    """A wrdata file written under wr_singlescale and wr_vecnames, as {name: array}, the scale included.

    The names are those of the header line (v(xpll.ta), i(vcore)), and the scale is time, v-sweep or
    frequency by analysis. Each asked name must be there once, and a missing, empty, short or garbled
    file raises.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not header or data.shape[0] < 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: header of {len(header)} names over data of shape {data.shape}")
    found = {}
    for name in [scale, *names]:
        if header.count(name.lower()) != 1:
            raise MeasureError(f"{path}: vector {name} appears {header.count(name.lower())} times in the header")
        found[name] = data[:, header.index(name.lower())]
    return found


def _checked(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a waveform holds nan or inf")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def edge_times(values, name):
    """A strictly rising, finite 1-D array of edge times; anything else raises."""
    edges = np.asarray(values, float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} must be a finite 1-D list of times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} must rise strictly")
    return edges


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated, for edge 'rise' or 'fall'."""
    time, value = _checked(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if edge == "rise" else ~above[1:] & above[:-1])[0]
    before, after = value[index] - level, value[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def frequency(time, value, level, start=None, stop=None):
    """Mean frequency over whole periods between rising crossings inside [start, stop]."""
    edges = crossings(time, value, level)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising edges in the window, too few for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty(time, value, level, start=None):
    """Mean high share of whole periods, from rising edge to rising edge."""
    rises, falls = crossings(time, value, level), crossings(time, value, level, "fall")
    if start is not None:
        rises, falls = rises[rises >= start], falls[falls >= start]
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise MeasureError("a period without exactly one falling edge")
        shares.append((inside[0] - first) / (second - first))
    if len(shares) < 2:
        raise MeasureError("fewer than two whole periods")
    return float(np.mean(shares))


def phase_deg(reference_edges, edges, period):
    """Mean phase of edges after reference_edges, in degrees within [0, 360)."""
    reference_edges, edges = np.asarray(reference_edges, float), np.asarray(edges, float)
    if len(reference_edges) < 2 or len(edges) < 2 or not period > 0:
        raise MeasureError("too few edges or no period for a phase")
    following = np.searchsorted(edges, reference_edges)
    keep = following < len(edges)
    delays = edges[following[keep]] - reference_edges[keep]
    if len(delays) < 2:
        raise MeasureError("too few edges after the reference for a phase")
    return float(np.mean(delays / period * 360.0) % 360.0)

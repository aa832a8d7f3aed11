import csv
from functools import lru_cache
from pathlib import Path

import numpy as np

from tables.report import OUTPUT

FIELDS = ["vgs", "id_per_w", "gm_gds", "ft_ghz", "vth"]


class TableError(ValueError):
    pass


@lru_cache(maxsize=None)
def load(path):
    """Rows of one csv table keyed by length, each an array of (vgs, id_per_w, gm_id, gm_gds, ft_ghz, vth)."""
    path = Path(path)
    try:
        with path.open() as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"can't read {path}: {error}") from None
    if not rows:
        raise TableError(f"{path} holds no rows")
    try:
        data = np.array([[float(row[name]) for name in ["l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_ghz", "vth"]]
                         for row in rows])
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"{path} is garbled: {error}") from None
    return {float(length): data[data[:, 0] == length][:, 1:] for length in np.unique(data[:, 0])}


def branch(rows):
    """The strong-inversion branch: from the top of the VGS sweep down to the first gm/ID maximum."""
    gm_id = rows[:, 2]
    start = len(rows) - 1
    while start > 0 and gm_id[start - 1] >= gm_id[start]:
        start -= 1
    return rows[start:]


def _at_length(rows, gm_id):
    side = branch(rows)
    low, high = side[-1, 2], side[0, 2]
    if not low <= gm_id <= high:
        raise TableError(f"gm/ID {gm_id} outside the strong-inversion range {low:.3g} to {high:.3g}")
    order = np.argsort(side[:, 2])
    return {name: float(np.interp(gm_id, side[order, 2], side[order, column]))
            for name, column in zip(FIELDS, [0, 1, 3, 4, 5])}


def lookup(device, l_um, gm_id, folder=OUTPUT):
    """vgs, id_per_w (A/um), gm_gds, ft_ghz and vth of a device at a length and gm/ID, linear between table lengths."""
    table = load(Path(folder) / f"{device}.csv")
    lengths = sorted(table)
    if not lengths[0] <= l_um <= lengths[-1]:
        raise TableError(f"L = {l_um} um outside the table's {lengths[0]} to {lengths[-1]} um")
    if l_um in table:
        return _at_length(table[l_um], gm_id)
    upper = next(length for length in lengths if length > l_um)
    lower = max(length for length in lengths if length < l_um)
    share = (l_um - lower) / (upper - lower)
    below, above = _at_length(table[lower], gm_id), _at_length(table[upper], gm_id)
    return {name: below[name] + share * (above[name] - below[name]) for name in FIELDS}

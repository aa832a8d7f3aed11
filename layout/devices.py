import math

import gdstk

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "rpm": (86, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

GRID = 0.005

# Cut between a metal and the one above it: size, space, and the enclosure both metals
# allow on the short sides and on the long sides of a pad.
CUTS = {
    ("li", "met1"): ("mcon", 0.17, 0.19, 0.03, 0.06),
    ("met1", "met2"): ("via", 0.15, 0.17, 0.055, 0.085),
    ("met2", "met3"): ("via2", 0.20, 0.20, 0.065, 0.085),
    ("met3", "met4"): ("via3", 0.20, 0.20, 0.065, 0.09),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}

# MOS row
LICON = 0.17
LICON_SPACE = 0.17
SD_LENGTH = 0.29  # licon plus 0.06 to the gate or the diffusion edge on each side
ENDCAP = 0.13
GATE_BAR_GAP = 0.30  # diffusion edge to the gate contact bar
GATE_BAR = 0.27
SD_METAL = 0.26  # wide enough for a via with 0.055 on each side
IMPLANT = 0.125
NWELL_ENCLOSURE = 0.18
MIN_LENGTH = 0.15

# RES_HIGH_PO
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RES_SLOT = (0.19, 2.0)
RES_HEAD = 2.08  # slot plus the poly's 0.08 beyond it

# CAP_MIM_M3_1
CAPM_MET3 = 0.14
CAPM_VIA3 = 0.2


def snap(value):
    return round(round(value / GRID) * GRID, 6)


class Rect:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))

    @property
    def width(self):
        return round(self.x1 - self.x0, 6)

    @property
    def height(self):
        return round(self.y1 - self.y0, 6)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def __repr__(self):
        return f"Rect({self.x0}, {self.y0}, {self.x1}, {self.y1})"


def box(cell, layer, rect):
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1), layer=layer_number, datatype=datatype))
    return rect


def positions(low, high, size, space):
    """Centres of as many cuts as fit between low and high, spread evenly."""
    count = int(math.floor((high - low + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    if count == 1:
        return [snap((low + high) / 2)]
    pitch = (high - low - size) / (count - 1)
    return [snap(low + size / 2 + index * pitch) for index in range(count)]


def cut_array(cell, layer, rect, size, space, enclosure, enclosure_y=None):
    """Cuts of one size inside rect, kept enclosure from its edges; returns the cut rectangles."""
    inner = rect.grow(-enclosure, -(enclosure if enclosure_y is None else enclosure_y))
    xs = positions(inner.x0, inner.x1, size, space)
    ys = positions(inner.y0, inner.y1, size, space)
    if not xs or not ys:
        raise ValueError(f"{layer} does not fit in {rect}")
    cuts = []
    for x in xs:
        for y in ys:
            cuts.append(box(cell, layer, Rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2)))
    return cuts


def check_metal(layer, rect):
    if rect.width < MIN_WIDTH[layer] - 1e-9 or rect.height < MIN_WIDTH[layer] - 1e-9:
        raise ValueError(f"{layer} {rect} is narrower than {MIN_WIDTH[layer]}")
    if rect.width * rect.height < MIN_AREA[layer] - 1e-9:
        raise ValueError(f"{layer} {rect} is smaller than {MIN_AREA[layer]} um2")


def metal(cell, layer, rect):
    check_metal(layer, rect)
    return box(cell, layer, rect)


def via_stack(cell, rect, bottom, top, check=True):
    """Metal on every layer from bottom to top over rect, with full cut arrays between them.

    check=False skips the width and area rules of the pads, for pads on a larger shape.
    """
    low, high = STACK.index(bottom), STACK.index(top)
    if low >= high:
        raise ValueError(f"via stack from {bottom} to {top}")
    for layer in STACK[low:high + 1]:
        (metal if check else box)(cell, layer, rect)
    for lower, upper in zip(STACK[low:high], STACK[low + 1:high + 1]):
        name, size, space, short, long = CUTS[(lower, upper)]
        if rect.width >= rect.height:
            cut_array(cell, name, rect, size, space, long, short)
        else:
            cut_array(cell, name, rect, size, space, short, long)
    return rect


def label(cell, net, layer, rect):
    """Pin shape and text of a port on a metal shape of that net."""
    pin_layer, pin_type = PIN[layer]
    text_layer, text_type = LABEL[layer]
    cell.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1), layer=pin_layer, datatype=pin_type))
    cell.add(gdstk.Label(net, (rect.cx, rect.cy), layer=text_layer, texttype=text_type))


# TAPS AND WELLS
def tap(cell, kind, rect):
    """Substrate tap ("p", for nfet bodies) or n-well tap ("n", for pfet bodies) over rect, met1 on top.

    The n-well itself is drawn by the caller around the pfets and their taps.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"tap kind {kind!r}")
    if rect.width < 0.41 or rect.height < 0.41:
        raise ValueError(f"tap {rect} is smaller than 0.41 um")
    box(cell, "tap", rect)
    box(cell, "psdm" if kind == "p" else "nsdm", rect.grow(IMPLANT))
    cut_array(cell, "licon", rect, LICON, LICON_SPACE, 0.12)
    box(cell, "li", rect)
    cut_array(cell, "mcon", rect, 0.17, 0.19, 0.06)
    return box(cell, "met1", rect)


def nwell(cell, rect):
    if rect.width < 0.84 or rect.height < 0.84:
        raise ValueError(f"n-well {rect} is narrower than 0.84 um")
    return box(cell, "nwell", rect)


# MOSFET ROW
class Mos:
    """A drawn row: sd holds the met1 strip of every source/drain region from left to right
    (even indices are sources, odd ones drains), gate the met1 strap joining every gate."""

    def __init__(self, kind, w, l, nf, diff, sd, gate, gate_poly, extent):
        self.kind, self.w, self.l, self.nf = kind, w, l, nf
        self.diff, self.sd, self.gate, self.gate_poly, self.extent = diff, sd, gate, gate_poly, extent

    @property
    def sources(self):
        return self.sd[0::2]

    @property
    def drains(self):
        return self.sd[1::2]

    def well(self):
        """The n-well a pfet row needs, as a rectangle."""
        return self.diff.grow(NWELL_ENCLOSURE)


def mos_size(w, l, nf):
    """Row width and height (diffusion only) of a device of total width w."""
    if nf < 1 or int(nf) != nf:
        raise ValueError(f"finger count {nf}")
    finger = w / nf
    if finger < 0.42 - 1e-9:
        raise ValueError(f"finger width {finger} under 0.42 um")
    if l < MIN_LENGTH - 1e-9:
        raise ValueError(f"gate length {l} under {MIN_LENGTH} um")
    if abs(snap(finger) - finger) > 1e-9 or abs(snap(l) - l) > 1e-9:
        raise ValueError(f"finger width {finger} or length {l} is off the {GRID} um grid")
    return snap(nf * l + (nf + 1) * SD_LENGTH), snap(finger)


def mos(cell, kind, w, l, nf, x, y, gate="top"):
    """Row of nf fingers of total width w, diffusion's lower left corner at (x, y).

    Gates run vertically and join in a poly bar above (gate="top") or below (gate="bottom")
    the diffusion, strapped on li and met1. Each source/drain region carries a licon
    column, li and a met1 strip of SD_METAL width spanning the diffusion height.
    """
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"device kind {kind!r}")
    if gate not in ("top", "bottom"):
        raise ValueError(f"gate side {gate!r}")
    length, finger = mos_size(w, l, nf)
    diff = box(cell, "diff", Rect(x, y, x + length, y + finger))
    box(cell, "nsdm" if kind == "nfet" else "psdm", diff.grow(IMPLANT))

    # source/drain contacts
    sd = []
    licon_ys = positions(y + 0.06, y + finger - 0.06, LICON, LICON_SPACE)
    for index in range(nf + 1):
        left = x + index * (SD_LENGTH + l)
        centre = left + SD_LENGTH / 2
        for cy in licon_ys:
            box(cell, "licon", Rect(centre - LICON / 2, cy - LICON / 2, centre + LICON / 2, cy + LICON / 2))
        li = box(cell, "li", Rect(centre - LICON / 2, licon_ys[0] - LICON / 2 - 0.08,
                                  centre + LICON / 2, licon_ys[-1] + LICON / 2 + 0.08))
        mcons = cut_array(cell, "mcon", Rect(li.x0, y, li.x1, y + finger), 0.17, 0.19, 0.0)
        sd.append(box(cell, "met1", Rect(centre - SD_METAL / 2, mcons[0].y0 - 0.06,
                                         centre + SD_METAL / 2, mcons[-1].y1 + 0.06)))

    # gates and their bar
    first = x + SD_LENGTH + l / 2 - LICON / 2 - 0.08
    last = x + length - SD_LENGTH - l / 2 + LICON / 2 + 0.08
    if gate == "top":
        bar = Rect(first, y + finger + GATE_BAR_GAP, last, y + finger + GATE_BAR_GAP + GATE_BAR)
        fingers_y = (y - ENDCAP, bar.y1)
    else:
        bar = Rect(first, y - GATE_BAR_GAP - GATE_BAR, last, y - GATE_BAR_GAP)
        fingers_y = (bar.y0, y + finger + ENDCAP)
    for index in range(nf):
        left = x + SD_LENGTH + index * (SD_LENGTH + l)
        box(cell, "poly", Rect(left, fingers_y[0], left + l, fingers_y[1]))
    bar_poly = box(cell, "poly", bar)
    box(cell, "npc", bar.grow(0.1))
    li_bar = box(cell, "li", bar)
    for index in range(nf):
        centre = x + SD_LENGTH + index * (SD_LENGTH + l) + l / 2
        box(cell, "licon", Rect(centre - LICON / 2, bar.cy - LICON / 2, centre + LICON / 2, bar.cy + LICON / 2))
        box(cell, "mcon", Rect(centre - 0.085, bar.cy - 0.085, centre + 0.085, bar.cy + 0.085))
    gate_metal = box(cell, "met1", Rect(li_bar.x0 + 0.02, bar.y0, li_bar.x1 - 0.02, bar.y1))
    extent = diff.grow(IMPLANT).union(bar.grow(0.1))
    return Mos(kind, w, l, nf, diff, sd, gate_metal, bar_poly, extent)


def strap(cell, strips, y0, y1, layer="met2"):
    """Bar on layer across the given met1 strips between y0 and y1, with vias where they cross.

    Every strip must cover y0 to y1. Returns the bar.
    """
    if not strips:
        raise ValueError("strap over no strips")
    bar = Rect(min(s.x0 for s in strips), y0, max(s.x1 for s in strips), y1)
    metal(cell, layer, bar)
    for strip in strips:
        if strip.y0 > bar.y0 + 1e-9 or strip.y1 < bar.y1 - 1e-9:
            raise ValueError(f"strip {strip} does not cover {y0} to {y1}")
        via_stack(cell, Rect(strip.x0, y0, strip.x1, y1), "met1", layer, check=False)
    return bar


# RES_HIGH_PO
class Resistor:
    """A straight res_high_po: ends holds the met1 of the bottom and top terminals."""

    def __init__(self, w, l, body, ends, extent):
        self.w, self.l, self.body, self.ends, self.extent = w, l, body, ends, extent


def res_high_po(cell, w, l, x, y):
    """Vertical res_high_po of width w and body length l, poly's lower left corner at (x, y)."""
    if not any(abs(w - allowed) < 1e-9 for allowed in RES_WIDTHS):
        raise ValueError(f"res_high_po width {w} is not one of {RES_WIDTHS}")
    if l <= 0 or abs(snap(l) - l) > 1e-9:
        raise ValueError(f"res_high_po length {l}")
    poly = box(cell, "poly", Rect(x, y, x + w, y + 2 * RES_HEAD + l))
    body = box(cell, "polyres", Rect(x, y + RES_HEAD, x + w, y + RES_HEAD + l))
    box(cell, "npc", poly.grow(0.095))
    box(cell, "psdm", poly.grow(0.11))
    implant = poly.grow(0.2)
    grow_x = max(0.0, (1.27 - implant.width) / 2)
    grow_y = max(0.0, (1.27 - implant.height) / 2)
    box(cell, "rpm", implant.grow(grow_x, grow_y))

    ends = []
    slot_width, slot_length = RES_SLOT
    xs = positions(x + 0.08, x + w - 0.08, slot_width, 0.17)
    for start in (y + 0.08, y + RES_HEAD + l):
        for cx in xs:
            box(cell, "licon", Rect(cx - slot_width / 2, start, cx + slot_width / 2, start + slot_length))
        li = box(cell, "li", Rect(xs[0] - slot_width / 2, start - 0.08, xs[-1] + slot_width / 2, start + slot_length + 0.08))
        mcons = cut_array(cell, "mcon", Rect(li.x0, li.y0 + 0.08, li.x1, li.y1 - 0.08), 0.17, 0.19, 0.0)
        ends.append(box(cell, "met1", Rect(min(m.x0 for m in mcons) - 0.03, mcons[0].y0 - 0.06,
                                           max(m.x1 for m in mcons) + 0.03, max(m.y1 for m in mcons) + 0.06)))
    return Resistor(w, l, body, ends, implant.grow(grow_x, grow_y))


# CAP_MIM_M3_1
class Capacitor:
    """A drawn cap_mim_m3_1: top is the met4 plate, bottom the met3 plate with its tab."""

    def __init__(self, w, l, capm, top, bottom):
        self.w, self.l, self.capm, self.top, self.bottom = w, l, capm, top, bottom


def cap_mim(cell, w, l, x, y, tab=0.0, side="left"):
    """cap_mim_m3_1 of width w (x) and length l (y), capm's lower left corner at (x, y).

    The met3 bottom plate encloses capm by 0.14 and runs tab further on one side, for a
    via2 down to met2 that must stay 0.1 from capm.
    """
    if w < 1.0 or l < 1.0:
        raise ValueError(f"cap_mim_m3_1 {w} by {l} is under 1 um")
    if side not in ("left", "right", "bottom", "top"):
        raise ValueError(f"tab side {side!r}")
    capm = box(cell, "capm", Rect(x, y, x + w, y + l))
    bottom = capm.grow(CAPM_MET3)
    if side == "left":
        bottom = Rect(bottom.x0 - tab, bottom.y0, bottom.x1, bottom.y1)
    elif side == "right":
        bottom = Rect(bottom.x0, bottom.y0, bottom.x1 + tab, bottom.y1)
    elif side == "bottom":
        bottom = Rect(bottom.x0, bottom.y0 - tab, bottom.x1, bottom.y1)
    else:
        bottom = Rect(bottom.x0, bottom.y0, bottom.x1, bottom.y1 + tab)
    box(cell, "met3", bottom)
    cut_array(cell, "via3", capm, 0.2, 0.2, CAPM_VIA3)
    top = box(cell, "met4", capm)
    return Capacitor(w, l, capm, top, bottom)

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import Rect, cap_mim, label, metal, mos, nwell, res_high_po, strap, tap, via_stack  # noqa: E402

RAIL = 1.0  # met1 rails, about 1 mA average in the spine driver
NMOS_Y = 1.9
PMOS_TOP = 16.6
VDD_RAIL = (17.1, 18.4)
BAND = (8.0, 8.4)  # met2 from each stage output to the next gate
RES_Y = 5.6
FEED_Y = 1.8
CHAIN_X = 26.0


def extend(cell, strip, y0=None, y1=None):
    """Met1 strip lengthened to y0 or y1."""
    return metal(cell, "met1", Rect(strip.x0, strip.y0 if y0 is None else y0, strip.x1, strip.y1 if y1 is None else y1))


def build():
    library = gdstk.Library()
    cell = library.new_cell("cml2cmos")

    # BIAS DIODE AND DECOUPLING
    bias = mos(cell, "nfet", 5, 0.25, 1, 0.5, NMOS_Y)
    diode = bias.drains[0]
    metal(cell, "met1", Rect(bias.gate.x0, bias.gate.y0, diode.x1, bias.gate.y1))
    extend(cell, diode, y1=bias.gate.y1)
    ib_stack = via_stack(cell, Rect(0.5, 7.7, 1.0, 8.2), "met1", "met4")
    metal(cell, "met1", Rect(ib_stack.x0, bias.gate.y0, ib_stack.x1, ib_stack.y1))
    decouple = cap_mim(cell, 5, 5, 0.5, 10.0, tab=1.0, side="bottom")
    metal(cell, "met4", Rect(ib_stack.x0, ib_stack.y0, ib_stack.x1, decouple.capm.y0 + 0.5))
    ground = via_stack(cell, Rect(3.0, decouple.bottom.y0, 3.6, decouple.bottom.y0 + 0.6), "met1", "met3")
    extend(cell, ground, y0=0.0)

    # DIFFERENTIAL STAGE
    inp = mos(cell, "nfet", 6, 0.25, 2, 6.5, NMOS_Y, gate="bottom")
    inn = mos(cell, "nfet", 6, 0.25, 2, 9.3, NMOS_Y, gate="bottom")
    rn = res_high_po(cell, 1.41, 9.75, inp.drains[0].cx - 0.705, RES_Y)
    rp = res_high_po(cell, 1.41, 9.75, inn.drains[0].cx - 0.705, RES_Y)
    for device, resistor in ((inp, rn), (inn, rp)):
        extend(cell, device.drains[0], y1=resistor.ends[0].y0 + 0.5)
        extend(cell, resistor.ends[1], y0=VDD_RAIL[0])

    # TAIL
    tail = mos(cell, "nfet", 100, 0.25, 20, 11.4, NMOS_Y)
    strap(cell, inp.sources + inn.sources + tail.drains, 2.3, 2.7)
    for source in tail.sources:
        extend(cell, source, y0=0.0)
    metal(cell, "met1", Rect(bias.sd[0].x0, 0.0, bias.sd[0].x1, bias.sd[0].y1))
    gate_tab = metal(cell, "met1", Rect(tail.gate.x0, tail.gate.y0, tail.gate.x0 + 0.5, 8.2))
    via_stack(cell, Rect(gate_tab.x0, 7.7, gate_tab.x1, 8.2), "met1", "met2")
    metal(cell, "met2", Rect(ib_stack.x0, 7.7, gate_tab.x1, 8.1))

    # COUPLING CAPACITOR, xp ON THE BOTTOM PLATE
    couple = cap_mim(cell, 10, 10, 12.0, 8.6)
    xp_head = rp.ends[0]
    xp_stack = via_stack(cell, Rect(xp_head.x1 - 0.5, xp_head.y0, xp_head.x1, xp_head.y0 + 0.6), "met1", "met3")
    metal(cell, "met3", Rect(xp_stack.x0, xp_stack.y0, xp_stack.x1, couple.bottom.y0 + 0.5))
    metal(cell, "met3", Rect(xp_stack.x0, couple.bottom.y0, couple.bottom.x0 + 0.1, couple.bottom.y0 + 0.5))

    # SELF-BIAS RESISTOR AND y
    feed = res_high_po(cell, 0.35, 7, 24.2, FEED_Y)
    y_stack = via_stack(cell, Rect(23.4, 8.0, 24.0, 8.6), "met1", "met4")
    metal(cell, "met4", Rect(couple.top.x1 - 0.5, y_stack.y0, y_stack.x1, couple.top.y0 + 0.4))
    y_foot = feed.ends[0]
    metal(cell, "met1", Rect(y_foot.x0, y_foot.y0, y_foot.x1, y_stack.y1))
    metal(cell, "met1", Rect(y_stack.x0, y_stack.y0, y_foot.x1, y_stack.y1))
    a1_head = via_stack(cell, Rect(feed.ends[1].cx - 0.25, feed.ends[1].y1 - 0.5, feed.ends[1].cx + 0.25, feed.ends[1].y1), "met1", "met2")

    # INVERTER CHAIN
    stages = [
        ((8, 0.15, 2), (18, 0.15, 4)),  # xn1 xp1
        ((6, 0.15, 2), (13.5, 0.15, 2)),  # xn2 xp2
        ((10, 0.15, 2), (22, 0.15, 4)),  # xn3 xp3
        ((16, 0.15, 4), (32, 0.15, 8)),  # xn4 xp4
    ]
    x = CHAIN_X
    previous = Rect(y_stack.x0, BAND[0], y_stack.x1, BAND[1])
    outputs = []
    pfets = []
    for index, (nsize, psize) in enumerate(stages):
        n = mos(cell, "nfet", *nsize, x, NMOS_Y)
        p = mos(cell, "pfet", *psize, x, PMOS_TOP - psize[0] / psize[2], gate="bottom")
        pfets.append(p)
        for source in n.sources:
            extend(cell, source, y0=0.0)
        for source in p.sources:
            extend(cell, source, y1=VDD_RAIL[1])

        # gate link and input
        link = metal(cell, "met1", Rect(x + 0.25, n.gate.y0, x + 0.65, p.gate.y1))
        metal(cell, "met2", Rect(previous.x0, BAND[0], link.x1, BAND[1]))
        via_stack(cell, Rect(link.x0, BAND[0], link.x1, BAND[1]), "met1", "met2", check=False)

        # drains and output
        width = 1.0 if index == len(stages) - 1 else 0.4
        height = 1.0 if index == len(stages) - 1 else 0.4
        right = max(n.diff.x1, p.diff.x1)
        nbar = strap(cell, n.drains, n.diff.y1 - 0.05 - height, n.diff.y1 - 0.05)
        pbar = strap(cell, p.drains, p.diff.y0 + 0.05, p.diff.y0 + 0.05 + height)
        column = Rect(right - width + 0.2, nbar.y0, right + 0.2, pbar.y1)
        metal(cell, "met2", nbar.union(Rect(column.x1, nbar.y0, column.x1, nbar.y1)))
        metal(cell, "met2", pbar.union(Rect(column.x1, pbar.y0, column.x1, pbar.y1)))
        metal(cell, "met2", column)
        outputs.append(column)
        previous = column
        x = max(n.diff.x1, p.diff.x1) + 0.8

    # a1 back to the self-bias resistor
    a1 = outputs[0]
    a1_bar = pfets[0].diff.y0 + 0.05
    metal(cell, "met2", Rect(a1_head.x0, a1_bar, a1.x1, a1_bar + 0.4))

    # RAILS AND WELL
    width = x - 0.8 + 0.5
    tap(cell, "p", Rect(0.0, 0.0, width, RAIL))
    ntap = tap(cell, "n", Rect(CHAIN_X - 0.5, VDD_RAIL[0], width, VDD_RAIL[0] + RAIL))
    metal(cell, "met1", Rect(0.0, VDD_RAIL[0], width, VDD_RAIL[1]))
    well = ntap.grow(0.18)
    for p in pfets:
        well = well.union(p.well())
    nwell(cell, well)

    # PORTS
    label(cell, "vss", "met1", Rect(0.0, 0.0, width, RAIL))
    label(cell, "vdd", "met1", Rect(0.0, VDD_RAIL[0], width, VDD_RAIL[1]))
    label(cell, "inp", "met1", inp.gate)
    label(cell, "inn", "met1", inn.gate)
    label(cell, "out", "met2", outputs[-1])
    label(cell, "ib", "met1", bias.gate)
    return library


if __name__ == "__main__":
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cml2cmos.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(output)

import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import devices  # noqa: E402
from devices import LAYERS, Rect  # noqa: E402


def shapes(cell, layer):
    number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(Rect(x0, y0, x1, y1))
    return found


def inside(inner, outer, margin=0.0):
    return (inner.x0 >= outer.x0 + margin - 1e-6 and inner.y0 >= outer.y0 + margin - 1e-6
            and inner.x1 <= outer.x1 - margin + 1e-6 and inner.y1 <= outer.y1 - margin + 1e-6)


def gates(cell, row):
    """Poly fingers that cross the diffusion of a row."""
    return [p for p in shapes(cell, "poly") if p.y0 < row.diff.y0 and p.y1 > row.diff.y1]


# MOSFET ROWS
@pytest.mark.parametrize("w, l, nf", [(100, 0.25, 20), (6, 0.15, 2), (5, 0.25, 1), (13.5, 0.15, 2)])
def test_row_has_one_gate_of_length_l_per_finger(w, l, nf):
    cell = gdstk.Cell("row")
    row = devices.mos(cell, "nfet", w, l, nf, 0, 0)
    fingers = gates(cell, row)
    assert len(fingers) == nf
    assert all(f.width == pytest.approx(l) for f in fingers)
    assert row.diff.height == pytest.approx(w / nf)
    assert len(row.sd) == nf + 1
    assert len(row.sources) + len(row.drains) == nf + 1


def test_gate_side_moves_the_bar():
    top, bottom = gdstk.Cell("top"), gdstk.Cell("bottom")
    up = devices.mos(top, "pfet", 18, 0.15, 4, 0, 0, gate="top")
    down = devices.mos(bottom, "pfet", 18, 0.15, 4, 0, 0, gate="bottom")
    assert up.gate.y0 > up.diff.y1
    assert down.gate.y1 < down.diff.y0


def test_source_drain_contacts_stay_inside_diffusion_and_clear_the_gates():
    cell = gdstk.Cell("row")
    row = devices.mos(cell, "nfet", 8, 0.15, 2, 1.0, 2.0)
    fingers = gates(cell, row)
    contacts = [c for c in shapes(cell, "licon") if inside(c, row.diff)]
    assert contacts
    for contact in contacts:
        assert inside(contact, row.diff, 0.04)
        assert all(contact.x1 <= f.x0 - 0.055 + 1e-6 or contact.x0 >= f.x1 + 0.055 - 1e-6 for f in fingers)


def test_pfet_implant_and_well():
    cell = gdstk.Cell("row")
    row = devices.mos(cell, "pfet", 9, 0.15, 2, 0, 0)
    assert shapes(cell, "psdm") and not shapes(cell, "nsdm")
    assert inside(row.diff, row.well(), 0.18)


@pytest.mark.parametrize("w, l, nf", [(6, 0.15, 0), (0.6, 0.15, 2), (6, 0.1, 2), (6, 0.15, 2.5), (1.001, 0.15, 1), (6, 0.152, 2)])
def test_garbled_row_raises(w, l, nf):
    with pytest.raises(ValueError):
        devices.mos(gdstk.Cell("row"), "nfet", w, l, nf, 0, 0)


def test_unknown_device_kind_raises():
    with pytest.raises(ValueError):
        devices.mos(gdstk.Cell("row"), "nokit_fet", 6, 0.15, 2, 0, 0)


# CUTS AND METAL
def test_via_stack_cuts_stay_inside_their_enclosures():
    cell = gdstk.Cell("stack")
    pad = devices.via_stack(cell, Rect(0, 0, 0.6, 0.6), "met1", "met4")
    for layer, enclosure in (("via", 0.055), ("via2", 0.065), ("via3", 0.065)):
        cuts = shapes(cell, layer)
        assert cuts, layer
        assert all(inside(cut, pad, enclosure) for cut in cuts)
    assert all(c.width == pytest.approx(0.2) for c in shapes(cell, "via2"))


def test_via_stack_that_cannot_hold_a_cut_raises():
    with pytest.raises(ValueError):
        devices.via_stack(gdstk.Cell("stack"), Rect(0, 0, 0.25, 0.25), "met1", "met2")
    with pytest.raises(ValueError):
        devices.via_stack(gdstk.Cell("stack"), Rect(0, 0, 0.5, 0.5), "met3", "met1")


def test_metal_under_minimum_area_raises():
    with pytest.raises(ValueError):
        devices.metal(gdstk.Cell("wire"), "met3", Rect(0, 0, 0.3, 0.3))


def test_tap_contacts_inside_tap():
    cell = gdstk.Cell("tap")
    rect = Rect(0, 0, 3.0, 0.6)
    devices.tap(cell, "p", rect)
    assert all(inside(c, rect, 0.12) for c in shapes(cell, "licon"))
    assert shapes(cell, "psdm")
    with pytest.raises(ValueError):
        devices.tap(cell, "p", Rect(0, 0, 3.0, 0.3))


# RESISTOR AND CAPACITOR
@pytest.mark.parametrize("w, l", [(0.35, 7), (1.41, 9.75), (2.85, 3.6)])
def test_resistor_body_has_the_asked_length_and_width(w, l):
    cell = gdstk.Cell("res")
    resistor = devices.res_high_po(cell, w, l, 0, 0)
    (body,) = shapes(cell, "polyres")
    assert body.height == pytest.approx(l)
    assert body.width == pytest.approx(w)
    bottom, top = resistor.ends
    assert bottom.cy < body.y0 and top.cy > body.y1
    slots = shapes(cell, "licon")
    assert all(s.width == pytest.approx(0.19) and s.height == pytest.approx(2.0) for s in slots)
    assert not any(s.y1 > body.y0 + 1e-6 and s.y0 < body.y1 - 1e-6 for s in slots)


@pytest.mark.parametrize("w", [0.5, 1.0])
def test_resistor_width_the_kit_lacks_raises(w):
    with pytest.raises(ValueError):
        devices.res_high_po(gdstk.Cell("res"), w, 5, 0, 0)


def test_capacitor_plates():
    cell = gdstk.Cell("cap")
    cap = devices.cap_mim(cell, 10, 5, 0, 0, tab=1.0, side="left")
    (capm,) = shapes(cell, "capm")
    assert (capm.width, capm.height) == (pytest.approx(10), pytest.approx(5))
    assert inside(capm, cap.bottom, 0.14)
    assert cap.bottom.x0 == pytest.approx(-1.14)
    assert all(inside(v, capm, 0.2) for v in shapes(cell, "via3"))
    with pytest.raises(ValueError):
        devices.cap_mim(gdstk.Cell("cap"), 0.5, 5, 0, 0)

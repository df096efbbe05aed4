"""Guard rings, each the only tap of the well or the substrate inside it."""

import klayout.db as db

from chrel.layout import tech
from chrel.layout.draw import Drawing, LayoutError, spread, via1

# implant of each kind of tap
KINDS = {"ntap": "nsdm", "ptap": "psdm"}


def _frame(drawing, layer, outer, width, inset=0, open_side=None):
    """Four boxes of one layer forming a closed loop inset into outer, less the open side."""
    left, bottom = outer.left + inset, outer.bottom + inset
    right, top = outer.right - inset, outer.top - inset
    if open_side != "bottom":
        drawing.box(layer, left, bottom, right, bottom + width)
    if open_side != "top":
        drawing.box(layer, left, top - width, right, top)
    # the sides run on to the open edge, so that its corners stay covered
    low = bottom if open_side == "bottom" else bottom + width
    high = top if open_side == "top" else top - width
    drawing.box(layer, left, low, left + width, high)
    drawing.box(layer, right - width, low, right, high)


def guard_ring(name, inner, kind, vias=(), bars=(), open_side=None):
    """Tap ring around the box inner, strapped on li1 and met1, with via1 cuts at vias.

    bars are (bottom, top) of tap bars across the ring, which keep tall groups
    within the latch-up distance of a tap. The met1 strap leaves out open_side
    (top or bottom), where met1 wiring crosses the ring; the tap and li1 stay closed.
    """
    if kind not in KINDS:
        raise LayoutError(f"{name}: unknown ring kind {kind}")
    drawing = Drawing(name)
    width = tech.TAP_WIDTH
    outer = inner.enlarged(width, width)
    _frame(drawing, "tap", outer, width)
    implant = tech.IMPLANT_DIFF
    _frame(drawing, KINDS[kind], outer.enlarged(implant, implant), width + 2 * implant)

    # CONTACTS ALONG THE RING
    cut = tech.CONTACT
    inset = tech.TAP_LICON
    _cuts(drawing, "licon", outer, inner, inset, inset + tech.LI_LICON_END, tech.LICON_SPACE)
    _frame(drawing, "li", outer, cut, inset)

    metal_inset = (width - tech.WIRE) // 2
    _cuts(drawing, "mcon", outer, inner, inset, metal_inset + tech.M1_MCON_END, tech.MCON_SPACE, open_side)
    _frame(drawing, "met1", outer, tech.WIRE, metal_inset, open_side)

    for bottom, top in bars:
        if not inner.bottom < bottom < top < inner.top:
            raise LayoutError(f"{name}: tap bar at {bottom} {top} is outside the ring")
        drawing.box("tap", inner.left, bottom, inner.right, top)
        drawing.box(KINDS[kind], inner.left, bottom - implant, inner.right, top + implant)
        for x in spread(inner.left + tech.LICON_SPACE - inset, inner.right - tech.LICON_SPACE + inset,
                        cut, tech.LICON_SPACE):
            drawing.box("licon", x, bottom + inset, x + cut, bottom + inset + cut)
        drawing.box("li", outer.left + inset, bottom + inset, outer.right - inset, bottom + inset + cut)
        for x in spread(inner.left + tech.MCON_SPACE - inset, inner.right - tech.MCON_SPACE + inset,
                        cut, tech.MCON_SPACE):
            drawing.box("mcon", x, bottom + inset, x + cut, bottom + inset + cut)
        drawing.box("met1", outer.left + metal_inset, bottom + metal_inset,
                    outer.right - metal_inset, top - metal_inset)

    for x, y in vias:
        if not (outer.contains(db.Point(x, y)) and not inner.contains(db.Point(x, y))):
            raise LayoutError(f"{name}: via at {x} {y} is off the ring")
        via1(drawing, x, y)
    drawing.outer = outer
    drawing.inner = inner
    return drawing


def side_centre(outer, side):
    """x of the centre line of the ring's left or right side."""
    half = tech.TAP_WIDTH // 2 // tech.GRID * tech.GRID
    return outer.left + half if side == "left" else outer.right - half


def _cuts(drawing, layer, outer, inner, inset, along, space, open_side=None):
    """Contacts on the sides of a ring, inset from its outer edge."""
    cut = tech.CONTACT
    for x in spread(outer.left + along, outer.right - along, cut, space):
        if open_side != "bottom":
            drawing.box(layer, x, outer.bottom + inset, x + cut, outer.bottom + inset + cut)
        if open_side != "top":
            drawing.box(layer, x, outer.top - inset - cut, x + cut, outer.top - inset)
    for y in spread(inner.bottom + space - inset, inner.top - space + inset, cut, space):
        drawing.box(layer, outer.left + inset, y, outer.left + inset + cut, y + cut)
        drawing.box(layer, outer.right - inset - cut, y, outer.right - inset, y + cut)

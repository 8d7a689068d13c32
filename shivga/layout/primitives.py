"""Device primitives"""

from __future__ import annotations

import hashlib
import math
from dataclasses import dataclass, field

import gdstk

from ..kit import (CAPACITOR, CAPACITOR_MIN_SIDE, MOS_MODELS, PREFIX, RESISTOR, RESISTOR_WIDTHS, KitError,
                   resistor_model, resistor_width)
from . import rules as r
from .geometry import Rect, snap, snap_up
from .layers import CUT_ABOVE, DRAWING, LABEL, STACK


class LayoutError(ValueError):
    pass


@dataclass
class Primitive:
    """A drawn device or helper shape set.

    Cells of equal parameters get equal names, so add each name to a library once.
    """

    cell: gdstk.Cell
    pins: dict[str, list[Rect]]
    bbox: Rect
    model: str = ""
    params: dict = field(default_factory=dict)
    # least distance from bbox to the inner edge of a surrounding tap ring
    ring_gap: float = 0.2


RING_GAP = 0.2
RING_TAP = r.LICON + 2 * r.LICON_TAP_ENC_ONE
RING_METAL = r.LICON + 2 * r.LI_ENC_LICON_ONE
BUS = 0.3
BUS_GAP = 0.2
GATE_PAD = r.MCON + 2 * 0.09
MIM_TAB = 1.0
# Leave room past urpm for poly.9 to the ring tap and for psdm.2 between the two p+ implants.
RES_RING_GAP = 0.5


def _tag(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p").replace("-", "m")


def _digest(*values) -> str:
    return hashlib.sha1(repr(values).encode()).hexdigest()[:8]


class _Drawing:
    def __init__(self, name: str):
        self.cell = gdstk.Cell(name)
        self.pins: dict[str, list[Rect]] = {}
        self.shapes: list[Rect] = []

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> Rect:
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        shape = Rect(x0, y0, x1, y1, layer)
        number, datatype = DRAWING[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        self.shapes.append(shape)
        return shape

    def box(self, layer: str, box: Rect) -> Rect:
        return self.rect(layer, box.x0, box.y0, box.x1, box.y1)

    def grown(self, layer: str, box: Rect, margin: float) -> Rect:
        return self.box(layer, box.grown(margin))

    def pin(self, name: str, shape: Rect, label: bool = True) -> None:
        self.pins.setdefault(name, []).append(shape)
        if label and shape.layer in LABEL:
            number, texttype = LABEL[shape.layer]
            self.cell.add(gdstk.Label(name, shape.center, layer=number, texttype=texttype))

    def bbox(self, layers: set[str] | None = None) -> Rect:
        return Rect.around(s for s in self.shapes if layers is None or s.layer in layers)

    def done(self, **extra) -> Primitive:
        return Primitive(self.cell, self.pins, self.bbox(), **extra)


def _array(x0: float, x1: float, size: float, space: float, least: int = 1) -> list[float]:
    """Lower edges of cuts centred in [x0, x1] at the given spacing."""
    n = max(least, int(math.floor((x1 - x0 + space) / (size + space) + 1e-6)))
    span = n * size + (n - 1) * space
    start = snap((x0 + x1 - span) / 2)
    return [snap(start + i * (size + space)) for i in range(n)]


def _cuts(d: _Drawing, layer: str, size: float, space: float, box: Rect) -> list[Rect]:
    return [d.rect(layer, x, y, x + size, y + size)
            for x in _array(box.x0, box.x1, size, space) for y in _array(box.y0, box.y1, size, space)]


# MOS transistors

def _mos_checks(name: str, w: float, l: float, nf, dummies):
    model = MOS_MODELS.get(name)
    if model is None:
        raise LayoutError(f"unknown MOS model '{name}', expected one of {sorted(MOS_MODELS)}")
    if nf < 1 or int(nf) != nf:
        raise LayoutError(f"{name}: nf must be a positive integer, got {nf}")
    ties = {None: None, False: None, True: "s", "s": "s", "b": "b"}
    if dummies not in ties:
        raise LayoutError(f"{name}: dummies must be None, True, 's' or 'b', got {dummies!r}")
    finger, l = snap(w / nf), snap(l)
    if l < model.min_length:
        raise LayoutError(f"{name}: l = {l} um is below the kit minimum {model.min_length} um ({model.length_rule})")
    if finger < r.FET_WIDTH_MIN:
        raise LayoutError(f"{name}: finger width w/nf = {finger} um is below {r.FET_WIDTH_MIN} um (difftap.2)")
    return model, int(nf), ties[dummies], finger, l


def mosfet(model: str, w: float, l: float, nf: int = 1, dummies: bool | str | None = None) -> Primitive:
    """Multi-finger MOSFET, w the total width over nf fingers, pins s, d, g (and b) on met1.

    dummies: None for no end dummies, "s" (or True) for end dummies tied to the source,
    "b" for end dummies on their own pin b, to be tied to the bulk.
    """
    model = model.removeprefix(PREFIX)
    mos, nf, tie, finger, l = _mos_checks(model, w, l, nf, dummies)
    d = _Drawing(f"{model}_w{_tag(finger * nf)}_l{_tag(l)}_nf{nf}" + (f"_d{tie}" if tie else ""))
    endcap = r.MV_POLY_ENDCAP if mos.native else r.POLY_ENDCAP
    half_li = r.LICON / 2
    half_m1 = r.MCON / 2 + r.MET1_ENC_MCON

    # place gates along x on one diffusion strip
    sd = r.LICON + 2 * r.LICON_GATE_SPACE
    end = r.LICON_GATE_SPACE + r.LICON + r.LICON_DIFF_ENC_ONE
    spare = 1 if tie else 0
    gates = [snap(end + i * (l + sd)) for i in range(nf + 2 * spare)]
    diff = d.rect("diff", 0, 0, gates[-1] + l + end, finger)
    columns = ([snap(end - r.LICON_GATE_SPACE - half_li)]
               + [snap(g + l + sd / 2) for g in gates[:-1]]
               + [snap(gates[-1] + l + r.LICON_GATE_SPACE + half_li)])
    roles = ["dummy" if not 0 <= j - spare <= nf else "sd"[(j - spare) % 2] for j in range(len(columns))]

    # contact every source and drain column up to met1
    licon_rows = _array(r.LICON_DIFF_ENC_ONE, finger - r.LICON_DIFF_ENC_ONE, r.LICON, r.LICON_SPACE)
    li_y0 = licon_rows[0] - r.LI_ENC_LICON_ONE
    li_y1 = licon_rows[-1] + r.LICON + r.LI_ENC_LICON_ONE
    mcon_rows = _array(li_y0, li_y1, r.MCON, r.MCON_SPACE)
    m1_y0 = mcon_rows[0] - r.MET1_ENC_MCON_ONE
    m1_y1 = mcon_rows[-1] + r.MCON + r.MET1_ENC_MCON_ONE
    for cx in columns:
        for y in licon_rows:
            d.rect("licon1", cx - half_li, y, cx + half_li, y + r.LICON)
        for y in mcon_rows:
            d.rect("mcon", cx - r.MCON / 2, y, cx + r.MCON / 2, y + r.MCON)

    # join the real gates in a contacted poly bar above the diffusion
    # Keep poly contacts clear of the p+ implant too (licon.9), so both polarities share one geometry.
    gate_gap = max(r.POLY_LICON_DIFF_SPACE, r.SDM_ENC_DIFF + r.PSDM_SPACE_POLY_LICON) + r.GRID
    gy0 = snap(finger + gate_gap)
    gy1 = gy0 + r.LICON
    real = gates[spare:spare + nf]
    widen = snap_up(max(0.0, (r.LICON + 2 * r.LICON_POLY_ENC - (real[-1] + l - real[0])) / 2))
    bar_x0, bar_x1 = real[0] - widen, real[-1] + l + widen
    d.rect("poly", bar_x0, gy0 - r.LICON_POLY_ENC_ONE, bar_x1, gy1 + r.LICON_POLY_ENC_ONE)
    bar_licons = [d.rect("licon1", x, gy0, x + r.LICON, gy1)
                  for x in _array(bar_x0 + r.LICON_POLY_ENC, bar_x1 - r.LICON_POLY_ENC, r.LICON, r.LICON_SPACE)]
    npc = r.NPC_ENC_POLY_LICON
    d.rect("npc", min(bar_licons[0].x0 - npc, bar_x0), gy0 - npc, max(bar_licons[-1].x1 + npc, bar_x1), gy1 + npc)
    for g in real:
        d.rect("poly", g, -endcap, g + l, gy1)

    # bring the gate out to met1 pads beyond both outer columns
    pad_x1 = columns[0] - half_m1 - r.MET1_SPACE - r.GRID
    pad_x0 = columns[-1] + half_m1 + r.MET1_SPACE + r.GRID
    pads = [(pad_x1 - GATE_PAD, pad_x1), (pad_x0, pad_x0 + GATE_PAD)]
    d.rect("li1", pads[0][0], gy0, pads[1][1], gy1)
    for px0, px1 in pads:
        cx = snap((px0 + px1) / 2)
        d.rect("mcon", cx - r.MCON / 2, gy0, cx + r.MCON / 2, gy1)
        d.pin("g", d.rect("met1", px0, gy0 - r.MET1_ENC_MCON_ONE, px1, gy1 + r.MET1_ENC_MCON_ONE))

    # contact the end dummies below the diffusion and join them to their outer column
    dy1 = snap(-gate_gap)
    dy0 = dy1 - r.LICON
    li_bottom = [li_y0] * len(columns)
    if tie:
        for side, g in ((0, gates[0]), (len(columns) - 1, gates[-1])):
            cx = snap(g + l / 2)
            if l >= r.LICON + 2 * r.LICON_POLY_ENC:
                pad = (g, g + l)
            else:
                pad = (cx - half_li - r.LICON_POLY_ENC, cx + half_li + r.LICON_POLY_ENC)
            d.rect("poly", g, dy1, g + l, finger + endcap)
            d.rect("poly", pad[0], dy0 - r.LICON_POLY_ENC_ONE, pad[1], dy1 + r.LICON_POLY_ENC_ONE)
            d.rect("licon1", cx - half_li, dy0, cx + half_li, dy1)
            d.rect("npc", cx - half_li - npc, dy0 - npc, cx + half_li + npc, dy1 + npc)
            col = columns[side]
            d.rect("li1", min(col - half_li, cx - half_li - r.LI_ENC_LICON_ONE), dy0,
                   max(col + half_li, cx + half_li + r.LI_ENC_LICON_ONE), dy1)
            li_bottom[side] = dy0
    for cx, bottom in zip(columns, li_bottom):
        d.rect("li1", cx - half_li, bottom, cx + half_li, li_y1)

    # strap sources down to a bus and drains up over the gate bar to another
    sbus_y1 = snap(dy0 - BUS_GAP)
    dbus_y0 = snap(gy1 + r.MET1_ENC_MCON_ONE + BUS_GAP)
    sources, drains = [], []
    for cx, role in zip(columns, roles):
        if role == "d":
            drains.append(cx)
            d.rect("met1", cx - half_m1, m1_y0, cx + half_m1, dbus_y0 + BUS)
        elif role == "s" or tie == "s":
            sources.append(cx)
            d.rect("met1", cx - half_m1, sbus_y1 - BUS, cx + half_m1, m1_y1)
        else:
            d.pin("b", d.rect("met1", cx - half_m1, sbus_y1 - BUS, cx + half_m1, m1_y1))
    d.pin("s", d.rect("met1", min(sources) - half_m1, sbus_y1 - BUS, max(sources) + half_m1, sbus_y1))
    d.pin("d", d.rect("met1", min(drains) - half_m1, dbus_y0, max(drains) + half_m1, dbus_y0 + BUS))

    # add implant, threshold and oxide layers
    d.grown("psdm" if mos.channel == "p" else "nsdm", diff, r.SDM_ENC_DIFF)
    lvtn = d.grown("lvtn", diff, r.LVTN_ENC_GATE)
    if mos.native:
        d.grown("lvid", diff, r.LVID_ENC_GATE)
        d.grown("hvntm", diff, r.HVNTM_ENC_DIFF)
        d.box("hvi", d.bbox())
    if mos.channel == "p":
        d.box("nwell", Rect.around((d.bbox(), lvtn.grown(r.NWELL_ENC_LVTN))))

    params = {"w": round(finger * nf, 6), "l": l, "nf": nf, "finger_w": finger, "dummies": tie}
    return d.done(model=PREFIX + model, params=params)


# guard rings

def guard_ring(kind: str, inner: Rect | Primitive, gap: float | None = None) -> Primitive:
    """Tap ring contacted up to met1 (pin ring) around a rectangle or a Primitive."""
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"guard ring kind must be 'ptap' or 'ntap', got '{kind}'")
    if isinstance(inner, Primitive):
        box, least = inner.bbox, inner.ring_gap
    else:
        box, least = inner, RING_GAP
    gap = max(least, RING_GAP if gap is None else gap)
    ix0, iy0 = -snap_up(-(box.x0 - gap)), -snap_up(-(box.y0 - gap))
    ix1, iy1 = snap_up(box.x1 + gap), snap_up(box.y1 + gap)
    ox0, oy0, ox1, oy1 = ix0 - RING_TAP, iy0 - RING_TAP, ix1 + RING_TAP, iy1 + RING_TAP
    d = _Drawing(f"ring_{kind}_{_tag(ix1 - ix0)}x{_tag(iy1 - iy0)}_{_digest(ix0, iy0)}")

    # draw the tap as four sides overlapping at the corners
    sides = [Rect(ox0, oy0, ox1, iy0), Rect(ox0, iy1, ox1, oy1), Rect(ox0, oy0, ix0, oy1), Rect(ix1, oy0, ox1, oy1)]
    for side in sides:
        d.box("tap", side)

    # place licons and mcons along the centre line, corners included
    c0x, c0y = snap((ox0 + ix0) / 2), snap((oy0 + iy0) / 2)
    c1x, c1y = snap((ox1 + ix1) / 2), snap((oy1 + iy1) / 2)
    for cut, size, space in (("licon1", r.LICON, r.LICON_SPACE), ("mcon", r.MCON, r.MCON_SPACE)):
        half = size / 2
        for y in (c0y, c1y):
            for x in _array(c0x - half, c1x + half, size, space):
                d.rect(cut, x, y - half, x + size, y + half)
        for x in (c0x, c1x):
            for y in _array(c0y + half + space, c1y - half - space, size, space, least=0):
                d.rect(cut, x - half, y, x + half, y + size)
    hm = RING_METAL / 2
    strips = [Rect(c0x - hm, c0y - hm, c1x + hm, c0y + hm), Rect(c0x - hm, c1y - hm, c1x + hm, c1y + hm),
              Rect(c0x - hm, c0y - hm, c0x + hm, c1y + hm), Rect(c1x - hm, c0y - hm, c1x + hm, c1y + hm)]
    for strip in strips:
        d.box("li1", strip)
    for k, strip in enumerate(strips):
        d.pin("ring", d.box("met1", strip), label=(k == 0))

    # cover the tap with its implant, and put n taps and everything inside in one n-well
    implant = "psdm" if kind == "ptap" else "nsdm"
    for side in sides:
        d.grown(implant, side, r.SDM_ENC_DIFF)
    if kind == "ntap":
        d.grown("nwell", Rect(ox0, oy0, ox1, oy1), r.NWELL_ENC_NTAP)
    return d.done(params={"kind": kind, "inner": Rect(ix0, iy0, ix1, iy1)})


# precision resistor

def _check_res_width(width: float) -> float:
    try:
        return resistor_width(width)
    except KitError as error:
        raise LayoutError(str(error)) from None


def _check_res_length(length: float) -> float:
    least = min(RESISTOR_WIDTHS) + 2 * r.PRES_HEAD_OVERLAP
    if snap(length) < least:
        raise LayoutError(f"{RESISTOR} length {length} um is below {least} um, where the body Magic "
                          f"reads between the heads gets narrower than the minimum width")
    return snap(length)


def _res_unit(d: _Drawing, x: float, width: float, length: float) -> tuple[Rect, Rect]:
    """Draw one resistor with its poly starting at (x, 0) and return the met1 heads (p, n)."""
    head = r.PRES_LICON_LENGTH + r.LICON_POLY_ENC_ONE
    d.rect("poly", x, 0, x + width, 2 * head + length)
    d.rect("poly_res", x, head, x + width, head + length)
    count = r.PRES_LICON_COUNT[width]
    slots = _array(x, x + width, r.PRES_LICON_WIDTH, r.PRES_LICON_PITCH_SPACE, least=count)[:count]
    heads = []
    for y0 in (r.LICON_POLY_ENC_ONE, head + length):
        for sx in slots:
            d.rect("licon1", sx, y0, sx + r.PRES_LICON_WIDTH, y0 + r.PRES_LICON_LENGTH)
        e = r.LI_ENC_LICON_ONE
        box = Rect(slots[0] - e, y0 - e, slots[-1] + r.PRES_LICON_WIDTH + e, y0 + r.PRES_LICON_LENGTH + e)
        d.box("li1", box)
        _cuts(d, "mcon", r.MCON, r.MCON_SPACE, box.grown(-r.MET1_ENC_MCON_ONE))
        heads.append(d.box("met1", box))
    return heads[1], heads[0]


def _res_layers(d: _Drawing, box: Rect) -> None:
    d.grown("npc", box, r.NPC_ENC_PRES)
    d.grown("psdm", box, r.PSDM_ENC_PRES)
    m = r.URPM_ENC_PRES
    extra_x = snap_up(max(0.0, (r.URPM_WIDTH - (box.width + 2 * m)) / 2))
    extra_y = snap_up(max(0.0, (r.URPM_WIDTH - (box.height + 2 * m)) / 2))
    d.rect("urpm", box.x0 - m - extra_x, box.y0 - m - extra_y, box.x1 + m + extra_x, box.y1 + m + extra_y)


def _res_pitch(width: float) -> float:
    """Unit pitch that keeps facing contact slots of neighbours apart (licon.2c)."""
    count = r.PRES_LICON_COUNT[width]
    inset = (width - count * r.PRES_LICON_WIDTH - (count - 1) * r.PRES_LICON_PITCH_SPACE) / 2
    return snap_up(width + max(r.PRES_SPACE, r.PRES_LICON_SPACE_LONG - 2 * inset))


def resistor(width: float, length: float) -> Primitive:
    """res_xhigh_po, length the poly.res length between the contact heads, pins p and n on met1."""
    width, length = _check_res_width(width), _check_res_length(length)
    d = _Drawing(f"{RESISTOR}_w{_tag(width)}_l{_tag(length)}")
    p, n = _res_unit(d, 0.0, width, length)
    d.pin("p", p)
    d.pin("n", n)
    _res_layers(d, d.bbox({"poly"}))
    return d.done(model=PREFIX + resistor_model(width), params={"w": width, "l": length}, ring_gap=RES_RING_GAP)


def resistor_string(width: float, length: float, count: int, dummies: bool = True) -> Primitive:
    """count equal resistors side by side (pins u0_p, u0_n, u1_p, ...) and one dummy at each end."""
    width, length = _check_res_width(width), _check_res_length(length)
    if count < 1 or int(count) != count:
        raise LayoutError(f"resistor string count must be a positive integer, got {count}")
    count = int(count)
    d = _Drawing(f"res_string_w{_tag(width)}_l{_tag(length)}_n{count}" + ("_d" if dummies else ""))
    pitch = _res_pitch(width)
    units = count + (2 if dummies else 0)
    for i in range(units):
        p, n = _res_unit(d, i * pitch, width, length)
        if dummies and i in (0, units - 1):
            # short each dummy in met1 over its own body
            d.pin("dummy", d.rect("met1", p.x0, n.y0, p.x1, p.y1))
            continue
        k = i - 1 if dummies else i
        d.pin(f"u{k}_p", p)
        d.pin(f"u{k}_n", n)
    _res_layers(d, d.bbox({"poly"}))
    params = {"w": width, "l": length, "count": count, "dummies": dummies, "pitch": pitch}
    return d.done(model=PREFIX + resistor_model(width), params=params, ring_gap=RES_RING_GAP)


# MIM capacitor

def mim_cap(w: float, l: float) -> Primitive:
    """cap_mim_m3_1 of capm w by l, pin top on met4 and pin bottom on the met3 tab at the left."""
    w, l = snap(w), snap(l)
    if w < CAPACITOR_MIN_SIDE or l < CAPACITOR_MIN_SIDE:
        raise LayoutError(f"{CAPACITOR} {w} x {l} um: both sides must be at least {CAPACITOR_MIN_SIDE} um")
    d = _Drawing(f"{CAPACITOR}_w{_tag(w)}_l{_tag(l)}")

    # draw the bottom plate with a tab, the capm, the via3 array and the top plate
    e = r.MET3_ENC_CAPM
    d.rect("met3", -e - MIM_TAB, -e, w + e, l + e)
    capm = d.rect("capm", 0, 0, w, l)
    _cuts(d, "via3", r.VIA3, r.VIA3_SPACE, capm.grown(-r.CAPM_ENC_VIA3))
    d.pin("top", d.box("met4", capm))

    # label the tab, which holds no capm
    tab = Rect(snap(-e - MIM_TAB), snap(-e), snap(-e), snap(l + e), "met3")
    d.pin("bottom", tab)
    return d.done(model=PREFIX + CAPACITOR, params={"w": w, "l": l}, ring_gap=0.0)


# via stacks and wires

_LICON_ENC = {"diff": r.LICON_DIFF_ENC_ONE, "tap": r.LICON_TAP_ENC_ONE, "poly": r.LICON_POLY_ENC_ONE}
_MIN_WIDTH = {"li1": r.LI_WIDTH, "met1": r.MET1_WIDTH, "met2": r.MET2_WIDTH, "met3": r.MET3_WIDTH,
              "met4": r.MET4_WIDTH}
_MIN_AREA = {"li1": r.LI_AREA, "met1": r.MET1_AREA, "met2": r.MET2_AREA, "met3": r.MET3_AREA,
             "met4": r.MET4_AREA}


def _fit(box: Rect, need: float) -> Rect:
    gx = snap_up(max(0.0, need - box.width) / 2)
    gy = snap_up(max(0.0, need - box.height) / 2)
    return Rect(box.x0 - gx, box.y0 - gy, box.x1 + gx, box.y1 + gy)


def _with_area(box: Rect, area: float) -> Rect:
    w, h = box.width, box.height
    if w * h >= area + 1e-9:
        return box
    if w >= h:
        grow = snap_up((area / h - w) / 2 + r.GRID)
        return Rect(box.x0 - grow, box.y0, box.x1 + grow, box.y1)
    grow = snap_up((area / w - h) / 2 + r.GRID)
    return Rect(box.x0, box.y0 - grow, box.x1, box.y1 + grow)


def via_stack(from_layer: str, to_layer: str, rect: Rect) -> Primitive:
    """Cut arrays joining from_layer (diff, tap, poly, li1 to met3) to to_layer (up to met4) over rect.

    The shapes are drawn where rect lies and grow about its centre when it is too small for one cut.
    Pins are named after the bottom and top layers. Diffusion and tap need their implant from the caller.
    """
    bottom_layers = ("diff", "tap", "poly")
    if from_layer not in bottom_layers + STACK or to_layer not in STACK:
        raise LayoutError(f"via stack {from_layer} to {to_layer}: layers must come from {bottom_layers + STACK}")
    start = 0 if from_layer in bottom_layers else STACK.index(from_layer)
    stop = STACK.index(to_layer)
    if stop <= start and from_layer not in bottom_layers:
        raise LayoutError(f"via stack {from_layer} to {to_layer}: the top layer must be above the bottom one")
    box = Rect(snap(rect.x0), snap(rect.y0), snap(rect.x1), snap(rect.y1))
    levels = STACK[start:stop + 1]
    cuts = [(CUT_ABOVE[layer], *r.CUT_RULES[CUT_ABOVE[layer]]) for layer in levels[:-1]]
    if from_layer in bottom_layers:
        cuts.insert(0, ("licon1", r.LICON, r.LICON_SPACE, _LICON_ENC[from_layer], r.LI_ENC_LICON_ONE))

    # size one box for every layer to hold a cut of each kind
    need = max([size + 2 * max(low, high) for _, size, _, low, high in cuts] + [_MIN_WIDTH[x] for x in levels])
    box = _fit(box, need)
    name = f"via_{from_layer}_{to_layer}_{_tag(box.width)}x{_tag(box.height)}"
    d = _Drawing(f"{name}_{_digest(box.x0, box.y0, box.x1, box.y1)}")

    # draw the landing shapes, then the cuts
    if from_layer in bottom_layers:
        d.pin(from_layer, d.box(from_layer, box), label=False)
    for layer in levels:
        shape = d.box(layer, _with_area(box, _MIN_AREA[layer]))
        if layer in (from_layer, to_layer):
            d.pin(layer, shape, label=False)
    for cut, size, space, low, high in cuts:
        placed = _cuts(d, cut, size, space, box.grown(-max(low, high)))
        if cut == "licon1" and from_layer == "poly":
            d.grown("npc", Rect.around(placed), r.NPC_ENC_POLY_LICON)
    return d.done()


def wire(layer: str, points: Rect | list[tuple[float, float]], width: float | None = None) -> Primitive:
    """Manhattan wire through points with the given width, or one rectangle; pin wire."""
    if layer not in DRAWING:
        raise LayoutError(f"unknown layer '{layer}'")
    if isinstance(points, Rect):
        d = _Drawing(f"wire_{layer}_{_digest(points.x0, points.y0, points.x1, points.y1, None)}")
        d.pin("wire", d.box(layer, points), label=False)
        return d.done()
    points = list(points)
    d = _Drawing(f"wire_{layer}_{_digest(points, width)}")
    if width is None or len(points) < 2:
        raise LayoutError("a wire needs two or more points and a width")
    half = width / 2

    # square the segment ends by half the width so corners fill
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise LayoutError(f"wire segment ({xa}, {ya}) to ({xb}, {yb}) is neither horizontal nor vertical")
        d.pin("wire", d.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half),
              label=False)
    return d.done()

# ==============================================================================
# guard_ring.py    P+ substrate and N-well guard rings
# ==============================================================================

import klayout.db as db

from .. import pdk
from . import base
from .base import to_dbu

RULES = pdk.RULES
CONT = RULES["cont_size"]
WIDTH_MIN = CONT + 2 * RULES["act_enc_cont"]
WIDTH_MAX = 2.0
PITCH_MIN = CONT + RULES["cont_space"]
PITCH_MAX = 5.0


class GuardRing(base.Primitive):
    """A closed tie ring around the box `inner` (x0, y0, x1, y1 in um, the tie's inner edge)."""

    default_net = ""
    inner_min = 0.0

    def __init__(self, inner, width=0.34, pitch=0.5, net=None):
        if not isinstance(inner, (tuple, list)) or len(inner) != 4:
            raise ValueError(f"inner = {inner!r} must be a box (x0, y0, x1, y1) in um")
        x0, y0, x1, y1 = (base.gridded("inner", base.number("inner", v), pdk.GRID) for v in inner)
        base.at_least("inner width", x1 - x0, self.inner_min)
        base.at_least("inner height", y1 - y0, self.inner_min)
        self.inner = (x0, y0, x1, y1)
        self.width = base.gridded("width", base.within("width", width, WIDTH_MIN, WIDTH_MAX), 2 * pdk.GRID)
        self.pitch = base.gridded("pitch", base.within("pitch", pitch, PITCH_MIN, PITCH_MAX), pdk.GRID)
        self.net = base.net_name("net", net if net is not None else self.default_net)

    # --------------------------------------------------------------------------
    # Geometry
    # --------------------------------------------------------------------------

    def tie_box(self):
        x0, y0, x1, y1 = self.inner
        w = self.width
        return (x0 - w, y0 - w, x1 + w, y1 + w)

    def outer_box(self):
        grow = self.outer_margin()
        x0, y0, x1, y1 = self.tie_box()
        return (x0 - grow, y0 - grow, x1 + grow, y1 + grow)

    def outer_margin(self):
        return 0.0

    def contact_centres(self):
        """Contact centres in um, one at each corner and the rest evenly at no less than the pitch."""
        step = pdk.GRID
        x0, y0, x1, y1 = self.inner
        half = self.width / 2
        left, right = round((x0 - half) / step), round((x1 + half) / step)
        bottom, top = round((y0 - half) / step), round((y1 + half) / step)
        pitch = round(self.pitch / step)

        def run(start, stop):
            count = max((stop - start) // pitch, 1) + 1
            return [start + (i * (stop - start)) // (count - 1) for i in range(count)]

        xs, ys = run(left, right), run(bottom, top)
        centres = [(x, bottom) for x in xs] + [(x, top) for x in xs]
        centres += [(left, y) for y in ys[1:-1]] + [(right, y) for y in ys[1:-1]]
        return [(x * step, y * step) for x, y in centres]

    def expected_contacts(self):
        x0, y0, x1, y1 = self.inner
        pitch = round(self.pitch / pdk.GRID)
        span_x = round((x1 - x0 + self.width) / pdk.GRID)
        span_y = round((y1 - y0 + self.width) / pdk.GRID)
        nx, ny = max(span_x // pitch, 1) + 1, max(span_y // pitch, 1) + 1
        return 2 * nx + 2 * ny - 4

    def _ring(self, grow):
        x0, y0, x1, y1 = self.inner
        w = self.width
        outer = db.Box(to_dbu(x0 - w - grow), to_dbu(y0 - w - grow),
                       to_dbu(x1 + w + grow), to_dbu(y1 + w + grow))
        hole = db.Box(to_dbu(x0 + grow), to_dbu(y0 + grow),
                      to_dbu(x1 - grow), to_dbu(y1 - grow))
        return db.Region(outer) - db.Region(hole)

    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------

    def draw(self, layout, cell):
        """Draw the ring into `cell` and return it."""
        tie = self._ring(0.0)
        cell.shapes(pdk.layer(layout, "Activ")).insert(tie)
        cell.shapes(pdk.layer(layout, "Metal1")).insert(tie)
        half = to_dbu(CONT / 2)
        contacts = cell.shapes(pdk.layer(layout, "Cont"))
        for x, y in self.contact_centres():
            cx, cy = to_dbu(x), to_dbu(y)
            contacts.insert(db.Box(cx - half, cy - half, cx + half, cy + half))
        self.draw_implants(layout, cell)
        x, y = self.contact_centres()[0]
        base.label(layout, cell, self.net, x, y)
        return cell

    def draw_implants(self, layout, cell):
        raise NotImplementedError

    def draw_riser(self, layout, cell):
        """The ring's net brought up to a Metal3 pad on the middle of its left side."""
        x0, y0, x1, y1 = self.inner
        base.riser(layout, cell, self.net, x0 - self.width / 2, (y0 + y1) / 2)

    # --------------------------------------------------------------------------
    # Schematic
    # --------------------------------------------------------------------------

    def module(self, name=None):
        """A ring has no device, so its schematic is one port."""
        import hdl21 as h

        module = h.Module(name=name or self.cell_name)
        module.add(h.Inout(name=self.net))
        return module


class GuardRingP(GuardRing):
    """P+ Activ ring in the substrate, tied to VSS."""

    default_net = "VSS"
    cell_name = "guard_ring_p"
    inner_min = 0.6

    def outer_margin(self):
        return RULES["psd_enc_act_pwell"]

    def draw_implants(self, layout, cell):
        implant = self._ring(RULES["psd_enc_act_pwell"])
        cell.shapes(pdk.layer(layout, "pSD")).insert(implant)


class GuardRingN(GuardRing):
    """N+ Activ ring inside an NWell ring, tied to VDD."""

    default_net = "VDD"
    cell_name = "guard_ring_n"
    inner_min = 1.1

    def outer_margin(self):
        return RULES["nwell_enc_ntap"]

    def draw_implants(self, layout, cell):
        well = self._ring(RULES["nwell_enc_ntap"])
        cell.shapes(pdk.layer(layout, "NWell")).insert(well)

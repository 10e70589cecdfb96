# ==============================================================================
# pseudo_res.py    diode-connected PMOS pseudo-resistor
# ==============================================================================

import klayout.db as db

from .. import pdk
from . import base
from .base import to_dbu
from .guard_ring import GuardRingP

RULES = pdk.RULES

W_MAX = 2.0
# The gate contact sits beside the drain, so a shorter gate would bring its
# Metal1 within spacing of the source strap.
L_MIN = 0.5
L_MAX = 20.0
RING_GAP = 0.5
TAP_PITCH = 1.0
RISER_PAD = 0.29    # Metal1 that holds Via1 with its end cap on every side


class PseudoResistor(base.Primitive):
    """One sg13_lv_pmos: gate and drain at B (sensing side), source and NWell at A (bias side)."""

    cell_name = "pseudo_res"
    ports = ("A", "B", "VSS")

    def __init__(self, w=0.15, l=10.0):
        self.w = base.gridded("w", base.within("w", w, pdk.MOS_W_MIN, W_MAX), 2 * pdk.GRID)
        self.l = base.gridded("l", base.within("l", l, L_MIN, L_MAX), 2 * pdk.GRID)

    # --------------------------------------------------------------------------
    # Schematic
    # --------------------------------------------------------------------------

    def module(self, name=None):
        import hdl21 as h
        from hdl21.prefix import µ
        import ihp_hdl21

        pmos = ihp_hdl21.xtors[next(k for k in ihp_hdl21.xtors if k[0] == "LV_PMOS")]
        params = ihp_hdl21.IhpMosParams(w=self.w * µ, l=self.l * µ, ng=1, m=1)

        @h.module
        class pseudo_res:
            A, B, VSS = h.Inout(), h.Inout(), h.Inout()

        pseudo_res.m1 = pmos(params)(d=pseudo_res.B, g=pseudo_res.B, s=pseudo_res.A, b=pseudo_res.A)
        pseudo_res.name = name or self.cell_name
        return pseudo_res

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, layout, cell):
        pdk.pcell_library()
        params = {"w": f"{self.w:.3f}u", "l": f"{self.l:.3f}u", "ng": "1", "m": "1"}
        device = layout.create_cell("pmos", "SG13_dev", params)
        if device is None:
            raise pdk.PdkError("SG13_dev did not give a pmos cell")
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

        activ = db.Region(device.begin_shapes_rec(pdk.layer(layout, "Activ"))).bbox()
        gate = db.Region(device.begin_shapes_rec(pdk.layer(layout, "GatPoly"))).bbox()
        well = db.Region(device.begin_shapes_rec(pdk.layer(layout, "NWell"))).bbox()
        metal = sorted((s.bbox() for s in db.Region(device.begin_shapes_rec(pdk.layer(layout, "Metal1"))).merged().each()),
                       key=lambda box: box.left)
        if len(metal) != 2:
            raise pdk.PdkError(f"pmos PCell gave {len(metal)} Metal1 strips, expected 2")
        source, drain = metal

        shapes = {name: cell.shapes(pdk.layer(layout, name)) for name in ("Activ", "GatPoly", "Cont", "Metal1", "NWell")}
        cont = to_dbu(RULES["cont_size"])
        enclose = to_dbu(RULES["act_enc_cont"])
        cap = to_dbu(RULES["m1_enc_cont_end"])

        # gate contact above the drain end
        above = activ.top + to_dbu(RULES["cont_gate_space_act"])
        gate_cont = db.Box(gate.right - enclose - cont, above, gate.right - enclose, above + cont)
        shapes["Cont"].insert(gate_cont)
        shapes["GatPoly"].insert(gate_cont.enlarged(enclose, enclose))
        gate_metal = gate_cont.enlarged(cap, cap)
        shapes["Metal1"].insert(db.Box(gate_metal.left, gate_metal.bottom, drain.right, gate_metal.top))
        shapes["Metal1"].insert(db.Box(drain.left, drain.bottom, drain.right, gate_metal.top))

        # well tie along the whole device
        # A stripe under the channel keeps every part of the P+ within the
        # latch-up distance of a tie (LU.a) at any length.
        implant = db.Region(device.begin_shapes_rec(pdk.layer(layout, "pSD"))).bbox()
        tap_top = min(implant.bottom - to_dbu(RULES["psd_space_nact_nwell"]),
                      gate.bottom - to_dbu(RULES["gate_space_act"]),
                      activ.bottom - to_dbu(RULES["act_space"])) - to_dbu(0.04)
        tap = db.Box(activ.left, tap_top - cont - 2 * enclose, activ.right, tap_top)
        shapes["Activ"].insert(tap)
        pitch = to_dbu(TAP_PITCH)
        count = (tap.width() - 2 * enclose - cont) // pitch + 1
        grid = to_dbu(pdk.GRID)
        step = (tap.width() - 2 * enclose - cont) // max(count - 1, 1) // grid * grid
        for index in range(count):
            left = tap.left + enclose + index * step
            shapes["Cont"].insert(db.Box(left, tap.bottom + enclose, left + cont, tap.top - enclose))
        shapes["Metal1"].insert(tap)
        shapes["Metal1"].insert(db.Box(source.left, tap.top - cap, source.right, source.bottom + cap))

        # one NWell island over device and tie
        island = well + tap.enlarged(to_dbu(RULES["nwell_enc_ntap"]), to_dbu(RULES["nwell_enc_ntap"]))
        shapes["NWell"].insert(island)

        # P+ ring around the island
        um = base.UM
        ring = GuardRingP((island.left / um - RING_GAP, island.bottom / um - RING_GAP,
                           island.right / um + RING_GAP, island.top / um + RING_GAP), net="VSS")
        ring.draw(layout, cell)
        ring.draw_riser(layout, cell)

        base.label(layout, cell, "A", (source.left + source.right) / 2 / um, tap.center().y / um)
        base.label(layout, cell, "B", drain.center().x / um, drain.center().y / um)

        # ports up to Metal3: A on the tie, B on a pad over the drain strap
        base.riser(layout, cell, "A", (source.left + source.right) / 2 / um, tap.center().y / um)
        pad = to_dbu(RISER_PAD)
        centre = db.Point(drain.center().x, gate_metal.top - pad // 2)
        shapes["Metal1"].insert(db.Box(centre.x - pad // 2, centre.y - pad // 2, centre.x + pad // 2, centre.y + pad // 2))
        base.riser(layout, cell, "B", centre.x / um, centre.y / um)
        return cell

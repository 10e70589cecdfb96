# ==============================================================================
# base.py    shared checks and atomic writers for primitives
# ==============================================================================

import math
import re

from .. import pdk
from ..files import write_atomic, write_text

UM = 1000  # database units per um
NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def to_dbu(value):
    return int(round(value * UM))


def on_grid(value, step):
    units = value / step
    return math.isclose(units, round(units), abs_tol=1e-6)


# ------------------------------------------------------------------------------
# Parameter checks
# ------------------------------------------------------------------------------

def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} = {value!r} is not a finite number")
    try:
        value = float(value)
    except OverflowError:
        raise ValueError(f"{name} = {str(value)[:12]}... is not a finite number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a finite number")
    return value


def ranged_number(name, value, allowed):
    """number(), with the allowed range added to its refusal."""
    try:
        return number(name, value)
    except ValueError as error:
        raise ValueError(f"{error}; the allowed range is {allowed}") from None


def at_least(name, value, low, unit="um"):
    value = ranged_number(name, value, f"{low:g} {unit} or more")
    if value < low - 1e-9:
        raise ValueError(f"{name} = {value:g} {unit} is below the allowed range ({low:g} {unit} or more)")
    return value


def within(name, value, low, high, unit="um"):
    value = ranged_number(name, value, f"{low:g} to {high:g} {unit}")
    if value < low - 1e-9 or value > high + 1e-9:
        raise ValueError(f"{name} = {value:g} {unit} is outside the allowed range {low:g} to {high:g} {unit}")
    return value


def gridded(name, value, step):
    """The value snapped exactly onto its grid, or ValueError when it lies off it."""
    if not on_grid(value, step):
        raise ValueError(f"{name} = {value:g} um is off the {step * 1000:g} nm grid")
    return round(round(value / step) * step, 6)


def net_name(name, value):
    if not isinstance(value, str) or not NET.fullmatch(value):
        raise ValueError(f"{name} = {value!r} must be a net name of letters, digits and underscores")
    return value


# ------------------------------------------------------------------------------
# Atomic writers
# ------------------------------------------------------------------------------

def write_gds(layout, path):
    return write_atomic(path, lambda temporary: layout.write(str(temporary)))


def label(layout, cell, net, x, y, metal="Metal1"):
    """A port label on the metal's text layer."""
    import klayout.db as db
    text = db.Text(net, db.Trans(to_dbu(x), to_dbu(y)))
    cell.shapes(pdk.layer(layout, f"{metal}.text")).insert(text)


RISER_WIDTH  = 0.30
RISER_HEIGHT = 0.60
RISER_VIA    = 0.19


def riser(layout, cell, net, x, y):
    """Via1, Metal2, Via2 and a Metal3 pad centred on (x, y) of a Metal1 shape, labelled on Metal3.

    The Metal1 below must enclose a 0.19 um via by 0.05 um on two opposite sides.
    """
    import klayout.db as db

    x, y = round(x / pdk.GRID) * pdk.GRID, round(y / pdk.GRID) * pdk.GRID
    half_w, half_h, half_v = RISER_WIDTH / 2, RISER_HEIGHT / 2, RISER_VIA / 2
    for name, (hx, hy) in (("Via1", (half_v, half_v)), ("Metal2", (half_w, half_h)),
                           ("Via2", (half_v, half_v)), ("Metal3", (half_w, half_h))):
        cell.shapes(pdk.layer(layout, name)).insert(
            db.Box(to_dbu(x - hx), to_dbu(y - hy), to_dbu(x + hx), to_dbu(y + hy)))
    label(layout, cell, net, x, y, metal="Metal3")


# ------------------------------------------------------------------------------
# Views of one parameter set
# ------------------------------------------------------------------------------

class Primitive:
    """A primitive gives module() for the schematic and draw() for the layout."""

    cell_name = ""

    def module(self, name=None):
        raise NotImplementedError

    def draw(self, layout, cell):
        raise NotImplementedError

    def netlist(self, name=None):
        import io
        import hdl21 as h

        buffer = io.StringIO()
        h.netlist(self.module(name), buffer, fmt="spice")
        return buffer.getvalue()

    def write_netlist(self, path, name=None):
        return write_text(self.netlist(name), path)

    def layout(self, name=None):
        layout = pdk.new_layout()
        cell = layout.create_cell(name or self.cell_name)
        self.draw(layout, cell)
        return layout, cell

    def write_gds(self, path, name=None):
        layout, _ = self.layout(name)
        return write_gds(layout, path)

# ==============================================================================
# extraction.py    MOS device extraction with KLayout's own netlister
# ==============================================================================

from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from conftest import ACTIV, CONT, METAL1, METAL1_TEXT, PSD

GATPOLY  = (5, 0)
VIA1     = (19, 0)
METAL2   = (10, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
TEXTS    = {METAL1: METAL1_TEXT, METAL2: (10, 25), METAL3: (30, 25)}


class Device(NamedTuple):
    kind: str          # nmos or pmos
    diffusion: tuple   # the two source/drain nets, sorted
    gate: str
    w: float           # um
    l: float           # um
    x: float           # gate centre in um
    y: float


def extract(path):
    """Every MOS gate in the one top cell of a GDS file, nets named by their labels."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no layout file at {path}")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} holds {len(tops)} top cells, expected one")
    top = tops[0]
    layout.flatten(top.cell_index(), -1, True)

    # layers
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(pair):
        return l2n.make_polygon_layer(layout.layer(*pair), f"{pair[0]}_{pair[1]}")

    metals = {pair: drawn(pair) for pair in (METAL1, METAL2, METAL3)}
    activ, poly, contact, psd = drawn(ACTIV), drawn(GATPOLY), drawn(CONT), drawn(PSD)
    stack = [activ - poly, contact, metals[METAL1], drawn(VIA1), metals[METAL2], drawn(VIA2), metals[METAL3]]
    gate = poly & activ
    l2n.register(stack[0], "sd")
    l2n.register(gate, "gate")

    # devices, the kind taken from pSD
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": stack[0], "G": gate - psd, "tG": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": stack[0], "G": gate & psd, "tG": poly})

    # connectivity and labels
    for layer in stack + [poly]:
        l2n.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(poly, contact)
    for pair, text in TEXTS.items():
        l2n.connect(metals[pair], l2n.make_text_layer(layout.layer(*text), f"{text[0]}_{text[1]}"))
    l2n.extract_netlist()

    # one record per gate polygon
    gates = [polygon.bbox() for polygon in gate.each()]
    circuit = l2n.netlist().circuit_by_name(top.name)
    found = []
    for device in circuit.each_device():
        spot = db.Point(round(device.trans.disp.x / layout.dbu), round(device.trans.disp.y / layout.dbu))
        owners = [box for box in gates if box.contains(spot)]
        if len(owners) != 1:
            raise ValueError(f"device {device.expanded_name()} lies on {len(owners)} gate shapes")
        centre = owners[0].center()
        source, drain, gate_net = (device.net_for_terminal(name).expanded_name() for name in ("S", "D", "G"))
        found.append(Device(device.device_class().name.lower(), tuple(sorted((source, drain))), gate_net,
                            device.parameter("W"), device.parameter("L"),
                            centre.x * layout.dbu, centre.y * layout.dbu))
    return found

# ----------------------------------------------------------------------
# drawing.py  GDS of a generated cell
# ----------------------------------------------------------------------

import klayout.db as kdb

from ..kit import LAYERS
from . import BuildError
from .frame import DBU, dbu

def draw(cell, frame, plan, wiring):
    """The cell as a klayout Layout, shapes merged per layer and net."""
    layout = kdb.Layout()
    layout.dbu = 1.0 / DBU
    top = layout.create_cell(cell.name)
    index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    regions = {}
    r = frame.rules
    contact = dbu(r["Cnt_a"]) // 2
    pad = contact + dbu(r["Cnt_d"])
    for site in plan.gates:
        if (site.half, site.index) not in wiring.gates:
            raise BuildError(f"{cell.name}: drawing: gate column {site.index} of half {site.half} has no contact")
        y = wiring.gates[site.half, site.index]
        length = {dbu(d.length) for d in cell.devices}.pop() // 2
        boxes = [(site.x - length, min(site.span[0], y - pad), site.x + length, max(site.span[1], y + pad)),
                 (site.x - pad, y - pad, site.x + pad, y + pad)]
        regions.setdefault("GatPoly", kdb.Region()).insert([kdb.Box(*b) for b in boxes])
        regions.setdefault("Cont", kdb.Region()).insert(kdb.Box(site.x - contact, y - contact,
                                                                 site.x + contact, y + contact))
    for layer, boxes in plan.shapes.items():
        regions.setdefault(layer, kdb.Region()).insert([kdb.Box(*b) for b in boxes])
    nets = {}
    for layer, box, net in wiring.shapes:
        regions.setdefault(layer, kdb.Region()).insert(kdb.Box(*box))
        nets.setdefault((layer, net), kdb.Region()).insert(kdb.Box(*box))
    for terminal in plan.terminals:
        nets.setdefault(("Metal1", terminal.net), kdb.Region()).insert(kdb.Box(*terminal.box))

    for layer in sorted(regions):
        region = regions[layer].merged()
        for polygon in sorted(region.each(), key=lambda p: (p.bbox().left, p.bbox().bottom, p.num_points())):
            top.shapes(index[layer]).insert(polygon)

    # pins and labels
    ports = cell.ports
    for net in ports:
        key = ("Metal1", net)
        if key not in nets:
            raise BuildError(f"{cell.name}: drawing: port {net} has no Metal1")
        pin_region = nets[key].merged()
        for polygon in sorted(pin_region.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
            top.shapes(index["Metal1.pin"]).insert(polygon)
    for net, x, y in plan.labels:
        top.shapes(index["Metal1.text"]).insert(kdb.Text(net, kdb.Trans(x, y)))
    for net in ports:
        if net in ("VDD", "VSS"):
            continue
        if net not in wiring.pins:
            raise BuildError(f"{cell.name}: drawing: port {net} has no pin shape")
        x0, y0, x1, y1 = wiring.pins[net]
        top.shapes(index["Metal1.text"]).insert(kdb.Text(net, kdb.Trans((x0 + x1) // 2, (y0 + y1) // 2)))
    return layout, nets


def write_gds(layout, path):
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(path), options)

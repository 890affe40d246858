# ----------------------------------------------------------------------
# stacks.py  supply via stacks kept clear of cell metal
# ----------------------------------------------------------------------

import argparse
import sys
from bisect import bisect_left, bisect_right
from collections import defaultdict

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

ORIENTATIONS = ("R0", "MX", "MY", "R180")


def place(box, orient, location, size):
    """A master box (x1, y1, x2, y2) in block coordinates, for an instance at location (lower left)."""
    x1, y1, x2, y2 = box
    x, y = location
    width, height = size
    if orient not in ORIENTATIONS:
        raise ValueError(f"orientation {orient} of a row cell")
    if orient in ("MY", "R180"):
        x1, x2 = width - x2, width - x1
    if orient in ("MX", "R180"):
        y1, y2 = height - y2, height - y1
    return (x + x1, y + y1, x + x2, y + y2)


def distance(a, b):
    """Edge-to-edge distance of two boxes, negative or zero where they overlap or touch."""
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    if dx <= 0 and dy <= 0:
        return max(dx, dy)
    return (max(dx, 0) ** 2 + max(dy, 0) ** 2) ** 0.5


def width_of(box):
    return min(box[2] - box[0], box[3] - box[1])


def conflicts(stacks, shapes, spacing):
    """Stacks with a pad nearer than the layer's spacing to metal of another net.

    stacks:  {key: [(layer, box), ...]} with key (net, x, y)
    shapes:  [(layer, box, net, owner)], net None for an obstruction
    spacing: {layer: function of the wider shape's width}
    """
    # shapes of each layer sorted by left edge, so that a pad is compared with its neighbours only
    by_layer = defaultdict(list)
    for layer, box, net, owner in shapes:
        by_layer[layer].append((box[0], box, net, owner))
    widest, lefts = {}, {}
    for layer, entries in by_layer.items():
        entries.sort(key=lambda entry: entry[0])
        lefts[layer] = [entry[0] for entry in entries]
        widest[layer] = max(box[2] - box[0] for _, box, _, _ in entries)

    found = {}
    for key, pads in stacks.items():
        for layer, pad in pads:
            if layer not in spacing:
                raise KeyError(f"no spacing rule for layer {layer}")
            entries = by_layer.get(layer, ())
            if not entries:
                continue
            reach = spacing[layer](max(width_of(pad), widest[layer]))
            first = bisect_left(lefts[layer], pad[0] - reach - widest[layer])
            last = bisect_right(lefts[layer], pad[2] + reach)
            for _, box, net, owner in entries[first:last]:
                if net == key[0]:
                    continue
                limit = spacing[layer](max(width_of(pad), width_of(box)))
                if distance(pad, box) < limit:
                    found.setdefault(key, (layer, owner, box))
                    break
            if key in found:
                break
    return found


# ----------------------------------------------------------------------
# Database
# ----------------------------------------------------------------------

def read_spacing(tech):
    """Least spacing of each layer for a shape of a given width, at the longest parallel run."""
    longest = 1_000_000 * tech.getDbUnitsPerMicron()
    rules = {}
    for layer in tech.getLayers():
        if layer.getType() != "ROUTING":
            continue
        if layer.hasV55SpacingRules():
            rules[layer.getName()] = (lambda width, layer=layer:
                                      max(layer.getSpacing(), layer.findV55Spacing(width, longest)))
        else:
            rules[layer.getName()] = lambda width, value=layer.getSpacing(): value
    return rules


def via_boxes(sbox):
    via = sbox.getBlockVia() or sbox.getTechVia()
    x, y = sbox.getViaXY()
    boxes = []
    for box in via.getBoxes():
        layer = box.getTechLayer()
        if layer.getType() == "ROUTING":
            boxes.append((layer.getName(), (x + box.xMin(), y + box.yMin(), x + box.xMax(), y + box.yMax())))
    return via, boxes


def supply_stacks(block, top_layer):
    """Vias of the supply nets up to top_layer, grouped by net and position, with the patches
    of wire between them that pdngen adds on the middle layers."""
    tech = block.getDataBase().getTech()
    top = tech.findLayer(top_layer)
    if top is None:
        raise KeyError(f"no layer {top_layer}")
    stacks, sboxes, patches = defaultdict(list), defaultdict(list), []
    for net in block.getNets():
        if net.getSigType() not in ("POWER", "GROUND"):
            continue
        for swire in net.getSWires():
            for sbox in swire.getWires():
                if not sbox.isVia():
                    patches.append((net.getName(), sbox))
                    continue
                via, boxes = via_boxes(sbox)
                if via.getTopLayer().getRoutingLevel() > top.getRoutingLevel():
                    continue
                key = (net.getName(), *sbox.getViaXY())
                stacks[key] += boxes
                sboxes[key].append(sbox)

    # The pad on a stack's lowest layer lies inside the rail it lands on, which the cells
    # already abut, so only the pads above it can touch a cell.
    lowest = {}
    for key, boxes in stacks.items():
        lowest[key] = min(tech.findLayer(name).getRoutingLevel() for name, _ in boxes)
        stacks[key] = [(name, box) for name, box in boxes if tech.findLayer(name).getRoutingLevel() > lowest[key]]

    # patches on a middle layer that hold a stack's position belong to it
    for net, sbox in patches:
        level = sbox.getTechLayer().getRoutingLevel()
        box = (sbox.xMin(), sbox.yMin(), sbox.xMax(), sbox.yMax())
        for key in stacks:
            if (key[0] == net and lowest[key] < level < top.getRoutingLevel()
                    and box[0] <= key[1] <= box[2] and box[1] <= key[2] <= box[3]):
                stacks[key].append((sbox.getTechLayer().getName(), box))
                sboxes[key].append(sbox)
    return stacks, sboxes


def describe(net, sbox):
    """The listing line of one supply shape: net, via or layer name, and its box or position."""
    if sbox.isVia():
        via = sbox.getBlockVia() or sbox.getTechVia()
        x, y = sbox.getViaXY()
        return f"{net} {via.getName()} {x} {y} {x} {y}"
    return f"{net} {sbox.getTechLayer().getName()} {sbox.xMin()} {sbox.yMin()} {sbox.xMax()} {sbox.yMax()}"


def instance_shapes(block):
    shapes = []
    for inst in block.getInsts():
        if not inst.isPlaced():
            continue
        master = inst.getMaster()
        size = (master.getWidth(), master.getHeight())
        location = tuple(inst.getLocation())
        orient = inst.getOrient()
        name = inst.getName()
        for mterm in master.getMTerms():
            iterm = inst.findITerm(mterm.getName())
            net = iterm.getNet().getName() if iterm and iterm.getNet() else None
            for mpin in mterm.getMPins():
                for box in mpin.getGeometry():
                    if box.getTechLayer() is None:
                        raise ValueError(f"{master.getName()}/{mterm.getName()}: via in a pin")
                    shapes.append((box.getTechLayer().getName(),
                                   place((box.xMin(), box.yMin(), box.xMax(), box.yMax()), orient, location, size),
                                   net, name))
        for box in master.getObstructions():
            if box.getTechLayer() is None:
                raise ValueError(f"{master.getName()}: via in an obstruction")
            shapes.append((box.getTechLayer().getName(),
                           place((box.xMin(), box.yMin(), box.xMax(), box.yMax()), orient, location, size),
                           None, name))
    return shapes


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="stacks.py")
    parser.add_argument("mode", choices=("find", "check"))
    parser.add_argument("--top-layer", default="TopMetal1")
    parser.add_argument("--lef", action="append", default=[])
    parser.add_argument("--def", dest="def_file")
    parser.add_argument("--odb")
    parser.add_argument("--list", dest="list_file")
    args = parser.parse_args(argv)

    import odb

    db = odb.dbDatabase.create()
    if args.odb:
        db = odb.read_db(db, args.odb)
        if db is None:
            raise SystemExit(f"stacks: cannot read {args.odb}")
    elif args.def_file and args.lef:
        for lef in args.lef:
            odb.read_lef(db, lef)
        odb.read_def(db.getTech(), args.def_file)
    else:
        raise SystemExit("stacks: give --odb, or --lef and --def")
    chip = db.getChip()
    if chip is None or chip.getBlock() is None:
        raise SystemExit("stacks: no block in the input")
    block = chip.getBlock()

    stacks, sboxes = supply_stacks(block, args.top_layer)
    if not stacks:
        raise SystemExit("stacks: the block has no supply via")
    found = conflicts(stacks, instance_shapes(block), read_spacing(db.getTech()))
    dbu = db.getTech().getDbUnitsPerMicron()
    for (net, x, y), (layer, owner, box) in sorted(found.items()):
        print(f"stacks: {net} stack at ({x / dbu:.3f}, {y / dbu:.3f}) touches {owner} on {layer}")

    if args.list_file:
        lines = [describe(key[0], sbox) + "\n" for key in sorted(found) for sbox in sboxes[key]]
        with open(args.list_file, "w") as handle:
            handle.writelines(lines)

    if args.mode == "find":
        print(f"stacks: {len(found)} of {len(stacks)} supply stacks touch cell metal")
        return 0
    if found:
        print(f"stacks: FAIL, {len(found)} of {len(stacks)} supply stacks touch cell metal")
        return 1
    print(f"stacks: pass, none of {len(stacks)} supply stacks touches cell metal")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

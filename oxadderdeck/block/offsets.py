# ----------------------------------------------------------------------
# offsets.py  each library master at exactly its stack offsets
# ----------------------------------------------------------------------

import argparse
import fnmatch
import sys
from collections import Counter, defaultdict, namedtuple
from pathlib import Path

# OpenROAD runs this file as a script with its own folder on the path, so the package root is
# added to reach the shared reader.
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from oxadderdeck.block.placement import DOUBLE_SITE, SINGLE_SITE, BlockError, design_arguments, read_design
from oxadderdeck.block.stacks import read_spacing, supply_stacks, width_of

PREFIX    = "oxa_"
PATTERN   = "u_*offset*"
REFERENCE = "VDD"
LAYER     = "TopMetal1"
MIRRORED  = {"R0": False, "MX": False, "MY": True, "R180": True}
FLIPPED   = {"R0": False, "MX": True, "MY": False, "R180": True}
ORIENT    = {(False, False): "R0", (True, False): "MY", (False, True): "MX", (True, True): "R180"}

# pad of one net's strap stacks on one layer, relative to the strap centre, and the width that
# picks its spacing
Pad  = namedtuple("Pad", "net layer left right width")

# straps of every supply net, in database units; nets maps each net to its strap offset from
# the reference net's straps, and centres to the centre of each of its straps in the core
Grid = namedtuple("Grid", "origin pitch site nets pads centres")


class OffsetError(Exception):
    pass


# ----------------------------------------------------------------------
# geometry
# ----------------------------------------------------------------------

def strap_pitch(centres, site_width):
    """Common pitch of the straps, in sites."""
    if len(centres) < 2:
        raise OffsetError(f"{len(centres)} straps, at least two are needed for a pitch")
    ordered = sorted(centres)
    steps = {b - a for a, b in zip(ordered, ordered[1:])}
    if len(steps) != 1:
        raise OffsetError(f"straps at unequal pitches {sorted(steps)}")
    pitch = steps.pop()
    if pitch % site_width:
        raise OffsetError(f"strap pitch {pitch} is no whole number of sites of {site_width}")
    return pitch // site_width


def near_offsets(width, pads, site, pitch, phase):
    """Site offsets at which a cell's outline comes nearer to a stack pad than the spacing.

    Offset k puts the cell's left edge phase + k * site to the right of a reference strap centre,
    modulo the pitch. pads: [(left, right, spacing)] relative to that centre, in any period.
    """
    period = pitch * site
    if not 0 < width < period:
        raise OffsetError(f"cell width {width} outside one strap pitch of {period}")
    near = []
    for k in range(pitch):
        left  = phase + k * site
        right = left + width
        for pad_left, pad_right, spacing in pads:
            shift = (pad_left // period) * period
            if any(left - spacing < pad_right - shift + m * period and right + spacing > pad_left - shift + m * period
                   for m in (-1, 0, 1)):
                near.append(k)
                break
    return near


def clear_offset(near, pitch):
    """The offset farthest from every near offset, the lowest of equals."""
    clear = [k for k in range(pitch) if k not in set(near)]
    if not clear:
        raise OffsetError(f"every one of the {pitch} site offsets comes near a stack pad")
    if not near:
        return clear[0]

    def distance(k):
        return min(min((k - n) % pitch, (n - k) % pitch) for n in near)
    return max(clear, key=lambda k: (distance(k), -k))


# Each offset cell is keyed by its site offset, its mirroring in x and, for a single-height
# master, whether it is flipped about x as in every second row (None for a double-height master,
# whose rails are the same either way up).

def targets(near, pitch, single=False):
    """Site offset, x mirroring and row flip of each offset cell of a master, in instance order:
    the near offsets plain and mirrored, a single-height master's again in flipped rows, and last
    the clear offset, whose row is free."""
    flips = (False, True) if single else (None,)
    return [(k, mirrored, flipped) for flipped in flips for mirrored in (False, True) for k in near] + \
        [(clear_offset(near, pitch), False, None)]


def key_order(key):
    k, mirrored, flipped = key
    return k, mirrored, bool(flipped)


def judge(taken, near, single=False):
    """Missing and extra (offset, mirrored, flipped) of one master against its near offsets in
    both x orientations, a single-height master's in rows of both orientations as well, and
    exactly one cell clear of every pad.

    Returns (missing, extra, clear), each sorted; clear lists every cell clear of every pad.
    """
    flips   = (False, True) if single else (None,)
    wanted  = {(k, mirrored, flipped) for k in near for mirrored in (False, True) for flipped in flips}
    counts  = Counter(taken)
    missing = sorted(wanted - set(counts), key=key_order)
    extra   = [key for key, count in counts.items() if key in wanted for _ in range(count - 1)]
    clear   = [key for key, count in counts.items() if key not in wanted for _ in range(count)]
    return missing, sorted(extra, key=key_order), sorted(clear, key=key_order)


def offset_of(x, orient, origin, site, pitch, single=False):
    if orient not in MIRRORED:
        raise OffsetError(f"orientation {orient} of a row cell")
    return ((x - origin) // site) % pitch, MIRRORED[orient], FLIPPED[orient] if single else None


def common_phase(xs, origin, site):
    phases = {(x - origin) % site for x in xs}
    if len(phases) != 1:
        raise OffsetError(f"cells off the site grid relative to each other, phases {sorted(phases)}")
    return phases.pop()


def widest_pads(stacks, centres):
    """Pads of each net's strap stacks on each layer, the union of their extents.

    stacks:  {(net, x, y): [(layer, box)]}
    centres: {net: [x of each strap centre]}
    """
    found = {}
    for (net, x, y), boxes in stacks.items():
        if x not in centres.get(net, ()):
            continue
        for layer, box in boxes:
            left, right, width = box[0] - x, box[2] - x, width_of(box)
            if (net, layer) in found:
                known = found[(net, layer)]
                left, right, width = min(left, known.left), max(right, known.right), max(width, known.width)
            found[(net, layer)] = Pad(net, layer, left, right, width)
    for net in centres:
        if not any(key[0] == net for key in found):
            raise OffsetError(f"no supply stack on the {net} straps")
    return [found[key] for key in sorted(found)]


def pad_rules(grid, shapes, spacing):
    """Each pad on a layer where a master has metal, with the spacing for the wider of the pad
    and the master's widest shape on that layer.

    shapes: {layer: widest shape of the master}
    """
    found = []
    for pad in grid.pads:
        if pad.layer not in shapes:
            continue
        if pad.layer not in spacing:
            raise OffsetError(f"no spacing rule for layer {pad.layer}")
        found.append((pad, spacing[pad.layer](max(pad.width, shapes[pad.layer]))))
    return found


def master_pads(grid, shapes, spacing):
    """Pads as (left, right, spacing) relative to the reference straps, on the layers where a
    master has metal."""
    return [(pad.left + grid.nets[pad.net], pad.right + grid.nets[pad.net], rule)
            for pad, rule in pad_rules(grid, shapes, spacing)]


def master_reach(grid, shapes, spacing):
    """Every pad of the block as (left, right, spacing) in database units, on the layers where a
    master has metal. A stack sits wherever a rail crosses a strap of its net, so a pad is taken
    at each strap, including those whose stacks were later left out."""
    return [(centre + pad.left, centre + pad.right, rule)
            for pad, rule in pad_rules(grid, shapes, spacing) for centre in grid.centres[pad.net]]


def meets(left, right, reach):
    """Whether a cell from left to right comes nearer than the spacing to one of the pads."""
    return any(left - spacing < pad_right and right + spacing > pad_left for pad_left, pad_right, spacing in reach)


def spans(offsets, pitch):
    """Runs of consecutive offsets, read round the pitch ("27 to 41, 67 to 2")."""
    if not offsets:
        return "none"
    ordered = sorted(set(offsets))
    runs = []
    for k in ordered:
        if runs and k == runs[-1][1] + 1:
            runs[-1][1] = k
        else:
            runs.append([k, k])
    if len(runs) > 1 and runs[0][0] == 0 and runs[-1][1] == pitch - 1:
        last = runs.pop()
        runs.append([last[0], runs.pop(0)[1]])
    return ", ".join(f"{a}" if a == b else f"{a} to {b}" for a, b in runs)


def named(keys, shown=12):
    """Offsets with their x mirroring ("3, 3 mirrored"), or a single-height master's with its
    orientation ("3 R0, 3 MX"), the first few of a long list."""
    def name(k, mirrored, flipped):
        if flipped is None:
            return f"{k}{' mirrored' if mirrored else ''}"
        return f"{k} {ORIENT[(mirrored, flipped)]}"
    text = ", ".join(name(*key) for key in keys[:shown])
    return text + (f" and {len(keys) - shown} more" if len(keys) > shown else "")


def counted(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


# ----------------------------------------------------------------------
# database
# ----------------------------------------------------------------------

def straps_of(block, net_name, layer_name):
    """Centre lines of the vertical straps of a net inside the core."""
    net = block.findNet(net_name)
    if net is None:
        raise OffsetError(f"no net {net_name}")
    core = block.getCoreArea()
    centres = []
    for swire in net.getSWires():
        for sbox in swire.getWires():
            if sbox.isVia() or sbox.getTechLayer().getName() != layer_name:
                continue
            if sbox.yMax() - sbox.yMin() <= sbox.xMax() - sbox.xMin():
                continue
            centre = (sbox.xMin() + sbox.xMax()) // 2
            if core.xMin() < centre < core.xMax():
                centres.append(centre)
    return sorted(set(centres))


def row_site_width(block):
    widths = {row.getSite().getWidth() for row in block.getRows()}
    if not widths:
        raise OffsetError("no row")
    if len(widths) != 1:
        raise OffsetError(f"rows of unequal site widths {sorted(widths)}")
    return widths.pop()


def read_grid(block, reference=REFERENCE, layer=LAYER):
    """Straps of every supply net and the pads of their stacks."""
    site    = row_site_width(block)
    centres = {}
    for net in block.getNets():
        if net.getSigType() in ("POWER", "GROUND"):
            found = straps_of(block, net.getName(), layer)
            if found:
                centres[net.getName()] = found
    if reference not in centres:
        raise OffsetError(f"no {layer} strap of {reference}")
    pitch  = strap_pitch(centres[reference], site)
    origin = centres[reference][0]
    nets   = {}
    for net, found in centres.items():
        if strap_pitch(found, site) != pitch:
            raise OffsetError(f"{net} straps every {strap_pitch(found, site)} sites, {reference} every {pitch}")
        nets[net] = (found[0] - origin) % (pitch * site)
    stacks, _ = supply_stacks(block, layer)
    return Grid(origin, pitch, site, nets, widest_pads(stacks, centres), centres)


def master_shapes(master):
    """Widest shape of a master on each routing layer, from its pins and obstructions."""
    boxes = [box for mterm in master.getMTerms() for mpin in mterm.getMPins() for box in mpin.getGeometry()]
    boxes += list(master.getObstructions())
    widest = {}
    for box in boxes:
        layer = box.getTechLayer()
        if layer is None or layer.getType() != "ROUTING":
            continue
        width = min(box.xMax() - box.xMin(), box.yMax() - box.yMin())
        widest[layer.getName()] = max(width, widest.get(layer.getName(), 0))
    return widest


def library_masters(block, prefix=PREFIX, pattern=PATTERN):
    """Every master of the library in the block, and the offset cells of each."""
    masters, cells = {}, defaultdict(list)
    for inst in block.getInsts():
        master = inst.getMaster()
        offset = fnmatch.fnmatchcase(inst.getName(), pattern)
        if master.getName().startswith(prefix):
            masters[master.getName()] = master
        elif offset:
            raise OffsetError(f"{inst.getName()} is {master.getName()}, which is no {prefix} cell")
        if offset:
            cells[master.getName()].append(inst)
    if not masters:
        raise OffsetError(f"no {prefix} cell")
    return masters, cells


def is_single(master):
    """Whether a library master is single height, from its site."""
    site = master.getSite()
    if site is None or site.getName() not in (SINGLE_SITE, DOUBLE_SITE):
        where = "has no site" if site is None else f"is on site {site.getName()}"
        raise OffsetError(f"{master.getName()} {where}, offset cells are planned on {SINGLE_SITE} and "
                          f"{DOUBLE_SITE} only")
    return site.getName() == SINGLE_SITE


def orientations(single):
    return "in both x and both row orientations" if single else "in both x orientations"


def master_near(grid, master, spacing, phase):
    pads = master_pads(grid, master_shapes(master), spacing)
    return near_offsets(master.getWidth(), pads, grid.site, grid.pitch, phase)


def describe_grid(grid, layers, dbu):
    nets  = " and ".join(sorted(grid.nets))
    apart = ", ".join(f"{net} {grid.nets[net] / grid.site:g} sites from {REFERENCE}"
                      for net in sorted(grid.nets) if net != REFERENCE)
    pads  = ", ".join(f"{pad.net} {pad.layer} {(pad.right - pad.left) / dbu:.3f} um"
                      for pad in grid.pads if pad.layer in layers) or "none on the masters' layers"
    return f"straps of {nets} every {grid.pitch} sites{', ' + apart if apart else ''}; pads {pads}"


# ----------------------------------------------------------------------
# check
# ----------------------------------------------------------------------

def check_offsets(block):
    """Grid, the masters' layers, and for each master its near offsets, cells clear of every
    pad, cell count and failures."""
    grid    = read_grid(block)
    spacing = read_spacing(block.getDataBase().getTech())
    masters, cells = library_masters(block)
    placed = [inst for group in cells.values() for inst in group]
    if not placed:
        raise OffsetError("no offset cell")
    unplaced = sorted(inst.getName() for inst in placed if not inst.isPlaced())
    if unplaced:
        raise OffsetError(f"{len(unplaced)} offset cells not placed, first {unplaced[0]}")
    phase = common_phase([inst.getLocation()[0] for inst in placed], grid.origin, grid.site)

    # A cell at an offset near a pad is near one only if a strap is in reach, which it is not
    # beyond the outermost straps at either end of a row.
    results = {}
    for name in sorted(masters):
        single = is_single(masters[name])
        near   = master_near(grid, masters[name], spacing, phase)
        reach  = master_reach(grid, master_shapes(masters[name]), spacing)
        taken, stray = [], []
        for inst in cells.get(name, ()):
            box = inst.getBBox()
            key = offset_of(box.xMin(), inst.getOrient(), grid.origin, grid.site, grid.pitch, single)
            if meets(box.xMin(), box.xMax(), reach) != (key[0] in near):
                if key[0] not in near:
                    raise OffsetError(f"{inst.getName()} meets a pad at offset {key[0]}, which the grid gives as "
                                      f"clear")
                stray.append(key)
                continue
            taken.append(key)
        missing, extra, clear = judge(taken, near, single)
        failures = []
        if missing:
            failures.append(f"lacks {counted(len(missing), 'offset')} near a pad: {named(missing)}")
        if extra:
            failures.append(f"holds {counted(len(extra), 'extra cell')} at offsets near a pad: {named(extra)}")
        if stray:
            failures.append(f"holds {counted(len(stray), 'cell')} at offsets near a pad with no strap in reach: "
                            f"{named(sorted(stray, key=key_order))}")
        if len(clear) != 1:
            failures.append(f"has {counted(len(clear), 'cell')} clear of every pad"
                            f"{' (' + named(clear) + ')' if clear else ''}, one expected")
        results[name] = (near, clear, len(taken) + len(stray), single, failures)
    layers = {layer for master in masters.values() for layer in master_shapes(master)}
    return grid, layers, results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="offsets.py",
                                     description="each library master at exactly its site offsets near a stack")
    design_arguments(parser)
    args = parser.parse_args(argv)
    try:
        # The block lives only as long as the loaded design, which is therefore kept.
        loaded = read_design(args.odb, args.def_path, args.lef)
        grid, layers, results = check_offsets(loaded.block)
    except (OffsetError, BlockError) as error:
        print(f"offsets: ERROR {error}", flush=True)
        return 2
    except Exception as error:
        print(f"offsets: ERROR {type(error).__name__}: {error}", flush=True)
        return 2

    print(f"offsets: {describe_grid(grid, layers, loaded.block.getDbUnitsPerMicron())}", flush=True)
    for master, (near, clear, count, single, failures) in results.items():
        for failure in failures:
            print(f"offsets: FAIL {master} {failure}", flush=True)
        if not failures:
            print(f"offsets: PASS {master} at its {len(near)} offsets near a pad ({spans(near, grid.pitch)}) "
                  f"{orientations(single)} and at {named(clear)} clear of every pad, {count} cells", flush=True)
    short = [master for master, result in results.items() if result[4]]
    if short:
        print(f"offsets: FAIL {len(short)} of {len(results)} masters off their site offsets", flush=True)
        return 1
    print(f"offsets: PASS {len(results)} masters at exactly their site offsets", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

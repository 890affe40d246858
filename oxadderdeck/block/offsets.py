# ----------------------------------------------------------------------
# offsets.py  every site offset of a cell under the straps
# ----------------------------------------------------------------------

import argparse
import sys

SITE     = "DoubleHeightSite"
MIRRORED = {"R0": False, "MX": False, "MY": True, "R180": True}


class OffsetError(Exception):
    pass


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


def missing_offsets(cells, centres, site_width):
    """Offsets in sites from the strap grid, with mirroring in x, that no cell takes.

    cells:   [(x of the lower left corner, orientation)]
    centres: x of each strap's centre line
    """
    sites = strap_pitch(centres, site_width)
    origin = min(centres)
    if not cells:
        raise OffsetError("no double-height cell")
    phases = {(x - origin) % site_width for x, _ in cells}
    if len(phases) != 1:
        raise OffsetError(f"cells off the site grid relative to each other, phases {sorted(phases)}")
    taken = set()
    for x, orient in cells:
        if orient not in MIRRORED:
            raise OffsetError(f"orientation {orient} of a row cell")
        taken.add((((x - origin) // site_width) % sites, MIRRORED[orient]))
    wanted = {(offset, mirrored) for offset in range(sites) for mirrored in (False, True)}
    return sites, sorted(wanted - taken)


# ----------------------------------------------------------------------
# Database
# ----------------------------------------------------------------------

def read_block(path):
    import odb

    db = odb.dbDatabase.create()
    db = odb.read_db(db, path)
    if db is None or db.getChip() is None or db.getChip().getBlock() is None:
        raise OffsetError(f"cannot read a block from {path}")
    return db.getChip().getBlock()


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


def double_height_cells(block):
    cells = []
    for inst in block.getInsts():
        site = inst.getMaster().getSite()
        if site is not None and site.getName() == SITE:
            cells.append((inst.getLocation()[0], inst.getOrient()))
    return cells, block.getDataBase().getTech().getDbUnitsPerMicron()


def main(argv):
    parser = argparse.ArgumentParser(prog="offsets.py")
    parser.add_argument("--odb", required=True)
    parser.add_argument("--net", default="VDD")
    parser.add_argument("--layer", default="TopMetal1")
    args = parser.parse_args(argv)
    try:
        block = read_block(args.odb)
        rows = [row for row in block.getRows() if row.getSite().getName() == SITE]
        if not rows:
            raise OffsetError(f"no {SITE} row")
        site_width = rows[0].getSite().getWidth()
        cells, _ = double_height_cells(block)
        sites, missing = missing_offsets(cells, straps_of(block, args.net, args.layer), site_width)
    except OffsetError as error:
        print(f"offsets: ERROR {error}")
        return 2
    if missing:
        shown = ", ".join(f"{offset}{' mirrored' if mirrored else ''}" for offset, mirrored in missing[:10])
        print(f"offsets: FAIL {len(missing)} of {2 * sites} offsets from the {args.net} straps taken by "
              f"no cell: {shown}")
        return 1
    print(f"offsets: PASS all {sites} site offsets from the {args.net} straps, plain and mirrored, "
          f"taken by {len(cells)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# ----------------------------------------------------------------------
# offset_rows.py  places each master's offset cells at their site offsets
# ----------------------------------------------------------------------

import argparse
import sys
from collections import namedtuple
from pathlib import Path

# OpenROAD runs this file as a script with its own folder on the path, so the package root is
# added to reach the shared reader.
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from oxadderdeck.block.offsets import (FLIPPED, OffsetError, common_phase, is_single, library_masters,
                                       master_near, master_reach, master_shapes, meets, orientations, read_grid,
                                       spans, targets)
from oxadderdeck.block.placement import BlockError, design_arguments, read_design
from oxadderdeck.block.stacks import read_spacing

MIRROR = {"R0": "MY", "MX": "R180"}

Row = namedtuple("Row", "name x y top sites orient")


# ----------------------------------------------------------------------
# packing
# ----------------------------------------------------------------------

def pack(wanted, width, rows, start, pitch, offset_at, reaches=None):
    """Row and site of each wanted (offset, mirrored, flipped), taken along the rows from start.

    At each point the wanted offset reached after the fewest empty sites is placed next, of those
    whose flip matches the row's orientation (flipped None takes a row of either). A site where
    reaches(row, site, offset) is false is passed over for the same offset one pitch on.
    rows:      rows in the order of use
    start:     (row index, first free site)
    offset_at: function of a row and a site index, giving that site's offset
    Returns the (row index, site, mirrored) of each wanted entry in its order, and the next
    free (row index, site).
    """
    placed    = [None] * len(wanted)
    remaining = list(range(len(wanted)))
    index, cursor = start
    while remaining:
        if index >= len(rows):
            raise OffsetError(f"the rows hold {len(wanted) - len(remaining)} of {len(wanted)} cells")
        row     = rows[index]
        flipped = FLIPPED[row.orient]
        here    = offset_at(row, cursor)
        sites   = {}
        for j in remaining:
            if wanted[j][2] not in (None, flipped):
                continue
            site = cursor + (wanted[j][0] - here) % pitch
            while reaches is not None and site + width <= row.sites and not reaches(row, site, wanted[j][0]):
                site += pitch
            sites[j] = site
        if not sites:
            index, cursor = index + 1, 0
            continue
        best = min(sites, key=lambda j: (sites[j], j))
        if sites[best] + width > row.sites:
            index, cursor = index + 1, 0
            continue
        placed[best] = (index, sites[best], wanted[best][1])
        remaining.remove(best)
        cursor = sites[best] + width
    return placed, (index, cursor)


# ----------------------------------------------------------------------
# database
# ----------------------------------------------------------------------

def rows_of(block):
    """Rows of each site, highest first."""
    found = {}
    for row in block.getRows():
        box = row.getBBox()
        found.setdefault(row.getSite().getName(), []).append(
            Row(row.getName(), box.xMin(), box.yMin(), box.yMax(), row.getSiteCount(), row.getOrient()))
    return {site: sorted(rows, key=lambda row: -row.y) for site, rows in found.items()}


def plan(block):
    """Location and orientation of every offset cell, and a line for each master."""
    grid    = read_grid(block)
    spacing = read_spacing(block.getDataBase().getTech())
    masters, cells = library_masters(block)
    rows    = rows_of(block)
    phase   = common_phase([row.x for group in rows.values() for row in group], grid.origin, grid.site)

    def offset_at(row, i):
        return ((row.x + i * grid.site - grid.origin) // grid.site) % grid.pitch

    # Taller masters come first, from the highest row down, and each lower site starts below the
    # lowest row that a taller one used, so that no two offset cells overlap.
    order = sorted(masters, key=lambda name: (-masters[name].getHeight(), name))
    for name in order:
        if masters[name].getSite() is None:
            raise OffsetError(f"{name} has no site")
    placed, lines, floor = [], [], None
    for site in dict.fromkeys(masters[name].getSite().getName() for name in order):
        usable = [row for row in rows.get(site, ()) if floor is None or row.top <= floor]
        state, lowest = (0, 0), None
        for name in (name for name in order if masters[name].getSite().getName() == site):
            master = masters[name]
            single = is_single(master)
            near   = master_near(grid, master, spacing, phase)
            wanted = targets(near, grid.pitch, single)
            group  = sorted(cells.get(name, ()), key=lambda inst: inst.getName())
            if len(group) != len(wanted):
                raise OffsetError(f"{len(group)} offset cells of {name}, the grid needs {len(wanted)} "
                                  f"({len(near)} offsets near a pad {orientations(single)} and one clear)")
            if master.getWidth() % grid.site:
                raise OffsetError(f"{name} is no whole number of sites wide")
            if not usable:
                raise OffsetError(f"no {site} row left for {name}")
            reach = master_reach(grid, master_shapes(master), spacing)

            def reaches(row, at, offset):
                left = row.x + at * grid.site
                return offset not in near or meets(left, left + master.getWidth(), reach)

            try:
                positions, state = pack(wanted, master.getWidth() // grid.site, usable, state, grid.pitch,
                                        offset_at, reaches)
            except OffsetError as problem:
                raise OffsetError(f"{name}: {problem} in {len(usable)} {site} rows") from None

            for inst, (index, at, mirrored) in zip(group, positions):
                row    = usable[index]
                orient = MIRROR[row.orient] if mirrored else row.orient
                placed.append((inst.getName(), row.x + at * grid.site, row.y, orient))
            used   = sorted({index for index, _, _ in positions})
            lowest = max(used[-1], lowest if lowest is not None else 0)
            lines.append(f"{len(group)} cells of {name} at its {len(near)} offsets near a pad "
                         f"({spans(near, grid.pitch)}) {orientations(single)} and at {wanted[-1][0]} clear, "
                         f"in {len(used)} {site} rows")
        if lowest is not None:
            floor = usable[lowest].y
    return placed, lines


# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="offset_rows.py",
                                     description="locations of the offset cells at their site offsets")
    design_arguments(parser)
    parser.add_argument("--list", dest="listing", required=True, help="placement listing written for offsets.tcl")
    args = parser.parse_args(argv)
    try:
        loaded = read_design(args.odb, args.def_path, args.lef)
        placed, lines = plan(loaded.block)
    except (OffsetError, BlockError) as error:
        print(f"offsets: ERROR {error}", flush=True)
        return 2
    except Exception as error:
        print(f"offsets: ERROR {type(error).__name__}: {error}", flush=True)
        return 2

    Path(args.listing).write_text("".join(f"{name} {x} {y} {orient}\n" for name, x, y, orient in placed))
    for line in lines:
        print(f"offsets: {line}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

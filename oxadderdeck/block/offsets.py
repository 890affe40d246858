# ----------------------------------------------------------------------
# offsets.py  each double-height master at every offset under the straps
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

# OpenROAD runs this file as a script with its own folder on the path, so the package root is
# added to reach the shared reader.
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from oxadderdeck.block.placement import BlockError, design_arguments, read_design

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


def missing_by_master(cells, centres, site_width):
    """For each master, the offsets that none of its cells takes.

    cells: [(master, x of the lower left corner, orientation)]
    """
    if not cells:
        raise OffsetError("no double-height cell")

    # one site grid for every master
    sites, _ = missing_offsets([(x, orient) for _, x, orient in cells], centres, site_width)

    missing = {}
    for master in sorted({master for master, _, _ in cells}):
        own = [(x, orient) for name, x, orient in cells if name == master]
        missing[master] = missing_offsets(own, centres, site_width)[1]
    return sites, missing


# ----------------------------------------------------------------------
# Database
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


def double_height_cells(block):
    """Master, x and orientation of every instance on the double-height site."""
    cells = []
    for inst in block.getInsts():
        master = inst.getMaster()
        site   = master.getSite()
        if site is not None and site.getName() == SITE:
            cells.append((master.getName(), inst.getLocation()[0], inst.getOrient()))
    return cells


# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="offsets.py",
                                     description="every double-height master at every site offset from the straps")
    design_arguments(parser)
    parser.add_argument("--net", default="VDD")
    parser.add_argument("--layer", default="TopMetal1")
    args = parser.parse_args(argv)
    try:
        # The block lives only as long as the loaded design, which is therefore kept.
        loaded = read_design(args.odb, args.def_path, args.lef)
        block  = loaded.block
        rows   = [row for row in block.getRows() if row.getSite().getName() == SITE]
        if not rows:
            raise OffsetError(f"no {SITE} row")
        site_width = rows[0].getSite().getWidth()
        cells = double_height_cells(block)
        sites, missing = missing_by_master(cells, straps_of(block, args.net, args.layer), site_width)
    except (OffsetError, BlockError) as error:
        print(f"offsets: ERROR {error}", flush=True)
        return 2
    except Exception as error:
        print(f"offsets: ERROR {type(error).__name__}: {error}", flush=True)
        return 2

    for master, lacking in missing.items():
        count = sum(1 for name, _, _ in cells if name == master)
        if lacking:
            shown = ", ".join(f"{offset}{' mirrored' if mirrored else ''}" for offset, mirrored in lacking[:10])
            print(f"offsets: FAIL {master} leaves {len(lacking)} of {2 * sites} offsets from the {args.net} "
                  f"straps untaken with {count} cells: {shown}", flush=True)
        else:
            print(f"offsets: PASS {master} takes all {sites} site offsets from the {args.net} straps, "
                  f"plain and mirrored, with {count} cells", flush=True)
    short = [master for master, lacking in missing.items() if lacking]
    if short:
        print(f"offsets: FAIL {len(short)} of {len(missing)} double-height masters short of a site offset",
              flush=True)
        return 1
    print(f"offsets: PASS {len(missing)} double-height masters at every site offset", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------
# placement.py  row cells on their supply rails
# ----------------------------------------------------------------------

import argparse
import sys
from collections import namedtuple
from pathlib import Path

SINGLE_SITE = "CoreSite"
DOUBLE_SITE = "DoubleHeightSite"
LAYER       = "Metal1"
UPRIGHT     = ("R0", "MX", "MY", "R180")
FLIPPED     = ("MX", "R180")

PASS  = 0
FAIL  = 1
ERROR = 2

Rail   = namedtuple("Rail", "net kind left bottom right top")
Loaded = namedtuple("Loaded", "tech design block")


class BlockError(Exception):
    pass


def say(prefix, text):
    print(f"{prefix}: {text}", flush=True)


# ----------------------------------------------------------------------
# design
# ----------------------------------------------------------------------

def design_arguments(parser):
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--odb", help="the block as an OpenROAD database")
    source.add_argument("--def", dest="def_path", help="the block as DEF, read over the --lef files")
    parser.add_argument("--lef", action="append", default=[], help="LEF file of a DEF, technology first")


def read_design(odb=None, def_path=None, lefs=()):
    """Block of an OpenROAD database, or of a DEF read over the LEF files in order."""
    # Imported here, so that the netlist reader of kept.py also loads outside OpenROAD.
    import openroad

    path = Path(odb or def_path)
    if not path.is_file():
        raise BlockError(f"design not found: {path}")
    if odb and lefs:
        raise BlockError(f"{path}: LEF files go with a DEF only, a database holds its own")
    if def_path and not lefs:
        raise BlockError(f"{path}: a DEF needs its LEF files (--lef)")
    for lef in lefs:
        if not Path(lef).is_file():
            raise BlockError(f"LEF not found: {lef}")

    # The openroad module turns reader errors into RuntimeError. odb.read_def does not, and a
    # garbled DEF read through it aborts the whole process.
    tech   = openroad.Tech()
    design = openroad.Design(tech)
    try:
        if odb:
            design.readDb(str(path))
        else:
            for lef in lefs:
                tech.readLef(str(lef))
            design.readDef(str(path))
    except RuntimeError as problem:
        raise BlockError(f"{path} unreadable: {problem}") from None

    block = design.getBlock()
    if block is None:
        raise BlockError(f"{path}: no block")
    return Loaded(tech, design, block)


# ----------------------------------------------------------------------
# rails
# ----------------------------------------------------------------------

def supply_rails(block):
    rails = []
    for net in block.getNets():
        kind = net.getSigType()
        if kind not in ("POWER", "GROUND"):
            continue
        for wire in net.getSWires():
            for box in wire.getWires():
                if box.isVia():
                    continue
                layer = box.getTechLayer()
                if layer is None or layer.getName() != LAYER:
                    continue
                rails.append(Rail(net.getName(), kind, box.xMin(), box.yMin(), box.xMax(), box.yMax()))
    return rails


def nets_on_line(rails, y, left, right):
    """Each supply net whose Metal1 crosses the line y between left and right, and whether the
    union of its shapes covers that whole span."""
    pieces = {}
    for rail in rails:
        if rail.bottom < y < rail.top and rail.left < right and rail.right > left:
            pieces.setdefault((rail.net, rail.kind), []).append((rail.left, rail.right))

    found = {}
    for key, spans in pieces.items():
        reach = left
        for start, end in sorted(spans):
            if start > reach:
                break
            reach = max(reach, end)
        found[key] = reach >= right
    return found


def line_holds(found, kind):
    whole = any(net_kind == kind and covers for (net, net_kind), covers in found.items())
    return whole and all(net_kind == kind for net, net_kind in found)


def describe(found):
    if not found:
        return "none"
    return " and ".join(net if covers else f"{net} (partial)" for (net, kind), covers in sorted(found.items()))


# ----------------------------------------------------------------------
# check
# ----------------------------------------------------------------------

def rail_lines(box, height, orient, double):
    """Label, y and supply kind of each rail line an instance needs under it: a double-height
    cell VSS, VDD and VSS, a single-height cell VSS below and VDD above, or the reverse when it is
    flipped about x (MX, R180)."""
    if double:
        return (("bottom", box.yMin(),              "GROUND"),
                ("middle", box.yMin() + height / 2, "POWER"),
                ("top",    box.yMin() + height,     "GROUND"))
    below, above = ("POWER", "GROUND") if orient in FLIPPED else ("GROUND", "POWER")
    return (("bottom", box.yMin(), below), ("top", box.yMin() + height, above))


def site_of(instance):
    site = instance.getMaster().getSite()
    return site.getName() if site is not None else None


def check_placement(block):
    """Number of double-height, single-height and all instances, and a line for each one off its
    rows or rails."""
    scale     = block.getDbUnitsPerMicron()
    instances = sorted(block.getInsts(), key=lambda instance: instance.getName())
    counts    = {site: sum(1 for instance in instances if site_of(instance) == site)
                 for site in (DOUBLE_SITE, SINGLE_SITE)}
    for site, count in counts.items():
        if not count:
            raise BlockError(f"no instance of a {site} master")

    rails = supply_rails(block)
    if not rails:
        raise BlockError(f"no {LAYER} wiring of a POWER or GROUND net")

    failures = []
    for instance in instances:
        master  = instance.getMaster()
        site    = master.getSite()
        subject = f"{instance.getName()} {master.getName()}"
        orient  = instance.getOrient()
        if site_of(instance) not in counts:
            failures.append(f"{subject} on {'no site' if site is None else 'site ' + site.getName()}, rows are "
                            f"{SINGLE_SITE} and {DOUBLE_SITE}")
            continue
        if master.getHeight() != site.getHeight():
            failures.append(f"{subject} is {master.getHeight() / scale:.3f} um high on {site.getName()}, "
                            f"whose rows are {site.getHeight() / scale:.3f} um")
            continue
        if not instance.isPlaced():
            failures.append(f"{subject} not placed ({instance.getPlacementStatus()})")
            continue
        box = instance.getBBox()
        at  = f"at ({box.xMin() / scale:.3f}, {box.yMin() / scale:.3f}) {orient}"
        if orient not in UPRIGHT:
            failures.append(f"{subject} {at}: rows take only {', '.join(UPRIGHT)}")
            continue

        lines = rail_lines(box, master.getHeight(), orient, site.getName() == DOUBLE_SITE)
        found = [nets_on_line(rails, y, box.xMin(), box.xMax()) for label, y, kind in lines]
        if not all(line_holds(nets, kind) for nets, (label, y, kind) in zip(found, lines)):
            report = [f"{label} y={y / scale:.3f} {describe(nets)}" for nets, (label, y, kind) in zip(found, lines)]
            failures.append(f"{subject} {at}: {', '.join(report)}")
    return counts[DOUBLE_SITE], counts[SINGLE_SITE], len(instances), failures


# ----------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="placement.py",
                                     description="row instances on the supply rails of their height and orientation")
    design_arguments(parser)
    args = parser.parse_args(argv)

    try:
        loaded = read_design(args.odb, args.def_path, args.lef)
        double, single, total, failures = check_placement(loaded.block)
    except BlockError as problem:
        say("placement", f"ERROR {problem}")
        return ERROR
    except Exception as problem:
        say("placement", f"ERROR {type(problem).__name__}: {problem}")
        return ERROR

    for failure in failures:
        say("placement", f"FAIL {failure}")
    if failures:
        say("placement", f"FAIL {len(failures)} of {total} instances off their rows or supply rails")
        return FAIL
    say("placement", f"PASS {double} double-height and {single} single-height instances on their supply rails")
    return PASS


if __name__ == "__main__":
    sys.exit(main())

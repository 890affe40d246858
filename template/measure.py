#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py
# Cell template measured from the kit standard cells
# ----------------------------------------------------------------------------

import argparse
import collections
import decimal
import json
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and constants
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Metal1":     (8, 0),
    "pSD":        (14, 0),
    "NWell":      (31, 0),
    "prBoundary": (189, 4),
}

LEF_METAL1      = "Metal1"
TRACK_PITCH     = 480
TRACK_STEP      = 5
GRID            = 5
GDS_HEADER      = b"\x00\x06\x00\x02"
REACH           = 100000

TEMPLATE_DIR    = Path(__file__).resolve().parent
KIT_CELLS       = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
DEFAULT_GDS     = KIT_CELLS + "/gds/sg13g2_stdcell.gds"
DEFAULT_LEF     = KIT_CELLS + "/lef/sg13g2_stdcell.lef"
DEFAULT_CELL    = "sg13g2_inv_1"
DOUBLE_SITE     = "DoubleHeightSite"


class MeasureError(Exception):
    pass


def um(value):
    return f"{value / 1000:g}"


# ----------------------------------------------------------------------------
# LEF reader
# ----------------------------------------------------------------------------

Site  = collections.namedtuple("Site", "name width height")
Pin   = collections.namedtuple("Pin", "name use rects")
Macro = collections.namedtuple("Macro", "name cell_class site width height symmetry pins")

TOKEN = re.compile(r'"[^"\n]*"|;|[^\s;"]+|"')


class LefReader:
    """Reads SITE and MACRO geometry of a cell LEF, lengths in nm."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise MeasureError(f"{self.path}: LEF file not found")
        try:
            text = self.path.read_text(encoding="ascii")
        except (OSError, UnicodeDecodeError) as error:
            raise MeasureError(f"{self.path}: cannot read LEF ({error})") from None
        self.tokens = []
        for number, line in enumerate(text.splitlines(), 1):
            line = line.split("#", 1)[0]
            self.tokens.extend((token, number) for token in TOKEN.findall(line))
        self.position = 0
        self.sites = {}
        self.macros = {}

    # token stream
    def fail(self, message):
        line = self.tokens[max(self.position, 1) - 1][1] if self.tokens else 0
        raise MeasureError(f"{self.path}:{line}: {message}")

    def next(self, context):
        if self.position >= len(self.tokens):
            self.fail(f"file ends inside {context}")
        token = self.tokens[self.position]
        self.position += 1
        return token[0]

    def statement(self, context):
        words = []
        while True:
            token = self.next(context)
            if token == ";":
                return words
            words.append(token)

    def length(self, word):
        try:
            value = decimal.Decimal(word)
        except decimal.InvalidOperation:
            self.fail(f"'{word}' is not a number")
        if not value.is_finite():
            self.fail(f"'{word}' is not a number")
        return int((value * 1000).to_integral_value(rounding=decimal.ROUND_HALF_EVEN))

    def skip_block(self, keyword):
        while True:
            if self.next(keyword) == "END" and self.next(keyword) == keyword:
                return

    def end(self, name, context):
        closing = self.next(context)
        if closing != name:
            self.fail(f"{context} closed by END {closing}")

    # top level
    def read(self):
        while self.position < len(self.tokens):
            keyword = self.next("the library")
            if keyword == "END":
                if self.next("the library") == "LIBRARY":
                    return self
                self.fail("END without a block")
            elif keyword in ("PROPERTYDEFINITIONS", "UNITS"):
                self.skip_block(keyword)
            elif keyword == "SITE":
                self.read_site(self.next("SITE"))
            elif keyword == "MACRO":
                self.read_macro(self.next("MACRO"))
            else:
                self.statement(keyword)
        self.fail("no END LIBRARY")

    def read_site(self, name):
        context = f"SITE {name}"
        size = None
        while True:
            keyword = self.next(context)
            if keyword == "END":
                self.end(name, context)
                break
            words = self.statement(context)
            if keyword == "SIZE":
                if len(words) != 3 or words[1] != "BY":
                    self.fail(f"{context} has a malformed SIZE")
                size = (self.length(words[0]), self.length(words[2]))
        if size is None:
            self.fail(f"{context} has no SIZE")
        self.sites[name] = Site(name, *size)

    def read_macro(self, name):
        context = f"MACRO {name}"
        cell_class, site, size, origin, symmetry, pins = None, None, None, (0, 0), (), []
        while True:
            keyword = self.next(context)
            if keyword == "END":
                self.end(name, context)
                break
            if keyword == "MACRO":
                self.fail(f"{context} is not terminated before the next MACRO")
            if keyword == "PIN":
                pins.append(self.read_pin(self.next(context), context))
            elif keyword == "OBS":
                self.read_port(f"OBS of {context}")
            else:
                words = self.statement(context)
                if keyword == "CLASS":
                    cell_class = " ".join(words)
                elif keyword == "SITE":
                    site = words[0] if words else self.fail(f"{context} has an empty SITE")
                elif keyword == "SYMMETRY":
                    symmetry = tuple(words)
                elif keyword == "ORIGIN":
                    if len(words) != 2:
                        self.fail(f"{context} has a malformed ORIGIN")
                    origin = (self.length(words[0]), self.length(words[1]))
                elif keyword == "SIZE":
                    if len(words) != 3 or words[1] != "BY":
                        self.fail(f"{context} has a malformed SIZE")
                    size = (self.length(words[0]), self.length(words[2]))
        if size is None:
            self.fail(f"{context} has no SIZE")
        if cell_class is None:
            self.fail(f"{context} has no CLASS")
        shifted = []
        for pin in pins:
            rects = [(layer, x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1])
                     for layer, x0, y0, x1, y1 in pin.rects]
            shifted.append(pin._replace(rects=rects))
        self.macros[name] = Macro(name, cell_class, site, size[0], size[1], symmetry, shifted)

    def read_pin(self, name, macro):
        context = f"PIN {name} of {macro}"
        use, rects = None, []
        while True:
            keyword = self.next(context)
            if keyword == "END":
                self.end(name, context)
                return Pin(name, use, rects)
            if keyword == "PORT":
                rects.extend(self.read_port(context))
            else:
                words = self.statement(context)
                if keyword == "USE":
                    use = words[0] if words else self.fail(f"{context} has an empty USE")

    def read_port(self, context):
        layer, rects = None, []
        while True:
            keyword = self.next(context)
            if keyword == "END":
                return rects
            if keyword in ("MACRO", "PIN"):
                self.fail(f"PORT of {context} has no END")
            words = self.statement(context)
            if keyword == "LAYER":
                layer = words[0] if words else self.fail(f"{context} has an empty LAYER")
            elif keyword == "RECT":
                if words and words[0] == "MASK":
                    words = words[2:]
                if len(words) != 4:
                    self.fail(f"RECT in {context} needs four numbers")
                if layer is None:
                    self.fail(f"RECT in {context} comes before any LAYER")
                x0, y0, x1, y1 = (self.length(word) for word in words)
                rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def read_lef(path):
    return LefReader(path).read()


# ----------------------------------------------------------------------------
# GDS reader and geometry
# ----------------------------------------------------------------------------

def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: GDS file not found")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise MeasureError(f"{path}: not a GDS stream (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: cannot read GDS ({error})") from None
    if abs(layout.dbu - 0.001) > 1e-12:
        raise MeasureError(f"{path}: database unit {layout.dbu} um, expected 0.001 um")
    if layout.cells() == 0:
        raise MeasureError(f"{path}: GDS holds no cells")
    return layout


def slab_runs(region, x0, x1):
    """Vertical runs (bottom, top) of a merged region inside one slab."""
    runs = []
    for polygon in (region & db.Region(db.Box(x0, -REACH, x1, REACH))).merged().each():
        box = polygon.bbox()
        if not polygon.is_box() or box.left != x0 or box.right != x1:
            raise MeasureError(f"non-Manhattan shape near x = {um(x0)} um")
        runs.append((box.bottom, box.top))
    return sorted(runs)


def run_at(runs, y):
    for bottom, top in runs:
        if bottom < y < top:
            return bottom, top
    return None


def band(region, y, x0, x1):
    """Widest band around y that the region covers at every x in [x0, x1]."""
    clipped = (region & db.Region(db.Box(x0, -REACH, x1, REACH))).merged()
    xs = {x0, x1}
    for edge in clipped.edges().each():
        for x in (edge.p1.x, edge.p2.x):
            if x0 < x < x1:
                xs.add(x)
    xs = sorted(xs)
    bottom, top = -REACH, REACH
    for left, right in zip(xs, xs[1:]):
        run = run_at(slab_runs(clipped, left, right), y)
        if run is None:
            return None
        bottom, top = max(bottom, run[0]), min(top, run[1])
    return bottom, top


# ----------------------------------------------------------------------------
# Pickers
# ----------------------------------------------------------------------------

Spread = collections.namedtuple("Spread", "minimum maximum cell_at_min cell_at_max")


def pick_spread(samples):
    """Least and greatest value over (cell, value) pairs, ties to the first name."""
    samples = list(samples)
    if not samples:
        raise MeasureError("no samples to take a spread over")
    low = min(samples, key=lambda sample: (sample[1], sample[0]))
    high = min(samples, key=lambda sample: (-sample[1], sample[0]))
    return Spread(low[1], high[1], low[0], high[0])


def most_common(values):
    """Most frequent value, ties to the least value."""
    counts = collections.Counter(values)
    if not counts:
        raise MeasureError("no values to take the most common of")
    return min(counts, key=lambda value: (-counts[value], value))


def covers_track(x0, x1, pitch, offset):
    first = offset + math.ceil((x0 - offset) / pitch) * pitch
    return first <= x1


def pin_on_track(spans, pitch, offset):
    return any(covers_track(x0, x1, pitch, offset) for x0, x1 in spans)


def track_offsets(pitch, step, mirrored_widths):
    """Offsets whose track grid maps onto itself when a cell is mirrored."""
    return [offset for offset in range(0, pitch, step)
            if all((width - 2 * offset) % pitch == 0 for width in mirrored_widths)]


def find_track_offset(pins, pitch, offsets):
    """Offset that puts the most pins on track, ties to the least offset."""
    best = (None, 0)
    for offset in sorted(offsets):
        count = sum(pin_on_track(spans, pitch, offset) for spans in pins)
        if best[0] is None or count > best[1]:
            best = (offset, count)
    return best


# ----------------------------------------------------------------------------
# Cell measurements
# ----------------------------------------------------------------------------

def cell_regions(layout, cell, gds):
    regions = {}
    for name in LAYERS:
        layer = layout.find_layer(*LAYERS[name])
        region = db.Region() if layer is None else db.Region(cell.begin_shapes_rec(layer)).merged()
        if region.is_empty():
            raise MeasureError(f"{gds}: cell {cell.name} has no {name} {LAYERS[name][0]}/{LAYERS[name][1]}")
        regions[name] = region
    return regions


def measure_cell(layout, macro, height, gds):
    name = macro.name
    cell = layout.cell(name)
    if cell is None:
        raise MeasureError(f"{gds}: cell {name} of the LEF is missing")
    regions = cell_regions(layout, cell, gds)

    def fail(message):
        raise MeasureError(f"{gds}: cell {name}: {message}")

    # outline
    outline = regions["prBoundary"].bbox()
    if outline.left != 0 or outline.bottom != 0 or outline.top != height:
        fail(f"prBoundary ({um(outline.left)},{um(outline.bottom)})-({um(outline.right)},{um(outline.top)}) "
             f"is not (0,0)-(W,{um(height)})")
    width = outline.right
    if width != macro.width or height != macro.height:
        fail(f"prBoundary {um(width)} x {um(outline.top)} um differs "
             f"from LEF SIZE {um(macro.width)} BY {um(macro.height)}")

    # rails
    rails = []
    for y, net in ((0, "ground"), (height, "power")):
        covered = band(regions["Metal1"], y, 0, width)
        if covered is None:
            fail(f"no Metal1 {net} rail across the cell at y = {um(y)} um")
        rails.append(2 * min(y - covered[0], covered[1] - y))

    # ties
    substrate_activ = band(regions["Activ"], 0, 0, width)
    substrate_psd = band(regions["pSD"], 0, 0, width)
    well_activ = band(regions["Activ"], height, 0, width)
    for value, what in ((substrate_activ, "substrate tie Activ"),
                        (substrate_psd, "substrate tie pSD"),
                        (well_activ, "well tie Activ")):
        if value is None:
            fail(f"no {what} across the cell")
    well_tie = db.Region(db.Box(0, well_activ[0], width, well_activ[1]))
    if not (regions["pSD"] & well_tie).is_empty():
        fail("pSD overlaps the well tie Activ")

    # edges
    edges = {}
    for side, x0 in (("left", 0), ("right", width - 1)):
        nwell = run_at(slab_runs(regions["NWell"], x0, x0 + 1), height)
        if nwell is None:
            fail(f"no NWell under VDD at the {side} edge")
        psd = [run for run in slab_runs(regions["pSD"], x0, x0 + 1)
               if run[0] < nwell[1] and run[1] > nwell[0] and not run[0] < 0 < run[1]]
        if len(psd) != 1:
            fail(f"{len(psd)} pSD runs over the PMOS row at the {side} edge, expected one")
        edges[side] = (nwell, psd[0])

    # inner well edge
    inner = (regions["NWell"] & db.Region(db.Box(0, -REACH, width, REACH))).bbox().bottom

    return {
        "width":           width,
        "rail":            min(rails),
        "substrate_activ": substrate_activ,
        "substrate_psd":   substrate_psd,
        "well_activ":      well_activ,
        "nwell_edges":     [edges[side][0] for side in ("left", "right")],
        "psd_edges":       [edges[side][1] for side in ("left", "right")],
        "nwell_inner":     inner,
    }


def measure_rows(layout, name, height, gds):
    cell = layout.cell(name)
    if cell is None:
        raise MeasureError(f"{gds}: diffusion cell {name} is missing")
    regions = cell_regions(layout, cell, gds)
    lines = db.Region()
    lines.insert(db.Box(-REACH, -1, REACH, 1))
    lines.insert(db.Box(-REACH, height - 1, REACH, height + 1))
    rows = regions["Activ"].not_interacting(lines).interacting(regions["GatPoly"])
    nmos = rows.outside(regions["NWell"])
    pmos = rows.inside(regions["NWell"]).inside(regions["pSD"])
    for region, what in ((nmos, "NMOS"), (pmos, "PMOS")):
        if region.is_empty():
            raise MeasureError(f"{gds}: cell {name} has no {what} Activ row")
    return ((nmos.bbox().bottom, nmos.bbox().top), (pmos.bbox().bottom, pmos.bbox().top))


def rail_pins(macro, height):
    """Names of the power pins on the bottom and top rail."""
    names = []
    for y in (0, height):
        found = sorted({pin.name for pin in macro.pins if pin.use in ("POWER", "GROUND")
                        for layer, x0, y0, x1, y1 in pin.rects
                        if layer == LEF_METAL1 and y0 < y < y1})
        if len(found) != 1:
            raise MeasureError(f"MACRO {macro.name} has {len(found)} power pins on the rail at y = {um(y)} um")
        names.append(found[0])
    return tuple(names)


def signal_spans(macro):
    spans = []
    for pin in macro.pins:
        if pin.use in ("POWER", "GROUND"):
            continue
        spans.append([(x0, x1) for layer, x0, y0, x1, y1 in pin.rects if layer == LEF_METAL1])
    return spans


# ----------------------------------------------------------------------------
# Library measurement
# ----------------------------------------------------------------------------

def measure_library(gds, lef, diffusion_cell=DEFAULT_CELL):
    library = read_lef(lef)
    layout = read_gds(gds)

    # core site
    core = [macro for macro in library.macros.values() if macro.cell_class == "CORE"]
    if not core:
        raise MeasureError(f"{lef}: no MACRO of CLASS CORE")
    site_names = {macro.site for macro in core}
    if len(site_names) != 1 or None in site_names:
        raise MeasureError(f"{lef}: CORE macros name sites {sorted(map(str, site_names))}, expected one")
    site_name = site_names.pop()
    if site_name not in library.sites:
        raise MeasureError(f"{lef}: SITE {site_name} is not defined")
    site = library.sites[site_name]

    # exclusions
    measured, excluded = [], collections.defaultdict(list)
    for name in sorted(library.macros):
        macro = library.macros[name]
        if macro.cell_class != "CORE":
            excluded["class " + macro.cell_class.lower()].append(name)
        elif macro.height != site.height:
            excluded["height"].append(name)
        else:
            measured.append(macro)
    for cell in layout.top_cells():
        if cell.name not in library.macros:
            raise MeasureError(f"{gds}: cell {cell.name} has no MACRO in {lef}")
    if diffusion_cell not in {macro.name for macro in measured}:
        raise MeasureError(f"{lef}: diffusion cell {diffusion_cell} is not a measured core cell")

    # cells
    cells = {macro.name: measure_cell(layout, macro, site.height, gds) for macro in measured}
    for name in cells:
        if cells[name]["width"] % site.width:
            raise MeasureError(f"{gds}: cell {name} width {um(cells[name]['width'])} um "
                               f"is not a multiple of SITE {site_name}")
    rails = {rail_pins(macro, site.height) for macro in measured}
    if len(rails) != 1:
        raise MeasureError(f"{lef}: cells disagree on the rail pins {sorted(rails)}")
    bottom_rail, top_rail = rails.pop()

    # double-height site
    double_site = Site(DOUBLE_SITE, site.width, 2 * site.height)

    # pin tracks
    pins = [spans for macro in measured for spans in signal_spans(macro)]
    # Offsets are tried only where the grid survives a flip of every cell,
    # because SYMMETRY Y lets the placer mirror a cell and its pins must stay on track.
    mirrored = sorted({macro.width for macro in measured if "Y" in macro.symmetry})
    offsets = track_offsets(TRACK_PITCH, TRACK_STEP, mirrored)
    if not offsets:
        raise MeasureError(f"{lef}: no Metal1 track offset stays on the grid when cells are mirrored")
    offset, on_track = find_track_offset(pins, TRACK_PITCH, offsets)

    nwell_edges = [(name, run) for name in cells for run in cells[name]["nwell_edges"]]
    psd_edges = [(name, run) for name in cells for run in cells[name]["psd_edges"]]
    nwell_inner = [(name, cells[name]["nwell_inner"]) for name in cells]
    inner_differs = sum(1 for name in cells
                        if cells[name]["nwell_inner"] < min(run[0] for run in cells[name]["nwell_edges"]))
    nmos, pmos = measure_rows(layout, diffusion_cell, site.height, gds)

    return {
        "library":        Path(gds).stem,
        "cells":          len(cells),
        "excluded":       dict(sorted(excluded.items())),
        "site":           (site.width, site.height, site.name),
        "rail":           (most_common(cells[name]["rail"] for name in cells),
                           pick_spread((name, cells[name]["rail"]) for name in cells)),
        "tie":            {key: most_common(cells[name][key] for name in cells)
                           for key in ("substrate_activ", "substrate_psd", "well_activ")},
        "nwell":          (most_common(run for name, run in nwell_edges),
                           pick_spread((name, run[0]) for name, run in nwell_edges),
                           pick_spread(nwell_inner), inner_differs),
        "psd":            (most_common(run for name, run in psd_edges),
                           pick_spread((name, run[0]) for name, run in psd_edges)),
        "diffusion":      (nmos, pmos, diffusion_cell),
        "pin_tracks":     (TRACK_PITCH, offset, on_track, len(pins)),
        "double_height":  (double_site.height, double_site.name, [bottom_rail, top_rail, bottom_rail]),
    }


# ----------------------------------------------------------------------------
# rules.toml writer
# ----------------------------------------------------------------------------

def length(value):
    snapped = round(value / GRID) * GRID
    text = f"{snapped / 1000:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def pair(values):
    return f"[{length(values[0])}, {length(values[1])}]"


def text(value):
    return json.dumps(value)


def format_rules(result):
    lines = []

    def table(name, rows):
        lines.append("")
        lines.append(f"[{name}]")
        column = max(len(key) for key, value in rows)
        lines.extend(f"{key.ljust(column)} = {value}" for key, value in rows)

    lines.append(f"# Generated by template/measure.py from {result['library']}.")
    lines.append("# Not edited by hand. Rerun measure.py to update it.")

    table("source", [
        ("library",  text(result["library"])),
        ("cells",    str(result["cells"])),
        ("excluded", str(sum(len(names) for names in result["excluded"].values()))),
    ])

    if result["excluded"]:
        table("exclusions", [
            (re.sub(r"\W+", "_", rule), f"{{ count = {len(names)}, cells = [{', '.join(map(text, names))}] }}")
            for rule, names in result["excluded"].items()
        ])

    width, height, name = result["site"]
    table("site", [("name", text(name)), ("width", length(width)), ("height", length(height))])

    rail, spread = result["rail"]
    table("rail", [
        ("width",       length(rail)),
        ("width_min",   length(spread.minimum)),
        ("width_max",   length(spread.maximum)),
        ("cell_at_min", text(spread.cell_at_min)),
        ("cell_at_max", text(spread.cell_at_max)),
    ])

    table("tie", [(key, pair(value)) for key, value in result["tie"].items()])

    boundary, edge, inner, differs = result["nwell"]
    table("nwell", [
        ("boundary",            pair(boundary)),
        ("boundary_bottom_min", length(edge.minimum)),
        ("boundary_bottom_max", length(edge.maximum)),
        ("cell_at_min",         text(edge.cell_at_min)),
        ("cell_at_max",         text(edge.cell_at_max)),
        ("inner_bottom_min",    length(inner.minimum)),
        ("inner_bottom_max",    length(inner.maximum)),
        ("inner_cell_at_min",   text(inner.cell_at_min)),
        ("inner_cell_at_max",   text(inner.cell_at_max)),
        ("inner_differs",       str(differs)),
    ])

    boundary, edge = result["psd"]
    table("psd", [
        ("boundary",            pair(boundary)),
        ("boundary_bottom_min", length(edge.minimum)),
        ("boundary_bottom_max", length(edge.maximum)),
        ("cell_at_min",         text(edge.cell_at_min)),
        ("cell_at_max",         text(edge.cell_at_max)),
    ])

    nmos, pmos, cell = result["diffusion"]
    table("diffusion", [("nmos", pair(nmos)), ("pmos", pair(pmos)), ("cell", text(cell))])

    pitch, offset, on_track, pins = result["pin_tracks"]
    table("pin_tracks", [
        ("x_pitch",       length(pitch)),
        ("x_offset",      length(offset)),
        ("pins_on_track", str(on_track)),
        ("pins",          str(pins)),
    ])

    height, site, rails = result["double_height"]
    table("double_height", [
        ("height", length(height)),
        ("site",   text(site)),
        ("rails",  "[" + ", ".join(map(text, rails)) + "]"),
    ])

    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def kit_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit cells cannot be found (or give --gds and --lef)")
    return Path(root) / relative


def format_site(result):
    height, name, _ = result["double_height"]
    width = result["site"][0]
    return (f"# {'-' * 76}\n"
            f"# site.lef  generated by template/measure.py from {result['library']}; not edited by hand\n"
            f"# {'-' * 76}\n\n"
            "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            f"SITE {name}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE {um(width)} BY {um(height)} ;\nEND {name}\n\n"
            "END LIBRARY\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the cell template from the kit standard cells.")
    parser.add_argument("--gds", help="standard-cell GDS (default: the kit's sg13g2_stdcell.gds)")
    parser.add_argument("--lef", help="standard-cell LEF (default: the kit's sg13g2_stdcell.lef)")
    parser.add_argument("--site-lef", default=str(TEMPLATE_DIR / "site.lef"), help="output double-height SITE LEF")
    parser.add_argument("--diffusion-cell", default=DEFAULT_CELL, help="cell whose diffusion rows are measured")
    parser.add_argument("--out", default=str(TEMPLATE_DIR / "rules.toml"), help="output TOML")
    arguments = parser.parse_args(argv)

    try:
        gds = Path(arguments.gds) if arguments.gds else kit_path(DEFAULT_GDS)
        lef = Path(arguments.lef) if arguments.lef else kit_path(DEFAULT_LEF)
        result = measure_library(gds, lef, arguments.diffusion_cell)
        Path(arguments.out).write_text(format_rules(result), encoding="ascii")
        Path(arguments.site_lef).write_text(format_site(result), encoding="ascii")
    except (MeasureError, OSError) as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        return 1

    excluded = sum(len(names) for names in result["excluded"].values())
    print(f"measure.py: {result['cells']} cells measured, {excluded} excluded, wrote {arguments.out}")
    for rule, names in result["excluded"].items():
        print(f"  excluded by {rule}: {len(names)} ({', '.join(names)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

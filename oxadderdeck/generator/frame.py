# ----------------------------------------------------------------------
# frame.py  cell grid from the rule table and template
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from . import BuildError

DBU = 1000          # database units per um
GRID = 5            # manufacturing grid in dbu
CONTACTS = 2        # contacts on each diffusion slot
HEIGHTS = ("double", "single")


def dbu(value):
    return int(round(value * DBU))


def up(value):
    """dbu, rounded up to the manufacturing grid."""
    return int(math.ceil(round(value * DBU, 3) / GRID) * GRID)


@dataclass
class Half:
    """Rows of one half, in cell coordinates."""
    diffusion: dict             # kind -> (y0, y1) of the widest Activ of the row
    contacts: dict              # kind -> contact centres
    gates: list                 # rows that can hold a gate contact
    rows: list                  # routing rows from its own rail inwards
    stripes: dict = field(default_factory=dict)     # kind -> (y0, y1) of the Metal1 on a slot
    places: dict = field(default_factory=dict)      # kind -> contact rows of the widest possible slot


@dataclass
class Frame:
    rules: dict                 # rule table values, um
    template: dict              # rules.toml
    columns: int                # gate columns a half
    widths: dict                # kind -> widest device width, um
    names: dict = None          # kind -> name of the widest device, for messages
    kind: str = "double"        # cell height, double or single
    halves: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)        # every routing row, (y, kind, half)

    def __post_init__(self):
        r, t = self.rules, self.template
        if self.kind not in HEIGHTS:
            raise BuildError(f"frame: height {self.kind!r} is neither {' nor '.join(HEIGHTS)}")

        # Metal1 may run on every column, over gates and diffusion slots alike
        self.half_pitch = max(up(r["Gat_a"] / 2 + r["Cnt_f"] + r["Cnt_a"] / 2), up(r["M1_a"] + r["M1_b"]))
        self.activ_end = up(r["Cnt_a"] / 2 + r["Cnt_c"])
        if 2 * (self.half_pitch - self.activ_end) < dbu(r["Act_b"]):
            raise BuildError("frame: an empty column does not separate two diffusions (Act.b)")
        if self.half_pitch + self.activ_end - dbu(r["Gat_a"] / 2) < dbu(r.get("Act_c", 0)):
            raise BuildError("frame: diffusion end too short (Act.c)")
        if self.half_pitch - self.activ_end - dbu(r["Gat_a"] / 2) < dbu(r["Gat_d"]):
            raise BuildError("frame: a step of the diffusion in a slot is too near the next gate (Gat.d)")
        self.activ_margin = up(r["Act_b"] / 2)
        self.x_first = self.activ_margin + self.activ_end
        self.site_width = dbu(t["site"]["width"])
        span = 2 * self.x_first + 2 * self.columns * self.half_pitch
        self.width = -(-span // self.site_width) * self.site_width
        self.single = dbu(t["site"]["height"])
        if dbu(t["double_height"]["height"]) != 2 * self.single:
            raise BuildError("frame: double height is not twice the site height")
        self.height = 2 * self.single if self.kind == "double" else self.single
        count = (self.width - 2 * self.x_first) // self.half_pitch + 1
        self.xs = [self.x_first + k * self.half_pitch for k in range(count)]
        pitch = dbu(t["pin_tracks"]["x_pitch"])
        offset = dbu(t["pin_tracks"]["x_offset"])
        self.pin_xs = [x for x in range(offset, self.width + 1, pitch) if 0 < x < self.width]
        self.rail_width = dbu(t["rail"]["width"])

        lower = self._lower_half()
        self.halves[0] = lower
        if self.kind == "single":
            self.rows = [(0, "rail", 0)] + [(y, "track", 0) for y in lower.rows] + [(self.single, "rail", 0)]
            return
        self.halves[1] = Half({k: (self.height - b, self.height - a) for k, (a, b) in lower.diffusion.items()},
                              {k: [self.height - y for y in v] for k, v in lower.contacts.items()},
                              [self.height - y for y in lower.gates],
                              [self.height - y for y in lower.rows],
                              {k: (self.height - b, self.height - a) for k, (a, b) in lower.stripes.items()},
                              {k: [self.height - y for y in v] for k, v in lower.places.items()})
        self.rows = [(0, "rail", 0)]
        self.rows += [(y, "track", 0) for y in lower.rows]
        self.rows += [(self.single, "rail", None)]
        self.rows += [(y, "track", 1) for y in reversed(self.halves[1].rows)]
        self.rows += [(self.height, "rail", 1)]

    def _lower_half(self):
        """Diffusion rows against the ties, contacts, and the routing rows of the gap."""
        r, t = self.rules, self.template
        contact, space = dbu(r["Cnt_a"]), dbu(r["Cnt_b"])
        enclosure = dbu(r["Cnt_c"])
        tie_top = dbu(t["tie"]["substrate_activ"][1])
        tie_implant = dbu(t["tie"]["substrate_psd"][1])
        well_bottom = dbu(t["tie"]["well_activ"][0])
        psd = [dbu(v) for v in t["psd"]["boundary"]]
        endcap_poly = dbu(r["Gat_c"])
        tie_contact = contact // 2 + dbu(r["Cnt_f"]) + endcap_poly
        m1_width, m1_space = dbu(r["M1_a"]), dbu(r["M1_b"])
        endcap = dbu(r["M1_c1"])
        rail = dbu(t["rail"]["width"]) // 2
        step = contact + space

        # diffusion rows as near the ties as the gate end caps and implant edges allow
        n0 = max(tie_top + dbu(r["Act_b"]), tie_implant + dbu(r["pSD_j"]),
                 tie_top + dbu(r["Gat_d"]) + endcap_poly, tie_contact)
        p1 = min(well_bottom - dbu(r["Act_b"]), psd[1] - dbu(r["pSD_i"]),
                 well_bottom - dbu(r["Gat_d"]) - endcap_poly, self.single - tie_contact)
        n0, p1 = -(-n0 // GRID) * GRID, p1 // GRID * GRID
        self.anchors = {"n": n0, "p": p1}

        # a slot narrower than one contact gets its Activ widened to hold one
        first = max(n0 + enclosure + contact // 2, rail + m1_space + endcap + contact // 2)
        last = min(p1 - enclosure - contact // 2, self.single - rail - m1_space - endcap - contact // 2)
        self.holding = {"n": first + contact // 2 + enclosure - n0, "p": p1 - (last - contact // 2 - enclosure)}
        n1 = n0 + max(dbu(self.widths["n"]), self.holding["n"])
        p0 = p1 - max(dbu(self.widths["p"]), self.holding["p"])

        # well and implant edges, the first rule that fails for each kind
        nwell = dbu(t["nwell"]["boundary"][0])
        limits = {"p": [(p0 - nwell, "NW_c", "well", "inside the well"),
                        (p0 - psd[0], "pSD_i", "implant", "inside the pSD")],
                  "n": [(nwell - n1, "NW_d", "well", "from the well"),
                        (psd[0] - n1, "pSD_j", "implant", "from the pSD")]}
        problems = []
        for kind, checks in limits.items():
            for distance, rule, edge, where in checks:
                if distance < dbu(r[rule]):
                    problems.append(f"the {'PMOS' if kind == 'p' else 'NMOS'} row is too wide for the {edge} "
                                    f"({rule.replace('_', '.')} {r[rule]} um): {self._widest(kind)} ends "
                                    f"{distance / DBU:.3f} um {where}")
                    break
        if problems:
            raise BuildError("frame: " + "; ".join(problems))

        # contact rows and stripes
        # A narrower row holds fewer contacts on the same rows and stripe. The stripe is at least
        # M1.d long, because a Via1 can land on it with no other Metal1 joined.
        n_places = [first + k * step for k in range(CONTACTS)]
        p_places = [last - k * step for k in range(CONTACTS)][::-1]
        n_contacts = [y for y in n_places if y + contact // 2 + enclosure <= n1]
        p_contacts = [y for y in p_places if y - contact // 2 - enclosure >= p0]
        if not n_contacts or not p_contacts:
            raise BuildError("frame: a diffusion row holds no contact")
        least = up(r["M1_d"] / r["Cnt_a"])
        n_stripe = [n_places[0] - contact // 2 - endcap, n_places[-1] + contact // 2 + endcap]
        n_stripe[1] = max(n_stripe[1], n_stripe[0] + least)
        p_stripe = [p_places[0] - contact // 2 - endcap, p_places[-1] + contact // 2 + endcap]
        p_stripe[0] = min(p_stripe[0], p_stripe[1] - least)

        # rows of the gap, far enough apart that a gate contact pad blocks neither neighbour
        low = n_stripe[1] + m1_space + m1_width // 2
        high = p_stripe[0] - m1_space - m1_width // 2
        pitch = up((contact / 1000 + 2 * r["M1_c1"]) / 2 + r["M1_b"] + r["M1_a"] / 2)
        gap = list(range(low, high + 1, pitch))
        if not gap:
            raise BuildError("frame: no routing row fits between the diffusion rows")

        # a gate contact keeps Cnt.e and its pad Gat.d from the widest Activ of each row
        clear = contact // 2 + max(dbu(r["Cnt_e"]), dbu(r["Cnt_d"]) + dbu(r["Gat_d"]))
        above_n = [y for y in gap if n1 + clear <= y]
        below_p = [y for y in gap if y <= p0 - clear]
        gates = [y for y in above_n if y in below_p]
        if not gates:
            blamed = [self._widest(k) for k, rows in (("n", above_n), ("p", below_p)) if not rows]
            blamed = blamed or [self._widest("n"), self._widest("p")]
            raise BuildError(f"frame: no routing row between the diffusion rows holds a gate contact "
                             f"(Cnt.e {r['Cnt_e']} um, Gat.d {r['Gat_d']} um): {' with '.join(blamed)} "
                             f"leaves room for the row from {(n1 + clear) / DBU:.3f} to {(p0 - clear) / DBU:.3f} um "
                             f"only, and the gap has rows at {', '.join(f'{y / DBU:.3f}' for y in gap)} um")
        rows = n_places + gap + p_places
        return Half({"n": (n0, n1), "p": (p0, p1)}, {"n": n_contacts, "p": p_contacts}, gates, rows,
                    {"n": tuple(n_stripe), "p": tuple(p_stripe)}, {"n": n_places, "p": p_places})

    def _widest(self, kind):
        label = {"n": "NMOS", "p": "PMOS"}[kind]
        name = (self.names or {}).get(kind)
        return f"{name or 'the widest ' + label} (W {round(self.widths[kind], 4)} um)"

    # ------------------------------------------------------------------
    # per-device diffusion
    # ------------------------------------------------------------------
    def activ(self, half, kind, width):
        """Activ rows of a diffusion width (dbu), anchored at the tie side of its row."""
        if kind == "n":
            y0, y1 = self.anchors["n"], self.anchors["n"] + width
        else:
            y0, y1 = self.anchors["p"] - width, self.anchors["p"]
        return (y0, y1) if half == 0 else (self.height - y1, self.height - y0)

    def slot_contacts(self, half, kind, width):
        """Contact centres of a slot whose widest neighbour is width (dbu) wide, and the Activ
        width that holds them: at least one contact, so a narrow slot is widened."""
        width = max(width, self.holding[kind])
        contact = dbu(self.rules["Cnt_a"]) // 2 + dbu(self.rules["Cnt_c"])
        y0, y1 = self.activ(half, kind, width)
        return [y for y in self.halves[half].places[kind] if y0 <= y - contact and y + contact <= y1], width

    def slot_x(self, index):
        """Diffusion slot left of gate column index."""
        return self.xs[2 * index]

    def gate_x(self, index):
        return self.xs[2 * index + 1]

    def half_of(self, y):
        return 0 if self.kind == "single" or y < self.height // 2 else 1


def width_limit(rules, template, kind, height="double"):
    """Widest device of one kind (um) that the frame holds, stepped on the grid from the kit's
    least width with the other kind at its least."""
    from ..kit import minimum_widths

    least = minimum_widths()
    label = {"n": "NMOS", "p": "PMOS"}[kind]
    start = dbu(least[kind])
    widest = None
    for width in range(start, start + dbu(template["site"]["height"]) + GRID, GRID):
        widths = dict(least, **{kind: width / DBU})
        try:
            Frame(rules, template, 1, widths, None, height)
        except BuildError:
            break
        widest = width
    else:
        raise BuildError(f"frame: the {label} width limit lies beyond the site height")
    if widest is None:
        raise BuildError(f"frame: no {label} width from {least[kind]} um fits")
    return widest / DBU

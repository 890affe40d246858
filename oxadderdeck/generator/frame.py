# ----------------------------------------------------------------------
# frame.py  cell grid from the rule table and template
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from . import BuildError

DBU = 1000          # database units per um
GRID = 5            # manufacturing grid in dbu
CONTACTS = 2        # contacts on each diffusion slot


def dbu(value):
    return int(round(value * DBU))


def up(value):
    """dbu, rounded up to the manufacturing grid."""
    return int(math.ceil(round(value * DBU, 3) / GRID) * GRID)


@dataclass
class Half:
    """Rows of one half, in cell coordinates."""
    diffusion: dict             # kind -> (y0, y1)
    contacts: dict              # kind -> contact centres
    gates: list                 # rows that can hold a gate contact
    rows: list                  # routing rows from its own rail inwards


@dataclass
class Frame:
    rules: dict                 # rule table values, um
    template: dict              # rules.toml
    columns: int                # gate columns a half
    widths: dict                # kind -> device width, um
    halves: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)        # every routing row, (y, kind, half)

    def __post_init__(self):
        r, t = self.rules, self.template
        contact = dbu(r["Cnt_a"])

        # Metal1 may run on every column, over gates and diffusion slots alike
        self.half_pitch = max(up(r["Gat_a"] / 2 + r["Cnt_f"] + r["Cnt_a"] / 2), up(r["M1_a"] + r["M1_b"]))
        self.activ_end = up(r["Cnt_a"] / 2 + r["Cnt_c"])
        if 2 * (self.half_pitch - self.activ_end) < dbu(r["Act_b"]):
            raise BuildError("frame: an empty column does not separate two diffusions (Act.b)")
        if self.half_pitch + self.activ_end - dbu(r["Gat_a"] / 2) < dbu(r.get("Act_c", 0)):
            raise BuildError("frame: diffusion end too short (Act.c)")
        self.activ_margin = up(r["Act_b"] / 2)
        self.x_first = self.activ_margin + self.activ_end
        self.site_width = dbu(t["site"]["width"])
        span = 2 * self.x_first + 2 * self.columns * self.half_pitch
        self.width = -(-span // self.site_width) * self.site_width
        self.height = dbu(t["double_height"]["height"])
        self.single = dbu(t["site"]["height"])
        if self.height != 2 * self.single:
            raise BuildError("frame: double height is not twice the site height")
        count = (self.width - 2 * self.x_first) // self.half_pitch + 1
        self.xs = [self.x_first + k * self.half_pitch for k in range(count)]
        pitch = dbu(t["pin_tracks"]["x_pitch"])
        offset = dbu(t["pin_tracks"]["x_offset"])
        self.pin_xs = [x for x in range(offset, self.width + 1, pitch) if 0 < x < self.width]
        self.rail_width = dbu(t["rail"]["width"])

        lower = self._lower_half()
        self.halves[0] = lower
        self.halves[1] = Half({k: (self.height - b, self.height - a) for k, (a, b) in lower.diffusion.items()},
                              {k: [self.height - y for y in v] for k, v in lower.contacts.items()},
                              [self.height - y for y in lower.gates],
                              [self.height - y for y in lower.rows])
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
        psd_top = dbu(t["psd"]["boundary"][1])
        endcap_poly = dbu(r["Gat_c"])
        tie_contact = contact // 2 + dbu(r["Cnt_f"]) + endcap_poly

        # diffusion rows as near the ties as the gate end caps and implant edges allow
        n0 = max(tie_top + dbu(r["Act_b"]), tie_implant + dbu(r["pSD_j"]),
                 tie_top + dbu(r["Gat_d"]) + endcap_poly, tie_contact)
        p1 = min(well_bottom - dbu(r["Act_b"]), psd_top - dbu(r["pSD_i"]),
                 well_bottom - dbu(r["Gat_d"]) - endcap_poly, self.single - tie_contact)
        n0, p1 = -(-n0 // GRID) * GRID, p1 // GRID * GRID
        n1 = n0 + dbu(self.widths["n"])
        p0 = p1 - dbu(self.widths["p"])
        nwell = dbu(t["nwell"]["boundary"][0])
        if p0 < nwell + dbu(r["NW_c"]):
            raise BuildError("frame: the PMOS row is too wide for the well (NW.c)")
        if n1 > nwell - dbu(r["NW_d"]):
            raise BuildError("frame: the NMOS row is too wide for the well (NW.d)")

        m1_width, m1_space = dbu(r["M1_a"]), dbu(r["M1_b"])
        endcap = dbu(r["M1_c1"])
        rail = dbu(t["rail"]["width"]) // 2
        step = contact + space
        first = max(n0 + enclosure + contact // 2, rail + m1_space + endcap + contact // 2)
        n_contacts = list(range(first, n1 - enclosure - contact // 2 + 1, step))[:CONTACTS]
        last = min(p1 - enclosure - contact // 2, self.single - rail - m1_space - endcap - contact // 2)
        p_contacts = list(range(last, p0 + enclosure + contact // 2 - 1, -step))[:CONTACTS][::-1]
        if not n_contacts or not p_contacts:
            raise BuildError("frame: a diffusion row holds no contact")

        # rows of the gap, far enough apart that a gate contact pad blocks neither neighbour
        low = max(n_contacts) + contact // 2 + endcap + m1_space + m1_width // 2
        high = min(p_contacts) - contact // 2 - endcap - m1_space - m1_width // 2
        pitch = up((contact / 1000 + 2 * r["M1_c1"]) / 2 + r["M1_b"] + r["M1_a"] / 2)
        gap = list(range(low, high + 1, pitch))
        if not gap:
            raise BuildError("frame: no routing row fits between the diffusion rows")
        clear = contact // 2 + dbu(r["Cnt_e"])
        pad = contact // 2 + dbu(r["Cnt_d"])
        gates = [y for y in gap if n1 + max(clear, pad + dbu(r["Gat_d"])) <= y
                 and y <= p0 - max(clear, pad + dbu(r["Gat_d"]))]
        if not gates:
            raise BuildError("frame: no routing row between the diffusion rows holds a gate contact")
        rows = n_contacts + gap + p_contacts
        return Half({"n": (n0, n1), "p": (p0, p1)}, {"n": n_contacts, "p": p_contacts}, gates, rows)

    def slot_x(self, index):
        """Diffusion slot left of gate column index."""
        return self.xs[2 * index]

    def gate_x(self, index):
        return self.xs[2 * index + 1]

    def half_of(self, y):
        return 0 if y < self.height // 2 else 1

# ----------------------------------------------------------------------
# cellplan.py  device shapes and fixed terminals of a placed cell
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

from . import BuildError
from .frame import dbu

@dataclass(frozen=True)
class Terminal:
    net: str
    box: tuple          # Metal1, dbu
    kind: str           # diffusion, gate or rail
    half: object        # 0, 1 or None for the middle rail


@dataclass(frozen=True)
class GateSite:
    net: str
    half: int
    index: int
    x: int
    rows: tuple         # rows that can hold its contact
    span: tuple         # poly extent over its devices, endcaps included


@dataclass
class CellPlan:
    shapes: dict = field(default_factory=dict)       # layer name -> list of boxes
    terminals: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    labels: list = field(default_factory=list)       # (net, x, y) on rails

    def add(self, layer, box):
        x0, y0, x1, y1 = box
        if x0 >= x1 or y0 >= y1:
            raise BuildError(f"cell plan: empty {layer} shape {box}")
        self.shapes.setdefault(layer, []).append(box)


def slot_nets(placement):
    """Net of every diffusion slot, by (half, kind, slot)."""
    slots = {}
    for (half, kind), row in placement.rows.items():
        for index in range(placement.columns + 1):
            left, right = placement.slot_net(half, kind, index)
            if left and right and left != right:
                raise BuildError(f"placement: slot {index} of {kind} row {half} joins {left} and {right}")
            if left or right:
                slots[half, kind, index] = left or right
    return slots


def plan_cell(cell, placement, frame):
    r, t = frame.rules, frame.template
    plan = CellPlan()
    contact = dbu(r["Cnt_a"])
    half_contact = contact // 2
    stripe_half = half_contact
    if len({d.length for d in cell.devices}) != 1:
        raise BuildError(f"{cell.name}: cell plan: devices of more than one length")
    endcap = dbu(r["Gat_c"])

    # occurrences decide which diffusion slots are contacted
    slots = slot_nets(placement)
    count = {}
    for net in slots.values():
        count[net] = count.get(net, 0) + 1
    gates = {}
    for (half, kind), row in placement.rows.items():
        for index, slot in enumerate(row):
            if slot:
                if (half, index) in gates and gates[half, index] != slot.device.gate:
                    raise BuildError(f"{cell.name}: cell plan: column {index} of half {half} has two gate nets")
                gates[half, index] = slot.device.gate
    gate_nets = set(gates.values())

    for (half, kind), row in sorted(placement.rows.items()):
        widths = [dbu(slot.device.width) if slot else 0 for slot in row]

        # one Activ box a device
        # Unequal neighbours overlap in their shared slot, so the merged Activ steps there, at
        # activ_end from the slot centre, which keeps Cnt.c to its contacts and Gat.d to the
        # narrower gate.
        for index, slot in enumerate(row):
            if slot:
                y0, y1 = frame.activ(half, kind, widths[index])
                plan.add("Activ", (frame.slot_x(index) - frame.activ_end, y0,
                                   frame.slot_x(index + 1) + frame.activ_end, y1))

        # contacts and stripes
        for index in range(placement.columns + 1):
            net = slots.get((half, kind, index))
            if not net:
                continue
            if count[net] == 1 and net not in gate_nets and net not in cell.ports:
                continue
            x = frame.slot_x(index)
            widest = max(widths[i] for i in (index - 1, index) if 0 <= i < placement.columns)
            centres, held = frame.slot_contacts(half, kind, widest)
            if held > widest:
                y0, y1 = frame.activ(half, kind, held)
                plan.add("Activ", (x - frame.activ_end, y0, x + frame.activ_end, y1))
            for y in centres:
                plan.add("Cont", (x - half_contact, y - half_contact, x + half_contact, y + half_contact))
            y0, y1 = frame.halves[half].stripes[kind]
            box = (x - stripe_half, y0, x + stripe_half, y1)
            plan.add("Metal1", box)
            plan.terminals.append(Terminal(net, box, "diffusion", half))

    # gate columns; the contact row is chosen by the wiring
    for (half, index), net in sorted(gates.items()):
        ends = []
        for kind in "np":
            slot = placement.rows[half, kind][index]
            if slot:
                d0, d1 = frame.activ(half, kind, dbu(slot.device.width))
                ends += [d0 - endcap, d1 + endcap]
        plan.gates.append(GateSite(net, half, index, frame.gate_x(index),
                                   tuple(frame.halves[half].gates), (min(ends), max(ends))))

    _template(plan, frame)
    return plan


def _template(plan, frame):
    """Rails, ties, wells and implants of the double- or single-height template."""
    r, t = frame.rules, frame.template
    width, height = frame.width, frame.height
    single = frame.single
    rail = frame.rail_width // 2
    contact = dbu(r["Cnt_a"])
    site = frame.site_width
    nwell_over = max(dbu(r["NW_c"]) - frame.activ_margin, dbu(r["NW_e"]))
    psd_over = max(dbu(r["pSD_c"]) - frame.activ_margin, dbu(r["pSD_c1"]))
    if frame.kind == "single":
        rails = ((0, "VSS", 0), (single, "VDD", 0))
        bottoms = ((0, 1),)
    else:
        rails = ((0, "VSS", 0), (single, "VDD", None), (height, "VSS", 1))
        bottoms = ((0, 1), (height, -1))

    for y, net, half in rails:
        box = (0, y - rail, width, y + rail)
        plan.add("Metal1", box)
        plan.terminals.append(Terminal(net, box, "rail", half))
        plan.labels.append((net, width // 2, y))
        for x in range(site // 2, width, site):
            plan.add("Cont", (x - contact // 2, y - contact // 2, x + contact // 2, y + contact // 2))

    sub = [dbu(v) for v in t["tie"]["substrate_activ"]]
    sub_psd = [dbu(v) for v in t["tie"]["substrate_psd"]]
    well = [dbu(v) - single for v in t["tie"]["well_activ"]]
    for base, sign in bottoms:
        lo, hi = sorted((base + sign * sub[0], base + sign * sub[1]))
        plan.add("Activ", (0, lo, width, hi))
        lo, hi = sorted((base + sign * sub_psd[0], base + sign * sub_psd[1]))
        plan.add("pSD", (-psd_over, lo, width + psd_over, hi))
    plan.add("Activ", (0, single + well[0], width, single + well[1]))

    # the single-height well reaches past the VDD rail as the kit's does, and the
    # double-height one is its lower half joined to its mirror image
    nwell = [dbu(v) for v in t["nwell"]["boundary"]]
    top = nwell[1] if frame.kind == "single" else height - nwell[0]
    plan.add("NWell", (-nwell_over, nwell[0], width + nwell_over, top))
    psd = [dbu(v) for v in t["psd"]["boundary"]]
    plan.add("pSD", (-psd_over, psd[0], width + psd_over, psd[1]))
    if frame.kind == "double":
        plan.add("pSD", (-psd_over, height - psd[1], width + psd_over, height - psd[0]))
    plan.add("prBoundary", (0, 0, width, height))

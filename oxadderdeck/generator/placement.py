# ----------------------------------------------------------------------
# placement.py  device rows as a CP-SAT model
# ----------------------------------------------------------------------

from dataclasses import dataclass

from ortools.sat.python import cp_model

from . import BuildError

SUPPLIES = ("VDD", "VSS")

@dataclass(frozen=True)
class Slot:
    device: object      # netlist.Device
    flipped: bool       # False: source on the left

    @property
    def left(self):
        return self.device.drain if self.flipped else self.device.source

    @property
    def right(self):
        return self.device.source if self.flipped else self.device.drain


@dataclass
class Placement:
    columns: int                # gate columns in each half
    rows: dict                  # (half, kind) -> list of Slot or None, one per column
    breaks: int
    singles: int
    crossing: int
    conflicts: int
    branches: int

    def slot_net(self, half, kind, index):
        """Net of the diffusion slot left of column index (index == columns: right end)."""
        row = self.rows[(half, kind)]
        left = row[index - 1] if index > 0 else None
        right = row[index] if index < self.columns else None
        return (left.right if left else None), (right.left if right else None)


def place(cell, settings, seed=1, conflict_limit=200_000, halves=(0, 1)):
    devices = {kind: [d for d in cell.devices if d.kind == kind] for kind in "np"}
    # A double-height row has room to spare in its other half. A single-height one may need a
    # free column between every two devices to break its diffusion, or a column of its own for
    # every device whose gate net no device of the other kind shares.
    most = max(len(devices["n"]), len(devices["p"]))
    columns = settings.get("columns") or (most if len(halves) > 1 else
                                          max(2 * most - 1, len(devices["n"]) + len(devices["p"])))
    fixed_half = settings.get("half", {})
    for name, half in fixed_half.items():
        if name not in {d.name for d in cell.devices}:
            raise BuildError(f"{cell.name}: placement: settings name unknown device {name}")
        if half not in halves:
            raise BuildError(f"{cell.name}: placement: settings put {name} in half {half}, and the cell "
                             f"has {' and '.join(str(h) for h in halves)}")

    model = cp_model.CpModel()
    x = {}
    for kind in "np":
        for device in devices[kind]:
            for h in halves:
                for c in range(columns):
                    x[device.name, h, c] = model.NewBoolVar(f"x_{device.name}_{h}_{c}")
            model.AddExactlyOne(x[device.name, h, c] for h in halves for c in range(columns))
            if device.name in fixed_half:
                model.Add(sum(x[device.name, fixed_half[device.name], c] for c in range(columns)) == 1)
    flip = {d.name: model.NewBoolVar(f"flip_{d.name}") for d in cell.devices}

    # row occupancy
    occupied = {}
    for kind in "np":
        for h in halves:
            for c in range(columns):
                var = model.NewBoolVar(f"occ_{kind}_{h}_{c}")
                model.Add(sum(x[d.name, h, c] for d in devices[kind]) == var)
                occupied[kind, h, c] = var

    # one gate net per column
    for a in devices["n"]:
        for b in devices["p"]:
            if a.gate != b.gate:
                for h in halves:
                    for c in range(columns):
                        model.AddBoolOr([x[a.name, h, c].Not(), x[b.name, h, c].Not()])

    # shared diffusion between neighbours
    for kind in "np":
        for a in devices[kind]:
            for b in devices[kind]:
                if a is b:
                    continue
                combos = []
                for fa in (False, True):
                    for fb in (False, True):
                        if Slot(a, fa).right == Slot(b, fb).left:
                            combo = model.NewBoolVar(f"ok_{a.name}_{b.name}_{int(fa)}{int(fb)}")
                            model.AddImplication(combo, flip[a.name] if fa else flip[a.name].Not())
                            model.AddImplication(combo, flip[b.name] if fb else flip[b.name].Not())
                            combos.append(combo)
                for h in halves:
                    for c in range(columns - 1):
                        model.AddBoolOr([x[a.name, h, c].Not(), x[b.name, h, c + 1].Not()] + combos)

    # diffusion breaks; each island is a trail of the row's diffusion graph
    starts, nonempty, row_starts = [], [], {}
    for kind in "np":
        for h in halves:
            any_var = model.NewBoolVar(f"any_{kind}_{h}")
            model.AddMaxEquality(any_var, [occupied[kind, h, c] for c in range(columns)])
            nonempty.append(any_var)
            row = []
            for c in range(columns):
                start = model.NewBoolVar(f"start_{kind}_{h}_{c}")
                if c == 0:
                    model.Add(start == occupied[kind, h, c])
                else:
                    model.AddBoolAnd([occupied[kind, h, c], occupied[kind, h, c - 1].Not()]).OnlyEnforceIf(start)
                    model.AddBoolOr([occupied[kind, h, c].Not(), occupied[kind, h, c - 1]]).OnlyEnforceIf(start.Not())
                row.append(start)
            row_starts[kind, h] = row
            starts += row
        model.Add(sum(sum(row_starts[kind, h]) for h in halves) >= minimum_trails(devices[kind]))
    breaks = sum(starts) - sum(nonempty)

    # columns with one device, and width
    singles, used_columns = [], []
    width = model.NewIntVar(1, columns, "width")
    for h in halves:
        for c in range(columns):
            n, p = occupied["n", h, c], occupied["p", h, c]
            used = model.NewBoolVar(f"used_{h}_{c}")
            model.AddMaxEquality(used, [n, p])
            single = model.NewBoolVar(f"single_{h}_{c}")
            model.Add(single == used - 0).OnlyEnforceIf([n.Not()])
            model.Add(single == used - 0).OnlyEnforceIf([p.Not()])
            model.Add(single == 0).OnlyEnforceIf([n, p])
            singles.append(single)
            model.Add(width >= c + 1).OnlyEnforceIf(used)
            if c:
                model.AddImplication(used, used_columns[-1])
            used_columns.append(used)

    # islands need a free column between them
    for kind in "np":
        for h in halves:
            model.Add(width >= sum(occupied[kind, h, c] for c in range(columns))
                      + sum(row_starts[kind, h]) - 1)

    # nets on both halves
    crossing = []
    for net in cell.nets():
        if net in SUPPLIES:
            continue
        touching = [d for d in cell.devices if net in (d.drain, d.gate, d.source)]
        present = []
        for h in halves:
            var = model.NewBoolVar(f"in_{net}_{h}")
            model.AddMaxEquality(var, [x[d.name, h, c] for d in touching for c in range(columns)])
            present.append(var)
        both = model.NewBoolVar(f"both_{net}")
        model.AddMinEquality(both, present)
        crossing.append(both)

    # half-column span of every net in each half
    spans = []
    for net in cell.nets():
        if net in SUPPLIES:
            continue
        touching = [d for d in cell.devices if net in (d.drain, d.gate, d.source)]
        for h in halves:
            low = model.NewIntVar(0, 2 * columns, f"low_{net}_{h}")
            high = model.NewIntVar(0, 2 * columns, f"high_{net}_{h}")
            model.Add(high >= low)
            for d in touching:
                for c in range(columns):
                    places = []
                    if d.gate == net:
                        places.append((2 * c + 1, None))
                    if d.source == net:
                        places += [(2 * c, flip[d.name].Not()), (2 * c + 2, flip[d.name])]
                    if d.drain == net:
                        places += [(2 * c + 2, flip[d.name].Not()), (2 * c, flip[d.name])]
                    for position, condition in places:
                        literals = [x[d.name, h, c]] + ([condition] if condition is not None else [])
                        model.Add(low <= position).OnlyEnforceIf(literals)
                        model.Add(high >= position).OnlyEnforceIf(literals)
            spans.append(high - low)

    # the first device goes to the lower half
    first = cell.devices[0]
    if first.name not in fixed_half:
        model.Add(sum(x[first.name, 0, c] for c in range(columns)) == 1)

    named = {"width": width, "breaks": breaks, "singles": sum(singles), "crossing": sum(crossing),
             "wirelength": sum(spans)}
    order = settings.get("order", ["width", "crossing", "wirelength", "breaks", "singles"])
    if len(halves) == 1:
        order = [name for name in order if name != "crossing"]
    terms = [(name, named[name]) for name in order]
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    conflicts = branches = 0
    for label, term in terms:
        model.Minimize(term)
        solver.parameters.max_number_of_conflicts = max(conflict_limit - conflicts, 1)
        status = solver.Solve(model)
        conflicts += solver.NumConflicts()
        branches += solver.NumBranches()
        if status == cp_model.INFEASIBLE:
            raise BuildError(f"{cell.name}: placement: infeasible with {columns} columns"
                             f"{' a half' if len(halves) > 1 else ''}")
        if status != cp_model.OPTIMAL:
            raise BuildError(f"{cell.name}: placement: {label} not proved least within "
                             f"{conflict_limit} conflicts (status {solver.StatusName(status)})")
        best = int(solver.ObjectiveValue())
        model.ClearHints()
        for var in list(x.values()) + list(flip.values()):
            model.AddHint(var, solver.Value(var))
        model.Add(term <= best)

    ncols = int(solver.Value(width))
    rows = {}
    for kind in "np":
        for h in halves:
            row = [None] * ncols
            for device in devices[kind]:
                for c in range(columns):
                    if solver.Value(x[device.name, h, c]):
                        row[c] = Slot(device, bool(solver.Value(flip[device.name])))
            rows[h, kind] = row
    return Placement(ncols, rows, int(solver.Value(breaks)), int(sum(solver.Value(s) for s in singles)),
                     int(sum(solver.Value(v) for v in crossing)) if len(halves) > 1 else 0,
                     conflicts, branches)


def minimum_trails(devices):
    """Least number of trails that cover the diffusion graph (nets as vertices, devices as edges)."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    degree = {}
    for device in devices:
        for net in device.diffusion:
            degree[net] = degree.get(net, 0) + 1
        parent[find(device.drain)] = find(device.source)
    components = {}
    for net, count in degree.items():
        components.setdefault(find(net), []).append(count % 2)
    return sum(max(1, sum(odd) // 2) for odd in components.values())

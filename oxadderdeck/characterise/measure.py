# ----------------------------------------------------------------------
# measure.py  arc, capacitance and leakage runs and their figures
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

from . import CharacteriseError
from .bench import Point, Run, charge_name, load_current, operating_points, source_name
from .logic import arcs_of, bits, side_states
from .waveform import read_wrdata

NS, PF = 1e-9, 1e-12


@dataclass
class ArcTables:
    arc: object
    tables: dict = field(default_factory=dict)      # cell_rise, rise_transition, rise_power, ...


@dataclass
class CellResult:
    spec: object
    corner: object
    arcs: list                      # ArcTables, in the order of logic.arcs_of
    capacitance: dict               # pin: {"rise", "fall", "side_rise", "side_fall", ...}
    static_current: dict            # pin: {(side bits, edge): uA into the pin}
    leakage: dict                   # state bits: figures


def ramp(slew_ns, settings):
    """Full 0 to 100% time of a straight ramp whose 20-80 time is the index slew."""
    low = settings["thresholds"]["slew_low_pct"] / 100
    high = settings["thresholds"]["slew_high_pct"] / 100
    return slew_ns * NS / (high - low)


def edge(vdd, lead, full, rising):
    """One straight ramp from a rail after the lead time."""
    first, last = (0.0, vdd) if rising else (vdd, 0.0)
    return [(0.0, first), (lead, first), (lead + full, last)]


def side_label(side):
    return "_".join(f"{name}{value}" for name, value in side)


def saved_vectors(spec, pin):
    return (f"v({pin.lower()})", *(f"v({output.lower()})" for output in spec.outputs),
            "i(vvdd)", f"i({source_name(pin)})", charge_name("vvdd"), charge_name(source_name(pin)),
            *(load_current(output) for output in spec.outputs))


def switched(spec, pin, side):
    """Outputs that the pin switches in this side state, each with its level at pin = 1."""
    state = dict(side)
    found = {}
    for output, expression in spec.functions.items():
        low, high = expression.value({**state, pin: 0}), expression.value({**state, pin: 1})
        if low != high:
            found[output] = bool(high)
    return found


# ----------------------------------------------------------------------
# arc runs: every grid point and the capacitance point, each edge from DC
# ----------------------------------------------------------------------

def arc_runs(spec, corner, settings, folder):
    timing, index = settings["timing"], settings["index"]
    lead, step = timing["lead_ns"] * NS, timing["max_step_ps"] * 1e-12
    near = timing["settled_pct"] / 100 * corner.vdd
    hold = settings["leakage"]["hold_ns"] * NS
    runs = []
    for pin in spec.inputs:
        for side in side_states(spec.inputs, pin):
            outputs = switched(spec, pin, side)
            if not outputs:
                raise CharacteriseError(f"{spec.name}: {pin} with {side_label(side) or 'no side input'} "
                                        f"switches no output; input-pin internal power is not "
                                        f"characterised")
            levels = {name: value * corner.vdd for name, value in side}
            points = []
            for i, slew in enumerate(index["slew_ns"]):
                for j, load in enumerate(index["load_pf"]):
                    for rising in (True, False):
                        until = settled(f"v({pin.lower()})", rising, corner.vdd, near)
                        for output, high in outputs.items():
                            until += settled(f"v({output.lower()})", high == rising, corner.vdd, near)
                        until.append(("v(marker)", "gt", 0.5))
                        points.append(Point(
                            f"s{i}l{j}{'r' if rising else 'f'}",
                            {pin: edge(corner.vdd, lead, ramp(slew, settings), rising), **levels},
                            {output: load * PF for output in spec.outputs},
                            stop=timing["limit_ns"] * NS, step=step, until=tuple(until),
                            marker=lead + hold,
                            meta={"slew": i, "load": j, "rising": rising, "lead": lead}))
            points += capacitance_points(spec, corner, settings, pin, levels,
                                         settings["capacitance"]["window_ns"] * NS)
            name = f"{pin}_{side_label(side)}" if side else pin
            title = (f"{spec.name} {pin} rise and fall, {' '.join(f'{n}={v}' for n, v in side)}, "
                     f"{corner.name}")
            runs.append(Run(name, title, spec, corner, folder / spec.name / name, points,
                            timing["options"], saved_vectors(spec, pin), (pin, side)))
    return runs


def capacitance_points(spec, corner, settings, pin, levels, window):
    """A rise and a fall of one pin, each from the operating point and held for the window."""
    capacitance, timing = settings["capacitance"], settings["timing"]
    lead = timing["lead_ns"] * NS
    return [Point(f"cap{'r' if rising else 'f'}",
                  {pin: edge(corner.vdd, lead, ramp(capacitance["slew_ns"], settings), rising),
                   **levels},
                  {output: capacitance["load_pf"] * PF for output in spec.outputs},
                  stop=lead + window, step=timing["max_step_ps"] * 1e-12,
                  meta={"rising": rising, "lead": lead, "window": window})
            for rising in (True, False)]


def settled(vector, high, vdd, near):
    """Stop conditions that hold only within near of the rail, so an overshoot is waited out."""
    rail = vdd if high else 0.0
    return [(vector, "gt", rail - near), (vector, "lt", rail + near)]


def edge_figures(waves, spec, corner, settings, pin, point, outputs, what):
    """Delay, slew and internal energy of one input edge, for each output it switches."""
    thresholds, timing = settings["thresholds"], settings["timing"]
    vdd, rising_input = corner.vdd, point.meta["rising"]
    start, stop = point.meta["lead"], waves.end
    middle = thresholds["delay_pct"] / 100 * vdd
    low = thresholds["slew_low_pct"] / 100 * vdd
    high = thresholds["slew_high_pct"] / 100 * vdd
    near = timing["settled_pct"] / 100 * vdd
    where = f"{what} {pin} {'rise' if rising_input else 'fall'}"

    final = vdd if rising_input else 0.0
    if abs(waves.value_at(f"v({pin.lower()})", stop) - final) > near:
        raise CharacteriseError(f"{where}: the run ended at {stop / NS:.3f} ns, before {pin} "
                                f"reached its rail")
    t_in = waves.last_crossing(f"v({pin.lower()})", middle, rising_input, start, stop, where)
    figures = {}
    for output, rising in outputs.items():
        vector = f"v({output.lower()})"
        target = vdd if rising else 0.0
        distance = abs(waves.value_at(vector, stop) - target)
        if distance > near:
            raise CharacteriseError(f"{where}: {output} is {distance:.3f} V from its rail when the "
                                    f"run ends at {stop / NS:.3f} ns")
        t_out = waves.last_crossing(vector, middle, rising, start, stop, where)
        if rising:
            t_high = waves.last_crossing(vector, high, True, start, stop, where)
            t_low = waves.last_crossing(vector, low, True, start, t_high, where)
            slew = t_high - t_low
        else:
            t_low = waves.last_crossing(vector, low, False, start, stop, where)
            t_high = waves.last_crossing(vector, high, False, start, t_low, where)
            slew = t_low - t_high
        figures[output] = {"delay": (t_out - t_in) / NS, "slew": slew / NS}

    # internal energy, shared among the outputs that switch
    if stop < point.marker * (1 - 1e-9):
        raise CharacteriseError(f"{where}: the run ended at {stop / NS:.3f} ns, inside the energy "
                                f"window that ends at {point.marker / NS:.3f} ns")
    # The window ends exactly at the marker where everything has settled by then, so that
    # runs with other steps integrate over the same time; else it ends with the run, because
    # currents interpolated between time points of a moving node are not accurate.
    end = point.marker
    levels = {f"v({pin.lower()})": final,
              **{f"v({output.lower()})": vdd if rising else 0.0 for output, rising in outputs.items()}}
    if any(abs(waves.value_at(vector, end) - level) > near for vector, level in levels.items()):
        end = stop

    # A load still charging at the end draws supply current that is no static current.
    charged, charging = 0.0, 0.0
    for output, rising in outputs.items():
        if rising:
            swing = waves.value_at(f"v({output.lower()})", end) - waves.value_at(f"v({output.lower()})", start)
            charged += point.loads[output] * vdd * swing
            charging += waves.value_at(load_current(output), end)
    supplied = -vdd * waves.charge(charge_name("vvdd"), start, end)
    static = vdd * (-waves.value_at("i(vvdd)", end) - charging)
    internal = (supplied - static * (end - start) - charged) / PF / len(outputs)
    for output in figures:
        figures[output]["energy"] = internal
    return figures


def capacitance_figure(waves, corner, pin, point, what):
    """Charge over swing after the edge, less the static pin current times the window."""
    start, window = point.meta["lead"], point.meta["window"]
    stop = start + window
    source = source_name(pin)
    charge = -waves.charge(charge_name(source), start, stop)
    static = -waves.value_at(f"i({source})", stop)
    swing = corner.vdd if point.meta["rising"] else -corner.vdd
    value = (charge - static * window) / swing / PF
    if value <= 0:
        edge_name = "rise" if point.meta["rising"] else "fall"
        raise CharacteriseError(f"{what} {pin} {edge_name}: pin capacitance {value:.4g} pF "
                                f"is not positive")
    return value, static * 1e6


def measure_arc_run(run, settings):
    spec, corner = run.cell, run.corner
    pin, side = run.key
    outputs = switched(spec, pin, side)
    grid, capacitance = {}, {}
    for point in run.points:
        what = f"{spec.name} {corner.name} {run.name} {point.label}"
        rising = point.meta["rising"]
        edge_name = "rise" if rising else "fall"
        if point.label.startswith("cap"):
            waves = read_wrdata(run.folder / f"{point.label}.txt", what, run.save, until=point.stop)
            value, static = capacitance_figure(waves, corner, pin, point, what)
            capacitance[edge_name], capacitance[f"{edge_name}_static_ua"] = value, static
            continue
        waves = read_wrdata(run.folder / f"{point.label}.txt", what, run.save)
        levels = {output: high == rising for output, high in outputs.items()}
        figures = edge_figures(waves, spec, corner, settings, pin, point, levels, what)
        grid.setdefault((point.meta["slew"], point.meta["load"]), {})[edge_name] = figures
    if set(capacitance) != {"rise", "fall", "rise_static_ua", "fall_static_ua"}:
        raise CharacteriseError(f"{spec.name} {corner.name} {run.name}: no capacitance points")
    return pin, side, outputs, grid, capacitance


def arc_tables(spec, corner, settings, measured):
    """Liberty tables of every arc, from the measured runs of one cell."""
    index = settings["index"]
    size = (len(index["slew_ns"]), len(index["load_pf"]))
    by_key = {(pin, side): (switching, grid) for pin, side, switching, grid, _ in measured}
    results = []
    for arc in arcs_of(spec.inputs, spec.functions):
        switching, grid = by_key[(arc.pin, arc.side)]
        positive = arc.sense == "positive_unate"
        tables = {}
        for output_edge, input_edge in (("rise", "rise" if positive else "fall"),
                                        ("fall", "fall" if positive else "rise")):
            for name, key in ((f"cell_{output_edge}", "delay"), (f"{output_edge}_transition", "slew"),
                              (f"{output_edge}_power", "energy")):
                tables[name] = [[grid[(i, j)][input_edge][arc.output][key] for j in range(size[1])]
                                for i in range(size[0])]
        results.append(ArcTables(arc, tables))
    return results


def pin_capacitance(spec, measured):
    """Worst side state of each pin, for each edge and for both together."""
    capacitance, static = {}, {}
    for pin in spec.inputs:
        rows = [(side, figures) for p, side, _, _, figures in measured if p == pin]
        if not rows:
            raise CharacteriseError(f"{spec.name}: no capacitance run of {pin}")
        entry = {}
        for edge in ("rise", "fall"):
            side, figures = worst(rows, lambda row: row[1][edge])
            entry[edge], entry[f"side_{edge}"] = figures[edge], side_label(side)
        entry["both"] = max(entry["rise"], entry["fall"])
        capacitance[pin] = entry
        static[pin] = {(side_label(side), edge): figures[f"{edge}_static_ua"]
                       for side, figures in rows for edge in ("rise", "fall")}
    return capacitance, static


def worst(rows, key):
    """The row with the greatest key; the first of equal ones."""
    best = None
    for row in rows:
        if best is None or key(row) > key(best):
            best = row
    if best is None:
        raise CharacteriseError("no values to choose the worst from")
    return best


# ----------------------------------------------------------------------
# leakage: every state entered from every other
# ----------------------------------------------------------------------

def entry_sequence(count):
    """A closed walk over count states that takes every ordered pair exactly once."""
    unused = {state: [other for other in range(count) if other != state] for state in range(count)}
    stack, walk = [0], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(unused[state].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


def state_of(inputs, number):
    width = len(inputs)
    return {name: (number >> (width - 1 - k)) & 1 for k, name in enumerate(inputs)}


def sequence_waves(inputs, sequence, hold, edge, vdd):
    """Piecewise-linear input waves of a vector sequence, each vector held for hold seconds and
    entered by a straight edge; an input that never changes is a constant level."""
    waves = {}
    for pin in inputs:
        level = [state_of(inputs, number)[pin] * vdd for number in sequence]
        pairs = [(0.0, level[0])]
        for k in range(1, len(sequence)):
            if level[k] != level[k - 1]:
                pairs += [(k * hold, level[k - 1]), (k * hold + edge, level[k])]
        waves[pin] = pairs if len(pairs) > 1 else level[0]
    return waves


def leakage_run(spec, corner, settings, folder):
    leakage = settings["leakage"]
    hold, full = leakage["hold_ns"] * NS, ramp(leakage["slew_ns"], settings)
    sequence = entry_sequence(2 ** len(spec.inputs))
    waves = sequence_waves(spec.inputs, sequence, hold, full, corner.vdd)
    loads = {output: leakage["load_pf"] * PF for output in spec.outputs}
    points = [Point("sequence", waves, loads, stop=len(sequence) * hold,
                    step=leakage["max_step_ps"] * 1e-12, meta={"sequence": sequence, "hold": hold})]
    for number in range(2 ** len(spec.inputs)):
        state = state_of(spec.inputs, number)
        points.append(Point(f"dc{bits(spec.inputs, state)}",
                            {pin: state[pin] * corner.vdd for pin in spec.inputs}, loads))
    save = ("i(vvdd)", *(f"i({source_name(pin)})" for pin in spec.inputs),
            *(f"v({pin.lower()})" for pin in spec.inputs))
    return Run("leakage", f"{spec.name} state leakage, {corner.name}", spec, corner,
               folder / spec.name / "leakage", points, settings["timing"]["options"], save)


def static_power(vdd, supply_current, pin_currents, state):
    """Power from the supply and from the input drivers; currents as ngspice gives them."""
    from_supply = -vdd * supply_current
    from_inputs = sum(-vdd * current for pin, current in pin_currents.items() if state[pin])
    return from_supply, from_inputs


def measure_leakage(run, log):
    spec, corner = run.cell, run.corner
    point = run.points[0]
    what = f"{spec.name} {corner.name} leakage"
    waves = read_wrdata(run.folder / "sequence.txt", what, run.save, until=point.stop)
    sequence, hold = point.meta["sequence"], point.meta["hold"]

    entries = {}
    for k in range(1, len(sequence)):
        state = state_of(spec.inputs, sequence[k])
        before = bits(spec.inputs, state_of(spec.inputs, sequence[k - 1]))
        t = (k + 1) * hold
        supply = waves.value_at("i(vvdd)", t)
        pins = {pin: waves.value_at(f"i({source_name(pin)})", t) for pin in spec.inputs}
        from_supply, from_inputs = static_power(corner.vdd, supply, pins, state)
        entries.setdefault(bits(spec.inputs, state), []).append({
            "from": before, "power_pw": (from_supply + from_inputs) * 1e12,
            "supply_pw": from_supply * 1e12, "inputs_pw": from_inputs * 1e12,
            "i_vdd_ua": -supply * 1e6,
            "i_pins_ua": {pin: -current * 1e6 for pin, current in pins.items()}})

    operating = operating_points(run, log)
    leakage = {}
    for key, rows in sorted(entries.items()):
        if len(rows) != 2 ** len(spec.inputs) - 1:
            raise CharacteriseError(f"{what}: state {key} entered {len(rows)} times")
        chosen = dict(worst(rows, lambda row: row["power_pw"]))
        state = dict(zip(spec.inputs, map(int, key)))
        currents = operating[f"dc{key}"]
        dc_supply, dc_inputs = static_power(corner.vdd, currents[0],
                                            dict(zip(spec.inputs, currents[1:])), state)
        chosen.update({"dc_power_pw": (dc_supply + dc_inputs) * 1e12,
                       "dc_i_vdd_ua": -currents[0] * 1e6,
                       "all_from": {row["from"]: row["power_pw"] for row in rows}})
        leakage[key] = chosen
    return leakage

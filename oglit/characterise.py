"""Combinational characterisation: windows, side-state screening, tables, pin capacitance."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from oglit import flop as sequential
from oglit import grid, liberty, logic, measure, rows
from oglit.arcdeck import (CAPACITANCE_LOAD_FF, SETTLE, WINDOW_MARGIN, CharacteriseError, arc_step,
                           capacitance_deck, check_arc, check_point, corner_points, drive_search, instance_ports,
                           largest_capacitances, output_edges, pin_capacitance, point_edge, point_response,
                           ramp_time, response_time, response_window, run_grid, side_sources, WindowTooLong)
from oglit.pool import Deck, Job, render

COVER_TOLERANCE = 0.01

# Side states this close to the slowest at a grid corner count as tied there
SCREEN_SHARE = 0.005


@dataclass
class Setup:
    """Everything a deck of one corner needs."""

    corner: object
    models: Path
    netlists: Path
    build: Path
    kit: object
    header: dict
    views: dict = field(default_factory=dict)

    @property
    def process(self):
        return self.corner.process

    @property
    def temperature(self):
        return self.corner.temperature

    @property
    def vdd(self):
        return self.corner.vdd

    def netlist(self, cell):
        path = Path(self.netlists) / f"{cell}.spice"
        if not path.is_file():
            raise CharacteriseError(f"netlist {path} is missing: run make netlists")
        return path.resolve()

    def view(self, cell):
        if cell not in self.views:
            self.views[cell] = self.kit.cell_view(cell)
        return self.views[cell]

    def ports(self, cell):
        return list(self.view(cell).cdl_ports)

    @property
    def thresholds(self):
        header = self.header
        return {
            "delay": header["input_threshold_pct_rise"] / 100,
            "in_rise": header["input_threshold_pct_rise"] / 100,
            "in_fall": header["input_threshold_pct_fall"] / 100,
            "out_rise": header["output_threshold_pct_rise"] / 100,
            "out_fall": header["output_threshold_pct_fall"] / 100,
            "lower_rise": header["slew_lower_threshold_pct_rise"] / 100,
            "upper_rise": header["slew_upper_threshold_pct_rise"] / 100,
            "lower_fall": header["slew_lower_threshold_pct_fall"] / 100,
            "upper_fall": header["slew_upper_threshold_pct_fall"] / 100,
            "derate": header["slew_derate_from_library"],
        }


def arc_deck(params):
    """Arc deck: an input rise and then fall, each followed by the output's response."""
    vdd = params["vdd"]
    th = params["thresholds"]
    window = params["window"]
    half = window / 2
    t1 = 0.02 * window
    t2 = t1 + half
    rise_ramp = ramp_time(params["slew"], th, "rise")
    fall_ramp = ramp_time(params["slew"], th, "fall")
    pin = params["pin"].lower()
    out = params["output"].lower()
    first, second = output_edges(params["sense"])
    levels = {edge: (th[f"lower_{edge}"] * vdd, th[f"upper_{edge}"] * vdd) for edge in ("rise", "fall")}

    def far(edge):
        return (1 - SETTLE) * vdd if edge == "rise" else SETTLE * vdd

    def mid(edge):
        return th[f"out_{edge}"] * vdd

    lines = [
        measure.delay("d1", pin, "rise", th["in_rise"] * vdd, out, first, mid(first)),
        measure.transition("s1", out, first, *levels[first]),
        measure.delay("d2", pin, "fall", th["in_fall"] * vdd, out, second, mid(second), start=t2),
        measure.transition("s2", out, second, *levels[second], start=t2),
        measure.value_at("e1", out, t2),
        measure.value_at("e2", out, 0.999 * window),
        measure.crossing("f1", out, mid(first), "cross", 0, t2),
        measure.crossing("l1", out, mid(first), "cross", 0, t2, "LAST"),
        measure.crossing("f2", out, mid(second), "cross", t2, window),
        measure.crossing("l2", out, mid(second), "cross", t2, window, "LAST"),
        measure.crossing("z1", out, far(first), first, 0, t2),
        measure.crossing("z2", out, far(second), second, t2, window),
    ]
    text = render("arc.sp", title=params["title"], models=params["models"], netlist=params["netlist"],
                  temperature=params["temperature"], vdd=f"{vdd:.6g}", pin=pin, low="0",
                  high=f"{vdd:.6g}", t1=f"{t1:.6g}", t1r=f"{t1 + rise_ramp:.6g}", t2=f"{t2:.6g}",
                  t2r=f"{t2 + fall_ramp:.6g}", sides=side_sources(params["sides"], vdd),
                  ports=instance_ports(params["ports"]), cell=params["cell"], output=out,
                  load=f"{params['load']:.6g}", step=f"{arc_step(params):.6g}",
                  stop=f"{window:.6g}", measures="\n".join(lines))
    names = ["d1", "s1", "d2", "s2", "e1", "e2", "f1", "l1", "f2", "l2", "z1", "z2"]
    # A table point has an expected response, so its window is held to it once it has run
    check = check_point if params.get("response") else check_arc
    return Deck(params["title"], text, names, window, check)


def arc_params(setup, cell, output, arc, sides, slew_ns, load_ff, window, response=None, edge=None):
    when = arc.cube.when() or "always"
    state = " ".join(f"{name}={value}" for name, value in sides.items()) or "-"
    params = {
        "title": f"{cell} {arc.pin}->{output} when {when} sides {state} at {setup.corner.name} "
                 f"slew {slew_ns:.5g} ns load {load_ff:.5g} fF",
        "cell": cell, "models": str(setup.models), "netlist": str(setup.netlist(cell)),
        "temperature": f"{setup.temperature:g}", "vdd": setup.vdd, "thresholds": setup.thresholds,
        "ports": setup.ports(cell), "pin": arc.pin, "output": output, "sides": dict(sides),
        "sense": arc.sense, "slew": slew_ns * 1e-9, "load": load_ff * 1e-15, "window": window,
    }
    if response is not None:
        params["response"] = response
    if edge is not None:
        params["edge"] = edge
    return params


# Arc plans

@dataclass
class Plan:
    """One sensitising cube of one output, with every side-input assignment it allows."""

    cell: str
    output: str
    arc: object
    assignments: list
    sizing: dict = field(default_factory=dict)
    chosen: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)

    @property
    def label(self):
        return f"{self.cell} {self.arc.pin}->{self.output} when {self.arc.cube.when() or 'always'}"


def plans_for(setup, cell):
    view = setup.view(cell)
    inputs = view.inputs
    plans = []
    for output in view.outputs:
        function = view.pin(output).function
        if not function:
            raise CharacteriseError(f"cell {cell} output {output} has no function")
        expr = logic.parse(function, f"{cell}/{output}")
        for pin in expr.inputs():
            side = [name for name in inputs if name != pin]
            for arc in logic.sensitising_cubes(expr, pin, inputs):
                plans.append(Plan(cell, output, arc, arc.cube.assignments(side)))
    return plans


def state_key(sides):
    return " ".join(f"{name}={value}" for name, value in sorted(sides.items()))


# Loads from the drive at 1.80 V

DRIVE_SLEW_NS = grid.THESIS_SLEWS_NS[-1]
DRIVE_WINDOW = 16e-9


def largest_loads(setup_nominal, cells, misses):
    """Largest load of each output, where its slowest arc's slew reaches the top thesis slew."""
    plans = [plan for cell in cells for plan in plans_for(setup_nominal, cell)]

    def maker(plan):
        def job(load):
            params = arc_params(setup_nominal, plan.cell, plan.output, plan.arc, plan.assignments[0],
                                DRIVE_SLEW_NS, load, DRIVE_WINDOW)
            return Job(arc_deck, params, plan.label)
        return job

    found, broken = drive_search(setup_nominal, {plan.label: maker(plan) for plan in plans})
    loads = {}
    for plan in plans:
        key = (plan.cell, plan.output)
        if plan.label in broken:
            reason = broken[plan.label]
            if reason.startswith("did not converge"):
                reason = f"largest load of {plan.output} {reason}"
            misses.append({"cell": plan.cell, "reason": reason})
            loads[key] = None
            continue
        if loads.get(key, 0) is None:
            continue
        load = found[plan.label][0]
        loads[key] = load if key not in loads else min(loads[key], load)
    return loads


# Windows, screening and tables

def sizing_window(slew_ns, load_ff):
    """First guess of a window for the slowest point, before any doubling."""
    return 12 * slew_ns * 1e-9 + 2 * load_ff * 1e-15 / 1e-4


def size_arcs(setup, plans, slews, loads, misses):
    """Run every assignment at the largest slew and load; keep its window and output slews.

    Each window is the slowest edge's response times a margin, for both edges.
    """
    jobs = {}
    for plan in plans:
        load = loads[(plan.cell, plan.output)][-1]
        for sides in plan.assignments:
            window = sizing_window(slews[-1], load)
            params = arc_params(setup, plan.cell, plan.output, plan.arc, sides, slews[-1], load, window)
            jobs[(plan.label, state_key(sides))] = Job(arc_deck, params, plan.label)
    done, failed = run_grid(setup, jobs, "sizing")
    for plan in plans:
        plan.sizing = {}
        for sides in plan.assignments:
            key = (plan.label, state_key(sides))
            if key in failed:
                misses.append(arc_miss(plan, f"sizing run failed: {failed[key]}"))
                plan.sizing = None
                break
            params = jobs[key].params
            values = done[key]
            params = dict(params, window=values["_window"])
            plan.sizing[state_key(sides)] = {
                "window": WINDOW_MARGIN * 2 * response_time(params, values),
                "slew": max(values["s1"], values["s2"]) * 1e9,
                "values": values,
            }
    return [plan for plan in plans if plan.sizing is not None]


def arc_miss(plan, reason):
    return {"cell": plan.cell, "arc": liberty.arc_label(plan.arc.pin, plan.output, plan.arc.cube.when()),
            "reason": reason}


def screen(setup, plans, slews, loads, misses):
    """Run every side state at the grid's other three corners and keep each corner's response.

    Then pick, per output edge, the side states that are slowest at any corner.
    """
    jobs = {}
    for plan in plans:
        cell_loads = loads[(plan.cell, plan.output)]
        for sides in plan.assignments:
            sizing = plan.sizing[state_key(sides)]
            for slew, load in corner_points(slews, cell_loads)[:3]:
                window = first_window(setup, sizing, slew, load, slews[-1], cell_loads[-1])
                params = arc_params(setup, plan.cell, plan.output, plan.arc, sides, slew, load, window)
                jobs[(plan.label, state_key(sides), slew, load)] = Job(arc_deck, params, plan.label)
    done, failed = run_grid(setup, jobs, "screening")
    kept = []
    for plan in plans:
        cell_loads = loads[(plan.cell, plan.output)]
        points = corner_points(slews, cell_loads)
        broken = [key for key in failed if key[0] == plan.label]
        if broken:
            misses.append(arc_miss(plan, f"screening failed: {failed[broken[0]]}"))
            continue
        for sides in plan.assignments:
            key = state_key(sides)
            sizing = plan.sizing[key]
            sizing["responses"] = {}
            sizing["edges"] = {}
            for slew, load in points[:3]:
                params = dict(jobs[(plan.label, key, slew, load)].params)
                values = done[(plan.label, key, slew, load)]
                params["window"] = values["_window"]
                sizing["responses"][(slew, load)] = response_time(params, values)
                sizing["edges"][(slew, load)] = min(values["s1"], values["s2"])
            sizing["responses"][points[3]] = sizing["window"] / (WINDOW_MARGIN * 2)
            sizing["edges"][points[3]] = min(sizing["values"]["s1"], sizing["values"]["s2"])
        figures = []
        for point_index, (slew, load) in enumerate(points):
            for delay in ("d1", "d2"):
                def value(sides):
                    key = state_key(sides)
                    if point_index == 3:
                        return plan.sizing[key]["values"][delay]
                    return done[(plan.label, key, slew, load)][delay]
                figures.append({state_key(sides): value(sides) for sides in plan.assignments})
        plan.chosen = {state_key(sides): sides for sides in covering_states(plan.assignments, figures)}
        kept.append(plan)
    return kept


def covering_states(assignments, figures, share=SCREEN_SHARE):
    """The side states to characterise: at every corner and edge, one within share of the slowest.

    figures holds one {state key: delay} per corner and edge. States are picked greedily,
    the one that covers the most corners and edges first, ties to the first listed, and
    are returned in the order listed.
    """
    keys = [state_key(sides) for sides in assignments]
    near = []
    for delays in figures:
        missing = [key for key in keys if key not in delays]
        if missing:
            raise CharacteriseError(f"screening has no delay of side state {missing[0]}")
        slowest = max(delays[key] for key in keys)
        near.append({key for key in keys if delays[key] >= slowest - share * abs(slowest)})
    picked = set()
    uncovered = list(range(len(near)))
    while uncovered:
        best = max(range(len(keys)), key=lambda index: (sum(keys[index] in near[item] for item in uncovered), -index))
        picked.add(best)
        uncovered = [item for item in uncovered if keys[best] not in near[item]]
    return [assignments[index] for index in sorted(picked)]


def first_window(setup, sizing, slew, load, top_slew, top_load):
    """Window of a grid corner before its own run: its ramp plus the sized response scaled by load."""
    ramp = ramp_time(slew * 1e-9, setup.thresholds, "rise")
    response = sizing["window"] / (WINDOW_MARGIN * 2)
    return WINDOW_MARGIN * 2 * (2 * ramp + response * load / top_load)


def axis_of(slews, cell):
    """The slew axis of a cell: its own where interior points were added, else the corner's."""
    return slews[cell] if isinstance(slews, dict) else slews


def point_jobs(setup, plan, points, slews, cell_loads):
    """Arc decks of every chosen side state of a plan at the given (slew, load) points."""
    jobs = {}
    for key, sides in plan.chosen.items():
        for slew, load in points:
            response = point_response(plan.sizing[key], slew, load, slews, cell_loads)
            edge = point_edge(plan.sizing[key], slew, load, slews, cell_loads)
            params = arc_params(setup, plan.cell, plan.output, plan.arc, sides, slew, load,
                                response_window(response), response, edge)
            jobs[(plan.label, key, slew, load)] = Job(arc_deck, params, plan.label)
    return jobs


def run_points(setup, jobs, stage):
    """Run point jobs keyed (label, state, slew, load), one deck for the loads of each row."""
    grouped = {}
    for key, job in jobs.items():
        grouped.setdefault(key[:3], {})[key] = job
    done, failed, _ = rows.run_rows(grouped, lambda batch, name: run_grid(setup, batch, name), stage,
                                   alone=(WindowTooLong,))
    return done, failed


def point_values(plan, results):
    """Table values in ns at one point: per output edge, the slowest chosen state's delay and its slew."""
    first, second = output_edges(plan.arc.sense)
    values = {}
    for delay, transition, edge in (("d1", "s1", first), ("d2", "s2", second)):
        worst = max(results, key=lambda result: result[delay])
        values[f"cell_{edge}"] = worst[delay] * 1e9
        values[f"{edge}_transition"] = worst[transition] * 1e9
    return values


def characterise_tables(setup, plans, slews, loads, misses):
    """Full grid of every chosen side state; each table point is the slowest of them.

    A point that the plan has run before (plan.points, keyed by state, slew and load) is not
    run again: a point's deck follows from the grid's corners alone, and interior points
    never move them.
    """
    jobs = {}
    for plan in plans:
        cell_slews = axis_of(slews, plan.cell)
        cell_loads = loads[(plan.cell, plan.output)]
        points = [(slew, load) for slew in cell_slews for load in cell_loads]
        jobs.update({key: job for key, job in point_jobs(setup, plan, points, cell_slews, cell_loads).items()
                     if key[1:] not in plan.points})
    done, failed = run_points(setup, jobs, "tables")
    kept = []
    for plan in plans:
        broken = [key for key in failed if key[0] == plan.label]
        if broken:
            misses.append(arc_miss(plan, f"table run failed: {failed[broken[0]]}"))
            continue
        cell_slews = axis_of(slews, plan.cell)
        cell_loads = loads[(plan.cell, plan.output)]
        plan.points.update({key[1:]: values for key, values in done.items() if key[0] == plan.label})
        tables = {name: [[0.0] * len(cell_loads) for _ in cell_slews] for name in TABLE_NAMES}
        for i, slew in enumerate(cell_slews):
            for j, load in enumerate(cell_loads):
                values = point_values(plan, [plan.points[(key, slew, load)] for key in plan.chosen])
                for name in TABLE_NAMES:
                    tables[name][i][j] = values[name]
        plan.tables = tables
        kept.append(plan)
    return kept


# Interior points

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# The arc bound of delay and slew between points (5% or 2 ps); a midpoint is added past half of it
ARC_BOUND = 0.05
ARC_BOUND_NS = 0.002
INTERIOR_SHARE = 0.5


def midpoints(axis):
    return [(low + high) / 2 for low, high in zip(axis, axis[1:])]


def probe_points(slews, loads):
    """Midpoints between grid points, as (probe, interval, slew, load).

    Each interval's midpoint is probed on the grid's extreme rows and columns ("slew" and
    "load", interval an index), and each grid cell at its centre ("centre", interval the
    pair of slew and load indices), where both axes lie between points.
    """
    slew_midpoints, load_midpoints = midpoints(slews), midpoints(loads)
    points = [("slew", index, slew, load) for index, slew in enumerate(slew_midpoints)
              for load in (loads[0], loads[-1])]
    points += [("load", index, slew, load) for index, load in enumerate(load_midpoints)
               for slew in (slews[0], slews[-1])]
    points += [("centre", (i, j), slew, load) for i, slew in enumerate(slew_midpoints)
               for j, load in enumerate(load_midpoints)]
    return points


def cell_sides(slews, loads, cell):
    """The midpoints of a grid cell's four sides, as probe points (slew sides first)."""
    i, j = cell
    slew, load = midpoints(slews)[i], midpoints(loads)[j]
    return [("slew", i, slew, loads[j]), ("slew", i, slew, loads[j + 1]),
            ("load", j, slews[i], load), ("load", j, slews[i + 1], load)]


def interpolation_limit(value):
    return INTERIOR_SHARE * max(ARC_BOUND * abs(value), ARC_BOUND_NS)


def bend(tables):
    """Largest share by which a grid entry on an extreme row or column leaves the line through its neighbours."""
    largest = 0.0
    for table in tables.values():
        lines = [table[0], table[-1], [row[0] for row in table], [row[-1] for row in table]]
        for line in lines:
            for k in range(1, len(line) - 1):
                if line[k]:
                    largest = max(largest, abs(line[k] - (line[k - 1] + line[k + 1]) / 2) / abs(line[k]))
    return largest


def probe_plans(plans):
    """Per cell and output, the plan whose grid bends most, ties to the first listed."""
    chosen = {}
    for plan in plans:
        key = (plan.cell, plan.output)
        if key not in chosen or bend(plan.tables) > bend(chosen[key].tables):
            chosen[key] = plan
    return list(chosen.values())


def probe_errors(slews, loads, tables, measured):
    """Each probe's worst table: its finding and its miss as a share of the limit (past 1 misses)."""
    worst = {}
    for key, values in measured.items():
        _, _, slew, load = key
        for name, simulated in values.items():
            if name not in tables:
                raise CharacteriseError(f"interior point at slew {slew:.4g} ns, load {load:.4g} fF: "
                                        f"no table {name}")
            table_value = grid.bilinear(slews, loads, tables[name], slew, load)
            share = abs(table_value - simulated) / interpolation_limit(simulated)
            if key not in worst or share > worst[key][1]:
                error = 100 * (table_value / simulated - 1) if simulated else math.inf
                worst[key] = ({"table": name, "slew_ns": slew, "load_ff": load, "table_ns": table_value,
                               "ngspice_ns": simulated, "error_pct": error}, share)
    return worst


def missed_probes(slews, loads, tables, measured):
    """Each probe that the bilinear table misses by more than half the arc bound, with its worst table."""
    return {key: finding for key, (finding, share) in probe_errors(slews, loads, tables, measured).items()
            if share > 1}


def bent_intervals(slews, loads, tables, measured):
    """Intervals whose midpoint the bilinear table misses by more than half the arc bound.

    measured maps probe points (probe, interval, slew, load) to {table name: simulated ns}. A
    missed side midpoint asks for its own interval. A missed cell centre asks for nothing more
    when a side of its cell missed too. When no side missed, it asks for the interval of the
    axis whose sides are further off, ties to slew, because on the new line through the centre
    only the other axis's smaller error is left; and for both intervals when its sides were
    not run. Returns {(axis, interval): finding}, each the worst miss by relative error among
    the probes that ask for that interval.
    """
    errors = probe_errors(slews, loads, tables, measured)
    found = {}
    for (probe, interval, _, _), (miss, share) in errors.items():
        if share <= 1:
            continue
        if probe == "centre":
            sides = cell_sides(slews, loads, interval)
            if not all(side in errors for side in sides):
                wanted = [("slew", interval[0]), ("load", interval[1])]
            elif any(errors[side][1] > 1 for side in sides):
                continue
            elif max(errors[side][1] for side in sides[:2]) >= max(errors[side][1] for side in sides[2:]):
                wanted = [("slew", interval[0])]
            else:
                wanted = [("load", interval[1])]
        else:
            wanted = [(probe, interval)]
        for axis, index in wanted:
            held = found.get((axis, index))
            if held is None or abs(miss["error_pct"]) > abs(held["error_pct"]):
                found[(axis, index)] = dict(miss, axis=axis, interval=index)
    return found


def side_points(slews, loads, tables, measured):
    """The side midpoints of every cell whose centre missed that no probe has run yet."""
    missed = missed_probes(slews, loads, tables, measured)
    wanted = []
    for probe, interval, _, _ in missed:
        if probe == "centre":
            wanted += [side for side in cell_sides(slews, loads, interval)
                       if side not in measured and side not in wanted]
    return wanted


def interior_points(setup, plans, slews, loads, misses):
    """Probe each output's most bent arc between points and add the midpoints its tables need.

    The midpoints of every interval on the extreme rows and columns and the centre of every
    grid cell are run first, and the midpoints of the sides of each cell whose centre missed
    after them, so that only the axis that bends there gains a point (bent_intervals).

    Returns the plans kept, the slew axis of each cell, the load axes and the added points.
    """
    probes = probe_plans(plans)
    wanted = {plan.label: probe_points(slews, loads[(plan.cell, plan.output)]) for plan in probes}
    measured = {plan.label: {} for plan in probes}
    broken_cells = set()

    # Probe the centres and the extreme rows and columns, then the sides of each missed centre
    for stage in ("interior points", "interior sides"):
        jobs = {}
        for plan in probes:
            if plan.cell not in broken_cells and wanted[plan.label]:
                points = [(slew, load) for _, _, slew, load in wanted[plan.label]]
                jobs.update(point_jobs(setup, plan, points, slews, loads[(plan.cell, plan.output)]))
        done, failed = run_points(setup, jobs, stage) if jobs else ({}, {})
        for plan in probes:
            broken = [key for key in failed if key[0] == plan.label]
            if broken:
                misses.append(arc_miss(plan, f"interior probe failed: {failed[broken[0]]}"))
                broken_cells.add(plan.cell)
            if plan.cell in broken_cells:
                continue
            plan.points.update({key[1:]: values for key, values in done.items() if key[0] == plan.label})
            for point in wanted[plan.label]:
                _, _, slew, load = point
                measured[plan.label][point] = point_values(plan, [plan.points[(key, slew, load)]
                                                                  for key in plan.chosen])
            wanted[plan.label] = side_points(slews, loads[(plan.cell, plan.output)], plan.tables,
                                             measured[plan.label])

    cell_slews = {plan.cell: list(slews) for plan in plans}
    new_loads = dict(loads)
    added = []
    for plan in probes:
        if plan.cell in broken_cells:
            continue
        cell_loads = loads[(plan.cell, plan.output)]
        found = bent_intervals(slews, cell_loads, plan.tables, measured[plan.label])
        for (axis, interval), finding in sorted(found.items()):
            source = slews if axis == "slew" else cell_loads
            value = midpoints(source)[interval]
            added.append(dict(finding, cell=plan.cell, output=plan.output, arc=plan.label.split(" ", 1)[1],
                              point=value, between=[source[interval], source[interval + 1]]))
            if axis == "slew":
                cell_slews[plan.cell] = sorted(set(cell_slews[plan.cell]) | {value})
            else:
                new_loads[(plan.cell, plan.output)] = sorted(set(new_loads[(plan.cell, plan.output)]) | {value})
    kept = [plan for plan in plans if plan.cell not in broken_cells]
    return kept, cell_slews, new_loads, added


def default_tables(plans):
    """The default arc of a pin: at each point, the slowest of its cubes, per output edge."""
    tables = {}
    for name, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        delays = [plan.tables[name] for plan in plans]
        slews_out = [plan.tables[transition] for plan in plans]
        rows, cols = len(delays[0]), len(delays[0][0])
        tables[name] = [[0.0] * cols for _ in range(rows)]
        tables[transition] = [[0.0] * cols for _ in range(rows)]
        for i in range(rows):
            for j in range(cols):
                k = max(range(len(plans)), key=lambda index: delays[index][i][j])
                tables[name][i][j] = delays[k][i][j]
                tables[transition][i][j] = slews_out[k][i][j]
    return tables


def state_dependent(arcs):
    """True when a pin's arcs need their own when: more than one cube, or one that fixes a side input."""
    return len(arcs) > 1 or any(len(arc.cube) for arc in arcs)


def capacitances(setup, plans, slews, loads, misses):
    """Rise and fall capacitance of each input pin, the largest over its arcs' states, in pF.

    Every pin is driven by a ramp of the corner's smallest index slew, with
    CAPACITANCE_LOAD_FF on the output, and its charge is taken while that ramp moves.
    """
    jobs = {}
    for plan in plans:
        key = next(iter(plan.chosen))
        cell_loads = loads[(plan.cell, plan.output)]
        sized_at = max(CAPACITANCE_LOAD_FF, cell_loads[0])
        window = response_window(point_response(plan.sizing[key], slews[0], sized_at, slews, cell_loads))
        params = arc_params(setup, plan.cell, plan.output, plan.arc, plan.chosen[key], slews[0],
                            CAPACITANCE_LOAD_FF, window)
        params["title"] = params["title"].replace("->", " capacitance ->")
        jobs[plan.label] = Job(capacitance_deck, params, plan.label)
    done, failed = run_grid(setup, jobs, "pin capacitance")
    measured, broken = [], set()
    for plan in plans:
        key = (plan.cell, plan.arc.pin)
        if key in broken:
            continue
        reason = failed.get(plan.label)
        if reason is None:
            try:
                rise, fall = pin_capacitance(done[plan.label], setup.vdd)
            except CharacteriseError as error:
                reason = error
        if reason is not None:
            misses.append({"cell": plan.cell, "reason": f"pin capacitance of {plan.arc.pin} failed: {reason}"})
            broken.add(key)
            continue
        measured.append((key, rise * 1e12, fall * 1e12))
    pins = largest_capacitances(entry for entry in measured if entry[0] not in broken)
    pins.update({key: None for key in broken})
    return pins


# One corner

def characterise_corner(setup, nominal, cells, fo4_here, fo4_nominal):
    """Characterise cells at one corner; returns the library's cells, its misses and the axes."""
    misses = []
    order = list(cells)
    flops = sequential.flops_of(setup, [cell for cell in cells if setup.view(cell).ff], misses)
    cells = [cell for cell in cells if not setup.view(cell).ff]
    largest = largest_loads(nominal, cells, misses)
    flops = sequential.largest_loads(nominal, flops, misses)
    loads = {key: grid.load_axis(value) for key, value in largest.items() if value is not None}
    usable = [cell for cell in cells
              if all(loads.get((cell, output)) for output in setup.view(cell).outputs)]
    plans = [plan for cell in usable for plan in plans_for(setup, cell)]

    # Extend the slew axis until it covers every output slew at the largest load
    base = grid.slew_axis(fo4_here, fo4_nominal)
    slews = list(base)
    for _ in range(grid.AXIS_EXTENSIONS + 1):
        sizing_misses = []
        sized = size_arcs(setup, plans, slews, loads, sizing_misses)
        sized_flops = sequential.size(setup, flops, slews, sizing_misses)
        worst = max([entry["slew"] for plan in sized for entry in plan.sizing.values()]
                    + [sequential.output_slew(flop) for flop in sized_flops], default=0.0)
        if worst <= slews[-1] * (1 + COVER_TOLERANCE):
            break
        slews, _ = grid.extend_axis(slews, worst)
    else:
        raise CharacteriseError(f"{setup.corner.name}: slew axis did not converge at {slews[-1]:.4g} ns")
    misses.extend(sizing_misses)
    added = slews[len(base):]

    screened = screen(setup, sized, slews, loads, misses)
    flops = sequential.screen(setup, sized_flops, slews, misses)
    flops = sequential.characterise_flops(setup, flops, slews, misses)
    finished = characterise_tables(setup, screened, slews, loads, misses)

    # Add the interior points that the tables need, then fill their rows and columns
    finished, cell_slews, loads, interior = interior_points(setup, finished, slews, loads, misses)
    grown = {entry["cell"] for entry in interior}
    regrown = characterise_tables(setup, [plan for plan in finished if plan.cell in grown], cell_slews,
                                  loads, misses)
    finished = [plan for plan in finished if plan.cell not in grown] + regrown
    caps = capacitances(setup, finished, slews, loads, misses)
    cells_out = assemble(setup, usable, finished, caps, cell_slews, loads, misses)
    cells_out += [sequential.assemble(setup, flop, slews, flop.groups) for flop in flops]
    cells_out.sort(key=lambda cell: order.index(cell["name"]) if cell["name"] in order else len(order))

    # Mark whole-cell misses of cells that never reached the library
    written = {cell["name"] for cell in cells_out}
    for miss in misses:
        if miss["cell"] not in written and "arc" not in miss:
            miss["absent"] = True
    axes = {f"{cell}/{output}": axis for (cell, output), axis in loads.items()}
    axes.update({f"{flop.cell}/{flop.pins.output}": flop.loads for flop in flops})
    return {"cells": cells_out, "misses": misses, "slews": slews, "base_slews": base,
            "added_slews": added, "loads": axes, "interior": interior,
            "cell_slews": {cell: axis for cell, axis in cell_slews.items() if axis != slews},
            "constraints": [dict(record, cell=flop.cell) for flop in flops for record in flop.records]}


def assemble(setup, cells, plans, caps, slews, loads, misses):
    """Cells in the form the Liberty writer takes; times in ns, capacitances in pF."""
    failed_cells = {miss["cell"] for miss in misses if "arc" not in miss}
    result = []
    for cell in cells:
        view = setup.view(cell)
        pins = []
        for pin in view.pins:
            if pin.direction == "input":
                cap = caps.get((cell, pin.name))
                if cap is None:
                    continue
                pins.append({"name": pin.name, "direction": "input", "capacitance": (cap[0] + cap[1]) / 2,
                             "rise_capacitance": cap[0], "fall_capacitance": cap[1]})
                continue
            cell_loads = loads[(cell, pin.name)]
            timing = []
            expr = logic.parse(pin.function, f"{cell}/{pin.name}")
            for related in expr.inputs():
                group = [plan for plan in plans if plan.cell == cell and plan.output == pin.name
                         and plan.arc.pin == related]
                expected = logic.sensitising_cubes(expr, related, view.inputs)
                base = {"related_pin": related, "index_1": list(axis_of(slews, cell)),
                        "index_2": [load / 1000 for load in cell_loads]}
                if len(group) == len(expected) and group:
                    timing.append(dict(base, timing_sense=logic.pin_sense(expr, related), when=None,
                                       sdf_cond=None, **default_tables(group)))
                else:
                    misses.append({"cell": cell, "arc": liberty.arc_label(related, pin.name),
                                   "reason": "a sensitising cube of this pin is missing"})
                if state_dependent(expected):
                    for plan in group:
                        timing.append(dict(base, timing_sense=plan.arc.sense, when=plan.arc.cube.when(),
                                           sdf_cond=plan.arc.cube.sdf_cond(), **plan.tables))
            pins.append({"name": pin.name, "direction": "output", "function": pin.function,
                         "max_capacitance": cell_loads[-1] / 1000, "max_transition": axis_of(slews, cell)[-1],
                         "timing": timing})
        result.append({"name": cell, "area": view.area, "pg_pins": [list(pg) for pg in view.pg_pins],
                       "pins": pins, "complete": cell not in failed_cells})
    return result

"""Nominal SPICE path timing."""

import math
from dataclasses import dataclass

from oglit import measure
from oglit.arcdeck import SETTLE, STEPS, WINDOW_MARGIN, output_edges, ramp_time
from oglit.characterise import arc_deck
from oglit.pool import Deck, DeckError, Job, render, run_jobs

# Each clock edge is followed by the clock's fall at half a spacing and D0's turn at three quarters
CLOCK_HIGH = 0.5
DATA_TURN = 0.75

# Room in each spacing for the clock's own ramp and for D0's ramp ahead of the next edge
FLOP_RAMPS = 2

# The step is also capped at a tenth of the clock's ramp, because one path holds stages of very
# different speed. With the transient over 2,000 alone, a 0.90 V deck sized for its 108 ns arrival
# had a 0.5 ns step and put the fall arrival 0.9% and the inverter's slew 9% off the converged values.
STEP_SHARE = 0.1
POINTS_LIMIT = 100_000

LAUNCH_EDGES = ("rise", "fall")
SUPPLIES = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpb", "VNB": "vnb"}
TIE_NODES = {"0": "vgnd", "1": "vpwr"}

# ngspice reads gnd as node 0
RESERVED = ("0", "gnd", "vpwr", "vgnd", "vpb", "vnb")


class PathError(Exception):
    """A path case or request that the path deck cannot simulate."""


class PathGlitch(DeckError):
    """A path node that crosses mid-rail more than once on one launch edge."""


class PathLimit(DeckError):
    """A path deck that would take more timepoints than the limit."""


def flip(edge):
    return "fall" if edge == "rise" else "rise"


# Nodes

@dataclass(frozen=True)
class Nodes:
    net: dict
    far: dict
    open: dict
    clock: str
    capture_clock: str


def nodes_of(case):
    """SPICE node of every net, of every wire's reading end and of every output bound to nothing.

    SPICE names ignore case, so two names of the case that differ only in case, or a net
    named like a supply node, would short two nodes of the deck. Such a case is refused.
    """
    taken = {node: "a supply node of the path deck" for node in RESERVED}

    def claim(node, what, line):
        if node in taken:
            raise PathError(f"{case.path}:{line}: {what} would be SPICE node {node}, which is already "
                            f"{taken[node]} (SPICE names ignore case)")
        taken[node] = what
        return node

    nets, far, unbound, elements = {}, {}, {}, {}
    for instance in case.instances:
        element = f"x{instance.name.lower()}"
        if element in elements:
            raise PathError(f"{case.path}:{instance.line}: instance {instance.name} would be SPICE element "
                            f"{element}, which is already instance {elements[element]} (SPICE names ignore case)")
        elements[element] = instance.name
        for pin in instance.inputs + instance.outputs:
            net = instance.pins.get(pin)
            if net is None:
                unbound[(instance.name, pin)] = claim(f"{instance.name.lower()}_{pin.lower()}_open",
                                                      f"unbound output {instance.name}/{pin}", instance.line)
            elif net not in TIE_NODES and net not in nets:
                nets[net] = claim(net.lower(), f"net {net}", instance.line)
    for net, wire in sorted(case.wires.items(), key=lambda item: item[1].line):
        if wire.res > 0:
            far[net] = claim(f"{nets[net]}_far", f"the reading end of wire {net}", wire.line)
    capture = claim(f"{case.capture.name.lower()}_clock", f"the clock pin of {case.capture.name}", case.capture.line)
    return Nodes(nets, far, unbound, case.clock, capture)


def pin_node(nodes, instance, pin, own_clock=False):
    """SPICE node of a pin; with own_clock, the capture flop's clock pin is on a node of its own."""
    net = instance.pins.get(pin)
    if own_clock and instance.role == "capture" and net == nodes.clock:
        return nodes.capture_clock
    if net is None:
        return nodes.open[(instance.name, pin)]
    if net in TIE_NODES:
        return TIE_NODES[net]
    if pin in instance.inputs and net in nodes.far:
        return nodes.far[net]
    return nodes.net[net]


def clock_pin(case, instance):
    return next(pin for pin in instance.inputs if instance.pins[pin] == case.clock)


# Path plan

@dataclass
class Point:
    """A path node, its edge when the launch flop's Q rises, and whether a pin drives or reads it."""

    node: str
    edge: str
    output: bool = False
    input: bool = False


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    from_pin: str
    to_pin: str
    net: str
    source: int | None
    target: int
    reader: int
    wired: bool


@dataclass(frozen=True)
class Plan:
    clock: str
    points: list
    stages: list
    capture: int


def plan_of(case, nodes):
    """Path nodes in path order and the stages between them, the launch flop first."""
    points, index = [], {}

    def point(node, edge, output):
        if node not in index:
            index[node] = len(points)
            points.append(Point(node, edge))
        entry = points[index[node]]
        if output:
            entry.output = True
        else:
            entry.input = True
        return index[node]

    edges = ["rise"] + case.edges("rise")
    launch = case.launch
    q_net = launch.pins["Q"]
    targets = [point(pin_node(nodes, launch, "Q"), "rise", True)]
    sources = [None]
    for number, step in enumerate(case.steps):
        sources.append(point(pin_node(nodes, step.instance, step.input), edges[number], False))
        targets.append(point(pin_node(nodes, step.instance, step.output), edges[number + 1], True))
    capture = point(pin_node(nodes, case.capture, "D"), edges[-1], False)
    readers = sources[1:] + [capture]

    stages = [Stage(launch.name, launch.cell, clock_pin(case, launch), "Q", q_net, None, targets[0], readers[0],
                    q_net in nodes.far)]
    for number, step in enumerate(case.steps, 1):
        stages.append(Stage(step.instance.name, step.instance.cell, step.input, step.output, step.net_out,
                            sources[number], targets[number], readers[number], step.net_out in nodes.far))
    return Plan(nodes.net[case.clock], points, stages, capture)


# Timeline

@dataclass(frozen=True)
class Timeline:
    edges: list
    starts: list
    stop: float
    step: float


def timeline(params):
    """Clock edges at the input threshold, each window's start at its clock ramp's start, the stop and the step."""
    thresholds, spacing = params["thresholds"], params["window"]
    rise = ramp_time(params["clock_slew"], thresholds, "rise")
    fall = ramp_time(params["clock_slew"], thresholds, "fall")
    first = rise
    edges = [first + number * spacing for number in range(3)]
    lead = thresholds["in_rise"] * rise
    stop = first + 3 * spacing
    step = min(stop / STEPS, STEP_SHARE * min(rise, fall))
    if stop / step > POINTS_LIMIT:
        raise PathLimit(f"{params['title']}: a {stop:.4g} s transient at a {step:.4g} s step takes "
                        f"{stop / step:.0f} points, more than the limit of {POINTS_LIMIT}")
    return Timeline(edges, [edge - lead for edge in edges] + [stop - lead], stop, step)


def ramps(times, start_level, slew, vdd, thresholds):
    """PWL points of a node that starts at start_level and turns over at each time, crossing the input threshold."""
    points, level = [(0.0, start_level * vdd)], start_level
    for time in times:
        edge = "fall" if level else "rise"
        ramp = ramp_time(slew, thresholds, edge)
        share = thresholds["in_rise"] if edge == "rise" else 1 - thresholds["in_fall"]
        start = time - share * ramp
        if start <= points[-1][0]:
            raise PathError(f"an edge at {time:.4g} s starts before the previous one has ended; "
                            f"the spacing is too short for a ramp of {ramp:.4g} s")
        points += [(start, level * vdd), (start + ramp, (1 - level) * vdd)]
        level = 1 - level
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def source_lines(params, times, plan):
    vdd, thresholds, spacing, slew = params["vdd"], params["thresholds"], params["window"], params["clock_slew"]
    clock = sorted(times.edges + [edge + CLOCK_HIGH * spacing for edge in times.edges])
    data = [edge + DATA_TURN * spacing for edge in times.edges[:2]]
    lines = [f"Vclock {plan.clock} 0 PWL({ramps(clock, 0, slew, vdd, thresholds)})",
             f"Vdata {params['data_node']} 0 PWL({ramps(data, 0, slew, vdd, thresholds)})"]

    # A late capture clock is the same clock delayed by the case's latency
    latency = params["case"].latency
    if latency > 0:
        late = [time + latency for time in clock]
        lines.append(f"Vcapture {params['capture_node']} 0 PWL({ramps(late, 0, slew, vdd, thresholds)})")
    return "\n".join(lines)


# Measurements

def edge_in(point, window):
    """Edge of a point in launch window 1 (Q rises) or 2 (Q falls)."""
    return point.edge if window == 1 else flip(point.edge)


def levels(thresholds, vdd, point, edge):
    main = thresholds[f"out_{edge}" if point.output else f"in_{edge}"] * vdd
    reading = thresholds[f"in_{edge}"] * vdd
    return main, reading


def measure_lines(params, plan, times):
    """Crossings of every path node in each launch window, and each node's level at every window's end."""
    vdd, thresholds = params["vdd"], params["thresholds"]
    lines, names = [], []

    def add(name, line):
        lines.append(line)
        names.append(name)

    for window in (1, 2):
        start, end = times.starts[window], times.starts[window + 1]
        lines.append(f"* launch {LAUNCH_EDGES[window - 1]}")
        add(f"c{window}", measure.crossing(f"c{window}", plan.clock, thresholds["in_rise"] * vdd, "rise",
                                           start, end))
        for number, point in enumerate(plan.points):
            edge = edge_in(point, window)
            main, reading = levels(thresholds, vdd, point, edge)
            low, high = thresholds[f"lower_{edge}"] * vdd, thresholds[f"upper_{edge}"] * vdd
            tag = f"{window}_{number}"
            add(f"m{tag}", measure.crossing(f"m{tag}", point.node, main, "cross", start, end))
            add(f"n{tag}", measure.crossing(f"n{tag}", point.node, main, "cross", start, end, "LAST"))
            if point.input and point.output and reading != main:
                add(f"i{tag}", measure.crossing(f"i{tag}", point.node, reading, edge, start, end))
            add(f"a{tag}", measure.crossing(f"a{tag}", point.node, low, edge, start, end))
            add(f"b{tag}", measure.crossing(f"b{tag}", point.node, high, edge, start, end))
    lines.append("* levels at each window's end")
    for window in (0, 1, 2):
        for number, point in enumerate(plan.points):
            name = f"v{window}_{number}"
            add(name, measure.value_at(name, point.node, times.starts[window + 1]))
    return lines, names


def expected_level(point, window):
    """Rail of a point at the end of window 0 (before Q rises), 1 or 2, as 0 or 1."""
    before = 0 if point.edge == "rise" else 1
    return 1 - before if window == 1 else before


def check_path(params, values):
    """Every path node must settle within 10% of its rail before each next clock edge and cross mid-rail once."""
    case, vdd = params["case"], params["vdd"]
    plan = plan_of(case, nodes_of(case))
    times = timeline(params)
    for window in (0, 1, 2):
        for number, point in enumerate(plan.points):
            rail = expected_level(point, window) * vdd
            value = values[f"v{window}_{number}"]
            if abs(value - rail) > SETTLE * vdd:
                raise measure.MeasureError(f"node {point.node} is at {value:.4g} V at "
                                           f"{times.starts[window + 1]:.4g} s, not within 10% of {rail:.4g} V")
    for window in (1, 2):
        for number, point in enumerate(plan.points):
            first, last = values[f"m{window}_{number}"], values[f"n{window}_{number}"]
            if abs(last - first) > times.step:
                raise PathGlitch(f"node {point.node} crosses mid-rail more than once on the launch "
                                 f"{LAUNCH_EDGES[window - 1]} ({first:.4g} s and {last:.4g} s)")


# Deck

def path_deck(params):
    """Path deck: a clock edge that loads 0, then one that launches a rise and one that launches a fall."""
    case = params["case"]
    nodes = nodes_of(case)
    plan = plan_of(case, nodes)
    times = timeline(params)
    params = dict(params, data_node=nodes.net[case.data], capture_node=nodes.capture_clock)
    lines, names = measure_lines(params, plan, times) if params.get("measures", True) else ([], [])
    text = circuit_text(params, nodes, source_lines(params, times, plan), times.step, times.stop, lines,
                        own_clock=case.latency > 0)
    return Deck(params["title"], text, names, params["window"], check_path if names else None)


def instance_lines(params, nodes, own_clock):
    """Cells, with ties and supplies on their ports."""
    case = params["case"]
    instances = []
    for instance in case.instances:
        ports = []
        for port in params["ports"][instance.cell]:
            if port in SUPPLIES:
                ports.append(SUPPLIES[port])
            elif port in instance.inputs or port in instance.outputs:
                ports.append(pin_node(nodes, instance, port, own_clock))
            else:
                raise PathError(f"{case.path}:{instance.line}: port {port} of {instance.cell} is neither a pin "
                                f"nor a supply")
        instances.append(f"x{instance.name.lower()} {' '.join(ports)} {instance.cell}")
    return instances


def wire_lines(case, nodes):
    """Wires as a pi, half the capacitance at each end."""
    wires = []
    for net, wire in sorted(case.wires.items(), key=lambda item: item[1].line):
        near = nodes.net[net]
        far = nodes.far.get(net, near)
        if far != near:
            wires.append(f"Rwire_{near} {near} {far} {wire.res:.6g}")
        if wire.cap > 0:
            wires += [f"Cwire_{near}_near {near} 0 {wire.cap / 2:.6g}", f"Cwire_{near}_far {far} 0 {wire.cap / 2:.6g}"]
    return wires


def circuit_text(params, nodes, sources, step, stop, measures, own_clock):
    """A path deck of the case's cells and wires with the given sources and measurements."""
    case = params["case"]
    if stop / step > POINTS_LIMIT:
        raise PathLimit(f"{params['title']}: a {stop:.4g} s transient at a {step:.4g} s step takes "
                        f"{stop / step:.0f} points, more than the limit of {POINTS_LIMIT}")
    cells = list(dict.fromkeys(instance.cell for instance in case.instances))
    includes = "\n".join(f'.include "{params["netlists"][cell]}"' for cell in cells)
    return render("path.sp", title=params["title"], models=params["models"], netlists=includes,
                  temperature=params["temperature"], vdd=f"{params['vdd']:.6g}", sources=sources,
                  instances="\n".join(instance_lines(params, nodes, own_clock)),
                  wires="\n".join(wire_lines(case, nodes)) or "* none", step=f"{step:.6g}", stop=f"{stop:.6g}",
                  measures="\n".join(measures))


def window_for(setup, clock_slew_ns, sta_arrival_ns):
    """Spacing of the clock edges: the STA arrival times the arcs' margin, plus the flop's ramps."""
    thresholds = setup.thresholds
    ramp = max(ramp_time(clock_slew_ns * 1e-9, thresholds, edge) for edge in LAUNCH_EDGES)
    return WINDOW_MARGIN * sta_arrival_ns * 1e-9 + FLOP_RAMPS * ramp


def path_params(setup, case, clock_slew_ns, sta_arrival_ns):
    for name, value in (("clock slew", clock_slew_ns), ("STA arrival", sta_arrival_ns)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PathError(f"{case.path}: {name} {value!r} ns is not a positive number")
    cells = list(dict.fromkeys(instance.cell for instance in case.instances))
    return {
        "title": f"{case.name} at {setup.corner.name} clock slew {clock_slew_ns:.5g} ns",
        "case": case, "corner": setup.corner.name, "models": str(setup.models),
        "netlists": {cell: str(setup.netlist(cell)) for cell in cells},
        "ports": {cell: setup.ports(cell) for cell in cells},
        "temperature": f"{setup.temperature:g}", "vdd": setup.vdd, "thresholds": setup.thresholds,
        "clock_slew": clock_slew_ns * 1e-9, "sta_arrival": sta_arrival_ns * 1e-9,
        "window": window_for(setup, clock_slew_ns, sta_arrival_ns),
    }


def path_job(setup, case, clock_slew_ns, sta_arrival_ns):
    """The path deck's job; the deck is built once here so that a case it cannot take fails now."""
    params = path_params(setup, case, clock_slew_ns, sta_arrival_ns)
    path_deck(params)
    return Job(path_deck, params, f"{case.name} at {setup.corner.name}")


# Figures

class Crossings:
    """Crossing times and slews of the path nodes in one launch window."""

    def __init__(self, values, window, derate):
        self.values, self.window, self.derate = values, window, derate

    def driven(self, number):
        return self.values[f"m{self.window}_{number}"]

    def read(self, number):
        return self.values.get(f"i{self.window}_{number}", self.driven(number))

    def slew(self, number):
        low, high = self.values[f"a{self.window}_{number}"], self.values[f"b{self.window}_{number}"]
        return abs(high - low) / self.derate


def figures(params, values):
    """Arrival and stage figures in ns of both launch edges, keyed by the edge at the capture flop's D."""
    case = params["case"]
    plan = plan_of(case, nodes_of(case))
    result = {"case": case.name, "corner": params["corner"], "clock_slew_ns": params["clock_slew"] * 1e9,
              "sta_arrival_ns": params["sta_arrival"] * 1e9, "window_ns": values["_window"] * 1e9,
              "doublings": values["_doublings"], "deck": values["_deck"], "edges": {}}
    for window, launch_edge in enumerate(LAUNCH_EDGES, 1):
        crossings = Crossings(values, window, params["thresholds"]["derate"])
        clock = values[f"c{window}"]
        stages = []
        for stage in plan.stages:
            start = clock if stage.source is None else crossings.read(stage.source)
            end = crossings.driven(stage.target)
            wire = None
            if stage.wired:
                wire = {"net": stage.net, "delay_ns": (crossings.read(stage.reader) - end) * 1e9,
                        "slew_ns": crossings.slew(stage.reader) * 1e9}
            stages.append({"instance": stage.instance, "cell": stage.cell, "from_pin": stage.from_pin,
                           "to_pin": stage.to_pin, "edge": edge_in(plan.points[stage.target], window),
                           "delay_ns": (end - start) * 1e9, "slew_ns": crossings.slew(stage.target) * 1e9,
                           "wire": wire})
        result["edges"][case.edge_at_capture(launch_edge)] = {
            "launch_edge": launch_edge, "arrival_ns": (crossings.read(plan.capture) - clock) * 1e9,
            "stages": stages}
    return result


def path_result(setup, case, job, values):
    """Figures of a path job that the pool has run."""
    if job.params["case"].path != case.path or job.params["corner"] != setup.corner.name:
        raise PathError(f"{case.path}: the job is {job.label}, not {case.name} at {setup.corner.name}")
    return figures(dict(job.params, window=values["_window"]), values)


def time_case(setup, case, clock_slew_ns, sta_arrival_ns):
    """Both arrivals of a case at one corner, with every stage's delay and slew."""
    job = path_job(setup, case, clock_slew_ns, sta_arrival_ns)
    result = run_jobs([job], setup.build, stage=f"{setup.corner.name} path {case.name}")[0]
    if isinstance(result, Exception):
        raise PathError(f"{case.name} at {setup.corner.name}: {result}") from result
    return path_result(setup, case, job, result)


# Ramp chain

def pin_loads(load_ff):
    if callable(load_ff):
        return load_ff
    return lambda cell, pin: load_ff[(cell, pin)]


def ramp_chain(setup, case, clock_slew_ns, result, load_ff):
    """Arrival from single-stage arc decks in series, each driven by a ramp of the slew before it in the path deck.

    load_ff(cell, pin), or load_ff[(cell, pin)], gives a reading pin's capacitance in fF. The
    chain starts from the path deck's own clock-to-Q, because the flop's clock deck loads Q
    with a capacitor and not the first stage, and the chain is to show only the ramps' error.
    Each stage is loaded with its readers' pins and its wire's whole capacitance.
    """
    if not math.isclose(clock_slew_ns, result["clock_slew_ns"], rel_tol=1e-9):
        raise PathError(f"{case.name}: the path figures are for a clock slew of {result['clock_slew_ns']:.5g} ns, "
                        f"not {clock_slew_ns:.5g} ns")
    pin_load = pin_loads(load_ff)
    thresholds = setup.thresholds
    jobs, planned = [], []
    for key, figures_of_edge in result["edges"].items():
        stages = figures_of_edge["stages"]
        for number, step in enumerate(case.steps, 1):
            before, here = stages[number - 1], stages[number]
            load = case.wires[step.net_out].cap * 1e15 if step.net_out in case.wires else 0.0
            for instance, pin in case.readers.get(step.net_out, []):
                try:
                    load += pin_load(instance.cell, pin)
                except KeyError:
                    raise PathError(f"{case.path}:{instance.line}: no capacitance of {instance.cell}/{pin} "
                                    f"for the ramp chain") from None
            ramp = ramp_time(before["slew_ns"] * 1e-9, thresholds, before["edge"])
            window = 2 * WINDOW_MARGIN * (ramp + (here["delay_ns"] + here["slew_ns"]) * 1e-9)
            cell = step.instance.cell
            sides = " ".join(f"{pin}={value}" for pin, value in step.sides.items()) or "-"
            params = {
                "title": f"ramp chain {case.name} {step.instance.name} {cell} {step.input}->{step.output} sides "
                         f"{sides} at {setup.corner.name} slew {before['slew_ns']:.5g} ns load {load:.5g} fF",
                "cell": cell, "models": str(setup.models), "netlist": str(setup.netlist(cell)),
                "temperature": f"{setup.temperature:g}", "vdd": setup.vdd, "thresholds": thresholds,
                "ports": setup.ports(cell), "pin": step.input, "output": step.output, "sides": dict(step.sides),
                "sense": step.sense, "slew": before["slew_ns"] * 1e-9, "load": load * 1e-15, "window": window,
            }
            jobs.append(Job(arc_deck, params, params["title"]))
            planned.append((key, number, before["edge"], load))
    results = run_jobs(jobs, setup.build, stage=f"{setup.corner.name} ramp chain {case.name}")

    chain = {"case": case.name, "corner": setup.corner.name, "clock_slew_ns": clock_slew_ns,
             "clock_to_q": "path deck", "edges": {}}
    for key, figures_of_edge in result["edges"].items():
        launch = figures_of_edge["stages"][0]
        chain["edges"][key] = {"launch_edge": figures_of_edge["launch_edge"],
                               "path_arrival_ns": figures_of_edge["arrival_ns"],
                               "arrival_ns": launch["delay_ns"], "stages": [dict(launch)]}
    for (key, number, input_edge, load), job, values in zip(planned, jobs, results):
        if isinstance(values, Exception):
            raise PathError(f"{case.name} at {setup.corner.name}: ramp chain stage {number}: {values}") from values
        rising = input_edge == "rise"
        edge = output_edges(job.params["sense"])[0 if rising else 1]
        delay = values["d1" if rising else "d2"] * 1e9
        slew = values["s1" if rising else "s2"] * 1e9 / thresholds["derate"]
        entry = chain["edges"][key]
        path_stage = result["edges"][key]["stages"][number]
        if edge != path_stage["edge"]:
            raise PathError(f"{case.name}: stage {path_stage['instance']} gives a {edge} in its arc deck "
                            f"and a {path_stage['edge']} in the path deck")
        entry["stages"].append({"instance": path_stage["instance"], "cell": path_stage["cell"],
                                "from_pin": path_stage["from_pin"], "to_pin": path_stage["to_pin"], "edge": edge,
                                "input_slew_ns": job.params["slew"] * 1e9, "load_ff": load, "delay_ns": delay,
                                "slew_ns": slew, "deck": values["_deck"]})
        entry["arrival_ns"] += delay
    for entry in chain["edges"].values():
        entry["difference_pct"] = 100 * (entry["arrival_ns"] / entry["path_arrival_ns"] - 1)
    return chain

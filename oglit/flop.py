"""Flop characterisation: clock-to-Q, clear and the constraints."""

import math
import re
from dataclasses import dataclass, field

from oglit import grid, logic, measure
from oglit.arcdeck import (CAPACITANCE_LOAD_FF, SETTLE, STEPS, WINDOW_MARGIN, CharacteriseError,
                           capacitance_deck, check_arc, corner_points, drive_search, instance_ports, judge,
                           pin_capacitance, point_window, ramp_time, run_grid)
from oglit.pool import Deck, Job, render

LEAD = 3
RESOLUTION = 0.02
BISECTION_LIMIT = 14
UNIT_MARGIN = 1.5
PREP_MARGIN = 1.5
TABLE_STEPS = 3000
TRIAL_STEPS = 600
STEP_SHARE = 0.2
BATCH_TRIALS = 6
FIRST_POSITION = (1, 1)

# A seeded bracket spans 31 resolutions, so five halvings leave it just under one, where a half
# width of 16 would take a sixth
SEED_WIDTH = 15.5

# Trial timeline: set-up edges at multiples of the quick response p, then the trial's clock edge
# EVENT u after the watch time and its end TRIAL_END u after that edge
RELEASE = 0.25
PREP_RISE = 0.5
PREP_FALL = 1.5
HOLD_SET = 2.5
WATCH = 3.0
EVENT = 1.5
TRIAL_END = 2.0


class BisectionError(CharacteriseError):
    """A constraint search whose bracket does not hold or that ran out of steps."""


# Pins from the kit's ff group

@dataclass(frozen=True)
class FlopPins:
    clock: str
    data: str
    output: str
    clear: str | None = None
    clear_level: int = 0


def flop_pins(view):
    """Clock, data, clear and output of a rising-edge flop, read from its ff group and functions."""
    ff = view.ff or {}
    where = f"cell {view.name}"
    clock, data = ff.get("clocked_on"), ff.get("next_state")
    for key, value in (("clocked_on", clock), ("next_state", data)):
        if not isinstance(value, str) or value not in view.inputs:
            raise CharacteriseError(f"{where}: ff {key} {value!r} is not a plain input pin, "
                                    "and only rising-edge flops with one data pin are handled")
    if "preset" in ff:
        raise CharacteriseError(f"{where}: ff has a preset, which is not handled")
    clear, level = None, 0
    if "clear" in ff:
        found = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", str(ff["clear"]))
        if not found or found[2] not in view.inputs:
            raise CharacteriseError(f"{where}: ff clear {ff['clear']!r} is not an input pin or its inverse")
        clear, level = found[2], 0 if found[1] else 1
    state = ff["variables"][0] if ff.get("variables") else None
    outputs = [pin.name for pin in view.pins if pin.direction == "output"]
    followers = [name for name in outputs if (view.pin(name).function or "").strip() == state]
    if len(followers) != 1 or len(outputs) != 1:
        raise CharacteriseError(f"{where}: needs exactly one output whose function is {state}, "
                                f"found {', '.join(outputs) or 'no output'}")
    return FlopPins(clock, data, followers[0], clear, level)


# Constraints

@dataclass(frozen=True)
class Constraint:
    timing_type: str
    pin: str
    related: str
    edge: str

    @property
    def kind(self):
        return self.timing_type.split("_")[0] if self.timing_type != "min_pulse_width" else "pulse"

    @property
    def table(self):
        return f"{self.edge}_constraint"

    @property
    def label(self):
        return f"{self.timing_type} {self.related}->{self.pin} {self.table}"


def constraints_of(pins):
    found = [Constraint(kind, pins.data, pins.clock, edge)
             for kind in ("setup_rising", "hold_rising") for edge in ("rise", "fall")]
    found += [Constraint("min_pulse_width", pins.clock, pins.clock, edge) for edge in ("rise", "fall")]
    if pins.clear:
        # Release is the rising edge of an active-low clear
        release = "rise" if pins.clear_level == 0 else "fall"
        found += [Constraint(kind, pins.clear, pins.clock, release) for kind in ("recovery_rising", "removal_rising")]
        found.append(Constraint("min_pulse_width", pins.clear, pins.clear, "fall" if release == "rise" else "rise"))
    return found


def sub_grid(axis):
    """First, middle and last slew of the corner's axis."""
    if len(axis) < 3:
        raise CharacteriseError(f"a slew axis of {len(axis)} points has no 3-point sub-grid")
    return [axis[0], axis[len(axis) // 2], axis[-1]]


# Edges and sources

def edge_points(time, slew, start_level, vdd, thresholds):
    """(start, end) of a full ramp that crosses the input threshold at time."""
    edge = "fall" if start_level else "rise"
    ramp = ramp_time(slew, thresholds, edge)
    share = thresholds["in_rise"] if edge == "rise" else 1 - thresholds["in_fall"]
    start = time - share * ramp
    return (start, start_level * vdd), (start + ramp, (1 - start_level) * vdd)


def pwl_points(level, edges, vdd, thresholds, pin):
    """PWL points of a pin that starts at level and turns over at each (time, slew) edge.

    An edge that starts before the last one has ended meets it where the two ramps cross,
    so a pulse narrower than its ramps becomes a clipped triangle.
    """
    points = [(0.0, level * vdd)]
    for time, slew in sorted(edges):
        (start, low), end = edge_points(time, slew, level, vdd, thresholds)
        if start < points[-1][0]:
            if len(points) < 2:
                raise CharacteriseError(f"pin {pin}: an edge at {time:.4g} s starts before time zero")
            (t0, v0), (t1, v1) = points[-2], points[-1]
            slope_last = (v1 - v0) / (t1 - t0)
            slope_next = (end[1] - low) / (end[0] - start)
            meet = (low - v0 + slope_last * t0 - slope_next * start) / (slope_last - slope_next)
            if meet <= t0:
                raise CharacteriseError(f"pin {pin}: edges at {time:.4g} s overlap past the previous edge")
            points[-1] = (meet, v0 + slope_last * (meet - t0))
        else:
            points.append((start, low))
        points.append(end)
        level = 1 - level
    return points


def source_lines(events, vdd, thresholds):
    lines = []
    for pin, (level, edges) in sorted(events.items()):
        points = pwl_points(level, edges, vdd, thresholds, pin)
        text = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)
        lines.append(f"V{pin.lower()} {pin.lower()} 0 PWL({text})")
    return "\n".join(lines)


def flop_text(params, sources, measures, stop, steps):
    return render("flop.sp", title=params["title"], models=params["models"], netlist=params["netlist"],
                  temperature=params["temperature"], vdd=f"{params['vdd']:.6g}", sources=sources,
                  ports=instance_ports(params["ports"]), cell=params["cell"], output=params["output"].lower(),
                  load=f"{params['load']:.6g}", step=f"{stop / steps:.6g}", stop=f"{stop:.6g}",
                  measures="\n".join(measures))


def base_params(setup, cell, pins, title, load_ff):
    return {"title": f"{cell} {title} at {setup.corner.name} load {load_ff:.5g} fF", "cell": cell,
            "models": str(setup.models), "netlist": str(setup.netlist(cell)),
            "temperature": f"{setup.temperature:g}", "vdd": setup.vdd, "thresholds": setup.thresholds,
            "ports": setup.ports(cell), "pins": pins, "output": pins.output, "load": load_ff * 1e-15}


# Clock-to-Q deck

def clock_times(window):
    """Reset release, first clock edge, clock fall and second clock edge of a clock-to-Q deck."""
    return 0.1 * window, window, 1.5 * window, 2 * window


def clock_deck(params):
    """Clock-to-Q deck: D settled, then two clock edges that send Q up and down."""
    pins, vdd, th = params["pins"], params["vdd"], params["thresholds"]
    half = params["window"]
    release, first, falling, second = clock_times(half)
    quick, slew = params["quick"], params["slew"]
    events = {pins.clock: (0, [(first, slew), (falling, quick), (second, slew)]),
              pins.data: (0, [(first - params["lead"], quick), (second - params["lead"], quick)])}
    if pins.clear:
        events[pins.clear] = (pins.clear_level, [(release, quick)])
    stop = 3 * half
    starts = [edge_points(time, slew, 0, vdd, th)[0][0] for time in (first, second)]
    clock, out = pins.clock.lower(), pins.output.lower()
    middle = th["out_rise"] * vdd, th["out_fall"] * vdd
    lines = [
        measure.delay("d1", clock, "rise", th["in_rise"] * vdd, out, "rise", middle[0], start=starts[0]),
        measure.transition("s1", out, "rise", th["lower_rise"] * vdd, th["upper_rise"] * vdd, start=starts[0]),
        measure.delay("d2", clock, "rise", th["in_rise"] * vdd, out, "fall", middle[1], start=starts[1]),
        measure.transition("s2", out, "fall", th["lower_fall"] * vdd, th["upper_fall"] * vdd, start=starts[1]),
        measure.value_at("e1", out, starts[1]),
        measure.value_at("e2", out, 0.999 * stop),
        measure.crossing("f1", out, middle[0], "cross", starts[0], starts[1]),
        measure.crossing("l1", out, middle[0], "cross", starts[0], starts[1], "LAST"),
        measure.crossing("f2", out, middle[1], "cross", starts[1], stop),
        measure.crossing("l2", out, middle[1], "cross", starts[1], stop, "LAST"),
        measure.crossing("z1", out, (1 - SETTLE) * vdd, "rise", starts[0], starts[1]),
        measure.crossing("z2", out, SETTLE * vdd, "fall", starts[1], stop),
    ]
    text = flop_text(params, source_lines(events, vdd, th), lines, stop, TABLE_STEPS)
    names = ["d1", "s1", "d2", "s2", "e1", "e2", "f1", "l1", "f2", "l2", "z1", "z2"]
    return Deck(params["title"], text, names, half, check_edges)


def check_edges(params, values):
    check_arc(dict(params, sense=logic.POSITIVE, window=params["window"] * 3 * STEPS / TABLE_STEPS), values)


def clock_response(params, values):
    """Longest time from a clock edge's start to Q passing 90% of its swing."""
    half, th, vdd = params["window"], params["thresholds"], params["vdd"]
    _, first, _, second = clock_times(half)
    starts = [edge_points(time, params["slew"], 0, vdd, th)[0][0] for time in (first, second)]
    return max(values["z1"] - starts[0], values["z2"] - starts[1])


# Clear deck

def clear_deck(params):
    """Clear deck: Q clocked high, the clock held low, then the clear asserted."""
    pins, vdd, th = params["pins"], params["vdd"], params["thresholds"]
    half, quick = params["window"], params["quick"]
    event = half
    data_edges = [(0.7 * half, quick)] if params["data"] == 0 else []
    events = {pins.clock: (0, [(0.3 * half, quick), (0.6 * half, quick)]),
              pins.data: (1, data_edges),
              pins.clear: (pins.clear_level, [(0.1 * half, quick), (event, params["slew"])])}
    stop = 2 * half
    (start, _), _ = edge_points(event, params["slew"], 1 - pins.clear_level, vdd, th)
    clear, out = pins.clear.lower(), pins.output.lower()
    asserted = "fall" if pins.clear_level == 0 else "rise"
    middle = th["out_fall"] * vdd
    threshold = th["in_fall"] if asserted == "fall" else th["in_rise"]
    lines = [
        measure.delay("d1", clear, asserted, threshold * vdd, out, "fall", middle, start=start),
        measure.transition("s1", out, "fall", th["lower_fall"] * vdd, th["upper_fall"] * vdd, start=start),
        measure.value_at("e0", out, start),
        measure.value_at("e1", out, 0.999 * stop),
        measure.crossing("f1", out, middle, "cross", start, stop),
        measure.crossing("l1", out, middle, "cross", start, stop, "LAST"),
        measure.crossing("z1", out, SETTLE * vdd, "fall", start, stop),
    ]
    text = flop_text(params, source_lines(events, vdd, th), lines, stop, STEPS)
    return Deck(params["title"], text, ["d1", "s1", "e0", "e1", "f1", "l1", "z1"], half, check_clear)


def check_clear(params, values):
    vdd = params["vdd"]
    if values["e0"] < (1 - SETTLE) * vdd:
        raise measure.MeasureError(f"Q was {values['e0']:.4g} V, not high, when the clear was asserted")
    if values["e1"] > SETTLE * vdd:
        raise measure.MeasureError("Q did not settle within 10% of ground inside the window")
    if abs(values["l1"] - values["f1"]) > 2 * params["window"] / STEPS:
        raise measure.MeasureError(f"Q crosses mid-rail more than once ({values['f1']:.4g} s and {values['l1']:.4g} s)")


def clear_response(params, values):
    vdd, th = params["vdd"], params["thresholds"]
    (start, _), _ = edge_points(params["window"], params["slew"], 1 - params["pins"].clear_level, vdd, th)
    return values["z1"] - start


# Constraint trials

@dataclass(frozen=True)
class Trial:
    """One constraint trial: the edges, the edge that Q's delay is measured from and what Q must do."""

    events: dict
    event: float
    expect: str
    level: int
    stop: float


def trial_edges(constraint, pins, value, prior, unit, prep, related_slew, constrained_slew, quick):
    """The trial of a constraint at one value of its time (setup, hold, recovery, removal or width).

    prior is Q's level before a clock pulse and, for recovery and removal, whether the clock
    pulsed while the clear was asserted. Setup, hold and the clear's pulse fix their own.
    """
    u, start = unit, WATCH * prep
    clock_edges = [(PREP_RISE * prep, quick), (PREP_FALL * prep, quick)]
    data_edges = []
    clear = None
    if pins.clear:
        clear = [(RELEASE * prep, quick)]
    edge = start + EVENT * u
    event, expect, level = edge, "switch", 1 - prior
    kind = constraint.kind
    if kind == "setup":
        prior = 0 if constraint.edge == "rise" else 1
        level = 1 - prior
        data_edges = [(edge - value, constrained_slew)]
        clock_edges.append((edge, related_slew))
    elif kind == "hold":
        prior = 1 if constraint.edge == "rise" else 0
        level = 1 - prior
        data_edges = [(HOLD_SET * prep, quick), (edge + value, constrained_slew)]
        clock_edges.append((edge, related_slew))
    elif kind in ("recovery", "removal"):
        # The clock pulsed while the clear was asserted, or not since power-up, because the
        # flop's internal state and so the constraint differ between the two
        level = pins.clear_level
        data_start = 1 - pins.clear_level
        sign = -1 if kind == "recovery" else 1
        clear = [(edge + sign * value, constrained_slew)]
        clock_edges = clock_edges if prior else []
        clock_edges.append((edge, related_slew))
        if kind == "recovery":
            level = data_start
        else:
            expect = "stay"
        events = {pins.clock: (0, clock_edges), pins.data: (data_start, []), pins.clear: (pins.clear_level, clear)}
        return Trial(events, event, expect, level, edge + TRIAL_END * u)
    elif constraint.pin == pins.clock and constraint.edge == "rise":
        data_edges = [(HOLD_SET * prep, quick)]
        clock_edges += [(edge, related_slew), (edge + value, related_slew)]
    elif constraint.pin == pins.clock:
        clock_edges = [(PREP_RISE * prep, quick), (edge, related_slew), (edge + value, related_slew)]
        data_edges = [(HOLD_SET * prep, quick)]
        event = edge + value
    elif constraint.pin == pins.clear:
        prior, level = 1 - pins.clear_level, pins.clear_level
        clear = [(RELEASE * prep, quick), (edge, related_slew), (edge + value, related_slew)]
    else:
        raise CharacteriseError(f"no trial for {constraint.label}")
    events = {pins.clock: (0, clock_edges), pins.data: (prior, data_edges)}
    if pins.clear:
        events[pins.clear] = (pins.clear_level, clear)
    return Trial(events, event, expect, level, edge + TRIAL_END * u)


def pwl_vector(pin_events, vdd, thresholds, pin, stop):
    """PWL points of one pin, held to ten times the trial's end."""
    level, edges = pin_events
    points = pwl_points(level, edges, vdd, thresholds, pin)
    points.append((10 * stop, points[-1][1]))
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def trial_step(entry, trial):
    """Time step of a trial: its window over TRIAL_STEPS, but no more than a fifth of its fastest edge or delay.

    A step near the data edge's ramp moved a setup found at 0.90 V by 0.5 ns, a twentieth of the
    clock-to-Q delay, because Q's decision near the boundary is slow and sensitive to the sampling.
    """
    ramps = [ramp_time(slew, entry["thresholds"], "rise") for slew in (entry["related_slew"], entry["constrained_slew"])]
    return min(trial.stop / TRIAL_STEPS, STEP_SHARE * min(ramps + [entry["delay"]]))


def trial_of(pins, entry):
    return trial_edges(entry["constraint"], pins, entry["value"], entry["prior"], entry["unit"], entry["prep"],
                       entry["related_slew"], entry["constrained_slew"], entry["quick"])


def trial_deck(params):
    """Constraint trials in one ngspice run, each a transient from the operating point of its edges' start.

    Each trial k measures Q before its edges (qwatch_k), at its end, its extremes after the watch
    time and its first and last mid-rail crossings, which a failing trial may lack.
    """
    pins, vdd, th = params["pins"], params["vdd"], params["thresholds"]
    out = pins.output.lower()
    names, optional, blocks, first = [], [], [], None
    for number, entry in enumerate(params["trials"]):
        trial = trial_of(pins, entry)
        watch, stop, step = WATCH * entry["prep"], trial.stop, trial_step(entry, trial)
        middle = (th["out_rise"] if trial.level else th["out_fall"]) * vdd
        vectors = {pin: pwl_vector(trial.events[pin], vdd, th, pin, stop) for pin in sorted(trial.events)}
        first = first or vectors
        lines = [f"* {entry['label']}"]
        lines += [f"alter @v{pin.lower()}[pwl] = [ {vector} ]" for pin, vector in vectors.items()]
        lines.append(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")
        cards = [
            measure.value_at(f"qwatch_{number}", out, watch),
            measure.value_at(f"qend_{number}", out, 0.999 * stop),
            f".measure tran qmax_{number} MAX v({out}) FROM={watch:.6g} TO={stop:.6g}",
            f".measure tran qmin_{number} MIN v({out}) FROM={watch:.6g} TO={stop:.6g}",
            measure.crossing(f"qfirst_{number}", out, middle, "cross", watch, stop),
            measure.crossing(f"qlast_{number}", out, middle, "cross", watch, stop, "LAST"),
        ]
        lines += [card.replace(".measure tran", "meas tran", 1) for card in cards]
        lines.append("destroy all")
        blocks.append("\n".join(lines))
        names += [f"{name}_{number}" for name in ("qwatch", "qend", "qmax", "qmin")]
        optional += [f"qfirst_{number}", f"qlast_{number}"]
    sources = "\n".join(f"V{pin.lower()} {pin.lower()} 0 PWL({vector})" for pin, vector in first.items())
    text = render("constraint.sp", title=params["title"], models=params["models"], netlist=params["netlist"],
                  temperature=params["temperature"], vdd=f"{vdd:.6g}", sources=sources,
                  ports=instance_ports(params["ports"]), cell=params["cell"], output=out,
                  load=f"{params['load']:.6g}", trials="\n".join(blocks))
    return Deck(params["title"], text, names, 0.0, None, optional=tuple(optional))


def trial_values(values, number):
    """One trial's measurements out of a batch's."""
    return {name: values[f"{name}_{number}"] for name in ("qwatch", "qend", "qmax", "qmin", "qfirst", "qlast")}


def check_watch(pins, vdd, entry, values):
    """Q must stand at its level before the trial's edges, or the trial proves nothing."""
    trial = trial_of(pins, entry)
    before = 1 - trial.level if trial.expect == "switch" else trial.level
    if abs(values["qwatch"] - before * vdd) > SETTLE * vdd:
        raise BisectionError(f"{entry['label']}: Q is {values['qwatch']:.4g} V before the trial's edges, "
                             f"not at {before * vdd:.4g} V")


# Bisection

@dataclass
class Bisection:
    """Smallest passing value between a failing low end and a passing high end.

    The first rounds try both ends and fail when the wide bracket does not hold. Each later
    round halves it until it is no wider than resolution; needing more than limit
    midpoints is an error. A seeded bracket lies inside the wide one (floor to ceiling),
    and an end of it that does not hold is moved out, twice as far from the seed each
    time, until it holds or reaches the wide bracket's end.
    """

    low: float
    high: float
    resolution: float
    limit: int = BISECTION_LIMIT
    where: str = ""
    steps: int = 0
    checked: bool = False
    outcomes: dict = field(default_factory=dict)
    floor: float | None = None
    ceiling: float | None = None
    seed: float | None = None
    reach: dict = field(default_factory=dict)
    widenings: int = 0

    def __post_init__(self):
        if not self.low < self.high:
            raise BisectionError(f"{self.where}: bracket {self.low:.4g} to {self.high:.4g} is empty")
        if not self.resolution > 0:
            raise BisectionError(f"{self.where}: resolution {self.resolution!r} is not positive")
        self.floor = self.low if self.floor is None else self.floor
        self.ceiling = self.high if self.ceiling is None else self.ceiling
        if not self.floor <= self.low < self.high <= self.ceiling:
            raise BisectionError(f"{self.where}: bracket {self.low:.4g} to {self.high:.4g} is not inside "
                                 f"{self.floor:.4g} to {self.ceiling:.4g}")

    def seeded(self, seed, width):
        """A fresh search of the same wide bracket that starts width either side of seed."""
        if not math.isfinite(seed):
            raise BisectionError(f"{self.where}: seed {seed!r} is not a number")
        if not width > 0:
            raise BisectionError(f"{self.where}: seed width {width!r} is not positive")
        centre = min(max(seed, self.floor), self.ceiling)
        return Bisection(max(self.floor, centre - width), min(self.ceiling, centre + width), self.resolution,
                         self.limit, self.where, floor=self.floor, ceiling=self.ceiling, seed=centre,
                         reach={-1: width, 1: width})

    @property
    def done(self):
        return self.checked and self.high - self.low <= self.resolution

    def points(self):
        if not self.checked:
            return [end for end in (self.low, self.high) if end not in self.outcomes]
        if self.done:
            return []
        if self.steps == self.limit:
            raise BisectionError(f"{self.where}: {self.limit} bisection steps left a bracket of "
                                 f"{self.high - self.low:.4g}, wider than {self.resolution:.4g}")
        return [0.5 * (self.low + self.high)]

    def record(self, point, passed):
        self.outcomes[point] = passed
        if point == self.ceiling and not passed:
            raise BisectionError(f"{self.where}: the trial fails at the bracket's high end {self.ceiling:.4g}")
        if not self.checked:
            self.settle()
            return
        self.steps += 1
        if passed:
            self.high = point
        else:
            self.low = point

    def settle(self):
        """Check the bracket once both its ends are known, moving out an end that does not hold."""
        while self.low in self.outcomes and self.high in self.outcomes:
            high_fails, low_passes = not self.outcomes[self.high], self.outcomes[self.low]
            if low_passes and self.low == self.floor:
                raise BisectionError(f"{self.where}: the trial passes at the bracket's low end {self.floor:.4g}")
            if high_fails and low_passes:
                raise BisectionError(f"{self.where}: the trial passes at {self.low:.4g} but fails at "
                                     f"{self.high:.4g}, so it is not monotonic")
            if high_fails:
                self.low, self.high = self.high, self.widened(1)
            elif low_passes:
                self.low, self.high = self.widened(-1), self.low
            else:
                self.checked = True
                return

    def widened(self, side):
        self.widenings += 1
        self.reach[side] *= 2
        return min(max(self.seed + side * self.reach[side], self.floor), self.ceiling)


def bisect(function, low, high, resolution, limit=BISECTION_LIMIT, where="search", seed=None, width=None):
    """Run one bisection with a pass function of one value, from seed when given; returns the Bisection."""
    search = Bisection(low, high, resolution, limit, where)
    if seed is not None:
        search = search.seeded(seed, width)
    while not search.done:
        for point in search.points():
            search.record(point, function(point))
    return search


# The flop at one corner

@dataclass
class Flop:
    cell: str
    pins: FlopPins
    largest: float = 0.0
    loads: list = field(default_factory=list)
    sizing: dict = field(default_factory=dict)
    clear_sizing: dict = field(default_factory=dict)
    clear_data: int = 1
    constraints: list = field(default_factory=list)
    records: list = field(default_factory=list)
    tables: dict = field(default_factory=dict)
    clear_tables: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    groups: dict = field(default_factory=dict)


def flops_of(setup, cells, misses):
    found = []
    for cell in cells:
        try:
            found.append(Flop(cell, flop_pins(setup.view(cell))))
        except CharacteriseError as error:
            misses.append({"cell": cell, "reason": str(error)})
    return found


def clock_params(setup, flop, slew_ns, load_ff, window, lead, quick_ns):
    params = base_params(setup, flop.cell, flop.pins, f"{flop.pins.clock}->{flop.pins.output} "
                         f"slew {slew_ns:.5g} ns", load_ff)
    params.update(slew=slew_ns * 1e-9, quick=quick_ns * 1e-9, window=window, lead=lead)
    return params


def clear_params(setup, flop, slew_ns, load_ff, window, data, quick_ns):
    params = base_params(setup, flop.cell, flop.pins, f"{flop.pins.clear}->{flop.pins.output} clear "
                         f"{flop.pins.data}={data} slew {slew_ns:.5g} ns", load_ff)
    params.update(slew=slew_ns * 1e-9, quick=quick_ns * 1e-9, window=window, data=data)
    return params


def drive_jobs(nominal, flop, quick_ns):
    """Clock-to-Q jobs at 1.80 V and the top thesis slew, by load, for the largest-load search."""
    def job(load):
        window = 4e-9 + 2 * load * 1e-15 / 1e-4
        params = clock_params(nominal, flop, grid.THESIS_SLEWS_NS[-1], load, window, 0.5 * window, quick_ns)
        return Job(clock_deck, params, flop.cell)
    return job


def size(setup, flops, slews, misses):
    """Clock-to-Q and clear at the top slew and load; each keeps its window and output slews."""
    jobs = {}
    quick = slews[0]
    for flop in flops:
        top = flop.loads[-1]
        window = 4 * ramp_time(slews[-1] * 1e-9, setup.thresholds, "rise") + 2 * top * 1e-15 / 1e-4
        jobs[(flop.cell, "clock")] = Job(clock_deck, clock_params(setup, flop, slews[-1], top, window,
                                                                  0.5 * window, quick), flop.cell)
        if flop.pins.clear:
            for data in (0, 1):
                jobs[(flop.cell, "clear", data)] = Job(clear_deck, clear_params(setup, flop, slews[-1], top, window,
                                                                                data, quick), flop.cell)
    done, failed = run_grid(setup, jobs, "flop sizing")
    kept = []
    for flop in flops:
        broken = [key for key in failed if key[0] == flop.cell]
        if broken:
            misses.append({"cell": flop.cell, "reason": f"sizing failed: {failed[broken[0]]}"})
            continue
        values = done[(flop.cell, "clock")]
        params = dict(jobs[(flop.cell, "clock")].params, window=values["_window"])
        flop.sizing = {"window": WINDOW_MARGIN * 2 * clock_response(params, values),
                       "slew": max(values["s1"], values["s2"]) * 1e9, "values": values}
        flop.clear_sizing = {}
        for data in (0, 1) if flop.pins.clear else ():
            values = done[(flop.cell, "clear", data)]
            params = dict(jobs[(flop.cell, "clear", data)].params, window=values["_window"])
            flop.clear_sizing[data] = {"window": WINDOW_MARGIN * 2 * clear_response(params, values),
                                       "slew": values["s1"] * 1e9, "values": values}
        kept.append(flop)
    return kept


def output_slew(flop):
    return max([flop.sizing["slew"]] + [entry["slew"] for entry in flop.clear_sizing.values()])


def screen(setup, flops, slews, misses):
    """Clock-to-Q and clear at the other three grid corners; keeps responses and the slowest data level."""
    jobs = {}
    quick = slews[0]
    for flop in flops:
        for slew, load in corner_points(slews, flop.loads)[:3]:
            window = corner_window(setup, flop.sizing, slew, load, slews[-1], flop.loads[-1])
            jobs[(flop.cell, "clock", slew, load)] = Job(clock_deck, clock_params(
                setup, flop, slew, load, window, 0.5 * window, quick), flop.cell)
            for data, sizing in flop.clear_sizing.items():
                window = corner_window(setup, sizing, slew, load, slews[-1], flop.loads[-1])
                jobs[(flop.cell, "clear", data, slew, load)] = Job(clear_deck, clear_params(
                    setup, flop, slew, load, window, data, quick), flop.cell)
    done, failed = run_grid(setup, jobs, "flop screening")
    kept = []
    for flop in flops:
        broken = [key for key in failed if key[0] == flop.cell]
        if broken:
            misses.append({"cell": flop.cell, "reason": f"screening failed: {failed[broken[0]]}"})
            continue
        points = corner_points(slews, flop.loads)
        keep_responses(flop.sizing, points, lambda point: done[(flop.cell, "clock") + point],
                       lambda point: jobs[(flop.cell, "clock") + point].params, clock_response)
        flop.sizing["delays"] = {point: max(done[(flop.cell, "clock") + point]["d1"],
                                            done[(flop.cell, "clock") + point]["d2"]) for point in points[:3]}
        flop.sizing["delays"][points[3]] = max(flop.sizing["values"]["d1"], flop.sizing["values"]["d2"])
        for data, sizing in flop.clear_sizing.items():
            keep_responses(sizing, points, lambda point: done[(flop.cell, "clear", data) + point],
                           lambda point: jobs[(flop.cell, "clear", data) + point].params, clear_response)
        if flop.clear_sizing:
            delays = {data: [flop.clear_sizing[data]["values"]["d1"]]
                      + [done[(flop.cell, "clear", data) + point]["d1"] for point in points[:3]]
                      for data in flop.clear_sizing}
            flop.clear_data = slowest_level(delays)
        kept.append(flop)
    return kept


def slowest_level(delays):
    """The data level whose slowest clear delay over the grid's corners is the largest; a tie keeps D high."""
    return max(sorted(delays, reverse=True), key=lambda data: max(delays[data]))


def corner_window(setup, sizing, slew, load, top_slew, top_load):
    ramp = ramp_time(slew * 1e-9, setup.thresholds, "rise")
    response = sizing["window"] / (WINDOW_MARGIN * 2)
    return WINDOW_MARGIN * (2 * ramp + response * max(load / top_load, 0.25))


def keep_responses(sizing, points, values_at, params_at, response):
    sizing["responses"] = {}
    for point in points[:3]:
        params = dict(params_at(point), window=values_at(point)["_window"])
        sizing["responses"][point] = response(params, values_at(point))
    sizing["responses"][points[3]] = sizing["window"] / (WINDOW_MARGIN * 2)


def light_figures(flop, slews, slew):
    """Clock-to-Q response and delay at the light load, interpolated between the grid's corners."""
    corners_slew, corners_load = [slews[0], slews[-1]], [flop.loads[0], flop.loads[-1]]
    figures = []
    for name in ("responses", "delays"):
        table = [[flop.sizing[name][(s, l)] for l in corners_load] for s in corners_slew]
        figures.append(max(grid.bilinear(corners_slew, corners_load, table, slew, flop.loads[0]),
                           min(min(row) for row in table)))
    return figures


# Constraint searches

@dataclass
class Search:
    flop: object
    constraint: Constraint
    related: float
    constrained: float
    prior: int
    unit: float
    prep: float
    delay: float
    bisection: Bisection
    reference: float | None = None
    position: tuple = (0, 0)
    rounds: list = field(default_factory=list)

    @property
    def group(self):
        return self.flop.cell, self.constraint, self.prior

    def points(self):
        """Values to try next; the wide bracket's high end comes first, once, as the reference."""
        points = self.bisection.points()
        ceiling = self.bisection.ceiling
        if ceiling not in self.bisection.outcomes and ceiling not in points:
            points.insert(0, ceiling)
        return points


def searches_of(setup, flops, slews):
    """A bisection for every constraint, sub-grid point and variant.

    Clock pulses have two variants, the prior Q level low and high, and recovery and
    removal two, with and without a clock pulse while the clear is asserted.
    """
    grid_slews = sub_grid(slews)
    searches = []
    for flop in flops:
        prep = PREP_MARGIN * light_figures(flop, slews, slews[0])[0]
        for constraint in constraints_of(flop.pins):
            for related in grid_slews:
                for constrained in ([related] if constraint.kind == "pulse" else grid_slews):
                    response, delay = light_figures(flop, slews, related)
                    ramp = ramp_time(max(related, constrained) * 1e-9, setup.thresholds, "rise")
                    unit = UNIT_MARGIN * (response + ramp)
                    low = 0.0 if constraint.kind == "pulse" else -unit
                    two = constraint.kind in ("recovery", "removal") or constraint.pin == flop.pins.clock
                    priors = (0, 1) if two else (0,)
                    position = grid_slews.index(related), grid_slews.index(constrained)
                    for prior in priors:
                        where = (f"{flop.cell} {constraint.label} at {setup.corner.name} slews "
                                 f"{related:.4g}/{constrained:.4g} ns" + (f" variant {prior}" if len(priors) > 1 else ""))
                        bisection = Bisection(low, unit, RESOLUTION * delay, BISECTION_LIMIT, where)
                        searches.append(Search(flop, constraint, related, constrained, prior, unit, prep, delay,
                                               bisection, position=position))
    return searches


def first_searches(searches):
    """The search at the middle of each group's sub-grid, or its first search without one."""
    firsts = {}
    for search in searches:
        if search.group not in firsts or search.position == FIRST_POSITION:
            firsts[search.group] = search
    return list(firsts.values())


def nearest_finished(search, finished):
    """The finished search of the same group nearest in slews, or None; a tie goes to the lower position."""
    same = [other for other in finished if other.group == search.group and other is not search]
    return min(same, default=None, key=lambda other: (
        math.dist((search.related, search.constrained), (other.related, other.constrained)), other.position))


def adjacent(first, second):
    return max(abs(a - b) for a, b in zip(first.position, second.position)) == 1


def ready_searches(waiting, finished):
    """Waiting searches next to a finished one of their group, each with its nearest finished neighbour."""
    ready = []
    for search in waiting:
        if any(other.group == search.group and adjacent(search, other) for other in finished):
            ready.append((search, nearest_finished(search, finished)))
    return ready


def trial_entry(search, value, quick_ns, thresholds):
    return {"constraint": search.constraint, "value": value, "prior": search.prior, "unit": search.unit,
            "prep": search.prep, "delay": search.delay, "thresholds": thresholds,
            "related_slew": search.related * 1e-9, "constrained_slew": search.constrained * 1e-9,
            "quick": quick_ns * 1e-9, "label": f"{search.bisection.where} value {value * 1e9:.6g} ns"}


def batch_params(setup, flop, entries, round_number, batch):
    params = base_params(setup, flop.cell, flop.pins, f"round {round_number} batch {batch}", flop.loads[0])
    params["trials"] = entries
    return params


def run_searches(setup, searches, quick_ns, misses):
    """Bisect every constraint in rounds, BATCH_TRIALS trials of one flop to a deck.

    The first search of each group starts from the wide bracket and the others from the
    value of their nearest finished neighbour on the sub-grid, as soon as one next to them is done.
    """
    failed_cells = {}
    open_searches = first_searches(searches)
    waiting = [search for search in searches if not any(search is first for first in open_searches)]
    finished = []
    round_number = 0
    while open_searches:
        round_number += 1
        wanted = {}
        for search in open_searches:
            try:
                points = search.points()
            except BisectionError as error:
                failed_cells.setdefault(search.flop.cell, str(error))
                continue
            wanted.setdefault(search.flop.cell, []).extend((search, point) for point in points)
        jobs, members = {}, {}
        for cell, trials in wanted.items():
            flop = trials[0][0].flop
            for batch, start in enumerate(range(0, len(trials), BATCH_TRIALS)):
                chosen = trials[start:start + BATCH_TRIALS]
                entries = [trial_entry(search, point, quick_ns, setup.thresholds) for search, point in chosen]
                jobs[(cell, batch)] = Job(trial_deck, batch_params(setup, flop, entries, round_number, batch), cell)
                members[(cell, batch)] = chosen
        done, failed = run_grid(setup, jobs, f"constraints round {round_number}")
        results = {}
        for key, chosen in members.items():
            for number, (search, point) in enumerate(chosen):
                search.rounds.append(round_number)
                if key in failed:
                    failed_cells.setdefault(search.flop.cell, f"{search.bisection.where}: {failed[key]}")
                    continue
                entry = jobs[key].params["trials"][number]
                results.setdefault(id(search), []).append((point, trial_values(done[key], number), entry))
        still = []
        for search in open_searches:
            if search.flop.cell in failed_cells or id(search) not in results:
                continue

            # Judge the highest value first, because the wide bracket's high end is the others' reference
            try:
                for point, values, entry in sorted(results[id(search)], key=lambda item: -item[0]):
                    check_watch(search.flop.pins, setup.vdd, entry, values)
                    search_record(search, point, values, entry, setup.vdd)
            except BisectionError as error:
                failed_cells.setdefault(search.flop.cell, str(error))
                continue
            (finished if search.bisection.done else still).append(search)

        # Seed the searches next to a finished one
        started = []
        for search, neighbour in ready_searches(waiting, finished):
            try:
                search.bisection = search.bisection.seeded(neighbour.bisection.high,
                                                           SEED_WIDTH * search.bisection.resolution)
            except BisectionError as error:
                failed_cells.setdefault(search.flop.cell, str(error))
                continue
            started.append(search)
        waiting = [search for search in waiting if search.flop.cell not in failed_cells
                   and not any(search is other for other in started)]
        open_searches = still + started
    for search in waiting:
        failed_cells.setdefault(search.flop.cell, f"{search.bisection.where}: no finished search next to it "
                                                  "to start from")
    for cell, reason in failed_cells.items():
        misses.append({"cell": cell, "reason": f"constraint search failed: {reason}"})
    return [search for search in searches if search.flop.cell not in failed_cells]


def search_record(search, point, values, entry, vdd):
    """Judge one trial of a search; the trial at the wide bracket's high end is the reference.

    A seeded high end lies close to the constraint, where Q may already be pushed out,
    so it is never taken as the reference.
    """
    trial = trial_of(search.flop.pins, entry)
    step = trial_step(entry, trial)
    ceiling = search.bisection.ceiling
    if point == ceiling and ceiling not in search.bisection.outcomes:
        outcome = judge(values, trial.expect, trial.level, trial.event, vdd, None, step)
        if outcome.passed and outcome.delay is not None:
            search.reference = outcome.delay
    elif ceiling not in search.bisection.outcomes:
        raise BisectionError(f"{search.bisection.where}: the trial at {point:.4g} was judged before the "
                             f"reference at {ceiling:.4g}")
    else:
        outcome = judge(values, trial.expect, trial.level, trial.event, vdd, search.reference, step)
    search.bisection.record(point, outcome.passed)


def constraint_groups(flop, searches, slews):
    """Liberty constraint groups of each input pin, the worst prior of a pulse, and the records."""
    grid_slews = sub_grid(slews)
    found = {}
    for search in searches:
        if search.flop is not flop:
            continue
        key = (search.constraint, search.related, search.constrained)
        value = search.bisection.high
        if key not in found or value > found[key][0]:
            found[key] = (value, search)
    groups, records = {}, []
    for (constraint, related, constrained), (value, search) in found.items():
        group = groups.setdefault((constraint.pin, constraint.timing_type), {
            "related_pin": constraint.related, "timing_type": constraint.timing_type,
            "index_1": list(grid_slews)})
        row = grid_slews.index(related)
        if constraint.kind == "pulse":
            group.setdefault(constraint.table, [None] * len(grid_slews))[row] = value * 1e9
        else:
            group["index_2"] = list(grid_slews)
            table = group.setdefault(constraint.table, [[None] * len(grid_slews) for _ in grid_slews])
            table[row][grid_slews.index(constrained)] = value * 1e9
        records.append({"timing_type": constraint.timing_type, "pin": constraint.pin,
                        "related_pin": constraint.related, "edge": constraint.edge,
                        "related_slew_ns": related, "constrained_slew_ns": constrained,
                        "load_ff": flop.loads[0], "value_ns": value * 1e9,
                        "resolution_ns": (search.bisection.high - search.bisection.low) * 1e9,
                        "reference_ns": None if search.reference is None else search.reference * 1e9,
                        "steps": search.bisection.steps, "prior": search.prior,
                        "trials": len(search.rounds), "widenings": search.bisection.widenings,
                        "seed_ns": None if search.bisection.seed is None else search.bisection.seed * 1e9})
    return groups, records


def setup_limit(flop):
    """Largest setup of the flop in seconds, or 0 before the constraints are known."""
    values = [record["value_ns"] for record in flop.records if record["timing_type"] == "setup_rising"]
    return max(values, default=0.0) * 1e-9


# Tables

def table_window(flop, sizing, slew, load, slews, lead):
    """Half window of one table point: its interpolated response times the margin, and room for the lead."""
    return max(point_window(sizing, slew, load, slews, flop.loads) / 2, 2 * lead)


def characterise_tables(setup, flops, slews, misses):
    jobs = {}
    quick = slews[0]
    for flop in flops:
        lead = LEAD * setup_limit(flop)
        for slew in slews:
            for load in flop.loads:
                window = table_window(flop, flop.sizing, slew, load, slews, lead)
                jobs[(flop.cell, "clock", slew, load)] = Job(clock_deck, clock_params(
                    setup, flop, slew, load, window, 0.5 * window, quick), flop.cell)
                if flop.pins.clear:
                    sizing = flop.clear_sizing[flop.clear_data]
                    window = table_window(flop, sizing, slew, load, slews, 0.0)
                    jobs[(flop.cell, "clear", slew, load)] = Job(clear_deck, clear_params(
                        setup, flop, slew, load, window, flop.clear_data, quick), flop.cell)
    done, failed = run_grid(setup, jobs, "flop tables")
    kept = []
    for flop in flops:
        broken = [key for key in failed if key[0] == flop.cell]
        if broken:
            misses.append({"cell": flop.cell, "reason": f"table run failed: {failed[broken[0]]}"})
            continue
        shape = [[0.0] * len(flop.loads) for _ in slews]
        flop.tables = {name: [list(row) for row in shape] for name in
                       ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        flop.clear_tables = {name: [list(row) for row in shape] for name in ("cell_fall", "fall_transition")}
        for i, slew in enumerate(slews):
            for j, load in enumerate(flop.loads):
                values = done[(flop.cell, "clock", slew, load)]
                flop.tables["cell_rise"][i][j] = values["d1"] * 1e9
                flop.tables["rise_transition"][i][j] = values["s1"] * 1e9
                flop.tables["cell_fall"][i][j] = values["d2"] * 1e9
                flop.tables["fall_transition"][i][j] = values["s2"] * 1e9
                if flop.pins.clear:
                    values = done[(flop.cell, "clear", slew, load)]
                    flop.clear_tables["cell_fall"][i][j] = values["d1"] * 1e9
                    flop.clear_tables["fall_transition"][i][j] = values["s1"] * 1e9
        kept.append(flop)
    return kept


def capacitances(setup, flops, slews, misses):
    """Rise and fall capacitance of each input in pF, with the other inputs holding the flop still.

    As for the combinational cells, each pin is driven by a ramp of the corner's smallest
    index slew with CAPACITANCE_LOAD_FF on the output, and its charge is taken while the
    ramp moves.
    """
    jobs = {}
    for flop in flops:
        pins = flop.pins
        sized_at = max(CAPACITANCE_LOAD_FF, flop.loads[0])
        for pin in [pins.clock, pins.data] + ([pins.clear] if pins.clear else []):
            sides = {pins.clock: 0, pins.data: 0}
            sides.pop(pin, None)
            # The clear holds the flop at the start and is released before the ramp; the clear's own
            # ramp starts from the asserted level, so the flop starts cleared in every deck
            release = {pins.clear: pins.clear_level} if pins.clear and pin != pins.clear else {}
            window = 2 * table_window(flop, flop.sizing, slews[0], sized_at, slews, 0.0)
            params = base_params(setup, flop.cell, pins, f"{pin} capacitance", CAPACITANCE_LOAD_FF)
            params.update(pin=pin, sides=sides, release=release, slew=slews[0] * 1e-9, window=window)
            jobs[(flop.cell, pin)] = Job(capacitance_deck, params, flop.cell)
    done, failed = run_grid(setup, jobs, "flop pin capacitance")
    kept = []
    for flop in flops:
        capacitance, reason = {}, None
        for (cell, pin), values in sorted(done.items()):
            if cell != flop.cell:
                continue
            try:
                rise, fall = pin_capacitance(values, setup.vdd)
            except CharacteriseError as error:
                reason = reason or (pin, error)
                continue
            capacitance[pin] = (rise * 1e12, fall * 1e12)
        broken = [key for key in failed if key[0] == flop.cell]
        if broken:
            reason = (broken[0][1], failed[broken[0]])
        if reason is not None:
            misses.append({"cell": flop.cell, "reason": f"pin capacitance of {reason[0]} failed: {reason[1]}"})
            continue
        flop.capacitance = capacitance
        kept.append(flop)
    return kept


# Library cell

def assemble(setup, flop, slews, groups):
    """The flop in the form the Liberty writer takes; times in ns, capacitances in pF."""
    view, pins = setup.view(flop.cell), flop.pins
    ff = {"variables": list(view.ff["variables"]), "clocked_on": view.ff["clocked_on"],
          "next_state": view.ff["next_state"]}
    if pins.clear:
        ff["clear"] = view.ff["clear"]
    written = []
    for pin in view.pins:
        if pin.direction == "input":
            rise, fall = flop.capacitance[pin.name]
            entry = {"name": pin.name, "direction": "input", "capacitance": (rise + fall) / 2,
                     "rise_capacitance": rise, "fall_capacitance": fall}
            if pin.name == pins.clock:
                entry["clock"] = True
            timing = [group for (owner, _), group in sorted(groups.items(), key=lambda item: item[0])
                      if owner == pin.name and complete(group)]
            if timing:
                entry["timing"] = timing
            written.append(entry)
            continue
        base = {"index_1": list(slews), "index_2": [load / 1000 for load in flop.loads]}
        timing = [dict(base, related_pin=pins.clock, timing_type="rising_edge", timing_sense=logic.NON_UNATE,
                       when=None, sdf_cond=None, **flop.tables)]
        if pins.clear:
            sense = logic.POSITIVE if pins.clear_level == 0 else logic.NEGATIVE
            timing.append(dict(base, related_pin=pins.clear, timing_type="clear", timing_sense=sense,
                               when=None, sdf_cond=None, **flop.clear_tables))
        written.append({"name": pin.name, "direction": "output", "function": pin.function,
                        "max_capacitance": flop.loads[-1] / 1000, "max_transition": slews[-1], "timing": timing})
    return {"name": flop.cell, "area": view.area, "pg_pins": [list(pg) for pg in view.pg_pins], "ff": ff,
            "pins": written, "complete": True}


def complete(group):
    tables = [value for key, value in group.items() if key.endswith("_constraint")]
    cells = [entry for table in tables for entry in (table if not isinstance(table[0], list) else sum(table, []))]
    return bool(tables) and all(entry is not None for entry in cells)


def largest_loads(nominal, flops, misses):
    """Q load axis of each flop, scaled to where its slower Q slew reaches the top thesis slew."""
    makers = {flop.cell: drive_jobs(nominal, flop, grid.THESIS_SLEWS_NS[0]) for flop in flops}
    found, broken = drive_search(nominal, makers)
    kept = []
    for flop in flops:
        if flop.cell in broken:
            reason = broken[flop.cell]
            if reason.startswith("did not converge"):
                reason = f"largest load of {flop.pins.output} {reason}"
            misses.append({"cell": flop.cell, "reason": reason})
            continue
        flop.largest = found[flop.cell][0]
        flop.loads = grid.load_axis(flop.largest)
        kept.append(flop)
    return kept


def characterise_flops(setup, flops, slews, misses):
    """Constraints, tables and pin capacitance of flops that are already sized and screened."""
    searches = run_searches(setup, searches_of(setup, flops, slews), slews[0], misses)
    for flop in flops:
        flop.groups, flop.records = constraint_groups(flop, searches, slews)
    flops = characterise_tables(setup, flops, slews, misses)
    return capacitances(setup, flops, slews, misses)

"""SPICE setup and hold slack of the path cases."""

import math
from dataclasses import dataclass, field

from oglit import measure
from oglit.arcdeck import SETTLE, judge, ramp_time
from oglit.flop import STEP_SHARE, TRIAL_STEPS, Bisection, BisectionError
from oglit.pathsim import PathError, circuit_text, nodes_of, pin_node, ramps
from oglit.pool import Deck, DeckError, Job, run_jobs

KINDS = ("setup", "hold")
EDGES = ("rise", "fall")
RESOLUTION = 0.02
BISECTION_LIMIT = 8

# FF1's trial clock edge after the launch edge, in path delays, at the failing and at the passing end
BRACKETS = {"setup": (0.75, 1.75), "hold": (1.25, 0.0)}

# Spacing of the set-up edges in path delays, FF1's time to respond in clock-to-Q delays, and the
# clock's low phase as a share of the spacing
PREP_SPACING = 2
RESPONSE_MARGIN = 3
CLOCK_LOW = 0.25


class SlackError(Exception):
    """A slack search that cannot start or finish."""


# Trial timeline

@dataclass(frozen=True)
class TrialTimes:
    launch: float
    event: float
    watch: float
    settled: float
    stop: float
    step: float
    clock: list
    capture_clock: list
    data: list
    data_level: int


def levels(kind, edge, launch_edge):
    """Launch D before the launch edge, FF1/Q before its trial edge and the rail FF1/Q must reach."""
    old_launch = 0 if launch_edge == "rise" else 1
    old = 0 if edge == "rise" else 1
    if kind == "setup":
        return old_launch, old, 1 - old
    return old_launch, 1 - old, old


def trial_times(params):
    """Edges of one trial: set-up edges that load both flops, the launch edge, then FF1's trial edge.

    A setup trial loads the old value into FF1 before the launch. A hold trial first loads the new
    value into FF1 and the old one into the path, so that FF1 must switch back to the old value.
    """
    thresholds, slew = params["thresholds"], params["clock_slew"]
    spacing, response, capture = params["window"], params["response"], params["capture"]
    rise, fall = (ramp_time(slew, thresholds, edge) for edge in EDGES)
    first = rise
    second = first + spacing
    old_launch, _, _ = levels(params["kind"], params["edge"], params["launch_edge"])
    if params["kind"] == "setup":
        launch = second + response
        clock = [first, first + CLOCK_LOW * spacing, launch]
        data, data_level = [first + 0.5 * spacing], old_launch
    else:
        reload = second + response
        launch = reload + spacing
        clock = [first, first + CLOCK_LOW * spacing, reload, reload + CLOCK_LOW * spacing, launch]
        data, data_level = [first + 0.5 * spacing, reload + 0.5 * spacing], 1 - old_launch
    event = launch + capture
    watch = event - thresholds["in_rise"] * rise
    launch_start = launch - thresholds["in_rise"] * rise
    stop = event + response
    step = min(stop / TRIAL_STEPS, STEP_SHARE * min(rise, fall, params["data_ramp"], params["clock_to_q"]))
    return TrialTimes(launch, event, watch, min(watch, launch_start), stop, step, clock,
                      [second, second + 0.5 * response, event], data, data_level)


# Trial deck

def trial_deck(params):
    """One slack trial of a path case: the path's cells and wires, FF1 on a clock of its own."""
    case, vdd, thresholds = params["case"], params["vdd"], params["thresholds"]
    nodes = nodes_of(case)
    times = trial_times(params)
    slew = params["clock_slew"]
    _, prior, target = levels(params["kind"], params["edge"], params["launch_edge"])
    sources = "\n".join([
        f"Vclock {nodes.net[case.clock]} 0 PWL({ramps(times.clock, 0, slew, vdd, thresholds)})",
        f"Vcapture {nodes.capture_clock} 0 PWL({ramps(times.capture_clock, 0, slew, vdd, thresholds)})",
        f"Vdata {nodes.net[case.data]} 0 PWL({ramps(times.data, times.data_level, slew, vdd, thresholds)})",
    ])
    output = pin_node(nodes, case.capture, "Q")
    data = pin_node(nodes, case.capture, "D")
    middle = thresholds["out_rise" if target else "out_fall"] * vdd
    lines = [
        f"* {params['kind']} trial, FF1 clock {params['capture']:.6g} s after the launch edge",
        measure.value_at("dlaunch", data, times.settled),
        measure.value_at("qwatch", output, times.watch),
        measure.value_at("qend", output, times.stop - times.step),
        measure.crossing("qfirst", output, middle, "cross", times.watch, times.stop),
        measure.crossing("qlast", output, middle, "cross", times.watch, times.stop, "LAST"),
    ]
    text = circuit_text(params, nodes, sources, times.step, times.stop, lines, own_clock=True)
    return Deck(params["title"], text, ["dlaunch", "qwatch", "qend"], params["window"], check_trial,
                optional=("qfirst", "qlast"))


def check_trial(params, values):
    """FF1/D must hold the old value at the launch and FF1/Q its prior value at the trial edge."""
    vdd = params["vdd"]
    _, prior, _ = levels(params["kind"], params["edge"], params["launch_edge"])
    old_data = 0 if params["edge"] == "rise" else 1
    for name, what, level in (("dlaunch", "FF1/D", old_data), ("qwatch", "FF1/Q", prior)):
        if abs(values[name] - level * vdd) > SETTLE * vdd:
            raise measure.MeasureError(f"{what} is at {values[name]:.4g} V before the trial, not within 10% of "
                                       f"{level * vdd:.4g} V")


def trial_outcome(params, values, reference):
    """Whether FF1/Q switched to its new rail within the flop flow's pass criterion."""
    times = trial_times(params)
    _, _, target = levels(params["kind"], params["edge"], params["launch_edge"])
    return judge(values, "switch", target, times.event, params["vdd"], reference, times.step)


# Searches

@dataclass
class Search:
    """Bisection of one slack of one path edge; the bisection runs on the passing side's sign."""

    kind: str
    edge: str
    params: dict
    bisection: Bisection
    period: float
    latency: float
    arrival: float
    reference: float | None = None
    trials: list = field(default_factory=list)
    error: str | None = None

    @property
    def where(self):
        return f"{self.params['case'].name} {self.kind} {self.edge} at {self.params['corner']}"

    def capture(self, point):
        """FF1's clock edge after the launch edge at a bisection point."""
        return point if self.kind == "setup" else -point

    def job(self, point):
        """The trial's job; its deck is built once here so that a timeline it cannot take fails now."""
        capture = self.capture(point)
        title = (f"{self.params['case'].name} {self.kind} slack {self.edge} at {self.params['corner']} "
                 f"capture {capture * 1e9:.6g} ns")
        params = dict(self.params, title=title, capture=capture)
        trial_deck(params)
        return Job(trial_deck, params, title)

    def slack(self, capture):
        if self.kind == "setup":
            return self.period + self.latency - capture
        return capture - self.latency

    def result(self):
        if self.error is not None:
            return {"error": self.error}
        failing, passing = self.capture(self.bisection.low), self.capture(self.bisection.high)
        return {"slack_ns": self.slack(failing) * 1e9, "passing_slack_ns": self.slack(passing) * 1e9,
                "capture_ns": [failing * 1e9, passing * 1e9], "path_delay_ns": self.arrival * 1e9,
                "resolution_ns": self.bisection.resolution * 1e9,
                "width_ns": (self.bisection.high - self.bisection.low) * 1e9,
                "bracket_ns": [self.capture(self.bisection.floor) * 1e9, self.capture(self.bisection.ceiling) * 1e9],
                "steps": self.bisection.steps, "trials": len(self.trials),
                "reference_ns": self.reference * 1e9, "launch_edge": self.params["launch_edge"],
                "decks": [trial["deck"] for trial in self.trials]}


def search_params(setup, case, nominal, spice, kind, edge):
    """Trial parameters of one search from the nominal path deck's parameters and figures."""
    figures = spice["edges"][edge]
    arrivals = [spice["edges"][other]["arrival_ns"] for other in EDGES]
    clock_to_q = max(spice["edges"][other]["stages"][0]["delay_ns"] for other in EDGES)
    slews = [reading_slew(spice["edges"][other]) for other in EDGES]
    for name, value in [("arrival", figures["arrival_ns"]), ("clock-to-Q", clock_to_q), ("slew at FF1/D", min(slews))]:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SlackError(f"{case.name} at {setup.corner.name}: SPICE {edge} {name} {value!r} ns is not a "
                             f"positive time")
    slew = nominal["clock_slew"]
    ramp = max(ramp_time(slew, setup.thresholds, other) for other in EDGES)
    data_ramp = min(ramp_time(reading_slew(spice["edges"][other]) * 1e-9, setup.thresholds, other) for other in EDGES)
    return dict(nominal, kind=kind, edge=edge, launch_edge=figures["launch_edge"],
                window=PREP_SPACING * max(arrivals) * 1e-9 + 2 * ramp,
                response=RESPONSE_MARGIN * clock_to_q * 1e-9 + 2 * ramp, clock_to_q=clock_to_q * 1e-9,
                data_ramp=data_ramp)


def reading_slew(figures):
    """Slew in ns at FF1/D of one edge: the last stage's, or its wire's at the reading end."""
    last = figures["stages"][-1]
    return last["wire"]["slew_ns"] if last.get("wire") else last["slew_ns"]


def searches_of(setup, case, nominal, spice, period_ns, limit=BISECTION_LIMIT):
    """The four searches of a timed path: setup and hold of each edge at FF1/D."""
    found = []
    for edge in EDGES:
        arrival = spice["edges"][edge]["arrival_ns"] * 1e-9
        for kind in KINDS:
            params = search_params(setup, case, nominal, spice, kind, edge)
            failing, passing = (share * arrival for share in BRACKETS[kind])
            sign = 1 if kind == "setup" else -1
            where = f"{case.name} {kind} {edge} at {setup.corner.name}"
            bisection = Bisection(sign * failing, sign * passing, RESOLUTION * arrival, limit, where)
            found.append(Search(kind, edge, params, bisection, period_ns * 1e-9, case.latency, arrival))
    return found


def record_trial(search, point, values):
    """Judge one trial; the bracket's passing end goes first, because its clock-to-Q is the reference."""
    params = dict(search.params, capture=search.capture(point), window=values["_window"])
    ceiling = search.bisection.ceiling
    if point == ceiling and ceiling not in search.bisection.outcomes:
        outcome = trial_outcome(params, values, None)
        if outcome.passed:
            search.reference = outcome.delay
    elif search.reference is None and ceiling not in search.bisection.outcomes:
        raise SlackError(f"{search.where}: the trial at {point:.4g} s was judged before the reference")
    else:
        outcome = trial_outcome(params, values, search.reference)
    search.trials.append({"capture_ns": params["capture"] * 1e9, "passed": outcome.passed,
                          "reason": outcome.reason, "deck": values.get("_deck")})
    search.bisection.record(point, outcome.passed)


def run_searches(searches, build, stage="slack"):
    """Run the searches in rounds, one trial of each open search a round; a search that fails keeps its error."""
    number = 0
    while True:
        planned = []
        for search in searches:
            if search.error is not None or search.bisection.done:
                continue
            try:
                points = sorted(search.bisection.points(), reverse=True)
            except BisectionError as error:
                search.error = str(error)
                continue
            try:
                planned += [(search, point, search.job(point)) for point in points]
            except (PathError, DeckError) as error:
                search.error = f"no trial deck: {error}"
        planned = [entry for entry in planned if entry[0].error is None]
        if not planned:
            return searches
        number += 1
        results = run_jobs([job for _, _, job in planned], build, stage=f"{stage} round {number}")
        for (search, point, _), values in zip(planned, results):
            if search.error is not None:
                continue
            if isinstance(values, Exception):
                search.error = f"trial at {search.capture(point) * 1e9:.6g} ns: {values}"
                continue
            try:
                record_trial(search, point, values)
            except (BisectionError, SlackError) as error:
                search.error = str(error)


def slack_figures(searches, period_ns, latency_ns):
    """SPICE slack of each edge and kind, as the path record keeps it."""
    edges = {}
    for search in searches:
        edges.setdefault(search.edge, {})[search.kind] = search.result()
    return {"period_ns": period_ns, "latency_ns": latency_ns, "edges": edges}


def check_searches(searches):
    """Raise on the first search that failed, naming it."""
    for search in searches:
        if search.error is not None:
            raise SlackError(f"{search.where}: {search.error}")


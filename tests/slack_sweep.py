"""Independent path slack sweep."""

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import path_check
from path_check import MIDDLE, SETTLED, CheckError, crossings, is_number, net_node, ramp_length, value_before

CHECKS = ("setup", "hold")
CAPTURE_CLOCK = "clock_ff1"

PUSHOUT_LIMIT = 1.10
LEAD_RAMPS = 5
GAP_DELAYS = 1.75
TAIL_DELAYS = 0.5
STEPS_PER_RAMP = 5
SETUP_REFERENCE = 2.0
HOLD_REFERENCE = -0.5
SPACING = 0.01
SIDE_POINTS = 3
RESOLUTION = 0.02
PROCESSES = 2
AGREE = 1e-3

# Sense of each stage from the input that the path enters, with the side pins that make it so
SENSES = {
    "sky130_fd_sc_hd__clkinv_8": ("A", "Y", True, {}),
    "sky130_fd_sc_hd__o311ai_2": ("A1", "Y", True, {"A2": "0", "A3": "0", "B1": "1", "C1": "1"}),
    "sky130_fd_sc_hd__dlygate4sd3_1": ("A", "X", False, {}),
}


# Path sense

def inverts(case):
    """Whether FF1/D moves opposite to FF0/Q, from the stages' senses."""
    net = case.only("launch").pins.get("Q")
    inverted = False
    for stage in (instance for instance in case.instances if instance.role == "stage"):
        where = f"{case.path} line {stage.line}"
        if stage.cell not in SENSES:
            raise CheckError(f"{where}: the sweep knows no sense for {stage.cell}")
        entry, output, flips, sides = SENSES[stage.cell]
        if stage.pins.get(entry) != net:
            raise CheckError(f"{where}: {stage.name}/{entry} is not on the path net {net}")
        wrong = [f"{pin}={level}" for pin, level in sides.items() if stage.pins.get(pin) != level]
        if wrong:
            raise CheckError(f"{where}: {stage.name} needs {' '.join(wrong)} for the sense the sweep assumes")
        inverted ^= flips
        net = stage.pins.get(output)
    capture = case.only("capture").pins.get("D")
    if net != capture:
        raise CheckError(f"{case.path}: the stages end on net {net}, FF1/D is on {capture}")
    return inverted


# Trial timeline

@dataclass
class Levels:
    """Logic levels of one check and edge: FF1/D old and new, FF0/D at each edge, FF1/Q before and after."""

    old: int
    new: int
    first: int
    second: int
    launch: int
    prior: int
    target: int


def levels(check, edge, inverted):
    new = 1 if edge == "rise" else 0
    old = 1 - new
    launch = new ^ inverted
    if check == "setup":
        return Levels(old, new, 1 - launch, 1 - launch, launch, old, new)
    if check == "hold":
        return Levels(old, new, launch, 1 - launch, launch, new, old)
    raise CheckError(f"{check} is not setup or hold")


@dataclass
class Plan:
    """Edges of one trial, in seconds.

    Both flops are clocked at first and at first + gap, so FF0 and then FF1 take known states
    whatever the DC solution gave. FF0/D moves a quarter gap after an edge, away from the clock's
    falls. FF0 launches at first + 2 gap and FF1 is clocked again z later.
    """

    check: str
    edge: str
    z: float
    ramp: float
    gap: float
    tail: float
    levels: Levels

    @property
    def first(self):
        return LEAD_RAMPS * self.ramp

    @property
    def launch(self):
        return self.first + 2 * self.gap

    @property
    def trial(self):
        return self.launch + self.z

    @property
    def start(self):
        return self.trial - self.ramp / 2

    @property
    def stop(self):
        return max(self.launch, self.trial) + self.tail

    @property
    def step(self):
        return self.ramp / STEPS_PER_RAMP

    @property
    def launch_clock(self):
        first, gap = self.first, self.gap
        return [(first, 1), (first + gap / 2, 0), (first + gap, 1), (first + 1.5 * gap, 0), (self.launch, 1)]

    @property
    def capture_clock(self):
        first, gap = self.first, self.gap
        return [(first, 1), (first + gap / 2, 0), (first + gap, 1), ((first + gap + self.trial) / 2, 0),
                (self.trial, 1)]

    @property
    def data(self):
        first, gap = self.first, self.gap
        return [(first + gap / 4, self.levels.second), (first + 1.25 * gap, self.levels.launch)]


def plan_for(check, edge, z, ramp, gap, tail, inverted):
    plan = Plan(check, edge, z, ramp, gap, tail, levels(check, edge, inverted))
    earliest = plan.first + plan.gap + 4 * ramp
    if plan.start - ramp < earliest:
        raise CheckError(f"{check} {edge}: FF1's edge at z {z * 1e9:.4g} ns leaves no room for its clock to fall "
                         f"after its second prepare edge (gap {gap * 1e9:.4g} ns)")
    return plan


def pwl(start, edges, ramp, vdd):
    """PWL points of a source at level start that moves to each level with its 50% point on the time given."""
    points = [(0.0, start * vdd)]
    level = start
    for middle, to in edges:
        if to == level:
            continue
        begin = middle - ramp / 2
        if begin <= points[-1][0]:
            raise CheckError(f"PWL edge at {middle:.6g} s starts before the previous edge ends")
        points.append((begin, level * vdd))
        level = to
        points.append((middle + ramp / 2, level * vdd))
    return " ".join(f"{moment:.9e} {value:.6g}" for moment, value in points)


# Deck

@dataclass
class Bench:
    """What every trial of one case and corner shares; arrivals are the product's, keyed by FF1/D edge."""

    case: object
    vdd: float
    temperature: float
    slew: float
    netlist_folder: Path
    model_file: Path
    arrivals: dict

    @property
    def ramp(self):
        return ramp_length(self.slew)

    @property
    def gap(self):
        return GAP_DELAYS * max(self.arrivals.values())

    def plan(self, check, edge, z):
        return plan_for(check, edge, z, self.ramp, self.gap, TAIL_DELAYS * self.arrivals[edge],
                        inverts(self.case))


def watched(case):
    return [case.clock, CAPTURE_CLOCK, case.only("capture").pins["D"], case.only("capture").pins["Q"]]


def column(net):
    return f"v({CAPTURE_CLOCK})" if net == CAPTURE_CLOCK else f"v({net_node(net)})"


def deck(bench, plan):
    case = bench.case
    launch = case.only("launch")
    capture = case.only("capture")
    cells = sorted({instance.cell for instance in case.instances})
    netlists = {cell: Path(bench.netlist_folder) / f"{cell}.spice" for cell in cells}
    ramp, vdd = plan.ramp, bench.vdd
    lines = [f"* slack sweep {case.path.stem} {plan.check} {plan.edge} at z {plan.z * 1e9:.6g} ns, {vdd:g} V and "
             f"{bench.temperature:g} C",
             f'.include "{Path(bench.model_file).resolve()}"']
    lines += [f'.include "{netlists[cell].resolve()}"' for cell in cells]
    lines += [f".temp {bench.temperature:g}", ".option method=gear", "",
              f"Vvpwr vpwr 0 {vdd:g}", "Vvgnd vgnd 0 0",
              f"Vclock {net_node(case.clock)} 0 PWL({pwl(0, plan.launch_clock, ramp, vdd)})",
              f"Vcapture {CAPTURE_CLOCK} 0 PWL({pwl(0, plan.capture_clock, ramp, vdd)})",
              f"Vdata {net_node(launch.pins['D'])} 0 PWL({pwl(plan.levels.first, plan.data, ramp, vdd)})", ""]

    lines += path_check.circuit_lines(case, netlists, {capture.name: CAPTURE_CLOCK})

    vectors = " ".join(column(net) for net in watched(case))
    lines += ["", f".tran {plan.step:.6e} {plan.stop:.6e} 0 {plan.step:.6e}", "",
              ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {path_check.WAVES} {vectors}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Pass criterion

@dataclass(frozen=True)
class Outcome:
    passed: bool
    delay: float | None
    reason: str


def judge(times, clock, q, vdd, start, prior, target, step, reference=None, where="trial"):
    """Whether FF1/Q went from prior to target after the clock edge whose ramp starts at start."""
    before = value_before(times, q, start)
    if abs(before - prior * vdd) > SETTLED * vdd:
        raise CheckError(f"{where}: Q is {before:.4g} V when the clock edge starts, not within {SETTLED:.0%} of "
                         f"{prior * vdd:g} V, so the trial proves nothing")
    end = q[-1]
    if abs(end - target * vdd) > SETTLED * vdd:
        return Outcome(False, None, f"Q ends at {end / vdd:.1%} of the supply")

    level = MIDDLE * vdd
    switches = [moment for moment, _ in crossings(times, q, level) if moment >= start]
    if not switches:
        return Outcome(False, None, "Q never crosses mid-rail")
    if switches[-1] - switches[0] > step:
        return Outcome(False, None, f"Q crosses mid-rail {len(switches)} times ({switches[0]:.6g} s to "
                                    f"{switches[-1]:.6g} s)")

    edges = [moment for moment, direction in crossings(times, clock, level) if moment >= start and direction == "rise"]
    if not edges:
        raise CheckError(f"{where}: FF1's clock does not rise after {start:.6g} s")
    delay = switches[0] - edges[0]
    if reference is not None and not delay < PUSHOUT_LIMIT * reference:
        return Outcome(False, delay, f"push-out {delay / reference - 1:.1%}")
    return Outcome(True, delay, "Q switched")


# Trials

@dataclass
class Trial:
    plan: object
    waves: dict
    folder: Path
    seconds: float


def simulate(bench, plan, folder):
    started = time.perf_counter()
    waves = path_check.run_ngspice(deck(bench, plan), Path(folder))
    return Trial(plan, waves, Path(folder), time.perf_counter() - started)


def outcome(bench, trial, reference=None):
    """Outcome of one trial, after checking FF1/D stood at its old level until the first of its events."""
    case, plan, vdd = bench.case, trial.plan, bench.vdd
    waves_path = trial.folder / path_check.WAVES
    names = {net: column(net) for net in watched(case)}
    missing = [name for name in names.values() if name not in trial.waves]
    if missing:
        raise CheckError(f"{waves_path} has no column {', '.join(missing)}")
    times = trial.waves["time"]
    data = trial.waves[names[case.only("capture").pins["D"]]]
    moment = min(plan.launch, plan.start)
    level = value_before(times, data, moment)
    if abs(level - plan.levels.old * vdd) > SETTLED * vdd:
        raise CheckError(f"{waves_path}: FF1/D is {level:.4g} V at {moment:.6g} s, not within {SETTLED:.0%} of "
                         f"{plan.levels.old * vdd:g} V, so the path has not settled or its sense is wrong")
    return judge(times, trial.waves[names[CAPTURE_CLOCK]], trial.waves[names[case.only("capture").pins["Q"]]],
                 vdd, plan.start, plan.levels.prior, plan.levels.target, plan.step, reference, waves_path)


def reference_z(check, delay):
    return (SETUP_REFERENCE if check == "setup" else HOLD_REFERENCE) * delay


def run_all(bench, plans, workdir, say):
    """Trials of plans, keyed by label, at most PROCESSES ngspice runs at a time."""
    def one(item):
        label, plan = item
        trial = simulate(bench, plan, Path(workdir) / label)
        say(f"{label}: ngspice took {trial.seconds:.1f} s, {len(trial.waves['time'])} samples")
        return label, trial

    # Drop the queued trials when one fails
    pool = ThreadPoolExecutor(max_workers=PROCESSES)
    try:
        return dict(pool.map(one, plans.items()))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def z_label(z):
    return f"z{z * 1e9:+.4f}ns"


@dataclass
class Sweep:
    check: str
    edge: str
    points: list
    reference: float
    boundary: tuple
    runs: int
    seconds: float


def judged(bench, check, edge, values, workdir, say=print):
    """Reference clock-to-Q and the (z, Outcome) of every FF1 edge time in values, with the count of runs."""
    delay = bench.arrivals[edge]
    name = f"{bench.case.path.stem} {check} {edge}"
    plans = {"reference": bench.plan(check, edge, reference_z(check, delay))}
    plans.update((z_label(z), bench.plan(check, edge, z)) for z in values)
    say(f"{name}: {len(plans)} trials, ramp {bench.ramp * 1e9:.4g} ns, step {bench.ramp / STEPS_PER_RAMP * 1e12:.4g} "
        f"ps, gap {bench.gap * 1e9:.4g} ns, z from {min(values) * 1e9:.5g} to {max(values) * 1e9:.5g} ns")
    trials = run_all(bench, plans, workdir, lambda text: say(f"{name} {text}"))

    # Judge the reference first, without a push-out limit
    reference = outcome(bench, trials["reference"])
    if not reference.passed:
        raise CheckError(f"{name}: the reference trial at z {plans['reference'].z * 1e9:.5g} ns fails "
                         f"({reference.reason}), waves in {trials['reference'].folder}")
    say(f"{name}: reference clock-to-Q {reference.delay * 1e9:.5g} ns at z {plans['reference'].z * 1e9:.5g} ns")

    points = []
    for z in sorted(values):
        found = outcome(bench, trials[z_label(z)], reference.delay)
        delay_text = f", clock-to-Q {found.delay * 1e9:.5g} ns" if found.delay is not None else ""
        say(f"{name}: z {z * 1e9:.5g} ns {'pass' if found.passed else 'fail'} ({found.reason}{delay_text})")
        points.append((z, found))
    return reference.delay, points, len(plans)


def sweep(bench, check, edge, values, workdir, say=print):
    """Outcomes on a grid of FF1 edge times and the pair of points either side of its one transition."""
    started = time.perf_counter()
    reference, points, runs = judged(bench, check, edge, values, workdir, say)
    outcomes = [(z, found.passed) for z, found in points]
    boundary = transition(outcomes, check, f"{bench.case.path.stem} {check} {edge}")
    return Sweep(check, edge, outcomes, reference, boundary, runs, time.perf_counter() - started)


# Transition

def transition(points, check, name="sweep"):
    """(failing z, passing z) on either side of the only change of outcome; setup passes late, hold early."""
    ordered = sorted(points)
    text = " ".join(f"{z * 1e9:.5g}:{'pass' if passed else 'fail'}" for z, passed in ordered)
    changes = [index for index in range(1, len(ordered)) if ordered[index][1] != ordered[index - 1][1]]
    if len(changes) != 1:
        raise CheckError(f"{name}: {len(changes)} changes of outcome where one is needed (z in ns: {text})")
    index = changes[0]
    before, after = ordered[index - 1], ordered[index]
    late = "pass" if check == "setup" else "fail"
    if after[1] != (late == "pass"):
        raise CheckError(f"{name}: the outcome turns to {'pass' if after[1] else 'fail'} as z grows, a {check} "
                         f"check must turn to {late} (z in ns: {text})")
    return (before[0], after[0]) if check == "setup" else (after[0], before[0])


def grid(centre, delay, spacing=SPACING, side=SIDE_POINTS):
    return [centre + index * spacing * delay for index in range(-side, side + 1)]


def slack(check, z, period, latency):
    return period + latency - z if check == "setup" else z - latency


def capture_z(check, value, period, latency):
    return period + latency - value if check == "setup" else latency + value


# Product report

@dataclass
class Product:
    """The product's result of one check and edge, in seconds."""

    check: str
    edge: str
    slack: float
    failing: float
    passing: float
    delay: float
    resolution: float
    width: float
    steps: int
    trials: int
    reference: float | None = None

    @property
    def centre(self):
        return (self.failing + self.passing) / 2

    @property
    def bound(self):
        return max(self.width, RESOLUTION * self.delay)


def record_name(record):
    return f"the record of {record.get('case')} at {record.get('corner')}"


def slack_frame(record, path):
    """Period and latency of a record's spice_slack, in seconds, after checking them against the record."""
    found = record.get("spice_slack")
    if not isinstance(found, dict):
        raise CheckError(f"{path}: {record_name(record)} has no spice_slack")
    sta = record.get("sta")
    period = sta.get("period_ns") if isinstance(sta, dict) else None
    if not is_number(period) or period <= 0:
        raise CheckError(f"{path}: {record_name(record)} has no sta period_ns")
    latency = record.get("latency_ns", 0.0)
    if not is_number(latency):
        raise CheckError(f"{path}: {record_name(record)} has latency_ns {latency!r}, not a number")
    for key, value in (("period_ns", period), ("latency_ns", latency)):
        given = found.get(key)
        if not is_number(given):
            raise CheckError(f"{path}: {record_name(record)} has no number in spice_slack {key}")
        if abs(given - value) > AGREE:
            raise CheckError(f"{path}: {record_name(record)} has spice_slack {key} {given:g}, the record "
                             f"{value:g}")
    if not isinstance(found.get("edges"), dict):
        raise CheckError(f"{path}: {record_name(record)} has no spice_slack edges")
    return period * 1e-9, latency * 1e-9


def product_result(record, check, edge, path):
    period, latency = slack_frame(record, path)
    where = f"{path}: {record_name(record)}, spice_slack {edge} {check},"
    result = record["spice_slack"]["edges"].get(edge, {})
    result = result.get(check) if isinstance(result, dict) else None
    if not isinstance(result, dict):
        raise CheckError(f"{where} is missing")
    if "error" in result:
        raise CheckError(f"{where} is an error: {result['error']}")

    # Read the numbers
    values = {}
    for key in ("slack_ns", "path_delay_ns", "resolution_ns", "width_ns"):
        if not is_number(result.get(key)):
            raise CheckError(f"{where} has no number in {key}")
        values[key] = result[key]
    for key in ("path_delay_ns", "resolution_ns", "width_ns"):
        if values[key] <= 0:
            raise CheckError(f"{where} has {key} {values[key]:g}, not positive")
    for key in ("steps", "trials"):
        if not isinstance(result.get(key), int) or isinstance(result.get(key), bool) or result[key] < 0:
            raise CheckError(f"{where} has no count in {key}")
    capture = result.get("capture_ns")
    if not isinstance(capture, list) or len(capture) != 2 or not all(is_number(value) for value in capture):
        raise CheckError(f"{where} has no pair of numbers in capture_ns")

    # Check the numbers against each other and the record
    failing, passing = capture
    expected = capture_z(check, values["slack_ns"] * 1e-9, period, latency) * 1e9
    if abs(failing - expected) > AGREE:
        raise CheckError(f"{where} has its failing capture at {failing:g} ns, its slack gives {expected:g} ns")
    if abs(abs(passing - failing) - values["width_ns"]) > AGREE:
        raise CheckError(f"{where} has capture_ns {failing:g} to {passing:g} ns, width_ns {values['width_ns']:g}")
    if (passing > failing) != (check == "setup"):
        raise CheckError(f"{where} passes at {passing:g} ns and fails at {failing:g} ns, the wrong way round for "
                         f"{check}")
    arrival = path_check.product_arrivals(record, path)[edge] * 1e9
    if abs(values["path_delay_ns"] - arrival) > AGREE:
        raise CheckError(f"{where} has path_delay_ns {values['path_delay_ns']:g}, the {edge} spice_arrival_ns is "
                         f"{arrival:g}")
    reference = result.get("reference_ns")
    return Product(check, edge, values["slack_ns"] * 1e-9, failing * 1e-9, passing * 1e-9,
                   values["path_delay_ns"] * 1e-9, values["resolution_ns"] * 1e-9, values["width_ns"] * 1e-9,
                   result["steps"], result["trials"], reference * 1e-9 if is_number(reference) else None)


def check_agrees(check, edge, mine, product):
    """Difference of our slack from the product's, which must lie within the product's bound."""
    difference = mine - product.slack
    if abs(difference) > product.bound:
        raise CheckError(f"{check} {edge}: the sweep gives slack {mine * 1e9:.5g} ns, the product "
                         f"{product.slack * 1e9:.5g} ns, {abs(difference) * 1e9:.4g} ns apart, more than "
                         f"{product.bound * 1e9:.4g} ns")
    return difference

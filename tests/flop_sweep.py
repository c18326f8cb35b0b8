"""Direct time sweep of flop constraints."""

import json
import math
import os
import re
import string
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from oglit.arcdeck import ramp_time

CELL = "sky130_fd_sc_hd__dfrtp_4"
TEMPLATE = Path(__file__).resolve().parent / "cases" / "flop_sweep.sp"
NODES = {"CLK": "clk", "D": "d", "RESET_B": "reset_b", "Q": "q",
         "VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}

SETTLE = 0.1
DELAY_LIMIT = 1.10
COARSE_POINTS = 8
FINE_POINTS = 3
MAX_TRANSIENTS = 32
PROBE_RAMPS = 20
PROBE_DOUBLINGS = 6
GAP_DELAYS = 3
SPAN_DELAYS = 2
STEPS_PER_EDGE = 10

# Keep a clipped pulse's plateau one femtosecond long, because ngspice warns on PWL times that do not increase
PLATEAU = 1e-15

MEASURES = ("qend", "qpeak", "delay", "second")
FAILABLE = ("delay", "second")
PASS_END = "sweep pass end"
TRIAL = "sweep trial "

_VALUE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)
_FAILED = re.compile(r"^\s*\.meas(?:ure)?\s+tran\s+([a-z_][a-z0-9_]*)\b.*\bfailed!\s*$", re.IGNORECASE)
_FATAL = re.compile(r"^\s*(?:Error(?!: measure\b)|Fatal|.*Timestep too small|.*simulation\(s\) aborted|"
                    r".*non-increasing PWL|.*could not find|.*unknown subckt|.*Unknown model)", re.IGNORECASE)


class SweepError(Exception):
    """A sweep that cannot give a boundary."""


# Pass criterion

@dataclass
class Trial:
    """Measures of one transient; delay is None when Q never crosses mid-rail after the event."""

    value: float
    end: float
    peak: float
    delay: float | None
    crosses_again: bool


def switching_passes(trial, rising, vdd, reference):
    """Q ends on its new rail, crosses mid-rail once and is less than 10% slower than the reference."""
    rail = vdd if rising else 0.0
    if abs(trial.end - rail) > SETTLE * vdd:
        return False
    if trial.delay is None or trial.crosses_again:
        return False
    return trial.delay < DELAY_LIMIT * reference


def holds_low(trial, vdd):
    """Q never rises above 10% of the supply after the clock edge."""
    return trial.peak <= SETTLE * vdd


# Boundary

def boundary(outcomes):
    """Last failing and first passing value of a list of (value, passed) that fails and then passes."""
    ordered = sorted(outcomes)
    text = " ".join(f"{value:.4g}:{'pass' if passed else 'fail'}" for value, passed in ordered)
    if not any(passed for _, passed in ordered):
        raise SweepError(f"no value passes ({text})")
    if all(passed for _, passed in ordered):
        raise SweepError(f"every value passes, so the span holds no boundary ({text})")
    first = next(index for index, (_, passed) in enumerate(ordered) if passed)
    if first == 0 or not all(passed for _, passed in ordered[first:]):
        raise SweepError(f"outcomes are not monotonic, a fail follows a pass ({text})")
    return ordered[first - 1][0], ordered[first][0]


def evenly(low, high, count):
    return [(low * (count - 1 - index) + high * index) / (count - 1) for index in range(count)]


def inside(low, high, count):
    return [(low * (count + 1 - index) + high * index) / (count + 1) for index in range(1, count + 1)]


def check_budget(used, more, log_path):
    if used + more > MAX_TRANSIENTS:
        raise SweepError(f"the sweep needs more than {MAX_TRANSIENTS} transients ({used} run, {more} more), "
                         f"log {log_path}")


# Output parsing

def parse_trials(text, values, log_path):
    """Trials of one pass from the printed ngspice output, in the order of values."""
    blocks = []
    block = None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith(TRIAL):
            label = stripped[len(TRIAL):]
            if label == "end":
                if block is None:
                    raise SweepError(f"{log_path}: a trial ends that never started")
                blocks.append(block)
                block = None
            else:
                block = (label, [])
            continue
        if block is not None:
            block[1].append(line)
    if block is not None:
        raise SweepError(f"{log_path}: trial {block[0]} has no end")
    if len(blocks) != len(values):
        raise SweepError(f"{log_path}: {len(blocks)} trials printed where {len(values)} were run")
    return [read_trial(label, lines, value, log_path) for (label, lines), value in zip(blocks, values)]


def read_trial(label, lines, value, log_path):
    if label != value_text(value):
        raise SweepError(f"{log_path}: trial {label} printed where {value_text(value)} was run")
    found = {}
    for line in lines:
        failed = _FAILED.match(line)
        hit = failed or _VALUE.match(line.strip())
        if not hit or hit.group(1).lower() not in MEASURES:
            continue
        name = hit.group(1).lower()
        if name in found:
            raise SweepError(f"{log_path}: measure {name} is printed twice in trial {label}")
        if failed:
            found[name] = None
            continue
        try:
            number = float(hit.group(2))
        except ValueError:
            raise SweepError(f"{log_path}: measure {name} of trial {label} is unreadable: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise SweepError(f"{log_path}: measure {name} of trial {label} is {hit.group(2)}")
        found[name] = number
    missing = [name for name in MEASURES if name not in found]
    if missing:
        raise SweepError(f"{log_path}: trial {label} lacks measure {', '.join(missing)}")
    broken = [name for name in MEASURES if found[name] is None and name not in FAILABLE]
    if broken:
        raise SweepError(f"{log_path}: measure {', '.join(broken)} failed in trial {label}")
    return Trial(value, found["qend"], found["qpeak"], found["delay"], found["second"] is not None)


def value_text(value):
    return f"{value:.12e}"


def fatal_lines(text):
    return [line.strip() for line in text.splitlines() if _FATAL.match(line)]


# Waveforms

LEVELS = {"0": (0, 0), "1": (1, 0), "prior": (0, 1), "1-prior": (1, -1)}
LEVEL_TEXT = {"0": "0", "1": "{vdd}", "prior": "{vdd*prior}", "1-prior": "{vdd*(1-prior)}"}


def crossing_fraction(previous, target, threshold):
    """Part of a ramp from previous to target that lies before its threshold crossing."""
    start, start_weight = LEVELS[previous]
    end, end_weight = LEVELS[target]
    if end_weight == start_weight or threshold == 0.5:
        return f"{threshold if end > start else 1 - threshold:.6g}"
    # Pick the edge's direction from the prior, which is 0 or 1
    return f"(0.5+{threshold - 0.5:.6g}*({end - start}+({end_weight - start_weight})*prior))"


@dataclass
class Edge:
    """One edge whose threshold crossing falls on time, a deck expression."""

    time: str
    ramp: float
    to: str

    def points(self, previous, threshold):
        fraction = crossing_fraction(previous, self.to, threshold)
        return [(f"{self.time}-{fraction}*{self.ramp:.6e}", LEVEL_TEXT[previous]),
                (f"{self.time}+(1-{fraction})*{self.ramp:.6e}", LEVEL_TEXT[self.to])]


@dataclass
class Pulse:
    """A pulse at time whose crossings are shift apart, a triangle when it is narrower than its ramp."""

    time: str
    ramp: float
    to: str

    def points(self, previous, threshold):
        start = LEVELS[previous][0]
        end = LEVELS[self.to][0]
        reach = f"{threshold if end > start else 1 - threshold:.6g}"
        ramp = f"{self.ramp:.6e}"
        height = f"min(1,{reach}+shift/(2*{ramp}))"
        top = f"{{vdd*({start}+({end - start})*{height})}}"
        top_start = f"{self.time}+({height}-{reach})*{ramp}"
        top_end = f"max({self.time}+shift-({height}-{reach})*{ramp},{top_start}+{PLATEAU:g})"
        return [(f"{self.time}-{reach}*{ramp}", LEVEL_TEXT[previous]), (top_start, top), (top_end, top),
                (f"{self.time}+shift+(1-{reach})*{ramp}", LEVEL_TEXT[previous])]


def pwl(start, events, threshold):
    points = [("0", LEVEL_TEXT[start])]
    level = start
    for event in events:
        points.extend(event.points(level, threshold))
        if isinstance(event, Edge):
            level = event.to
    return " ".join(f"0 {value}" if time == "0" else f"{{{time}}} {value}" for time, value in points)


# Kinds and their timelines

@dataclass(frozen=True)
class Kind:
    timing_type: str
    pin: str
    edge: str
    priors: tuple

    @property
    def label(self):
        return f"{self.timing_type} {self.pin} {self.edge}"


KINDS = (
    Kind("setup_rising", "D", "rise", (0,)),
    Kind("setup_rising", "D", "fall", (1,)),
    Kind("hold_rising", "D", "rise", (1,)),
    Kind("hold_rising", "D", "fall", (0,)),
    Kind("recovery_rising", "RESET_B", "rise", (0,)),
    Kind("removal_rising", "RESET_B", "rise", (0,)),
    Kind("min_pulse_width", "CLK", "rise", (0, 1)),
    Kind("min_pulse_width", "CLK", "fall", (0, 1)),
    Kind("min_pulse_width", "RESET_B", "fall", (1,)),
)


@dataclass
class Timeline:
    """Named times and input edges of one kind, as deck expressions of gap, span, shift and prior.

    Swept values run from lowest times span up to span. The probe trial sits at probe times
    (span + gap), where Q switches with the unconstrained delay.
    """

    times: list
    clk: tuple
    d: tuple
    reset_b: tuple
    lowest: float
    probe: float = 1.0
    switching: bool = True


def timeline(kind, fast, related, constrained):
    """Timeline of a kind; related and constrained are ramps, fast the ramp of every other edge."""
    late = f"{constrained:.6e}"
    stop = f"stop={{clock+span+2*gap+{late}}}"
    prepare = ["release={gap/2}", "prep={release+gap}", "unprep={prep+gap}"]
    prepared = [Edge("prep", fast, "1"), Edge("unprep", fast, "0")]
    released = ("0", [Edge("release", fast, "1")])
    if kind.timing_type == "setup_rising":
        return Timeline(prepare + [f"clock={{unprep+2*gap+span+{late}}}", "event={clock}", "watch={clock}", stop],
                        ("0", prepared + [Edge("clock", related, "1")]),
                        ("prior", [Edge("clock-shift", constrained, "1-prior")]), released, -1.0)
    if kind.timing_type == "hold_rising":
        return Timeline(prepare + ["flip={unprep+gap}", f"clock={{flip+gap+span+{late}}}", "event={clock}",
                                   "watch={clock}", stop],
                        ("0", prepared + [Edge("clock", related, "1")]),
                        ("prior", [Edge("flip", fast, "1-prior"), Edge("clock+shift", constrained, "prior")]),
                        released, -1.0)
    if kind.timing_type == "recovery_rising":
        return Timeline([f"clock={{1.5*gap+span+{late}}}", "event={clock}", "watch={clock}", stop],
                        ("0", [Edge("clock", related, "1")]), ("1", []),
                        ("0", [Edge("clock-shift", constrained, "1")]), -1.0)
    if kind.timing_type == "removal_rising":
        # Probe with the reset released long before the clock, where the clock does switch Q
        return Timeline([f"clock={{2.5*gap+span+{late}}}", "event={clock}", "watch={clock}", stop],
                        ("0", [Edge("clock", related, "1")]), ("1", []),
                        ("0", [Edge("clock+shift", constrained, "1")]), -1.0, probe=-1.0, switching=False)
    if (kind.pin, kind.edge) == ("CLK", "rise"):
        return Timeline(prepare + ["flip={unprep+gap}", "clock={flip+gap}", "event={clock}", "watch={clock}", stop],
                        ("0", prepared + [Pulse("clock", constrained, "1")]),
                        ("prior", [Edge("flip", fast, "1-prior")]), released, 0.0)
    if (kind.pin, kind.edge) == ("CLK", "fall"):
        return Timeline(["release={gap/2}", "prep={release+gap}", "flip={prep+gap}", "clock={flip+gap}",
                         "event={clock+shift}", "watch={clock}", stop],
                        ("0", [Edge("prep", fast, "1"), Pulse("clock", constrained, "0")]),
                        ("prior", [Edge("flip", fast, "1-prior")]), released, 0.0)
    if (kind.pin, kind.edge) == ("RESET_B", "fall"):
        return Timeline(prepare + ["clock={unprep+gap}", "event={clock}", "watch={clock}", stop],
                        ("0", prepared), ("1", []),
                        ("0", [Edge("release", fast, "1"), Pulse("clock", constrained, "0")]), 0.0)
    raise SweepError(f"no sweep for {kind.label}")


def kind_of(timing_type, pin, edge):
    for kind in KINDS:
        if (kind.timing_type, kind.pin, kind.edge) == (timing_type, pin, edge):
            return kind
    raise SweepError(f"no sweep for {timing_type} {pin} {edge}")


# Deck

def one_threshold(thresholds):
    """The single delay threshold that the deck assumes, with equal rise and fall slew thresholds."""
    levels = {thresholds[key] for key in ("delay", "in_rise", "in_fall", "out_rise", "out_fall")}
    if len(levels) != 1:
        raise SweepError(f"the sweep needs one delay threshold, the library has {sorted(levels)}")
    spans = {thresholds[f"upper_{edge}"] - thresholds[f"lower_{edge}"] for edge in ("rise", "fall")}
    if len(spans) != 1:
        raise SweepError("the sweep needs equal rise and fall slew thresholds")
    return levels.pop()


def render(setup, kind, plan, load_ff, gap, span, step):
    threshold = one_threshold(setup.thresholds)
    ports = setup.ports(CELL)
    if sorted(ports) != sorted(NODES):
        raise SweepError(f"{CELL} has ports {' '.join(ports)}, the deck drives {' '.join(sorted(NODES))}")
    return string.Template(TEMPLATE.read_text()).substitute(
        title=f"{CELL} {kind.label} at {setup.corner.name}", models=str(setup.models),
        netlist=str(setup.netlist(CELL)), temperature=f"{setup.temperature:g}",
        gap=f"{gap:.6e}", span=f"{span:.6e}", step=f"{step:.6e}", vdd=f"{setup.vdd:.6g}",
        times="\n".join(f".param {line}" for line in plan.times),
        clk=pwl(*plan.clk, threshold), d=pwl(*plan.d, threshold), reset_b=pwl(*plan.reset_b, threshold),
        ports=" ".join(NODES[port] for port in ports), cell=CELL, load=f"{load_ff * 1e-15:.6e}",
        level=f"{threshold * setup.vdd:.6g}")


# ngspice session

class Session:
    """One ngspice process in pipe mode, fed one pass of trials at a time."""

    def __init__(self, text, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(text)
        self.log_path = self.folder / "ngspice.log"
        self.transients = 0
        env = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, env=env,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            raise SweepError("ngspice is not on PATH") from None
        self.log = open(self.log_path, "w")

    def send(self, lines):
        try:
            self.process.stdin.write("\n".join(lines) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SweepError(f"ngspice ended early, log {self.log_path}") from None

    def alter(self, **values):
        self.send([f"alterparam {name}={value:.12e}" for name, value in values.items()])

    def read_pass(self):
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise SweepError(f"ngspice ended before the pass finished, log {self.log_path}")
            self.log.write(line)
            if line.strip() == PASS_END:
                break
            lines.append(line)
        self.log.flush()
        text = "".join(lines)
        fatal = fatal_lines(text)
        if fatal:
            raise SweepError(f"{self.log_path}: {fatal[0]}")
        return text

    def trials(self, values, prior):
        """Run one trial per value with Q starting from prior, in one foreach loop."""
        check_budget(self.transients, len(values), self.log_path)
        self.alter(prior=prior)
        self.send([f"foreach value {' '.join(value_text(value) for value in values)}",
                   "alterparam shift=$value", "reset", f"echo {TRIAL}$value", "run", f"echo {TRIAL}end", "end",
                   f"echo {PASS_END}"])
        text = self.read_pass()
        self.transients += len(values)
        return parse_trials(text, values, self.log_path)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.log.write(self.process.stdout.read())
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is not None and self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.close()


# Sweep

@dataclass
class Result:
    """Smallest passing value with the spacing that brackets it, in seconds, and what the sweep saw."""

    value: float
    spacing: float
    references: dict
    probe_delay: float
    gap: float
    span: float
    step: float
    transients: int
    seconds: float
    log: Path
    trials: dict = field(default_factory=dict)


class Sweep:
    """The trials of one kind at one table point, all in one ngspice session."""

    def __init__(self, session, kind, plan, vdd, say):
        self.session = session
        self.kind = kind
        self.plan = plan
        self.vdd = vdd
        self.say = say
        self.references = {}
        self.trials = {prior: [] for prior in kind.priors}

    def passes(self, values, prior, name):
        trials = self.session.trials(values, prior)
        self.trials[prior].extend(trials)
        self.report(prior, name, trials)

    def passed(self, trial, prior):
        if not self.plan.switching:
            return holds_low(trial, self.vdd)
        return switching_passes(trial, prior == 0, self.vdd, self.references[prior])

    def outcomes(self, prior):
        return [(trial.value, self.passed(trial, prior)) for trial in self.trials[prior]]

    def clean(self, trial, prior, what):
        if not switching_passes(trial, prior == 0, self.vdd, math.inf):
            raise SweepError(f"{what} of {self.kind.label} with Q from {prior} did not switch cleanly, "
                             f"log {self.session.log_path}")
        return trial.delay

    def report(self, prior, name, trials):
        outcomes = sorted((trial.value, self.passed(trial, prior)) for trial in trials)
        text = " ".join(f"{value * 1e9:.4g}:{'pass' if passed else 'fail'}" for value, passed in outcomes)
        self.say(f"{self.kind.label}: Q from {prior}, {name} {text}")


def sized(delay, ramps):
    """Gap and span of a timeline from the probe delay and the fast, related and constrained ramps."""
    _, related, constrained = ramps
    return GAP_DELAYS * delay + 2 * max(ramps), SPAN_DELAYS * (delay + related + constrained)


def sweep(setup, kind, related_slew_ns, constrained_slew_ns, load_ff, fastest_slew_ns, spacing, folder,
          step_scale=1.0, say=print):
    """Smallest passing value of one kind at one table point, to within spacing (seconds)."""
    if not spacing > 0:
        raise SweepError(f"the final spacing must be positive, not {spacing}")
    started = time.perf_counter()
    thresholds = setup.thresholds
    fast, related, constrained = (ramp_time(slew * 1e-9, thresholds, "rise")
                                  for slew in (fastest_slew_ns, related_slew_ns, constrained_slew_ns))
    ramps = (fast, related, constrained)
    plan = timeline(kind, fast, related, constrained)
    gap = PROBE_RAMPS * max(ramps)
    span = 0.0
    step = min(ramps) / STEPS_PER_EDGE
    text = render(setup, kind, plan, load_ff, gap, span, step)

    with Session(text, folder) as session:
        state = Sweep(session, kind, plan, setup.vdd, say)

        # Probe the unconstrained delay, doubling the gap until Q settles inside it
        prior = kind.priors[0]
        for doubling in range(PROBE_DOUBLINGS + 1):
            if doubling:
                gap *= 2
                session.alter(gap=gap)
            probe = session.trials([plan.probe * (span + gap)], prior)[0]
            if switching_passes(probe, prior == 0, setup.vdd, math.inf):
                break
        else:
            raise SweepError(f"Q did not settle in a gap of {gap:.4g} s, log {session.log_path}")
        delay = probe.delay
        say(f"{kind.label}: probe delay {delay * 1e9:.4g} ns in a gap of {gap * 1e9:.4g} ns")

        # Size the timeline from the probe
        gap, span = sized(delay, ramps)
        step = min(*ramps, delay) / STEPS_PER_EDGE * step_scale
        session.alter(gap=gap, span=span, step=step)

        # Run the reference and the coarse pass of each prior
        for prior in kind.priors:
            if plan.switching:
                reference = session.trials([span + gap], prior)[0]
                state.references[prior] = state.clean(reference, prior, "the reference trial")
            state.passes(evenly(plan.lowest * span, span, COARSE_POINTS), prior, "coarse pass")

        value, final = refine(kind.priors, state.outcomes, state.passes, spacing)
        transients = session.transients
    seconds = time.perf_counter() - started
    say(f"{kind.label}: boundary {value * 1e9:.5g} ns within {final * 1e9:.3g} ns "
        f"after {transients} transients in {seconds:.1f} s")
    return Result(value, final, state.references, delay, gap, span, step, transients, seconds,
                  session.log_path, state.trials)


def refine(priors, outcomes, passes, spacing):
    """Largest boundary over the priors and its final spacing, after finer passes where it may lie.

    Each pass goes to the prior whose first passing value is highest, between the largest
    failing value of any prior and that first pass, because a boundary below the largest
    failing value cannot be the largest.
    """
    while True:
        brackets = {prior: boundary(outcomes(prior)) for prior in priors}
        highest_fail = max(low for low, _ in brackets.values())
        wide = [prior for prior in priors if brackets[prior][1] - highest_fail > spacing]
        if not wide:
            value = max(high for _, high in brackets.values())
            return value, value - highest_fail
        prior = max(wide, key=lambda candidate: brackets[candidate][1])
        high = brackets[prior][1]
        count = min(FINE_POINTS, math.ceil((high - highest_fail) / spacing) - 1)
        passes(inside(highest_fail, high, count), prior,
               f"finer pass in [{highest_fail * 1e9:.5g}, {high * 1e9:.5g}] ns")


# Results of the CI sample

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_results(path):
    """Corner record, constraint records and smallest slew of a corner's results file."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing: run make ci-sample first")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SweepError(f"{path} is not readable JSON: {error}") from None
    if not isinstance(data, dict):
        raise SweepError(f"{path} does not hold a results record")
    library = data.get("library")
    corner = library.get("corner") if isinstance(library, dict) else None
    if not isinstance(corner, dict) or not all(key in corner for key in ("name", "vdd", "temperature", "process")):
        raise SweepError(f"{path} has no library corner with name, vdd, temperature and process")
    constraints = data.get("constraints")
    if not isinstance(constraints, list) or not constraints:
        raise SweepError(f"{path} has no constraints list")
    slews = data.get("slews_ns")
    if not isinstance(slews, list) or not slews or not all(is_number(slew) and slew > 0 for slew in slews):
        raise SweepError(f"{path} has no slew axis in slews_ns")
    return corner, constraints, min(slews)


def check_corner(corner, setup, path):
    """The results file must describe the corner that the sweep simulates."""
    wanted = {"name": setup.corner.name, "process": setup.process, "temperature": setup.temperature,
              "vdd": setup.vdd}
    for key, value in wanted.items():
        given = corner[key]
        same = math.isclose(given, value, abs_tol=1e-9) if is_number(value) and is_number(given) else given == value
        if not same:
            raise SweepError(f"{path} is for {key} {given}, the sweep runs {value}")


def pick_point(constraints, kind, path):
    """The record at the middle related slew (the lower of two middles), first constrained slew and first load."""
    records = [record for record in constraints if isinstance(record, dict)
               and (record.get("timing_type"), record.get("pin"), record.get("edge"))
               == (kind.timing_type, kind.pin, kind.edge)]
    if not records:
        raise SweepError(f"{path} has no {kind.label} constraint")
    for record in records:
        wanted = ["value_ns", "resolution_ns", "load_ff"]
        if kind.timing_type != "removal_rising":
            wanted.append("reference_ns")
        for key in wanted:
            if not is_number(record.get(key)):
                raise SweepError(f"{path}: a {kind.label} record has no number in {key}: {record}")
        if record["resolution_ns"] <= 0 or record["load_ff"] < 0:
            raise SweepError(f"{path}: a {kind.label} record has a resolution or load out of range: {record}")
        if not any(is_number(record.get(key)) and record[key] > 0 for key in ("related_slew_ns", "constrained_slew_ns")):
            raise SweepError(f"{path}: a {kind.label} record has no slew: {record}")
    related = sorted({record["related_slew_ns"] for record in records if is_number(record.get("related_slew_ns"))})
    if related:
        middle = related[(len(related) - 1) // 2]
        records = [record for record in records if record.get("related_slew_ns") == middle]
    constrained = sorted({record["constrained_slew_ns"] for record in records
                          if is_number(record.get("constrained_slew_ns"))})
    if constrained:
        records = [record for record in records if record.get("constrained_slew_ns") == constrained[0]]
    return min(records, key=lambda record: record["load_ff"])


def point_slews(record):
    """Related and constrained slew of a record; both edges of a pulse take the constrained slew."""
    constrained = record.get("constrained_slew_ns")
    related = record.get("related_slew_ns")
    if not is_number(constrained) or constrained <= 0:
        constrained = related
    if record["timing_type"] == "min_pulse_width" or not is_number(related) or related <= 0:
        related = constrained
    return related, constrained

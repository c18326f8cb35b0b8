"""Deck helpers shared by every cell kind."""

from dataclasses import dataclass

from oglit import grid, logic, measure
from oglit.pool import Deck, DeckError, Job, render, run_jobs

SETTLE = 0.1
# Output load of every pin capacitance deck, in fF; the input ramp is the corner's smallest index slew
CAPACITANCE_LOAD_FF = 5.0
PUSHOUT = 0.10
WINDOW_MARGIN = 3
STEPS = 2000

# A point's window must lie within these multiples of its measured response
WINDOW_LEAST = 2
WINDOW_MOST = 10

# The step is also held to these fractions of the faster output edge and of the input ramp
EDGE_STEPS = 40
RAMP_STEPS = 40


class CharacteriseError(Exception):
    """A cell or corner that cannot be characterised."""


class NonMonotonic(DeckError):
    """An output that glitches through mid-rail."""


class WindowTooLong(DeckError):
    """A point whose window came out longer than WINDOW_MOST times its measured response."""

    def __init__(self, message, response=0.0):
        super().__init__(message)
        self.response = response

    # The pool's workers send errors back pickled, and the response must survive that
    def __reduce__(self):
        return type(self), (str(self), self.response)


# Sources and instances

def ramp_time(slew, thresholds, edge):
    """Full 0-100% ramp whose measured slew between the library's thresholds is slew."""
    span = thresholds[f"upper_{edge}"] - thresholds[f"lower_{edge}"]
    return slew * thresholds["derate"] / span


def output_edges(sense):
    """Output edge for the input's rising and then falling edge."""
    if sense == logic.POSITIVE:
        return "rise", "fall"
    if sense == logic.NEGATIVE:
        return "fall", "rise"
    raise CharacteriseError(f"an arc deck needs a unate sense, not {sense}")


def side_sources(sides, vdd):
    return "\n".join(f"V{name.lower()} {name.lower()} 0 {vdd if value else 0}"
                     for name, value in sides.items())


def instance_ports(ports):
    power = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpb", "VNB": "vnb"}
    return " ".join(power.get(port, port.lower()) for port in ports)


# Arc checks and pin capacitance

def check_arc(params, values):
    """The output must settle on its rail before each next edge and cross mid-rail once."""
    vdd = params["vdd"]
    first, second = output_edges(params["sense"])

    def settled(value, edge):
        return value >= (1 - SETTLE) * vdd if edge == "rise" else value <= SETTLE * vdd

    if not settled(values["e1"], first) or not settled(values["e2"], second):
        raise measure.MeasureError("output did not settle within 10% of its rail inside the window")
    tolerance = params["window"] / STEPS
    for edge in ("1", "2"):
        if abs(values[f"l{edge}"] - values[f"f{edge}"]) > tolerance:
            raise NonMonotonic(f"output crosses mid-rail more than once on edge {edge} "
                               f"({values[f'f{edge}']:.4g} s and {values[f'l{edge}']:.4g} s)")


def capacitance_deck(params):
    """Charge into a pin while its input ramp moves, on a rising and then a falling ramp.

    Each charge is integrated from the start of its ramp to the time the ramp reaches its
    rail. The charge that flows after that (Miller and inner-stage charge while the output
    and inner stages still switch) comes after a driver's 50% point and is left out.
    """
    vdd = params["vdd"]
    window = params["window"]
    half = window / 2
    t1 = 0.02 * window
    t2 = t1 + half
    rise = ramp_time(params["slew"], params["thresholds"], "rise")
    fall = ramp_time(params["slew"], params["thresholds"], "fall")
    if t1 + rise > t2 or t2 + fall > window:
        raise DeckError(f"{params['title']}: the input ramp ({rise:.4g} s rising, {fall:.4g} s falling) does "
                        f"not reach its rail inside its half of the window {window:.4g} s")
    output = params["output"].lower()
    # A pin in release starts at its given level and leaves it before the first ramp, as a flop's
    # clear does, so that the cell starts from a known state rather than from whatever the DC
    # solution finds (a flop that is never cleared can start between its rails)
    sources = [side_sources(params["sides"], vdd)] if params["sides"] else []
    for name, level in params.get("release", {}).items():
        start, end = level * vdd, (1 - level) * vdd
        sources.append(f"V{name.lower()} {name.lower()} 0 PWL(0 {start:.6g} {t1 / 4:.6g} {start:.6g} "
                       f"{t1 / 2:.6g} {end:.6g})")
    step = min(window / STEPS, min(rise, fall) / RAMP_STEPS)
    lines = [
        measure.charge("qrise", "vdrive", t1, t1 + rise),
        measure.charge("qfall", "vdrive", t2, t2 + fall),
        measure.value_at("e1", output, t2),
        measure.value_at("e2", output, 0.999 * window),
    ]
    text = render("capacitance.sp", title=params["title"], models=params["models"],
                  netlist=params["netlist"], temperature=params["temperature"], vdd=f"{vdd:.6g}",
                  pin=params["pin"].lower(), t1=f"{t1:.6g}", t1r=f"{t1 + rise:.6g}", t2=f"{t2:.6g}",
                  t2r=f"{t2 + fall:.6g}", sides="\n".join(sources),
                  ports=instance_ports(params["ports"]), cell=params["cell"],
                  output=output, load=f"{params['load']:.6g}",
                  step=f"{step:.6g}", stop=f"{window:.6g}", measures="\n".join(lines))
    return Deck(params["title"], text, ["qrise", "qfall", "e1", "e2"], window, check_settled)


def check_settled(params, values):
    """The output must rest on a rail before the falling ramp starts and at the window's end."""
    vdd = params["vdd"]
    for name, where in (("e1", "before the falling ramp"), ("e2", "at the end of the window")):
        value = values[name]
        if SETTLE * vdd < value < (1 - SETTLE) * vdd:
            raise measure.MeasureError(f"output at {value:.4g} V {where} is not within 10% of a rail")


def pin_capacitance(values, vdd):
    """Rise and fall capacitance in farads from the charges of a capacitance deck.

    The source's current is positive when it flows out of the circuit, so the rising
    ramp's charge comes back negative.
    """
    rise = -values["qrise"] / vdd
    fall = values["qfall"] / vdd
    if not (rise > 0 and fall > 0):
        raise CharacteriseError(f"pin charge has the wrong sign: rise {rise:.4g} F, fall {fall:.4g} F")
    return rise, fall


def largest_capacitances(measured):
    """Each pin's largest rise and largest fall capacitance over its side states.

    measured is a sequence of (pin key, rise, fall); the rise and the fall are each the
    largest of their own edge, so they may come from different states.
    """
    pins = {}
    for key, rise, fall in measured:
        if key in pins:
            rise, fall = max(pins[key][0], rise), max(pins[key][1], fall)
        pins[key] = (rise, fall)
    return pins


# Grid points and windows

def corner_points(slews, loads):
    return [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1])]


def point_window(sizing, slew, load, slews, loads):
    """Window of one grid point: its expected response times the margin, for both edges."""
    return response_window(point_response(sizing, slew, load, slews, loads))


def response_time(params, values):
    """Longest time from an input edge's start to its output passing 90% of the swing."""
    t1 = 0.02 * params["window"]
    t2 = t1 + params["window"] / 2
    return max(values["z1"] - t1, values["z2"] - t2)


def corner_interpolation(corners, slew, load, slews, loads, name):
    """A figure measured at the grid's four corners, interpolated to one point.

    Responses and slews are close to a sum of a ramp term and a load term, so the corners
    are interpolated on straight lines in slew and load. Outside the grid the figure is held
    at its least corner, so that an extended line cannot shrink it.
    """
    corners_slew = [slews[0], slews[-1]]
    corners_load = [loads[0], loads[-1]]
    table = []
    for s in corners_slew:
        row = []
        for l in corners_load:
            if (s, l) not in corners:
                raise CharacteriseError(f"no corner {name} at slew {s:.4g} ns, load {l:.4g} fF")
            if not corners[(s, l)] > 0:
                raise CharacteriseError(f"corner {name} at slew {s:.4g} ns, load {l:.4g} fF is "
                                        f"{corners[(s, l)]:.4g} s")
            row.append(corners[(s, l)])
        table.append(row)
    value = grid.bilinear(corners_slew, corners_load, table, slew, load)
    return max(value, min(min(row) for row in table))


def point_response(sizing, slew, load, slews, loads):
    """Expected response of one grid point, from the responses at the grid's corners."""
    return corner_interpolation(sizing["responses"], slew, load, slews, loads, "response")


def point_edge(sizing, slew, load, slews, loads):
    """Expected output slew of the faster edge at one grid point, from the grid's corners."""
    return corner_interpolation(sizing["edges"], slew, load, slews, loads, "output slew")


def response_window(response):
    return WINDOW_MARGIN * 2 * response


def arc_step(params):
    """Largest time step of an arc deck.

    The window follows the slower edge, so on a cell whose edges differ tenfold it would
    step over the faster one. A deck with an expected faster output edge (a table point)
    is therefore stepped by that edge's slew and by the input ramp alone: both edges and
    the input move inside those bounds, and the window over STEPS is not needed there.
    A deck without one (sizing, screening) is stepped by its window and its input ramp.
    """
    ramp = min(ramp_time(params["slew"], params["thresholds"], edge) for edge in ("rise", "fall"))
    if params.get("edge"):
        step = min(params["edge"] / EDGE_STEPS, ramp / RAMP_STEPS)
    else:
        step = min(params["window"] / params.get("steps", STEPS), ramp / RAMP_STEPS)
    return step / params.get("refine", 1)


def check_window(params, values):
    """A point's window must be WINDOW_LEAST to WINDOW_MOST times its measured response.

    A short window raises a measurement error, so the pool doubles it. A long one raises
    WindowTooLong with the measured response, for run_grid to size it afresh.
    """
    response = response_time(params, values)
    if not response > 0:
        raise measure.MeasureError(f"response {response:.4g} s is not positive")
    ratio = params["window"] / response
    if ratio < WINDOW_LEAST:
        raise measure.MeasureError(f"window {params['window']:.4g} s is {ratio:.3g} times the response "
                                   f"{response:.4g} s, under {WINDOW_LEAST}")
    if ratio > WINDOW_MOST:
        raise WindowTooLong(f"deck {values.get('_deck', params.get('title'))}: window {params['window']:.4g} s "
                            f"is {ratio:.3g} times the response {response:.4g} s, over {WINDOW_MOST}", response)


def check_point(params, values):
    check_arc(params, values)
    check_window(params, values)


def run_grid(setup, jobs, stage):
    """Run keyed jobs; returns results and the failures by key.

    A point whose window came out too long runs once more, on a window sized from its
    measured response. A second miss stays a failure.
    """
    keys = list(jobs)
    results = run_jobs([jobs[key] for key in keys], setup.build, stage=f"{setup.corner.name} {stage}")
    outcome = dict(zip(keys, results))
    again = {key: Job(jobs[key].builder, dict(jobs[key].params, window=response_window(result.response),
                                              response=result.response), jobs[key].label)
             for key, result in outcome.items() if isinstance(result, WindowTooLong)}
    if again:
        retried = run_jobs(list(again.values()), setup.build, stage=f"{setup.corner.name} {stage} resized")
        outcome.update(zip(again, retried))
    done, failed = {}, {}
    for key, result in outcome.items():
        if isinstance(result, Exception):
            failed[key] = result
        else:
            done[key] = result
    return done, failed


# Loads from the drive at 1.80 V

DRIVE_LOADS_FF = (50.0, 200.0)
DRIVE_ROUNDS = 4
DRIVE_TOLERANCE = 0.01


def drive_search(setup_nominal, makers):
    """Load at which each job's slower output slew reaches the top thesis slew.

    makers maps a label to a function of the load that returns its Job. Each label starts
    from a straight line through two loads and moves by secant steps, at most DRIVE_ROUNDS
    of them, until the slew is within 1% of the target. Returns {label: (load, slew)}
    and {label: reason} for the labels that failed or did not converge.
    """
    target = grid.THESIS_SLEWS_NS[-1]
    points = {label: [] for label in makers}
    pending = {label: list(DRIVE_LOADS_FF) for label in makers}
    broken = {}
    for _ in range(DRIVE_ROUNDS + 1):
        jobs = {(label, load): makers[label](load) for label, loads in pending.items() for load in loads}
        if not jobs:
            break
        done, failed = run_grid(setup_nominal, jobs, "drive at 1.80 V")
        for (label, load), error in failed.items():
            broken.setdefault(label, f"drive at 1.80 V failed: {error}")
        pending = {}
        for label in makers:
            if label in broken:
                continue
            for (done_label, load), values in done.items():
                if done_label == label:
                    points[label].append((load, max(values["s1"], values.get("s2", 0.0)) * 1e9))
            if not points[label]:
                continue
            ordered = points[label][-2:]
            if abs(ordered[-1][1] - target) <= DRIVE_TOLERANCE * target and len(points[label]) > 2:
                continue
            estimate = grid.largest_load_for_slew([ordered[0][0], ordered[1][0]],
                                                  [ordered[0][1], ordered[1][1]], target)
            pending[label] = [estimate]
    found = {}
    for label in makers:
        if label in broken:
            continue
        load, slew = points[label][-1]
        if abs(slew - target) > DRIVE_TOLERANCE * target:
            broken[label] = f"did not converge: slew {slew:.4g} ns at {load:.4g} fF"
            continue
        found[label] = (load, slew)
    return found, broken


# Flop pass criterion

@dataclass(frozen=True)
class Outcome:
    passed: bool
    delay: float | None
    reason: str


def judge(values, expect, level, event, vdd, reference=None, step=0.0):
    """Whether Q did what the trial asks: settle within 10% of the rail, cross once, push out under 10%."""
    target = level * vdd
    if expect == "stay":
        excursion = max(abs(values["qmax"] - target), abs(values["qmin"] - target))
        if excursion > SETTLE * vdd:
            return Outcome(False, None, f"Q moved {100 * excursion / vdd:.1f}% of the swing")
        return Outcome(True, None, "Q stayed")
    if abs(values["qend"] - target) > SETTLE * vdd:
        return Outcome(False, None, f"Q ended at {100 * values['qend'] / vdd:.1f}% of the supply")
    first, last = values.get("qfirst"), values.get("qlast")
    if first is None or last is None:
        return Outcome(False, None, "Q never crossed mid-rail")
    if last - first > step:
        return Outcome(False, None, f"Q crossed mid-rail more than once ({first:.4g} s and {last:.4g} s)")
    delay = first - event
    if reference is not None and not delay < (1 + PUSHOUT) * reference:
        return Outcome(False, delay, f"push-out {100 * (delay / reference - 1):.1f}%")
    return Outcome(True, delay, "Q switched")

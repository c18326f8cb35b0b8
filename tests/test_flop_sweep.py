"""Flop constraints against a direct time sweep."""

import json
import re
import types
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

import flop_sweep as sweeps
from flop_sweep import KINDS, SweepError, Trial

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
RESULTS = ROOT / "build" / "results"
SWEPT_CORNERS = ("tt_025C_1v80", "tt_025C_0v90")
VDD = 1.8
REFERENCE = 0.5e-9


def kind_id(kind):
    return f"{kind.timing_type}-{kind.pin}-{kind.edge}"


def trial(end=VDD, peak=VDD, delay=REFERENCE, again=False):
    return Trial(0.0, end, peak, delay, again)


# Bisection against the sweep, on the results of make ci-sample

@pytest.mark.after_run
@pytest.mark.parametrize("kind", KINDS, ids=kind_id)
@pytest.mark.parametrize("corner", SWEPT_CORNERS)
def test_constraint_matches_sweep(corner, kind, corner_setup, tmp_path):
    path = RESULTS / f"{corner}.json"
    record_corner, constraints, fastest = sweeps.read_results(path)
    setup = corner_setup(corner)
    sweeps.check_corner(record_corner, setup, path)
    record = sweeps.pick_point(constraints, kind, path)
    related, constrained = sweeps.point_slews(record)
    value = record["value_ns"]
    bound = max(abs(value) / 3, record["resolution_ns"])
    print(f"{kind.label} at {corner}: related slew {related} ns, constrained slew {constrained} ns, "
          f"load {record['load_ff']} fF, fastest slew {fastest} ns", flush=True)

    result = sweeps.sweep(setup, kind, related, constrained, record["load_ff"], fastest, bound / 2 * 1e-9, tmp_path)
    found = result.value * 1e9
    print(f"{kind.label} at {corner}: sweep {found:.5g} ns, bisection {value:.5g} ns, bound {bound:.4g} ns, "
          f"final spacing {result.spacing * 1e9:.3g} ns", flush=True)
    if result.references:
        references = ", ".join(f"Q from {prior} {delay * 1e9:.4g} ns" for prior, delay in result.references.items())
        print(f"{kind.label} at {corner}: reference delay {references}, bisection {record['reference_ns']:.4g} ns",
              flush=True)
    assert abs(found - value) <= bound, (f"{kind.label} at {corner}: the sweep finds {found:.5g} ns, the bisection "
                                         f"{value:.5g} ns, more than {bound:.4g} ns apart (log {result.log})")


# Boundary finder

@pytest.mark.parametrize("edge", [0.0, 0.3, 0.35, 0.999, 1.0, 2.2])
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_boundary_within_one_spacing(edge, order):
    values = [index * 0.25 for index in range(-4, 13)]
    if order == "falling":
        values.reverse()
    low, high = sweeps.boundary([(value, value >= edge) for value in values])
    assert high - low == pytest.approx(0.25)
    assert low < edge <= high


@pytest.mark.parametrize("outcomes, message", [
    ([(0.0, False), (1.0, False), (2.0, False)], "no value passes"),
    ([(0.0, True), (1.0, True), (2.0, True)], "every value passes"),
    ([(0.0, False), (1.0, True), (2.0, False), (3.0, True)], "not monotonic"),
    ([(0.0, True), (1.0, False)], "not monotonic"),
    ([], "no value passes"),
], ids=["never-passes", "never-fails", "fail-pass-fail-pass", "pass-fail", "empty"])
def test_boundary_refuses(outcomes, message):
    with pytest.raises(SweepError, match=message):
        sweeps.boundary(outcomes)


def test_grids_hit_their_ends_and_zero():
    assert sweeps.evenly(-1.5e-9, 1.5e-9, 7)[3] == 0.0
    assert sweeps.evenly(-1.5e-9, 1.5e-9, 7)[::6] == [-1.5e-9, 1.5e-9]
    assert sweeps.inside(-1e-9, 1e-9, 3) == pytest.approx([-0.5e-9, 0.0, 0.5e-9], abs=1e-21)
    assert sweeps.inside(-1e-9, 1e-9, 3)[1] == 0.0


def test_budget_is_a_count():
    sweeps.check_budget(sweeps.MAX_TRANSIENTS - 2, 2, "a.log")
    with pytest.raises(SweepError, match=f"more than {sweeps.MAX_TRANSIENTS} transients.*a.log"):
        sweeps.check_budget(sweeps.MAX_TRANSIENTS - 2, 3, "a.log")


class Synthetic:
    """Outcomes of a made-up flop whose boundary per prior is edges[prior]."""

    def __init__(self, edges, low=0.0, high=1.0):
        self.edges = edges
        self.seen = {prior: [] for prior in edges}
        for prior in edges:
            self.passes(sweeps.evenly(low, high, sweeps.COARSE_POINTS), prior, "coarse pass")

    def passes(self, values, prior, name):
        self.seen[prior].extend((value, value >= self.edges[prior]) for value in values)

    def outcomes(self, prior):
        return self.seen[prior]

    def refine(self, spacing):
        return sweeps.refine(tuple(self.edges), self.outcomes, self.passes, spacing)


@pytest.mark.parametrize("edges", [{0: 0.2, 1: 0.3}, {0: 0.3, 1: 0.2}, {0: 0.25, 1: 0.26}, {0: 0.61}],
                         ids=["second-larger", "first-larger", "close", "one-prior"])
def test_refine_finds_largest_boundary(edges):
    flop = Synthetic(edges)
    value, spacing = flop.refine(0.005)
    largest = max(edges.values())
    assert 0 < spacing <= 0.005
    assert largest <= value < largest + spacing


def test_refine_leaves_the_lower_prior_coarse():
    flop = Synthetic({0: 0.05, 1: 0.6})
    flop.refine(0.005)
    assert len(flop.seen[0]) == sweeps.COARSE_POINTS


# Pass criterion

@pytest.mark.parametrize("rising, end, passed", [
    (True, 0.89 * VDD, False), (True, 0.91 * VDD, True),
    (False, 0.11 * VDD, False), (False, 0.09 * VDD, True),
])
def test_end_within_ten_percent_of_rail(rising, end, passed):
    assert sweeps.switching_passes(trial(end=end), rising, VDD, REFERENCE) is passed


@pytest.mark.parametrize("ratio, passed", [(1.11, False), (1.09, True)])
def test_delay_limit(ratio, passed):
    assert sweeps.switching_passes(trial(delay=ratio * REFERENCE), True, VDD, REFERENCE) is passed


def test_second_crossing_or_none_fails():
    assert not sweeps.switching_passes(trial(again=True), True, VDD, REFERENCE)
    assert not sweeps.switching_passes(trial(delay=None), True, VDD, REFERENCE)


@pytest.mark.parametrize("peak, passed", [(0.11 * VDD, False), (0.09 * VDD, True)])
def test_removal_holds_low(peak, passed):
    assert sweeps.holds_low(trial(end=0.0, peak=peak), VDD) is passed


# ngspice output

SAMPLE_VALUES = [-2.100499619048e-10, 2.100499619048e-10]


def test_sample_output_parses():
    failing, passing = sweeps.parse_trials((CASES / "flop_sweep_sample.log").read_text(), SAMPLE_VALUES,
                                           "flop_sweep_sample.log")
    assert failing.delay is None and not failing.crosses_again
    assert failing.end == pytest.approx(3.612498e-09)
    assert passing.delay == pytest.approx(4.579732e-10)
    assert passing.end == pytest.approx(1.8) and passing.peak == pytest.approx(1.8)
    assert not passing.crosses_again


@pytest.mark.parametrize("name, message", [
    ("flop_sweep_garbled.log", "measure qpeak of trial 2.100499619048e-10 is unreadable"),
    ("flop_sweep_missing.log", "trial -2.100499619048e-10 lacks measure qend"),
])
def test_bad_output_refused_naming_log(name, message):
    path = CASES / name
    with pytest.raises(SweepError, match=re.escape(f"{path}: {message}")):
        sweeps.parse_trials(path.read_text(), SAMPLE_VALUES, path)


def test_output_of_other_trials_refused():
    path = CASES / "flop_sweep_sample.log"
    with pytest.raises(SweepError, match="2 trials printed where 3 were run"):
        sweeps.parse_trials(path.read_text(), SAMPLE_VALUES + [1e-9], path)
    with pytest.raises(SweepError, match="printed where 1.000000000000e-09 was run"):
        sweeps.parse_trials(path.read_text(), [SAMPLE_VALUES[0], 1e-9], path)


def test_failed_end_measure_refused():
    text = (CASES / "flop_sweep_sample.log").read_text().replace(
        "qend                =  3.612498e-09", " .measure tran qend find v(q) at= 1e-08 failed!")
    with pytest.raises(SweepError, match="measure qend failed in trial -2.1"):
        sweeps.parse_trials(text, SAMPLE_VALUES, "edited.log")


def test_fatal_lines():
    text = ("Error: measure  delay  trig(TARG) : out of interval\n"
            "Error on line 12 : vclk clk 0 pwl(...)\n"
            "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n")
    assert sweeps.fatal_lines(text) == ["Error on line 12 : vclk clk 0 pwl(...)",
                                       "doAnalyses: TRAN:  Timestep too small; time = 1e-09"]


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SweepError, match="ngspice is not on PATH"):
        sweeps.Session("* empty\n.end\n", tmp_path / "run")


# Deck timelines, evaluated without ngspice

THRESHOLDS = {"delay": 0.5, "in_rise": 0.5, "in_fall": 0.5, "out_rise": 0.5, "out_fall": 0.5,
              "lower_rise": 0.2, "upper_rise": 0.8, "lower_fall": 0.2, "upper_fall": 0.8, "derate": 1.0}
PROBE_DELAY = 0.45e-9
RAMP_SETS = {"fast": (0.028e-9 / 0.6, 0.264e-9 / 0.6, 0.138e-9 / 0.6),
             "slow": (0.028e-9 / 0.6, 1.02e-9 / 0.6, 1.02e-9 / 0.6)}


@dataclass
class Layout:
    """A rendered deck with the gap and span it runs at."""

    plan: object
    text: str
    ramps: tuple
    gap: float
    span: float


def fake_setup(tmp_path, thresholds=THRESHOLDS):
    netlist = tmp_path / "dfrtp_4.spice"
    netlist.write_text("* netlist\n")
    return types.SimpleNamespace(corner=types.SimpleNamespace(name="tt_025C_1v80"), models=tmp_path / "tt.spice",
                                 temperature=25, vdd=VDD, thresholds=thresholds,
                                 netlist=lambda cell: netlist,
                                 ports=lambda cell: ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"])


def layouts(tmp_path, kind, ramps):
    """The deck of a kind as the probe runs it and as the sweep runs it."""
    plan = sweeps.timeline(kind, *ramps)
    text = sweeps.render(fake_setup(tmp_path), kind, plan, 5.0, 1e-9, 1e-9, 1e-12)
    return [Layout(plan, text, ramps, sweeps.PROBE_RAMPS * max(ramps), 0.0),
            Layout(plan, text, ramps, *sweeps.sized(PROBE_DELAY, ramps))]


def evaluate(layout, shift, prior):
    """Named times and the PWL points of each source of a deck."""
    names = {"min": min, "max": max, "shift": shift, "prior": prior, "gap": layout.gap, "span": layout.span,
             "step": 1e-12}
    for line in layout.text.splitlines():
        if line.startswith(".param"):
            for name, expression in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
                if name not in ("shift", "prior", "gap", "span", "step"):
                    names[name] = eval(expression.strip("{}"), {}, names)
    sources = {}
    for node in ("clk", "d", "reset_b"):
        body = layout.text.split(f"V{node} {node} 0 PWL(")[1].split("\n")[0][:-1]
        tokens = [eval(token.strip("{}"), {}, names) for token in body.split()]
        sources[node] = list(zip(tokens[0::2], tokens[1::2]))
    return names, sources


def crossings(points, level):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("ramps", RAMP_SETS.values(), ids=RAMP_SETS.keys())
@pytest.mark.parametrize("kind", KINDS, ids=kind_id)
def test_every_source_moves_forward(kind, ramps, tmp_path):
    for layout in layouts(tmp_path, kind, ramps):
        far = layout.span + layout.gap
        for prior in kind.priors:
            for shift in (layout.plan.lowest * layout.span, layout.span, far, layout.plan.probe * far):
                names, sources = evaluate(layout, shift, prior)
                for node, points in sources.items():
                    times = [time for time, _ in points]
                    assert times[0] == 0 and all(time > 0 for time in times[1:]), (node, shift, times)
                    assert all(later > earlier for earlier, later in zip(times, times[1:])), (node, shift, times)
                    assert times[-1] < names["stop"] - layout.gap / 2, (node, shift)
                    assert all(0 <= value <= VDD for _, value in points), (node, shift)


@pytest.mark.parametrize("ramps", RAMP_SETS.values(), ids=RAMP_SETS.keys())
@pytest.mark.parametrize("kind", KINDS[:4], ids=kind_id)
def test_constrained_edge_lands_on_shift(kind, ramps, tmp_path):
    layout = layouts(tmp_path, kind, ramps)[1]
    sign = -1 if kind.timing_type == "setup_rising" else 1
    for shift in (-layout.span, 0.3e-9, layout.span):
        names, sources = evaluate(layout, shift, kind.priors[0])
        assert crossings(sources["d"], VDD / 2)[-1] == pytest.approx(names["clock"] + sign * shift, abs=1e-16)
        assert crossings(sources["clk"], VDD / 2)[-1] == pytest.approx(names["clock"], abs=1e-16)


@pytest.mark.parametrize("fraction", [0.0, 1 / 3, 1.0, 2.0])
@pytest.mark.parametrize("kind", KINDS[6:], ids=kind_id)
def test_pulse_crossings_are_width_apart(kind, fraction, tmp_path):
    layout = layouts(tmp_path, kind, RAMP_SETS["fast"])[1]
    ramp = layout.ramps[2]
    width = fraction * ramp
    node = "clk" if kind.pin == "CLK" else "reset_b"
    names, sources = evaluate(layout, width, kind.priors[0])
    pulse = [point for point in sources[node] if point[0] > names["clock"] - ramp]
    levels = [value for _, value in pulse]
    if width == 0:
        assert min(abs(level - VDD / 2) for level in levels) == pytest.approx(0, abs=1e-12)
        return
    first, second = crossings(pulse, VDD / 2)
    assert first == pytest.approx(names["clock"], abs=1e-16)
    assert second - first == pytest.approx(width, abs=2e-15)
    assert max(levels) - min(levels) == pytest.approx(min(VDD, VDD * (0.5 + width / (2 * ramp))))


def test_uneven_thresholds_refused(tmp_path):
    kind = KINDS[0]
    plan = sweeps.timeline(kind, *RAMP_SETS["fast"])
    with pytest.raises(SweepError, match="one delay threshold"):
        sweeps.render(fake_setup(tmp_path, dict(THRESHOLDS, out_fall=0.4)), kind, plan, 5.0, 1e-9, 1e-9, 1e-12)
    with pytest.raises(SweepError, match="equal rise and fall slew thresholds"):
        sweeps.render(fake_setup(tmp_path, dict(THRESHOLDS, lower_fall=0.1)), kind, plan, 5.0, 1e-9, 1e-9, 1e-12)


# Results file reading

def test_results_read(tmp_path):
    corner, constraints, fastest = sweeps.read_results(CASES / "flop_sweep_results.json")
    assert corner["name"] == "tt_025C_1v80"
    assert fastest == 0.028
    assert len(constraints) == 14


@pytest.mark.parametrize("name, message", [
    ("flop_sweep_results_garbled.json", "is not readable JSON"),
    ("flop_sweep_results_no_constraints.json", "has no constraints list"),
    ("flop_sweep_results_absent.json", "is missing: run make ci-sample first"),
])
def test_bad_results_refused_naming_file(name, message):
    path = CASES / name
    with pytest.raises(SweepError, match=re.escape(f"{path} {message}")):
        sweeps.read_results(path)


def test_kind_not_in_results_refused():
    path = CASES / "flop_sweep_results.json"
    _, constraints, _ = sweeps.read_results(path)
    removal = sweeps.kind_of("removal_rising", "RESET_B", "rise")
    kept = [record for record in constraints if record["timing_type"] != "removal_rising"]
    with pytest.raises(SweepError, match=re.escape(f"{path} has no removal_rising RESET_B rise constraint")):
        sweeps.pick_point(kept, removal, path)


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_point_is_middle_related_first_constrained(order):
    path = CASES / "flop_sweep_results.json"
    _, constraints, _ = sweeps.read_results(path)
    if order == "reversed":
        constraints = constraints[::-1]
    record = sweeps.pick_point(constraints, KINDS[0], path)
    assert (record["related_slew_ns"], record["constrained_slew_ns"]) == (0.138, 0.028)
    pulse = sweeps.pick_point(constraints, sweeps.kind_of("min_pulse_width", "CLK", "fall"), path)
    assert sweeps.point_slews(pulse) == (0.028, 0.028)


def test_point_without_number_refused():
    path = CASES / "flop_sweep_results.json"
    _, constraints, _ = sweeps.read_results(path)
    broken = [dict(record, value_ns="0.05") for record in constraints]
    with pytest.raises(SweepError, match=re.escape(f"{path}: a setup_rising D rise record has no number in value_ns")):
        sweeps.pick_point(broken, KINDS[0], path)


def test_results_of_another_corner_refused(tmp_path):
    path = tmp_path / "tt_025C_0v90.json"
    data = json.loads((CASES / "flop_sweep_results.json").read_text())
    path.write_text(json.dumps(data))
    corner, _, _ = sweeps.read_results(path)
    setup = types.SimpleNamespace(corner=types.SimpleNamespace(name="tt_025C_0v90"), process="tt", temperature=25,
                                  vdd=0.9)
    with pytest.raises(SweepError, match=re.escape(f"{path} is for name tt_025C_1v80")):
        sweeps.check_corner(corner, setup, path)


# The deck's own time step

STEP_POINT = {"related": 0.138, "constrained": 0.028, "load": 5.0, "fastest": 0.028, "spacing": 0.01e-9}


def test_half_time_step_keeps_boundary(corner_setup, tmp_path):
    setup = corner_setup("tt_025C_1v80")
    kind = KINDS[0]

    def run(scale):
        return sweeps.sweep(setup, kind, STEP_POINT["related"], STEP_POINT["constrained"], STEP_POINT["load"],
                            STEP_POINT["fastest"], STEP_POINT["spacing"], tmp_path / f"step{scale}", step_scale=scale,
                            say=lambda text: print(f"time step x{scale}: {text}", flush=True))

    with ThreadPoolExecutor(max_workers=2) as pool:
        full, half = pool.map(run, (1.0, 0.5))
    print(f"{kind.label}: boundary {full.value * 1e9:.5g} ns at step {full.step * 1e12:.3g} ps, "
          f"{half.value * 1e9:.5g} ns at {half.step * 1e12:.3g} ps, final spacing {full.spacing * 1e9:.3g} ns")
    assert half.step == pytest.approx(full.step / 2)
    assert abs(half.value - full.value) < full.spacing

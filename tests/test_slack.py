"""SPICE slack search tests."""

import math
import re
from pathlib import Path

import pytest

from oglit import measure, pathsim, paths, slack

PATH_CASES = Path(__file__).resolve().parent / "cases" / "paths"
CORNER = "tt_025C_1v80"
CLOCK_SLEW_NS = 0.028
PERIOD_NS = 1.8
REFERENCE = 0.4e-9


@pytest.fixture(scope="module")
def setup(corner_setup):
    return corner_setup(CORNER)


def spice_figures(rise=1.4, fall=1.3, clock_to_q=0.5, data_slew=0.06, wire=None):
    """SPICE figures of a nominal path deck, as pathsim.figures gives them, in ns."""
    def edge(arrival, launch):
        return {"launch_edge": launch, "arrival_ns": arrival,
                "stages": [{"instance": "FF0", "delay_ns": clock_to_q, "slew_ns": 0.05, "wire": None},
                           {"instance": "U1", "delay_ns": 0.1, "slew_ns": data_slew, "wire": wire}]}
    return {"edges": {"rise": edge(rise, "rise"), "fall": edge(fall, "fall")}}


def searches(setup, name="ci_path", spice=None, period=PERIOD_NS, limit=slack.BISECTION_LIMIT):
    case = paths.read(PATH_CASES / f"{name}.path", setup.kit.cell_view)
    nominal = pathsim.path_params(setup, case, CLOCK_SLEW_NS, 1.4)
    return slack.searches_of(setup, case, nominal, spice or spice_figures(), period, limit)


def one(found, kind, edge):
    return next(search for search in found if (search.kind, search.edge) == (kind, edge))


def answer(params, passed, delay=REFERENCE, level=None, crossings=1):
    """Measurements of a trial whose FF1/Q switched or stayed."""
    times = slack.trial_times(params)
    vdd = params["vdd"]
    _, prior, target = slack.levels(params["kind"], params["edge"], params["launch_edge"])
    end = (target if passed else prior) if level is None else level
    values = {"dlaunch": (0 if params["edge"] == "rise" else 1) * vdd, "qwatch": prior * vdd, "qend": end * vdd,
              "_window": params["window"], "_deck": f"trial at {params['capture']:.6g}"}
    if passed or level is not None:
        values["qfirst"] = times.event + delay
        values["qlast"] = times.event + delay + (0 if crossings == 1 else 10 * times.step)
    return values


def fake_pool(monkeypatch, boundaries, pushout=None):
    """Replace the pool: a trial passes on the passing side of its search's boundary (in seconds)."""
    runs = []

    def run_jobs(jobs, build, stage=None):
        found = []
        for job in jobs:
            params = job.params
            boundary = boundaries[(params["kind"], params["edge"])]
            capture = params["capture"]
            runs.append((params["kind"], params["edge"], capture))
            if isinstance(boundary, Exception):
                found.append(boundary)
                continue
            passed = capture >= boundary if params["kind"] == "setup" else capture <= boundary
            found.append(answer(params, passed))
        return found

    monkeypatch.setattr(slack, "run_jobs", run_jobs)
    return runs


# Pass criterion

@pytest.mark.parametrize("share, passed", [(0.91, True), (0.89, False)])
def test_q_must_end_within_ten_percent_of_its_rail(setup, share, passed):
    search = one(searches(setup), "setup", "rise")
    params = dict(search.params, capture=2e-9)
    outcome = slack.trial_outcome(params, answer(params, True, level=share), REFERENCE)
    assert outcome.passed is passed, outcome.reason


@pytest.mark.parametrize("share, passed", [(0.09, True), (0.11, False)])
def test_falling_q_must_end_within_ten_percent_of_ground(setup, share, passed):
    search = one(searches(setup), "setup", "fall")
    params = dict(search.params, capture=2e-9)
    outcome = slack.trial_outcome(params, answer(params, True, level=share), REFERENCE)
    assert outcome.passed is passed, outcome.reason


@pytest.mark.parametrize("pushout, passed", [(1.09, True), (1.11, False)])
def test_pushout_limit(setup, pushout, passed):
    search = one(searches(setup), "hold", "rise")
    params = dict(search.params, capture=0.0)
    outcome = slack.trial_outcome(params, answer(params, True, delay=pushout * REFERENCE), REFERENCE)
    assert outcome.passed is passed, outcome.reason


def test_second_crossing_fails(setup):
    search = one(searches(setup), "setup", "rise")
    params = dict(search.params, capture=2e-9)
    outcome = slack.trial_outcome(params, answer(params, True, crossings=2), REFERENCE)
    assert not outcome.passed and "more than once" in outcome.reason


def test_q_that_never_crosses_fails(setup):
    search = one(searches(setup), "hold", "fall")
    params = dict(search.params, capture=0.0)
    outcome = slack.trial_outcome(params, answer(params, False), REFERENCE)
    assert not outcome.passed


@pytest.mark.parametrize("name, words", [("dlaunch", "FF1/D is at"), ("qwatch", "FF1/Q is at")])
def test_trial_that_starts_unsettled_is_an_error(setup, name, words):
    search = one(searches(setup), "hold", "rise")
    params = dict(search.params, capture=0.0)
    values = answer(params, True)
    values[name] = 0.5 * params["vdd"]
    with pytest.raises(measure.MeasureError, match=words):
        slack.check_trial(params, values)
    slack.check_trial(params, answer(params, True))


# Levels and timeline

@pytest.mark.parametrize("kind, edge, launch, expected", [
    ("setup", "rise", "rise", (0, 0, 1)), ("setup", "fall", "rise", (0, 1, 0)),
    ("hold", "rise", "fall", (1, 1, 0)), ("hold", "fall", "fall", (1, 0, 1))])
def test_levels_of_each_trial(kind, edge, launch, expected):
    assert slack.levels(kind, edge, launch) == expected


def test_setup_timeline(setup):
    search = one(searches(setup), "setup", "rise")
    params = dict(search.params, capture=1.5e-9)
    times = slack.trial_times(params)
    spacing, response = params["window"], params["response"]
    assert times.event == pytest.approx(times.launch + 1.5e-9)
    assert times.stop == pytest.approx(times.event + response)
    assert times.clock[-1] == times.launch and len(times.clock) == 3
    assert times.capture_clock[0] == pytest.approx(times.clock[0] + spacing)
    assert times.capture_clock[-1] == times.event
    assert times.data_level == 0 and len(times.data) == 1
    assert times.clock[0] < times.data[0] < times.capture_clock[0] < times.launch
    clock_ramp = pathsim.ramp_time(CLOCK_SLEW_NS * 1e-9, setup.thresholds, "rise")
    assert times.step == pytest.approx(min(times.stop / 600, 0.2 * clock_ramp))


@pytest.mark.parametrize("slew, wire, share", [(0.01, None, "data"), (0.06, {"slew_ns": 0.012}, "data"),
                                               (0.06, None, "clock")])
def test_step_is_a_fifth_of_the_fastest_edge(setup, slew, wire, share):
    # The flop flow's trial step: the transient over 600, at most a fifth of the clock ramp, the data ramp at
    # FF1/D (at a wire's reading end) and the clock-to-Q
    search = one(searches(setup, spice=spice_figures(data_slew=slew, wire=wire)), "setup", "rise")
    params = dict(search.params, capture=1.5e-9)
    times = slack.trial_times(params)
    reading = wire["slew_ns"] if wire else slew
    data_ramp = min(pathsim.ramp_time(reading * 1e-9, setup.thresholds, edge) for edge in ("rise", "fall"))
    clock_ramp = min(pathsim.ramp_time(CLOCK_SLEW_NS * 1e-9, setup.thresholds, edge) for edge in ("rise", "fall"))
    print(f"data ramp {data_ramp:.4g} s, clock ramp {clock_ramp:.4g} s, step {times.step:.4g} s")
    assert times.step == pytest.approx(0.2 * (data_ramp if share == "data" else clock_ramp))


def test_hold_timeline_loads_the_new_value_first(setup):
    search = one(searches(setup), "hold", "fall")
    params = dict(search.params, capture=-0.2e-9)
    times = slack.trial_times(params)
    assert times.data_level == 0 and len(times.data) == 2 and len(times.clock) == 5
    first, _, reload, _, launch = times.clock
    assert first < times.data[0] < times.capture_clock[0] < reload < times.data[1] < launch
    assert times.event == pytest.approx(launch - 0.2e-9)
    assert times.settled == pytest.approx(times.watch)


def test_trial_deck_puts_ff1_on_a_clock_of_its_own(setup):
    search = one(searches(setup), "setup", "fall")
    params = dict(search.params, capture=1.5e-9, title="test trial")
    deck = slack.trial_deck(params)
    lines = {line.split()[0]: line.split() for line in deck.text.splitlines() if line.strip()}
    print(deck.text)
    assert lines["xff0"][1] == "clk" and lines["xff1"][1] == "ff1_clock"
    assert lines["Vcapture"][1] == "ff1_clock" and lines["Vclock"][1] == "clk"
    assert deck.names == ["dlaunch", "qwatch", "qend"] and deck.optional == ("qfirst", "qlast")
    stop = float(re.search(r"^\.tran \S+ (\S+)", deck.text, re.MULTILINE).group(1))
    at = float(re.search(r"qend FIND v\(q1\) AT=(\S+)", deck.text).group(1))
    assert at < stop
    assert re.search(r"qfirst WHEN v\(q1\)=0\.9 CROSS=1", deck.text)


# Searches

def test_four_searches_with_their_brackets(setup):
    found = searches(setup)
    assert [(search.kind, search.edge) for search in found] == [
        ("setup", "rise"), ("hold", "rise"), ("setup", "fall"), ("hold", "fall")]
    rise = one(found, "setup", "rise")
    assert rise.bisection.low == pytest.approx(0.75 * 1.4e-9) and rise.bisection.high == pytest.approx(1.75 * 1.4e-9)
    assert rise.bisection.resolution == pytest.approx(0.02 * 1.4e-9)
    hold = one(found, "hold", "fall")
    assert hold.capture(hold.bisection.low) == pytest.approx(1.25 * 1.3e-9)
    assert hold.capture(hold.bisection.high) == pytest.approx(0.0)


def test_bad_spice_figure_is_refused(setup):
    with pytest.raises(slack.SlackError, match="SPICE rise arrival nan ns is not a positive time"):
        searches(setup, spice=spice_figures(rise=math.nan))
    with pytest.raises(slack.SlackError, match="SPICE rise slew at FF1/D 0.0 ns is not a positive time"):
        searches(setup, spice=spice_figures(data_slew=0.0))


def test_search_finds_each_boundary_and_reports_the_failing_end(setup, monkeypatch):
    boundaries = {("setup", "rise"): 1.61e-9, ("hold", "rise"): 1.21e-9, ("setup", "fall"): 1.52e-9,
                  ("hold", "fall"): 1.33e-9}
    fake_pool(monkeypatch, boundaries)
    found = slack.run_searches(searches(setup), "build")
    slack.check_searches(found)
    figures = slack.slack_figures(found, PERIOD_NS, 0.0)
    for (kind, edge), boundary in boundaries.items():
        result = figures["edges"][edge][kind]
        failing, passing = result["capture_ns"]
        print(kind, edge, result["slack_ns"], failing, passing, result["width_ns"], result["trials"])
        assert result["width_ns"] <= result["resolution_ns"] + 1e-12
        assert min(failing, passing) <= boundary * 1e9 <= max(failing, passing)
        expected = PERIOD_NS - failing if kind == "setup" else failing
        assert result["slack_ns"] == pytest.approx(expected)
        assert result["trials"] == 2 + result["steps"] <= 2 + slack.BISECTION_LIMIT
        assert result["reference_ns"] == pytest.approx(REFERENCE * 1e9)


def test_latency_counts_in_both_slacks(setup, monkeypatch):
    boundaries = {("setup", "rise"): 0.65e-9, ("hold", "rise"): 0.5e-9, ("setup", "fall"): 0.6e-9,
                  ("hold", "fall"): 0.4e-9}
    fake_pool(monkeypatch, boundaries)
    spice = spice_figures(rise=0.57, fall=0.47, clock_to_q=0.52)
    found = slack.run_searches(searches(setup, "hold_short", spice, period=0.82), "build")
    slack.check_searches(found)
    result = slack.slack_figures(found, 0.82, 0.45)["edges"]
    assert result["rise"]["setup"]["slack_ns"] == pytest.approx(0.82 + 0.45 - result["rise"]["setup"]["capture_ns"][0])
    assert result["rise"]["hold"]["slack_ns"] == pytest.approx(result["rise"]["hold"]["capture_ns"][0] - 0.45)


@pytest.mark.parametrize("kind, boundary, words", [
    ("setup", 0.5e-9, "passes at the bracket's low end"), ("setup", 3.0e-9, "fails at the bracket's high end"),
    ("hold", 2.0e-9, "passes at the bracket's low end"), ("hold", -0.1e-9, "fails at the bracket's high end")])
def test_bracket_that_does_not_hold_fails_loudly(setup, monkeypatch, kind, boundary, words):
    boundaries = {("setup", "rise"): 1.61e-9, ("hold", "rise"): 1.21e-9, ("setup", "fall"): 1.52e-9,
                  ("hold", "fall"): 1.33e-9}
    boundaries[(kind, "rise")] = boundary
    runs = fake_pool(monkeypatch, boundaries)
    found = slack.run_searches(searches(setup), "build")
    broken = one(found, kind, "rise")
    assert words in broken.error
    assert len([run for run in runs if run[:2] == (kind, "rise")]) == 2
    with pytest.raises(slack.SlackError, match=f"ci_path {kind} rise at {CORNER}: .*{words}"):
        slack.check_searches(found)
    assert broken.result() == {"error": broken.error}
    assert all(search.error is None for search in found if search is not broken)


@pytest.mark.parametrize("limit, finishes", [(6, True), (5, False)])
def test_count_limit_just_past_its_value(setup, monkeypatch, limit, finishes):
    # A bracket of 50 resolutions needs six halvings
    boundaries = {("setup", "rise"): 1.61e-9, ("hold", "rise"): 1.21e-9, ("setup", "fall"): 1.52e-9,
                  ("hold", "fall"): 1.33e-9}
    fake_pool(monkeypatch, boundaries)
    found = slack.run_searches(searches(setup, limit=limit), "build")
    search = one(found, "setup", "rise")
    if finishes:
        assert search.error is None and search.bisection.steps == 6
        return
    assert "5 bisection steps left a bracket" in search.error


def test_failed_trial_deck_fails_its_search(setup, monkeypatch):
    boundaries = {("setup", "rise"): 1.61e-9, ("hold", "rise"): 1.21e-9, ("setup", "fall"): 1.52e-9,
                  ("hold", "fall"): pathsim.PathLimit("too many points")}
    fake_pool(monkeypatch, boundaries)
    found = slack.run_searches(searches(setup), "build")
    assert "too many points" in one(found, "hold", "fall").error
    assert one(found, "setup", "fall").error is None


def test_reference_comes_from_the_passing_end(setup, monkeypatch):
    boundaries = {("setup", "rise"): 1.61e-9, ("hold", "rise"): 1.21e-9, ("setup", "fall"): 1.52e-9,
                  ("hold", "fall"): 1.33e-9}
    runs = fake_pool(monkeypatch, boundaries)
    slack.run_searches(searches(setup), "build")
    first = [run for run in runs if run[:2] == ("hold", "rise")][:2]
    assert first == [("hold", "rise", pytest.approx(0.0)), ("hold", "rise", pytest.approx(1.25 * 1.4e-9))]
    first = [run for run in runs if run[:2] == ("setup", "rise")][:2]
    assert first == [("setup", "rise", pytest.approx(1.75 * 1.4e-9)), ("setup", "rise", pytest.approx(0.75 * 1.4e-9))]


def test_trial_deck_that_cannot_be_built_fails_only_its_search(setup, monkeypatch):
    boundaries = {("setup", "rise"): 1.61e-9, ("hold", "rise"): 1.21e-9, ("setup", "fall"): 1.52e-9,
                  ("hold", "fall"): 1.33e-9}
    runs = fake_pool(monkeypatch, boundaries)
    build = slack.trial_deck

    def refuse(params):
        if (params["kind"], params["edge"]) == ("hold", "fall"):
            raise pathsim.PathError("an edge starts before the previous one has ended")
        return build(params)

    monkeypatch.setattr(slack, "trial_deck", refuse)
    found = slack.run_searches(searches(setup), "build")
    broken = one(found, "hold", "fall")
    assert broken.error == "no trial deck: an edge starts before the previous one has ended"
    assert not [run for run in runs if run[:2] == ("hold", "fall")]
    assert all(search.error is None for search in found if search is not broken)

"""Path slack against a direct time sweep."""

import dataclasses
import json
import re
from pathlib import Path

import pytest

import path_check
import slack_sweep
from path_check import CheckError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "slack_sweep"
CI_CASE = ROOT / "tests" / "cases" / "paths" / "ci_path.path"
REPORT = ROOT / "build" / "report" / "paths.json"
MODELS = ROOT / "build" / "models"
CORNER = "tt_025C_0v90"
SAMPLE = CASES / "paths_slack.json"


# Slack of the CI case against the sweep, on the report of make ci-sample

def corner_bench(netlists):
    """The CI case's record at CORNER and a bench on the models that the record names."""
    record, vdd, temperature, slew, model_file = path_check.product_record(REPORT, CI_CASE, CORNER, MODELS, ROOT)
    arrivals = path_check.product_arrivals(record, REPORT)
    bench = slack_sweep.Bench(path_check.read_case(CI_CASE), vdd, temperature, slew, netlists, model_file, arrivals)
    print(f"{CI_CASE.stem} at {CORNER}: clock slew {slew * 1e9:.4g} ns, arrivals rise {arrivals['rise'] * 1e9:.5g} ns, "
          f"fall {arrivals['fall'] * 1e9:.5g} ns, models {model_file}", flush=True)
    return record, bench


def sweep_against_product(check, edge, netlists, workdir):
    record, bench = corner_bench(netlists)
    period, latency = slack_sweep.slack_frame(record, REPORT)
    product = slack_sweep.product_result(record, check, edge, REPORT)
    label = f"{CI_CASE.stem} {check} {edge} at {CORNER}"
    print(f"{label}: period {period * 1e9:.6g} ns, latency {latency * 1e9:.4g} ns, product slack "
          f"{product.slack * 1e9:.5g} ns, fails at z {product.failing * 1e9:.5g} ns, passes at "
          f"{product.passing * 1e9:.5g} ns, {product.steps} steps, {product.trials} trials", flush=True)

    result = slack_sweep.sweep(bench, check, edge, slack_sweep.grid(product.centre, product.delay), workdir)
    failing, passing = result.boundary
    mine = slack_sweep.slack(check, failing, period, latency)
    print(f"{label}: sweep fails at z {failing * 1e9:.5g} ns and passes at {passing * 1e9:.5g} ns, "
          f"{result.runs} runs in {result.seconds:.1f} s", flush=True)
    theirs = f"{product.reference * 1e9:.5g} ns" if product.reference is not None else "not given"
    print(f"{label}: reference clock-to-Q {result.reference * 1e9:.5g} ns, product {theirs}", flush=True)
    print(f"{label}: sweep slack {mine * 1e9:.5g} ns, product {product.slack * 1e9:.5g} ns, difference "
          f"{(mine - product.slack) * 1e9:+.4g} ns, bound {product.bound * 1e9:.4g} ns", flush=True)
    slack_sweep.check_agrees(check, edge, mine, product)


@pytest.mark.after_run
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_slack_matches_sweep(netlists, tmp_path, edge):
    sweep_against_product("setup", edge, netlists, tmp_path)


@pytest.mark.after_run
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hold_slack_matches_sweep(netlists, tmp_path, edge):
    sweep_against_product("hold", edge, netlists, tmp_path)


@pytest.mark.after_run
def test_hand_check_of_setup_slack(netlists, tmp_path):
    record, bench = corner_bench(netlists)
    period, latency = slack_sweep.slack_frame(record, REPORT)
    product = slack_sweep.product_result(record, "setup", "fall", REPORT)
    label = f"{CI_CASE.stem} setup fall at {CORNER}"
    failing = period + latency - product.slack
    passing = period + latency - 0.95 * product.slack
    print(f"{label}: product slack {product.slack * 1e9:.5g} ns, trials at z {failing * 1e9:.5g} ns and "
          f"{passing * 1e9:.5g} ns", flush=True)

    # Judge both edges against a reference trial, which is the third run
    _, points, runs = slack_sweep.judged(bench, "setup", "fall", [failing, passing], tmp_path)
    found = dict(points)
    print(f"{label}: {runs} runs, z {failing * 1e9:.5g} ns {found[failing].reason}, z {passing * 1e9:.5g} ns "
          f"{found[passing].reason}", flush=True)
    assert not found[failing].passed, f"{label}: FF1 passes at z {failing * 1e9:.5g} ns, the product's failing end"
    assert found[passing].passed, (f"{label}: FF1 fails at z {passing * 1e9:.5g} ns, 5% of the slack past the "
                                   f"product's failing end ({found[passing].reason})")


# Pass criterion on hand-made waveforms

VDD = 1.0
STEP = 0.01
START = 3.9
REFERENCE = 1.0


def linear(points, times):
    """Values at times of a piecewise-linear waveform given as (time, value) points."""
    values = []
    for moment in times:
        for (start, low), (end, high) in zip(points, points[1:]):
            if start <= moment <= end:
                values.append(low + (high - low) * (moment - start) / (end - start))
                break
        else:
            values.append(points[0][1] if moment < points[0][0] else points[-1][1])
    return values


def hand(q_points):
    """Times, FF1 clock rising through 0.5 at 4.0, and Q, sampled every STEP."""
    times = [index * STEP for index in range(1001)]
    clock = linear([(0.0, 0.0), (START, 0.0), (4.1, 1.0), (10.0, 1.0)], times)
    return times, clock, linear(q_points, times)


def switching(prior, target, delay=1.0, end=None):
    """Q moving from prior to end (target unless given) with its midpoint delay after the clock's."""
    end = target if end is None else end
    middle = 4.0 + delay
    return [(0.0, prior), (middle - 0.1, prior), (middle + 0.1, end), (10.0, end)]


def judge(q_points, prior, target, reference=REFERENCE, step=STEP):
    times, clock, q = hand(q_points)
    return slack_sweep.judge(times, clock, q, VDD, START, prior, target, step, reference, "hand")


@pytest.mark.parametrize("prior, target", [(0, 1), (1, 0)])
def test_clean_switch_passes(prior, target):
    found = judge(switching(prior, target), prior, target)
    assert found.passed and found.delay == pytest.approx(1.0)


@pytest.mark.parametrize("end, passed", [(0.91, True), (0.89, False)])
def test_rising_end_within_ten_percent(end, passed):
    found = judge(switching(0, 1, end=end), 0, 1, reference=None)
    assert found.passed == passed
    if not passed:
        assert found.reason == "Q ends at 89.0% of the supply"


@pytest.mark.parametrize("end, passed", [(0.09, True), (0.11, False)])
def test_falling_end_within_ten_percent(end, passed):
    found = judge(switching(1, 0, end=end), 1, 0, reference=None)
    assert found.passed == passed


@pytest.mark.parametrize("delay, passed", [(1.09, True), (1.11, False)])
def test_pushout_limit(delay, passed):
    found = judge(switching(0, 1, delay=delay), 0, 1)
    assert found.passed == passed
    assert found.delay == pytest.approx(delay)
    if not passed:
        assert found.reason == "push-out 11.0%"


def test_double_crossing_fails():
    q_points = [(0.0, 0.0), (4.9, 0.0), (5.1, 1.0), (5.4, 1.0), (5.6, 0.0), (5.9, 0.0), (6.1, 1.0), (10.0, 1.0)]
    found = judge(q_points, 0, 1)
    assert not found.passed
    assert found.reason.startswith("Q crosses mid-rail 3 times")


@pytest.mark.parametrize("step, passed", [(0.01, True), (0.005, False)])
def test_crossings_within_one_step_count_as_one(step, passed):
    times = [0.0, START, 4.1, 5.0, 5.004, 5.008, 5.012, 10.0]
    clock = [0.0, 0.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]
    q = [0.0, 0.0, 0.0, 0.4, 0.6, 0.45, 0.7, 1.0]
    found = slack_sweep.judge(times, clock, q, VDD, START, 0, 1, step, REFERENCE, "hand")
    assert found.passed == passed


def test_never_switching_fails():
    found = judge([(0.0, 0.0), (10.0, 0.0)], 0, 1, reference=None)
    assert not found.passed and found.reason == "Q ends at 0.0% of the supply"


@pytest.mark.parametrize("level", [0.11, 0.5])
def test_q_off_its_prior_rail_is_an_error(level):
    q_points = [(0.0, level), (4.9, level), (5.1, 1.0), (10.0, 1.0)]
    with pytest.raises(CheckError, match=r"hand: Q is .* V when the clock edge starts, not within 10% of 0 V"):
        judge(q_points, 0, 1)


def test_missing_clock_edge_is_an_error():
    times, _, q = hand(switching(0, 1))
    with pytest.raises(CheckError, match="hand: FF1's clock does not rise after 3.9 s"):
        slack_sweep.judge(times, [0.0] * len(times), q, VDD, START, 0, 1, STEP, REFERENCE, "hand")


# Transition finder

def outcomes(flags):
    return [(index * 1e-9, flag) for index, flag in enumerate(flags)]


def test_setup_transition():
    assert slack_sweep.transition(outcomes([False, False, True, True]), "setup") == pytest.approx((1e-9, 2e-9))


def test_hold_transition():
    assert slack_sweep.transition(outcomes([True, True, True, False]), "hold") == pytest.approx((3e-9, 2e-9))


def test_transition_found_in_any_order():
    points = list(reversed(outcomes([False, True, True])))
    assert slack_sweep.transition(points, "setup") == (0.0, 1e-9)


@pytest.mark.parametrize("flags", [[True] * 4, [False] * 4], ids=["all-pass", "all-fail"])
def test_no_transition_fails(flags):
    word = "pass" if flags[0] else "fail"
    message = rf"sweep: 0 changes of outcome where one is needed \(z in ns: 0:{word} 1:{word}"
    with pytest.raises(CheckError, match=message):
        slack_sweep.transition(outcomes(flags), "setup")


def test_two_transitions_fail():
    with pytest.raises(CheckError, match=r"2 changes of outcome .*0:fail 1:pass 2:pass 3:fail\)"):
        slack_sweep.transition(outcomes([False, True, True, False]), "setup")


@pytest.mark.parametrize("check, flags, late", [("setup", [True, False], "pass"), ("hold", [False, True], "fail")])
def test_transition_the_wrong_way_fails(check, flags, late):
    with pytest.raises(CheckError, match=f"a {check} check must turn to {late}"):
        slack_sweep.transition(outcomes(flags), check)


def test_grid_spans_three_percent_each_side():
    values = slack_sweep.grid(100e-9, 80e-9)
    assert len(values) == 7
    assert values[0] == pytest.approx(97.6e-9) and values[-1] == pytest.approx(102.4e-9)
    assert values[4] - values[3] == pytest.approx(0.8e-9)


@pytest.mark.parametrize("check", slack_sweep.CHECKS)
def test_slack_and_capture_edge_agree(check):
    z = slack_sweep.capture_z(check, 35e-9, 135e-9, 2e-9)
    assert slack_sweep.slack(check, z, 135e-9, 2e-9) == pytest.approx(35e-9)
    assert z == pytest.approx(102e-9 if check == "setup" else 37e-9)


# Trial timeline and deck

def ci_bench(netlists, tmp_path):
    return slack_sweep.Bench(path_check.read_case(CI_CASE), 0.9, 25.0, 0.5e-9, netlists, tmp_path / "tt.spice",
                             {"rise": 105e-9, "fall": 87e-9})


def middles(text, vdd):
    numbers = [float(word) for word in text.split()]
    return [(moment, direction) for moment, direction in path_check.crossings(numbers[0::2], numbers[1::2], vdd / 2)]


def test_ci_path_does_not_invert():
    assert slack_sweep.inverts(path_check.read_case(CI_CASE)) is False


@pytest.mark.parametrize("line, message", [
    ("stage U3 sky130_fd_sc_hd__buf_1 A=N3 X=N4", "knows no sense for sky130_fd_sc_hd__buf_1"),
    ("stage U2 sky130_fd_sc_hd__o311ai_2 A1=N2 A2=0 A3=0 B1=0 C1=1 Y=N3", "U2 needs B1=1"),
    ("stage U3 sky130_fd_sc_hd__dlygate4sd3_1 A=N2 X=N4", "U3/A is not on the path net N3"),
])
def test_unknown_sense_refused(line, message):
    text = CI_CASE.read_text()
    stage = line.split()[1]
    lines = [line if raw.split()[:2] == ["stage", stage] else raw for raw in text.splitlines()]
    case = path_check.parse_case("\n".join(lines) + "\n", "changed.path")
    with pytest.raises(CheckError, match=re.escape(message)):
        slack_sweep.inverts(case)


@pytest.mark.parametrize("check, edge, data, prior", [
    ("setup", "fall", (1, 1, 0), 1), ("setup", "rise", (0, 0, 1), 0),
    ("hold", "rise", (1, 0, 1), 1), ("hold", "fall", (0, 1, 0), 0),
])
def test_levels_of_a_plain_path(check, edge, data, prior):
    found = slack_sweep.levels(check, edge, False)
    assert (found.first, found.second, found.launch) == data
    assert (found.prior, found.target) == (prior, 1 - prior)


def test_inverting_path_flips_ff0_only():
    plain, inverted = slack_sweep.levels("setup", "rise", False), slack_sweep.levels("setup", "rise", True)
    assert (inverted.first, inverted.launch) == (1 - plain.first, 1 - plain.launch)
    assert (inverted.prior, inverted.target) == (plain.prior, plain.target)


def test_sources_land_on_the_plan(netlists, tmp_path):
    plan = ci_bench(netlists, tmp_path).plan("hold", "rise", 100e-9)
    first, gap = plan.first, plan.gap
    launch = middles(slack_sweep.pwl(0, plan.launch_clock, plan.ramp, 0.9), 0.9)
    capture = middles(slack_sweep.pwl(0, plan.capture_clock, plan.ramp, 0.9), 0.9)
    data = middles(slack_sweep.pwl(plan.levels.first, plan.data, plan.ramp, 0.9), 0.9)
    assert [moment for moment, direction in launch if direction == "rise"] == pytest.approx(
        [first, first + gap, first + 2 * gap])
    assert [moment for moment, direction in capture if direction == "rise"] == pytest.approx(
        [first, first + gap, first + 2 * gap + 100e-9])
    assert data == [(pytest.approx(first + gap / 4), "fall"), (pytest.approx(first + 1.25 * gap), "rise")]
    assert plan.step == pytest.approx(plan.ramp / 5)
    assert plan.stop == pytest.approx(plan.trial + 0.5 * 105e-9)


def test_setup_data_changes_once(netlists, tmp_path):
    plan = ci_bench(netlists, tmp_path).plan("setup", "fall", 100e-9)
    data = middles(slack_sweep.pwl(plan.levels.first, plan.data, plan.ramp, 0.9), 0.9)
    assert data == [(pytest.approx(plan.first + 1.25 * plan.gap), "fall")]


def test_early_capture_edge_refused(netlists, tmp_path):
    bench = ci_bench(netlists, tmp_path)
    with pytest.raises(CheckError, match="leaves no room for its clock to fall"):
        bench.plan("hold", "rise", -bench.gap)


def test_deck_gives_ff1_its_own_clock(netlists, tmp_path):
    bench = ci_bench(netlists, tmp_path)
    lines = slack_sweep.deck(bench, bench.plan("setup", "fall", 100e-9)).splitlines()
    assert lines[0].startswith("* slack sweep ci_path setup fall at z 100 ns")
    assert "XFF0 n_clk n_d0 vpwr vgnd vgnd vpwr vpwr n_n1 sky130_fd_sc_hd__dfrtp_4" in lines
    assert "XFF1 clock_ff1 n_n4 vpwr vgnd vgnd vpwr vpwr n_q1 sky130_fd_sc_hd__dfrtp_4" in lines
    assert "Rwire_n3 w_n3 n_n3 20" in lines
    assert any(line.startswith("Vcapture clock_ff1 0 PWL(") for line in lines)
    assert any(line.startswith("Vdata n_d0 0 PWL(0.000000000e+00 0.9 ") for line in lines)
    assert "set num_threads=1" in lines and ".option method=gear" in lines
    assert "wrdata waves.txt v(n_clk) v(clock_ff1) v(n_n4) v(n_q1)" in lines


# Product report

def sample(name=SAMPLE):
    return path_check.find_record(path_check.read_report(name), "ci_path", CORNER, name)


def test_product_setup_read():
    found = slack_sweep.product_result(sample(), "setup", "fall", SAMPLE)
    assert found.slack == pytest.approx(35e-9)
    assert (found.failing, found.passing) == (pytest.approx(100.532955e-9), pytest.approx(101.625005e-9))
    assert found.bound == pytest.approx(0.02 * 87.364e-9)
    assert (found.steps, found.trials) == (7, 10)
    assert found.reference == pytest.approx(12.47e-9)
    assert slack_sweep.product_result(sample(), "hold", "rise", SAMPLE).reference is None


def test_product_hold_read():
    found = slack_sweep.product_result(sample(), "hold", "rise", SAMPLE)
    assert found.failing == pytest.approx(107e-9) and found.passing == pytest.approx(105.68122e-9)
    assert found.centre == pytest.approx((107e-9 + 105.68122e-9) / 2)
    assert slack_sweep.slack_frame(sample(), SAMPLE) == (pytest.approx(135.532955e-9), 0.0)


def test_bound_is_the_wider_of_width_and_two_percent():
    found = slack_sweep.product_result(sample(), "setup", "fall", SAMPLE)
    assert found.bound == pytest.approx(0.02 * 87.364e-9)
    assert dataclasses.replace(found, width=2e-9).bound == pytest.approx(2e-9)


@pytest.mark.parametrize("difference, agrees", [(1.7e-9, True), (-1.7e-9, True), (1.8e-9, False)])
def test_agreement_bound(difference, agrees):
    product = slack_sweep.product_result(sample(), "setup", "fall", SAMPLE)
    if agrees:
        assert slack_sweep.check_agrees("setup", "fall", product.slack + difference, product) == pytest.approx(
            difference)
        return
    with pytest.raises(CheckError, match=r"setup fall: the sweep gives slack 36.8 ns, the product 35 ns"):
        slack_sweep.check_agrees("setup", "fall", product.slack + difference, product)


@pytest.mark.parametrize("name, check, edge, message", [
    ("paths_slack_missing.json", "setup", "fall", "has no spice_slack"),
    ("paths_slack_garbled.json", "setup", "fall", "spice_slack fall setup, has no number in slack_ns"),
    ("paths_slack_garbled.json", "hold", "rise", "spice_slack rise hold, has no pair of numbers in capture_ns"),
    ("paths_slack.json", "setup", "rise", "spice_slack rise setup, is an error: the wide bracket does not hold"),
])
def test_bad_slack_field_fails_naming_file(name, check, edge, message):
    path = CASES / name
    with pytest.raises(CheckError, match=re.escape(f"{path}: the record of ci_path at {CORNER}") + ".*" +
                       re.escape(message)):
        slack_sweep.product_result(sample(path), check, edge, path)


@pytest.mark.parametrize("name, message", [
    ("paths_slack_cut.json", "is not readable JSON"),
    ("paths_slack_absent.json", "is missing: run make ci-sample first"),
])
def test_unreadable_report_fails_naming_file(name, message):
    path = CASES / name
    with pytest.raises(CheckError, match=re.escape(f"{path} {message}")):
        sample(path)


def changed(edit):
    record = json.loads(json.dumps(sample()))
    edit(record)
    return record


def drop(mapping, key):
    del mapping[key]


@pytest.mark.parametrize("edit, message", [
    (lambda record: drop(record["spice_slack"]["edges"]["fall"]["setup"], "width_ns"), "has no number in width_ns"),
    (lambda record: drop(record["spice_slack"]["edges"]["fall"], "setup"), "spice_slack fall setup, is missing"),
    (lambda record: record["spice_slack"]["edges"]["fall"]["setup"].update(steps=7.5), "has no count in steps"),
    (lambda record: record["spice_slack"]["edges"]["fall"]["setup"].update(slack_ns=34.0),
     "has its failing capture at 100.533 ns, its slack gives 101.533 ns"),
    (lambda record: record["spice_slack"]["edges"]["fall"]["setup"].update(capture_ns=[101.625005, 100.532955],
                                                                           slack_ns=33.907950),
     "the wrong way round for setup"),
    (lambda record: record["spice_slack"]["edges"]["fall"]["setup"].update(path_delay_ns=90.0),
     "has path_delay_ns 90, the fall spice_arrival_ns is 87.364"),
    (lambda record: record["spice_slack"].update(period_ns=140.0), "has spice_slack period_ns 140, the record 135.533"),
    (lambda record: drop(record["spice_slack"], "latency_ns"), "has no number in spice_slack latency_ns"),
    (lambda record: record.update(latency_ns="none"), "has latency_ns 'none', not a number"),
    (lambda record: drop(record["sta"], "period_ns"), "has no sta period_ns"),
], ids=["width", "setup", "steps", "slack", "order", "path-delay", "period", "latency", "record-latency", "sta"])
def test_inconsistent_slack_fails_naming_file(edit, message):
    with pytest.raises(CheckError, match=re.escape(f"{SAMPLE}: the record of ci_path at {CORNER}") + ".*" +
                       re.escape(message)):
        slack_sweep.product_result(changed(edit), "setup", "fall", SAMPLE)

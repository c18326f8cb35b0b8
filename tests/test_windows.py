"""Point windows, time steps and the step-halving check."""

import dataclasses
import pickle
import re
import string
import types
from pathlib import Path

import pytest

from oglit import arcdeck, characterise, grid, measure, pool, runfile
from oglit.arcdeck import CharacteriseError, WindowTooLong
from oglit.kit import parse_corner_name
from oglit.runfile import TEMPERATURE_RANGE, Corner
from oglit.pool import Deck, Job

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CI_RUN = ROOT / "runs" / "ci.toml"
# The CI sample's build folder, which make ci-sample fills before the after_run tests
BUILD = ROOT / "build"
STEP_CORNERS = ["tt_025C_1v80", "tt_025C_0v90", "ss_n40C_1v28"]

# Only these pins of a cell are ranked, because o311ai_2's other arcs and side states cost most of the
# sizing and screening. The worst point by the faster edge at every CI corner lies on dlygate4sd3_1 A->X
# or o311ai_2 A1->Y. By the input ramp, o311ai_2's A2 and A3 are left out although their windows are close
# to A1's, so the ramp ranking's point may not be the corner's worst.
RANKED_PINS = {"sky130_fd_sc_hd__o311ai_2": {"A1"}}
STEP_TOLERANCE = 0.002
PLANTED_RATIO = 200
FIGURES = ("d1", "d2", "s1", "s2")

# Times the window is ranked against: the faster output edge's slew and the input ramp
RANKINGS = {
    "faster edge's slew": lambda params: params["edge"],
    "input ramp": lambda params: min(arcdeck.ramp_time(params["slew"], params["thresholds"], edge)
                                     for edge in ("rise", "fall")),
}


def window_values(window, ratio):
    """Measurements of an arc deck whose slower edge's response is window / ratio."""
    t1 = 0.02 * window
    t2 = t1 + window / 2
    response = window / ratio
    return {"z1": t1 + 0.5 * response, "z2": t2 + response, "_deck": "planted.sp"}


# Window bounds

@pytest.mark.parametrize("ratio", [2.0, 6.0, 10.0])
def test_a_window_inside_the_bounds_passes(ratio):
    window = 3e-9
    arcdeck.check_window({"window": window}, window_values(window, ratio))
    print(f"window {ratio:g} times the response passes", flush=True)


def test_a_window_just_under_twice_the_response_is_short():
    window = 3e-9
    with pytest.raises(measure.MeasureError, match="under 2") as caught:
        arcdeck.check_window({"window": window}, window_values(window, 1.99))
    print(caught.value, flush=True)


def test_a_window_just_over_ten_times_the_response_is_long():
    window = 3e-9
    with pytest.raises(WindowTooLong, match="planted.sp") as caught:
        arcdeck.check_window({"window": window}, window_values(window, 10.01))
    print(caught.value, flush=True)
    assert caught.value.response == pytest.approx(window / 10.01, rel=1e-12)


def test_a_response_that_is_not_positive_fails():
    window = 3e-9
    values = {"z1": 0.02 * window, "z2": 0.52 * window - 1e-12}
    with pytest.raises(measure.MeasureError, match="not positive"):
        arcdeck.check_window({"window": window}, values)


def test_a_missing_crossing_fails():
    with pytest.raises(KeyError):
        arcdeck.check_window({"window": 3e-9}, {"z1": 1e-10})


def test_a_long_window_keeps_its_response_through_pickling():
    error = pickle.loads(pickle.dumps(WindowTooLong("deck x.sp: too long", 4e-10)))
    assert error.response == 4e-10
    assert str(error) == "deck x.sp: too long"


# Point responses

def sizing_of(responses, slews, loads):
    corners = arcdeck.corner_points(slews, loads)
    return {"responses": dict(zip(corners, responses))}


def test_point_response_gives_the_corners_back():
    slews, loads = [0.03, 0.1, 1.0], [10.0, 50.0, 250.0]
    responses = [5e-11, 4e-10, 3e-10, 9e-10]
    sizing = sizing_of(responses, slews, loads)
    for (slew, load), response in zip(arcdeck.corner_points(slews, loads), responses):
        assert arcdeck.point_response(sizing, slew, load, slews, loads) == pytest.approx(response, rel=1e-12)


@pytest.mark.parametrize("per_slew, per_load", [(2e-10, 3e-12), (3e-12, 2e-10)])
def test_point_response_follows_a_sum_of_slew_and_load_exactly(per_slew, per_load):
    slews, loads = [0.03, 0.1, 1.0], [10.0, 50.0, 250.0]

    def line(slew, load):
        return 5e-11 + per_slew * slew + per_load * load

    sizing = sizing_of([line(s, l) for s, l in arcdeck.corner_points(slews, loads)], slews, loads)
    got = arcdeck.point_response(sizing, 0.1, 50.0, slews, loads)
    print(f"{per_slew:g} s/ns, {per_load:g} s/fF: {got:.6g} s against {line(0.1, 50.0):.6g} s", flush=True)
    assert got == pytest.approx(line(0.1, 50.0), rel=1e-12)
    assert arcdeck.point_window(sizing, 0.1, 50.0, slews, loads) == pytest.approx(6 * got, rel=1e-12)


@pytest.mark.parametrize("responses", [[4e-10, 2e-10, 9e-10, 8e-10], [2e-10, 4e-10, 8e-10, 9e-10]])
def test_point_response_outside_the_grid_keeps_the_least_corner(responses):
    slews, loads = [0.03, 1.0], [10.0, 250.0]
    sizing = sizing_of(responses, slews, loads)
    got = arcdeck.point_response(sizing, 0.01, 5.0, slews, loads)
    print(f"corners {responses}: {got:.4g} s below the grid", flush=True)
    assert got >= min(responses)


def test_point_response_refuses_a_response_that_is_not_positive():
    slews, loads = [0.03, 1.0], [10.0, 250.0]
    sizing = sizing_of([5e-11, 0.0, 3e-10, 9e-10], slews, loads)
    with pytest.raises(CharacteriseError, match="corner response"):
        arcdeck.point_response(sizing, 0.1, 50.0, slews, loads)


def test_point_response_refuses_a_missing_corner():
    slews, loads = [0.03, 1.0], [10.0, 250.0]
    sizing = {"responses": {(0.03, 10.0): 5e-11}}
    with pytest.raises(CharacteriseError, match="no corner response"):
        arcdeck.point_response(sizing, 0.1, 50.0, slews, loads)


# Time step

THRESHOLDS = {"lower_rise": 0.2, "upper_rise": 0.8, "lower_fall": 0.2, "upper_fall": 0.8, "derate": 1.0}


def step_params(window, edge, slew):
    params = {"window": window, "slew": slew, "thresholds": THRESHOLDS}
    if edge is not None:
        params["edge"] = edge
    return params


@pytest.mark.parametrize("window, edge, slew, bound", [
    # A deck without an expected faster edge is stepped by its window and its ramp
    (1e-9, None, 1e-9, "window"),
    (1e-6, None, 1e-9, "ramp"),
    # A table point is stepped by its faster edge and its ramp, even where the window over STEPS is less
    (1e-9, 1e-9, 1e-9, "edge"),
    (1e-6, 1e-10, 1e-9, "edge"),
    (1e-6, 1e-9, 1e-11, "ramp"),
    # Just past each side of the tie of the edge and the ramp (1e-9 / 0.6), where the window's term is least
    (1e-9, 1e-9 / 0.6 * 1.001, 1e-9, "ramp"),
    (1e-9, 1e-9 / 0.6 * 0.999, 1e-9, "edge"),
])
def test_the_step_takes_the_least_bound(window, edge, slew, bound):
    params = step_params(window, edge, slew)
    ramp = slew / 0.6
    expected = {"window": window / arcdeck.STEPS, "edge": (edge or 0) / arcdeck.EDGE_STEPS,
                "ramp": ramp / arcdeck.RAMP_STEPS}[bound]
    step = arcdeck.arc_step(params)
    print(f"window {window:g} s, faster edge {edge} s, slew {slew:g} s: step {step:.4g} s by the {bound}",
          flush=True)
    assert step == pytest.approx(expected, rel=1e-12)
    assert arcdeck.arc_step(dict(params, refine=2)) == pytest.approx(expected / 2, rel=1e-12)


# Resized runs

def rc_deck(params):
    template = string.Template((CASES / "pool_rc.sp").read_text())
    text = template.substitute(vdd="1.8", level="0.9", stop=f"{params['window']:.6g}")
    params["attempts"].append(params["window"])
    return Deck("RC charge", text, ["tcross"], params["window"], params["check"])


def long_above(limit, response):
    def check(params, values):
        if params["window"] > limit:
            raise WindowTooLong(f"deck {values['_deck']}: window {params['window']:.4g} s is long", response)
    return check


def grid_setup(build):
    return types.SimpleNamespace(build=build, corner=types.SimpleNamespace(name="tt_025C_1v80"))


def test_a_long_window_runs_once_more_on_its_measured_response(tmp_path):
    attempts = []
    params = {"window": 20e-9, "attempts": attempts, "check": long_above(10e-9, 1e-9)}
    done, failed = arcdeck.run_grid(grid_setup(tmp_path), {"rc": Job(rc_deck, params, "rc")}, "windows")
    print(f"windows run: {attempts}", flush=True)
    assert not failed, failed
    assert attempts == [20e-9, pytest.approx(arcdeck.response_window(1e-9), rel=1e-12)]
    assert done["rc"]["_window"] == pytest.approx(arcdeck.response_window(1e-9), rel=1e-12)


def test_a_window_still_long_after_its_rerun_fails_naming_the_deck(tmp_path):
    attempts = []
    params = {"window": 20e-9, "attempts": attempts, "check": long_above(1e-9, 1e-9)}
    done, failed = arcdeck.run_grid(grid_setup(tmp_path), {"rc": Job(rc_deck, params, "rc")}, "windows")
    print(f"windows run: {attempts}, failure: {failed.get('rc')}", flush=True)
    assert not done
    assert isinstance(failed["rc"], WindowTooLong)
    assert re.search(r"deck \S+\.sp", str(failed["rc"]))
    assert len(attempts) == 2


# Step halving at the worst points

def halving_changes(setup, builder, params):
    """Relative change of each delay and slew when the step is halved."""
    jobs = [Job(builder, dict(params, refine=refine), f"step / {refine}") for refine in (1, 2)]
    normal, halved = pool.run_jobs(jobs, setup.build, workers=2)
    for result in (normal, halved):
        if isinstance(result, Exception):
            raise result
    return {figure: abs(halved[figure] - normal[figure]) / abs(normal[figure]) for figure in FIGURES}


def planted_deck(params):
    """An arc deck stepped by its window alone, as the windows were before they followed the response."""
    deck = characterise.arc_deck(params)
    step = params["window"] / arcdeck.STEPS / params.get("refine", 1)
    text = re.sub(r"^\.tran .*$", f".tran {step:.6g} {params['window']:.6g} 0 {step:.6g}", deck.text,
                  count=1, flags=re.MULTILINE)
    return Deck(deck.title, text, deck.names, deck.window)


def ranked_plans(setup, cells):
    return [plan for cell in cells for plan in characterise.plans_for(setup, cell)
            if plan.arc.pin in RANKED_PINS.get(cell, {plan.arc.pin})]


def find_worst_point(corner_setup, ci_run, name):
    """The CI sample's table points at one corner whose window is largest against each ranking's time.

    The window follows the slower edge, so the step is coarsest against the faster edge or a
    fast input ramp at these points. The ranking uses the corner figures from sizing and
    screening, so no table deck runs to find it. Returns the setup, each ranking's point
    parameters and those of the edge ranking's plan's smallest point.
    """
    setup = corner_setup(name)
    # The nominal corner keeps the corner's own header, as oglit run builds it
    nominal = dataclasses.replace(setup, corner=dataclasses.replace(setup.corner, vdd=grid.NOMINAL_VDD))
    slews = grid.slew_axis(grid.fo4(setup, setup.vdd) * 1e9, grid.fo4(nominal, grid.NOMINAL_VDD) * 1e9)

    # Take the combinational cells that the CI run characterises at this corner
    corner = next(corner for corner in ci_run.corners if corner.name == name)
    cells = [cell for cell in ci_run.cells_at(corner) if not setup.view(cell).ff]
    print(f"{name}: ranking {', '.join(cells)}", flush=True)

    # Find every output's largest load over all of its arcs, as characterise_corner does
    absent = []
    largest = characterise.largest_loads(nominal, cells, absent)
    assert not absent, f"{name}: {absent}"
    loads = {key: grid.load_axis(value) for key, value in largest.items()}

    # Size and screen on the slew axis that characterise_corner settles on
    misses = []
    plans = ranked_plans(setup, cells)
    for _ in range(grid.AXIS_EXTENSIONS + 1):
        sized = characterise.size_arcs(setup, plans, slews, loads, misses)
        assert not misses, misses
        worst = max(entry["slew"] for plan in sized for entry in plan.sizing.values())
        if worst <= slews[-1] * (1 + characterise.COVER_TOLERANCE):
            break
        slews, _ = grid.extend_axis(slews, worst)
    plans = characterise.screen(setup, sized, slews, loads, misses)
    assert not misses, misses

    # Rank every table point by its window over its faster edge and over its input ramp
    jobs = []
    for plan in plans:
        cell_loads = loads[(plan.cell, plan.output)]
        points = [(slew, load) for slew in slews for load in cell_loads]
        jobs += list(characterise.point_jobs(setup, plan, points, slews, cell_loads).items())
    worst = {}
    for ranking, measure_of in RANKINGS.items():
        key, job = max(jobs, key=lambda item: item[1].params["window"] / measure_of(item[1].params))
        ratio = job.params["window"] / measure_of(job.params)
        print(f"{name}: {len(jobs)} points of {len(plans)} arcs, worst window {ratio:.4g} times the "
              f"{ranking} at {job.params['title']}", flush=True)
        worst[ranking] = job.params

    # Keep the edge ranking's plan's smallest point for the planted deck
    key = max(jobs, key=lambda item: item[1].params["window"] / item[1].params["edge"])[0]
    plan = next(plan for plan in plans if plan.label == key[0])
    cell_loads = loads[(plan.cell, plan.output)]
    smallest = characterise.point_jobs(setup, plan, [(slews[0], cell_loads[0])], slews, cell_loads)
    return setup, worst, smallest[(key[0], key[1], slews[0], cell_loads[0])].params


def ci_sample_setup(kit):
    """A function that gives the Setup of a CI corner as oglit run built it, on the CI sample's build folder.

    Its decks are the CI sample's own, so the FO4, sizing and screening decks that rank the
    table points come from the sample's cache, and only the halved steps run afresh.
    """
    def make(name, build=None):
        process, temperature, vdd = parse_corner_name(name)
        models = (BUILD / "models" / f"{process}.spice").resolve()
        if not models.is_file():
            raise FileNotFoundError(f"{models}: no trimmed models; make ci-sample writes them")
        low, high = TEMPERATURE_RANGE
        corner = Corner(process, temperature, vdd, extrapolated=not low <= temperature <= high)
        header = kit.header(kit.nearest_shipped(process, temperature, vdd))
        return characterise.Setup(corner, models, BUILD / "netlists", BUILD, kit, header)

    return make


@pytest.fixture(scope="module")
def worst_point(kit):
    """A function that finds the worst point of a CI corner once and keeps it.

    Each corner is found only when a test asks for it, so a test worker ranks only its own corners.
    """
    ci_run = runfile.load(CI_RUN, kit)
    setups = ci_sample_setup(kit)
    found = {}

    def find(name):
        if name not in found:
            found[name] = find_worst_point(setups, ci_run, name)
        return found[name]

    return find


def test_ranked_pins_hold_every_arc_of_the_other_cells(corner_setup):
    setup = corner_setup("tt_025C_1v80")
    cells = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__o311ai_2"]
    pins = [plan.arc.pin for plan in ranked_plans(setup, cells)]
    every = [plan.arc.pin for plan in characterise.plans_for(setup, cells[1])]
    print(f"ranked pins {pins} of o311ai_2's {len(every)} arcs", flush=True)
    assert pins == ["A", "A1"]
    assert len(every) > 1


# Keep each corner's tests on one test worker, so that its worst points are found once
CORNER_GROUPS = [pytest.param(name, marks=pytest.mark.xdist_group(name)) for name in STEP_CORNERS]


@pytest.mark.after_run
@pytest.mark.parametrize("ranking", RANKINGS)
@pytest.mark.parametrize("name", CORNER_GROUPS)
def test_halving_the_step_at_the_worst_point_moves_little(worst_point, name, ranking):
    setup, worst, _ = worst_point(name)
    changes = halving_changes(setup, characterise.arc_deck, worst[ranking])
    for figure, change in changes.items():
        print(f"{name}, worst by {ranking}: {figure} moved {change * 100:.4f}% under a halved step", flush=True)
    moved = {figure: change for figure, change in changes.items() if change >= STEP_TOLERANCE}
    assert not moved, f"{name}, worst by {ranking}: halving the step moved {moved} by 0.2% or more"


@pytest.mark.after_run
@pytest.mark.xdist_group("ss_n40C_1v28")
def test_halving_catches_a_window_of_200_responses(worst_point):
    setup, _, smallest = worst_point("ss_n40C_1v28")
    planted = dict(smallest, window=PLANTED_RATIO * smallest["response"])
    planted.pop("response")
    planted.pop("edge")
    changes = halving_changes(setup, planted_deck, planted)
    for figure, change in changes.items():
        print(f"planted window of {PLANTED_RATIO} responses: {figure} moved {change * 100:.4f}%", flush=True)
    assert max(changes.values()) >= STEP_TOLERANCE

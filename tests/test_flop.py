"""Flop characterisation tests"""

import dataclasses
import math

import pytest

from oglit import arcdeck, flop, measure, pool
from oglit.arcdeck import CharacteriseError
from oglit.flop import Bisection, BisectionError, Constraint, FlopPins
from oglit.kit import CellView, PinView

FLOP = "sky130_fd_sc_hd__dfrtp_4"
PINS = FlopPins(clock="CLK", data="D", output="Q", clear="RESET_B", clear_level=0)
VDD = 1.8
THRESHOLDS = {"in_rise": 0.5, "in_fall": 0.5, "lower_rise": 0.2, "upper_rise": 0.8, "lower_fall": 0.2,
              "upper_fall": 0.8, "derate": 1.0}
SETUP_RISE = Constraint("setup_rising", "D", "CLK", "rise")
FLOP_RECORD = flop.Flop(FLOP, PINS, loads=[5.0, 10.0, 20.0, 40.0, 80.0])


# Bisection

@pytest.mark.parametrize("edge", [-0.613, 0.0, 0.37, 0.999])
def test_bisection_finds_a_known_edge_within_one_step(edge):
    search = flop.bisect(lambda value: value >= edge, -1.0, 1.0, 0.01)
    print(f"edge {edge}: {search.low:.5f} fails, {search.high:.5f} passes after {search.steps} steps")
    assert search.low < edge <= search.high
    assert search.high - search.low <= 0.01
    assert search.steps == math.ceil(math.log2(2.0 / 0.01))


@pytest.mark.parametrize("passes, message", [(lambda value: True, "passes at the bracket's low end"),
                                             (lambda value: False, "fails at the bracket's high end"),
                                             (lambda value: value < 0.2, "fails at the bracket's high end")])
def test_bracket_that_does_not_hold_fails(passes, message):
    with pytest.raises(BisectionError, match=message):
        flop.bisect(passes, -1.0, 1.0, 0.01, where="made-up search")


def test_count_limit_just_past_its_value_fails():
    # A bracket of 2 down to 1/64 takes exactly 7 midpoints
    search = flop.bisect(lambda value: value >= 0.3, -1.0, 1.0, 2.0 / 2 ** 7, limit=7)
    assert search.steps == 7
    with pytest.raises(BisectionError, match="6 bisection steps left a bracket"):
        flop.bisect(lambda value: value >= 0.3, -1.0, 1.0, 2.0 / 2 ** 7, limit=6)


@pytest.mark.parametrize("low, high, resolution", [(1.0, 1.0, 0.1), (1.0, -1.0, 0.1), (-1.0, 1.0, 0.0)])
def test_empty_bracket_or_resolution_is_refused(low, high, resolution):
    with pytest.raises(BisectionError):
        Bisection(low, high, resolution, where="made-up search")


# Seeded brackets

def seeded(edge, seed=0.3, width=0.02):
    return flop.bisect(lambda value: value >= edge, -1.0, 1.0, 0.01, where="made-up search", seed=seed, width=width)


@pytest.mark.parametrize("edge", [0.285, 0.3, 0.315])
def test_seeded_bracket_that_holds_is_not_widened(edge):
    search = seeded(edge)
    wide = flop.bisect(lambda value: value >= edge, -1.0, 1.0, 0.01)
    print(f"edge {edge}: seeded {search.low:.5f} to {search.high:.5f} in {len(search.outcomes)} trials, "
          f"wide {wide.high:.5f} in {len(wide.outcomes)}")
    assert search.widenings == 0
    assert search.low < edge <= search.high
    assert search.high - search.low <= 0.01
    assert abs(search.high - wide.high) <= 0.01
    assert len(search.outcomes) < len(wide.outcomes)


@pytest.mark.parametrize("edge, widenings", [(0.33, 1), (0.45, 3), (0.999, 6), (1.0, 6)])
def test_seeded_high_end_that_fails_moves_up_to_the_wide_end(edge, widenings):
    search = seeded(edge)
    print(f"edge {edge}: {search.low:.5f} to {search.high:.5f} after {search.widenings} widenings")
    assert search.widenings == widenings
    assert search.low < edge <= search.high <= 1.0
    assert search.high - search.low <= 0.01


def test_seeded_high_end_just_past_the_wide_end_fails():
    with pytest.raises(BisectionError, match="made-up search: the trial fails at the bracket's high end 1"):
        seeded(1.0 + 1e-9)
    print("refused")


@pytest.mark.parametrize("edge, widenings", [(0.27, 1), (-0.2, 5), (-1.0 + 1e-9, 7)])
def test_seeded_low_end_that_passes_moves_down_to_the_wide_end(edge, widenings):
    search = seeded(edge)
    print(f"edge {edge}: {search.low:.5f} to {search.high:.5f} after {search.widenings} widenings")
    assert search.widenings == widenings
    assert -1.0 <= search.low < edge <= search.high
    assert search.high - search.low <= 0.01


def test_seeded_low_end_at_the_wide_end_fails():
    with pytest.raises(BisectionError, match="made-up search: the trial passes at the bracket's low end -1"):
        seeded(-1.0)
    print("refused")


def test_seeded_bracket_that_passes_low_and_fails_high_is_refused():
    with pytest.raises(BisectionError, match="not monotonic"):
        flop.bisect(lambda value: value < 0.31, -1.0, 1.0, 0.01, seed=0.3, width=0.02)
    print("refused")


@pytest.mark.parametrize("seed, low, high", [(5.0, 0.98, 1.0), (-5.0, -1.0, -0.98), (0.99, 0.97, 1.0)])
def test_seed_is_kept_inside_the_wide_bracket(seed, low, high):
    search = Bisection(-1.0, 1.0, 0.01).seeded(seed, 0.02)
    assert (search.low, search.high) == pytest.approx((low, high))
    assert (search.floor, search.ceiling) == (-1.0, 1.0)


@pytest.mark.parametrize("seed, width, message", [(math.nan, 0.02, "seed nan is not a number"),
                                                  (0.3, 0.0, "seed width 0.0 is not positive"),
                                                  (0.3, math.nan, "seed width nan is not positive")])
def test_garbled_seed_is_refused(seed, width, message):
    with pytest.raises(BisectionError, match=message):
        Bisection(-1.0, 1.0, 0.01, where="made-up search").seeded(seed, width)


# Reference trial

def judged_search(seed=None):
    resolution = flop.RESOLUTION * 0.45e-9
    bisection = Bisection(-1e-9, 1e-9, resolution, where="made-up search")
    if seed is not None:
        bisection = bisection.seeded(seed, flop.SEED_WIDTH * resolution)
    return flop.Search(FLOP_RECORD, SETUP_RISE, 0.1, 0.05, 0, 1e-9, 0.8e-9, 0.45e-9, bisection)


def record_delay(search, point, delay):
    """Record a trial of the search whose Q rises delay after the clock, or never for None."""
    made_up = entry(SETUP_RISE, point)
    event = flop.trial_of(PINS, made_up).event
    figures = values(0.0, first=None) if delay is None else values(VDD, first=event + delay)
    flop.search_record(search, point, figures, made_up, VDD)
    return figures, event


def test_seeded_high_end_is_judged_against_the_far_trial():
    search = judged_search(seed=0.3e-9)
    far, low, high = search.points()
    assert far == 1e-9 and low < 0.3e-9 < high < far
    record_delay(search, far, 0.40e-9)
    figures, event = record_delay(search, high, 0.46e-9)
    record_delay(search, low, None)
    print(f"reference {search.reference * 1e9:.3f} ns, bracket now {search.bisection.low * 1e9:.4f} to "
          f"{search.bisection.high * 1e9:.4f} ns")

    # Taken as its own reference, the pushed-out high end would have passed
    assert arcdeck.judge(figures, "switch", 1, event, VDD).passed
    assert search.reference == pytest.approx(0.40e-9)
    assert search.bisection.outcomes[high] is False
    assert search.bisection.low == high and search.bisection.widenings == 1


def test_wide_high_end_is_still_its_own_reference():
    search = judged_search()
    assert search.points() == [-1e-9, 1e-9]
    record_delay(search, 1e-9, 0.40e-9)
    record_delay(search, -1e-9, None)
    assert search.reference == pytest.approx(0.40e-9)
    assert search.bisection.checked


def test_trial_judged_before_its_reference_is_refused():
    search = judged_search(seed=0.3e-9)
    _, _, high = search.points()
    with pytest.raises(BisectionError, match="judged before the reference"):
        record_delay(search, high, 0.40e-9)
    print("refused")


# Neighbours on the sub-grid

GRID = [0.01, 0.1, 0.5]


def grid_search(row, column, prior=0, constraint=SETUP_RISE):
    made_up = Bisection(-1e-9, 1e-9, 1e-11, where=f"made-up search {row}/{column}")
    return flop.Search(FLOP_RECORD, constraint, GRID[row], GRID[column], prior, 1e-9, 0.8e-9, 0.45e-9, made_up,
                       position=(row, column))


@pytest.mark.parametrize("order", ["near-first", "far-first"])
@pytest.mark.parametrize("target, near, far", [((1, 0), (0, 0), (2, 0)), ((1, 2), (0, 2), (2, 2))])
def test_nearest_finished_neighbour_in_either_order(order, target, near, far):
    finished = [grid_search(*near), grid_search(*far)]
    if order == "far-first":
        finished.reverse()
    found = flop.nearest_finished(grid_search(*target), finished)
    print(f"{target}: nearest of {[other.position for other in finished]} is {found.position}")
    assert found.position == near


@pytest.mark.parametrize("order", ["lower-first", "higher-first"])
def test_equally_near_neighbours_go_to_the_lower_position(order):
    finished = [grid_search(0, 0), grid_search(1, 1)]
    if order == "higher-first":
        finished.reverse()
    assert flop.nearest_finished(grid_search(0, 1), finished).position == (0, 0)


def test_neighbour_of_another_group_is_never_taken():
    finished = [grid_search(1, 1, prior=1), grid_search(1, 1, constraint=Constraint("hold_rising", "D", "CLK", "rise")),
                grid_search(2, 2)]
    assert flop.nearest_finished(grid_search(1, 0), finished).position == (2, 2)
    assert flop.nearest_finished(grid_search(1, 0), finished[:2]) is None


def test_only_searches_next_to_a_finished_one_are_ready():
    finished = [grid_search(0, 0)]
    waiting = [grid_search(row, column) for row in range(3) for column in range(3) if (row, column) != (0, 0)]
    ready = flop.ready_searches(waiting, finished)
    assert sorted(search.position for search, _ in ready) == [(0, 1), (1, 0), (1, 1)]
    assert all(neighbour is finished[0] for _, neighbour in ready)


def test_each_group_starts_from_its_middle():
    searches = [grid_search(row, column, prior) for prior in (0, 1) for row in range(3) for column in range(3)]
    searches += [grid_search(0, 0, constraint=Constraint("hold_rising", "D", "CLK", "rise"))]
    assert sorted((search.prior, search.position) for search in flop.first_searches(searches)) == [
        (0, (0, 0)), (0, (1, 1)), (1, (1, 1))]


# Searches in rounds

def answering(edges, vdd):
    """A run_grid stand-in whose trials pass at edges[(row, column)] and switch Q 0.4 ns after the clock."""
    def run_grid(setup, jobs, stage):
        done = {}
        for key, job in jobs.items():
            values = {}
            for number, made_up in enumerate(job.params["trials"]):
                trial = flop.trial_of(PINS, made_up)
                position = tuple(int(index) for index in made_up["label"].split()[2].split("/"))
                passed = made_up["value"] >= edges[position]
                after = trial.level if passed else 1 - trial.level
                crossing = trial.event + 0.4e-9 if passed else None
                figures = {"qwatch": (1 - trial.level) * vdd, "qend": after * vdd, "qmax": vdd, "qmin": 0.0,
                           "qfirst": crossing, "qlast": crossing}
                values.update({f"{name}_{number}": value for name, value in figures.items()})
            done[key] = values
        return done, {}
    return run_grid


def test_group_starts_from_its_middle_and_seeds_the_rest(corner_setup, monkeypatch):
    setup = corner_setup("tt_025C_1v80")
    edges = {(row, column): (0.05 + 0.02 * row - 0.09 * column ** 2) * 1e-9 for row in range(3) for column in range(3)}
    monkeypatch.setattr(flop, "run_grid", answering(edges, setup.vdd))
    searches = [grid_search(row, column) for row in range(3) for column in range(3)]
    misses = []
    flop.run_searches(setup, searches, 0.01, misses)
    assert not misses, misses

    middle = searches[4]
    assert middle.bisection.seed is None
    for search in searches:
        edge = edges[search.position]
        wide = flop.bisect(lambda value: value >= edge, -1e-9, 1e-9, search.bisection.resolution)
        print(f"{search.position}: {search.bisection.high * 1e9:.4f} ns in {len(search.rounds)} trials after "
              f"{search.bisection.widenings} widenings, wide {wide.high * 1e9:.4f} ns in {len(wide.outcomes)}")
        assert search.bisection.low < edge <= search.bisection.high
        assert abs(search.bisection.high - wide.high) <= search.bisection.resolution
        assert search.reference == pytest.approx(0.4e-9)
        if search is not middle:
            assert min(search.rounds) > max(middle.rounds)
            assert search.bisection.seed == middle.bisection.high
            assert len(search.rounds) < len(wide.outcomes)
    assert {search.bisection.widenings > 0 for search in searches} == {False, True}


def test_search_with_no_neighbour_to_start_from_fails(corner_setup, monkeypatch):
    setup = corner_setup("tt_025C_1v80")
    monkeypatch.setattr(flop, "run_grid", answering({(1, 1): 0.1e-9}, setup.vdd))
    stranded = grid_search(2, 2)
    stranded.position = (3, 3)
    misses = []
    assert flop.run_searches(setup, [grid_search(1, 1), stranded], 0.01, misses) == []
    print(misses)
    assert misses == [{"cell": FLOP, "reason": "constraint search failed: made-up search 2/2: no finished search "
                                              "next to it to start from"}]


# Pass criterion

def values(end, first=1.0e-9, last=None, high=None, low=None):
    return {"qend": end, "qfirst": first, "qlast": first if last is None else last,
            "qmax": max(end, high if high is not None else end), "qmin": min(end, low if low is not None else end)}


@pytest.mark.parametrize("level, end, passed", [(1, 0.89 * VDD, False), (1, 0.91 * VDD, True),
                                                 (0, 0.11 * VDD, False), (0, 0.09 * VDD, True)])
def test_q_must_settle_within_ten_percent_of_its_rail(level, end, passed):
    outcome = arcdeck.judge(values(end), "switch", level, 0.5e-9, VDD)
    print(f"Q to {level}, ends at {end / VDD:.2f} of VDD: {outcome}")
    assert outcome.passed is passed


@pytest.mark.parametrize("pushout, passed", [(0.11, False), (0.09, True)])
def test_pushout_must_stay_under_ten_percent(pushout, passed):
    reference = 400e-12
    event = 2e-9
    outcome = arcdeck.judge(values(VDD, first=event + (1 + pushout) * reference), "switch", 1, event, VDD, reference)
    print(f"push-out {pushout:.0%}: {outcome}")
    assert outcome.passed is passed
    assert outcome.delay == pytest.approx((1 + pushout) * reference)


def test_second_crossing_and_no_crossing_fail():
    twice = arcdeck.judge(values(VDD, first=1.0e-9, last=1.3e-9), "switch", 1, 0.5e-9, VDD, step=1e-12)
    never = arcdeck.judge(values(VDD, first=None, last=None), "switch", 1, 0.5e-9, VDD)
    assert not twice.passed and "more than once" in twice.reason
    assert not never.passed and "never crossed" in never.reason


@pytest.mark.parametrize("level, high, low, passed", [(0, 0.11 * VDD, 0.0, False), (0, 0.09 * VDD, 0.0, True),
                                                      (1, VDD, 0.89 * VDD, False), (1, VDD, 0.91 * VDD, True)])
def test_a_standing_q_may_move_under_ten_percent(level, high, low, passed):
    start = level * VDD
    outcome = arcdeck.judge(values(start, first=None, high=high, low=low), "stay", level, 0.5e-9, VDD)
    print(f"Q stays at {level}, between {low / VDD:.2f} and {high / VDD:.2f} of VDD: {outcome}")
    assert outcome.passed is passed


# Edges and trials

def test_edge_crosses_its_threshold_at_its_time():
    thresholds = dict(THRESHOLDS, in_rise=0.4, in_fall=0.3)
    (start, low), (end, high) = flop.edge_points(1e-9, 60e-12, 0, VDD, thresholds)
    assert (low, high) == (0.0, VDD)
    assert end - start == pytest.approx(100e-12)
    assert start + 0.4 * (end - start) == pytest.approx(1e-9)

    # A falling edge passes 30% of the supply a share 0.7 of the way down
    (start, top), (end, bottom) = flop.edge_points(1e-9, 60e-12, 1, VDD, thresholds)
    assert (top, bottom) == (VDD, 0.0)
    assert start + 0.7 * (end - start) == pytest.approx(1e-9)


def crossings(points, level):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("width", [0.0, 20e-12, 60e-12, 150e-12])
def test_narrow_pulse_is_clipped_and_keeps_its_width(width):
    points = flop.pwl_points(0, [(1e-9, 60e-12), (1e-9 + width, 60e-12)], VDD, THRESHOLDS, "CLK")
    times = [time for time, _ in points]
    peak = max(volts for _, volts in points)
    print(f"width {width * 1e12:.0f} ps: peak {peak:.3f} V, points {points}")
    assert times == sorted(times) and len(set(times)) == len(times)
    assert peak == pytest.approx(min(VDD, VDD * (0.5 + width / 200e-12)))
    if width > 0:
        assert crossings(points, VDD / 2) == pytest.approx([1e-9, 1e-9 + width])


def test_edges_out_of_order_past_the_last_are_refused():
    with pytest.raises(CharacteriseError, match="before time zero"):
        flop.pwl_points(0, [(10e-12, 60e-12)], VDD, THRESHOLDS, "CLK")


def trial(constraint, value, prior=0):
    return flop.trial_edges(constraint, PINS, value, prior, 1e-9, 0.2e-9, 100e-12, 50e-12, 20e-12)


def edge_times(events, pin):
    return [round(time * 1e9, 6) for time, _ in events[pin][1]]


def test_setup_trials_send_d_before_the_clock():
    rising = trial(Constraint("setup_rising", "D", "CLK", "rise"), 0.2e-9)
    falling = trial(Constraint("setup_rising", "D", "CLK", "fall"), 0.2e-9)
    assert rising.events["D"][0] == 0
    assert edge_times(rising.events, "D") == [1.9]
    assert rising.events["D"][1][0][1] == 50e-12
    assert falling.events["D"][0] == 1
    assert (rising.expect, rising.level, falling.level) == ("switch", 1, 0)
    assert edge_times(rising.events, "CLK") == [0.1, 0.3, 2.1]
    assert rising.events["CLK"][1][-1][1] == 100e-12
    assert rising.event == pytest.approx(2.1e-9)


def test_hold_trials_store_the_old_data():
    rising = trial(Constraint("hold_rising", "D", "CLK", "rise"), -0.1e-9)
    falling = trial(Constraint("hold_rising", "D", "CLK", "fall"), -0.1e-9)

    # D rises after the clock, so Q must fall to the 0 held before
    assert rising.events["D"][0] == 1
    assert edge_times(rising.events, "D") == [0.5, 2.0]
    assert rising.events["D"][1][-1][1] == 50e-12
    assert (rising.level, falling.level) == (0, 1)
    assert falling.events["D"][0] == 0


def test_recovery_and_removal_move_the_clear():
    recovery = trial(Constraint("recovery_rising", "RESET_B", "CLK", "rise"), 0.3e-9, prior=1)
    removal = trial(Constraint("removal_rising", "RESET_B", "CLK", "rise"), 0.3e-9, prior=0)
    assert (recovery.events["RESET_B"][0], removal.events["RESET_B"][0]) == (0, 0)
    assert (edge_times(recovery.events, "RESET_B"), edge_times(removal.events, "RESET_B")) == ([1.8], [2.4])
    assert recovery.events["RESET_B"][1][0][1] == removal.events["RESET_B"][1][0][1] == 50e-12
    assert (recovery.expect, recovery.level) == ("switch", 1)
    assert (removal.expect, removal.level) == ("stay", 0)
    assert recovery.events["D"] == (1, [])

    # The clock pulses during the clear in one variant only
    assert edge_times(recovery.events, "CLK") == [0.1, 0.3, 2.1]
    assert edge_times(removal.events, "CLK") == [2.1]


def test_pulse_trials():
    high = trial(Constraint("min_pulse_width", "CLK", "CLK", "rise"), 0.25e-9, prior=1)
    low = trial(Constraint("min_pulse_width", "CLK", "CLK", "fall"), 0.25e-9, prior=0)
    clear = trial(Constraint("min_pulse_width", "RESET_B", "RESET_B", "fall"), 0.25e-9)
    assert edge_times(high.events, "CLK") == [0.1, 0.3, 2.1, 2.35]
    assert (high.event, high.level, high.events["D"]) == (pytest.approx(2.1e-9), 0, (1, [(pytest.approx(0.5e-9), 20e-12)]))
    assert edge_times(low.events, "CLK") == [0.1, 2.1, 2.35]
    assert (low.event, low.level) == (pytest.approx(2.35e-9), 1)
    assert edge_times(clear.events, "RESET_B") == [0.05, 2.1, 2.35]
    assert (clear.event, clear.level, clear.events["D"][0]) == (pytest.approx(2.1e-9), 0, 1)


# Pins and constraints from the kit's views

def test_pins_of_the_kit_flop(kit):
    pins = flop.flop_pins(kit.cell_view(FLOP))
    print(pins)
    assert pins == PINS
    labels = [constraint.label for constraint in flop.constraints_of(pins)]
    assert len(labels) == 9
    assert "removal_rising CLK->RESET_B rise_constraint" in labels
    assert "min_pulse_width RESET_B->RESET_B fall_constraint" in labels


def view(ff, outputs=(("Q", "IQ"),)):
    pins = [PinView("CLK", "input", None), PinView("D", "input", None), PinView("RESET_B", "input", None)]
    pins += [PinView(name, "output", function) for name, function in outputs]
    return CellView("made_up_flop", 10.0, pins, [], [pin.name for pin in pins], ff)


@pytest.mark.parametrize("ff, outputs, message", [
    ({"variables": ("IQ", "IQ_N"), "next_state": "D"}, (("Q", "IQ"),), "clocked_on None"),
    ({"variables": ("IQ", "IQ_N"), "clocked_on": "!CLK", "next_state": "D"}, (("Q", "IQ"),), "rising-edge"),
    ({"variables": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "D&RESET_B"}, (("Q", "IQ"),), "next_state"),
    ({"variables": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "D", "preset": "!RESET_B"},
     (("Q", "IQ"),), "preset"),
    ({"variables": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "D", "clear": "!NOPIN"},
     (("Q", "IQ"),), "clear"),
    ({"variables": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "D"}, (("Q", "IQ"), ("Q_N", "IQ_N")),
     "exactly one output"),
])
def test_flops_the_flow_cannot_handle_are_refused(ff, outputs, message):
    with pytest.raises(CharacteriseError, match=message):
        flop.flop_pins(view(ff, outputs))


def test_active_high_clear_releases_on_the_falling_edge():
    pins = flop.flop_pins(view({"variables": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "D",
                                "clear": "RESET_B"}))
    assert pins.clear_level == 1
    edges = {constraint.timing_type + constraint.edge for constraint in flop.constraints_of(pins)
             if constraint.pin == "RESET_B"}
    assert edges == {"recovery_risingfall", "removal_risingfall", "min_pulse_widthrise"}


@pytest.mark.parametrize("axis, expected", [([1, 2, 3], [1, 2, 3]), ([1, 2, 3, 4, 5, 6, 7], [1, 4, 7]),
                                            ([1, 2, 3, 4, 5, 6, 7, 8], [1, 5, 8])])
def test_sub_grid_takes_first_middle_and_last(axis, expected):
    assert flop.sub_grid(axis) == expected


def test_sub_grid_needs_three_points():
    with pytest.raises(CharacteriseError, match="2 points"):
        flop.sub_grid([1, 2])


# Constraint groups

def search(constraint, related, constrained, prior, value):
    record = flop.Search(made_up_flop(), constraint, related, constrained, prior, 1e-9, 0.2e-9, 0.4e-9,
                         Bisection(value - 1e-11, value, 2e-11))
    record.bisection.checked = True
    return record


def made_up_flop():
    return FLOP_RECORD



@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pulse_takes_the_wider_of_its_two_priors_in_either_order(order):
    constraint = Constraint("min_pulse_width", "CLK", "CLK", "rise")
    slews = [0.01, 0.02, 0.05, 0.1, 0.2]
    widths = {0: 0.31e-9, 1: 0.27e-9}
    searches = [search(constraint, slew, slew, prior, widths[prior] + slew * 1e-9)
                for prior in order for slew in flop.sub_grid(slews)]
    groups, records = flop.constraint_groups(FLOP_RECORD, searches, slews)
    table = groups[("CLK", "min_pulse_width")]["rise_constraint"]
    print(table)
    assert table == pytest.approx([0.32, 0.36, 0.51])
    assert {record["prior"] for record in records} == {0}


def test_setup_table_rows_follow_the_clock_slew():
    constraint = Constraint("setup_rising", "D", "CLK", "fall")
    slews = [0.01, 0.03, 0.05, 0.1, 0.2]
    grid_slews = flop.sub_grid(slews)
    searches = [search(constraint, clock, data, 0, (100 * clock + 10 * data) * 1e-9)
                for clock in grid_slews for data in grid_slews]
    groups, _ = flop.constraint_groups(FLOP_RECORD, searches, slews)
    group = groups[("D", "setup_rising")]
    assert group["index_1"] == group["index_2"] == grid_slews
    assert group["fall_constraint"][2][0] == pytest.approx(20.1)
    assert group["fall_constraint"][0][2] == pytest.approx(3.0)
    assert "rise_constraint" not in group


# Decks

def entry(constraint, value, prior=0):
    return {"constraint": constraint, "value": value, "prior": prior, "unit": 1e-9, "prep": 0.8e-9,
            "delay": 0.45e-9, "thresholds": THRESHOLDS, "related_slew": 100e-12, "constrained_slew": 50e-12,
            "quick": 20e-12, "label": f"made-up trial at {value * 1e9:.3g} ns"}


def batch(setup, entries):
    params = flop.base_params(setup, FLOP, PINS, "made-up batch", 10.0)
    params["trials"] = entries
    return flop.trial_deck(params)



def test_garbled_measure_in_a_constraint_deck_is_refused(corner_setup, tmp_path):
    setup = corner_setup("tt_025C_1v80", build=tmp_path)
    deck = batch(setup, [entry(SETUP_RISE, 0.3e-9)])
    garbled = dataclasses.replace(deck, text=deck.text.replace("FIND v(q) AT=", "FIND v(q) AT=x"))
    with pytest.raises(pool.DeckError, match=r"deck .*deck\.sp"):
        pool.run_deck(garbled, tmp_path)


def test_a_trial_gives_the_same_figures_alone_and_after_another(corner_setup, tmp_path):
    setup = corner_setup("tt_025C_1v80", build=tmp_path)
    late, early = entry(SETUP_RISE, 0.5e-9), entry(SETUP_RISE, -0.2e-9)
    pair = pool.run_deck(batch(setup, [early, late]), tmp_path)
    alone = pool.run_deck(batch(setup, [late]), tmp_path)
    after, single = flop.trial_values(pair, 1), flop.trial_values(alone, 0)
    print("after another:", after)
    print("alone:", single)
    for name in ("qend", "qmax", "qmin", "qfirst"):
        assert after[name] == pytest.approx(single[name], rel=1e-6, abs=1e-6)

    # D after the clock is not stored, D well before it is
    trial = flop.trial_of(PINS, late)
    assert arcdeck.judge(flop.trial_values(pair, 0), "switch", 1, trial.event, setup.vdd).passed is False
    assert arcdeck.judge(after, "switch", 1, trial.event, setup.vdd).passed is True


def test_trial_crossings_may_fail_but_a_garbled_value_may_not():
    text = "qwatch = 1.0e-3\nqend = 1.79\nqmax = 1.8\nqmin = 0.0\n" \
           ".meas tran qfirst when v(q)=0.9 cross=1 failed!\n.meas tran qlast when v(q)=0.9 cross=last failed!\n"
    names = ["qwatch", "qend", "qmax", "qmin"]
    found = measure.parse(text, names, "trial.log", optional=("qfirst", "qlast"))
    assert found["qfirst"] is None and found["qlast"] is None
    with pytest.raises(measure.MeasureError, match="trial.log: measurement qend has an unreadable value"):
        measure.parse(text.replace("qend = 1.79", "qend = 1.7.9"), names, "trial.log", optional=("qfirst",))
    with pytest.raises(measure.MeasureError, match="trial.log: measurement missing: qmin"):
        measure.parse(text.replace("qmin = 0.0\n", ""), names, "trial.log", optional=("qfirst", "qlast"))


# Clock-to-Q lead

@pytest.mark.parametrize("values", [(0.12, -0.05, 0.31), (0.31, 0.12, -0.05)])
def test_setup_limit_takes_the_largest_setup_in_either_order(values):
    made_up = flop.Flop(FLOP, PINS)
    made_up.records = [{"timing_type": "setup_rising", "value_ns": value} for value in values]
    made_up.records.append({"timing_type": "removal_rising", "value_ns": 0.9})
    assert flop.setup_limit(made_up) == pytest.approx(0.31e-9)


def test_clock_deck_settles_d_three_setups_before_each_edge(corner_setup, tmp_path):
    setup = corner_setup("tt_025C_1v80", build=tmp_path)
    made_up = flop.Flop(FLOP, PINS, loads=[5.0, 10.0, 20.0, 40.0, 80.0])
    corners = [(0.01, 5.0), (0.01, 80.0), (0.5, 5.0), (0.5, 80.0)]
    sizing = {"responses": {point: 0.2e-9 for point in corners}}
    lead = flop.LEAD * 0.31e-9
    half = flop.table_window(made_up, sizing, 0.01, 5.0, [0.01, 0.5], lead)
    assert half == pytest.approx(2 * lead)

    # D's edges cross mid-rail half a window before the clock's
    params = flop.clock_params(setup, made_up, 0.01, 5.0, half, 0.5 * half, 0.01)
    text = flop.clock_deck(params).text
    clock = [line for line in text.splitlines() if line.startswith("Vclk ")][0]
    data = [line for line in text.splitlines() if line.startswith("Vd ")][0]
    print(clock, data, sep="\n")
    clock_times = [float(value) for value in clock.split("PWL(")[1].rstrip(")").split()[::2]]
    data_times = [float(value) for value in data.split("PWL(")[1].rstrip(")").split()[::2]]
    data_middles = [0.5 * (data_times[k] + data_times[k + 1]) for k in (1, 3)]
    clock_middles = [0.5 * (clock_times[k] + clock_times[k + 1]) for k in (1, 5)]
    for before, edge in zip(data_middles, clock_middles):
        assert edge - before >= lead * (1 - 1e-9)


# Trial time step

@pytest.mark.parametrize("related, constrained, delay, unit, expected", [
    (100e-12, 50e-12, 0.45e-9, 1e-7, 0.2 * 50e-12 / 0.6),
    (50e-12, 100e-12, 0.45e-9, 1e-7, 0.2 * 50e-12 / 0.6),
    (3e-9, 2e-9, 0.3e-9, 1e-7, 0.2 * 0.3e-9),
    (30e-9, 20e-9, 15e-9, 1e-7, None),
])
def test_trial_step_is_the_least_of_window_ramps_and_delay(related, constrained, delay, unit, expected):
    made_up = dict(entry(SETUP_RISE, 0.1e-9), related_slew=related, constrained_slew=constrained, delay=delay,
                   unit=unit)
    trial = flop.trial_of(PINS, made_up)
    step = flop.trial_step(made_up, trial)
    print(f"slews {related * 1e12:.0f}/{constrained * 1e12:.0f} ps, delay {delay * 1e12:.0f} ps: step {step * 1e12:.3f} ps")
    assert step == pytest.approx(expected if expected is not None else trial.stop / flop.TRIAL_STEPS)


# One search at two time steps

STEP_POINTS = {
    "tt_025C_1v80": {"related": 0.138, "constrained": 0.028, "response": 0.62e-9, "delay": 0.48e-9, "quick": 0.028},
    "tt_025C_0v90": {"related": 4.988, "constrained": 0.529, "response": 14.9e-9, "delay": 12.8e-9, "quick": 0.529},
}


def one_search(setup, point, constraint):
    made_up = flop.Flop(FLOP, PINS, loads=[12.64, 32.87, 75.85, 161.8, 333.7])
    ramp = arcdeck.ramp_time(max(point["related"], point["constrained"]) * 1e-9, setup.thresholds, "rise")
    unit = flop.UNIT_MARGIN * (point["response"] + ramp)
    bisection = Bisection(-unit, unit, flop.RESOLUTION * point["delay"], flop.BISECTION_LIMIT, constraint.label)
    return flop.Search(made_up, constraint, point["related"], point["constrained"], 0, unit,
                       flop.PREP_MARGIN * point["response"], point["delay"], bisection)


@pytest.mark.parametrize("corner", sorted(STEP_POINTS))
def test_halving_the_step_moves_a_setup_by_less_than_one_bisection_step(corner_setup, tmp_path, monkeypatch, corner):
    setup = corner_setup(corner, build=tmp_path)
    point = STEP_POINTS[corner]
    found = []
    for share in (flop.STEP_SHARE, flop.STEP_SHARE / 2):
        monkeypatch.setattr(flop, "STEP_SHARE", share)
        misses = []
        search = one_search(setup, point, SETUP_RISE)
        flop.run_searches(setup, [search], point["quick"], misses)
        assert not misses, misses
        found.append(search.bisection)
        print(f"{corner} step share {share}: setup {search.bisection.high * 1e9:.4f} ns, "
              f"step {(search.bisection.high - search.bisection.low) * 1e9:.4f} ns")
    resolution = max(found[0].high - found[0].low, found[1].high - found[1].low)
    assert abs(found[0].high - found[1].high) <= resolution


@pytest.mark.parametrize("delays, expected", [
    ({0: [1.0, 3.2, 2.0, 1.1], 1: [1.0, 3.1, 2.5, 1.2]}, 0),
    ({1: [1.0, 3.1, 2.5, 1.2], 0: [1.0, 3.2, 2.0, 1.1]}, 0),
    ({0: [1.0, 3.0], 1: [3.0, 1.0]}, 1),
    ({1: [3.0, 1.0], 0: [1.0, 3.0]}, 1),
])
def test_clear_takes_the_slower_data_level_in_either_order(delays, expected):
    assert flop.slowest_level(delays) == expected


# Pin capacitance starts from a cleared flop

@pytest.mark.parametrize("pin", ["D", "CLK", "RESET_B"])
def test_flop_pin_capacitance_starts_cleared_and_q_rests_on_its_rail(corner_setup, pin):
    # At 0.90 V the DC solution of a flop that is never cleared has put Q between its rails (0.38 V
    # in the CI sample at commit 45b0e35); the clear is asserted at the start and released before the ramp
    setup = corner_setup("tt_025C_0v90")
    sides = {PINS.clock: 0, PINS.data: 0}
    sides.pop(pin, None)
    release = {PINS.clear: PINS.clear_level} if pin != PINS.clear else {}
    params = flop.base_params(setup, FLOP, PINS, f"{pin} capacitance", arcdeck.CAPACITANCE_LOAD_FF)
    params.update(pin=pin, sides=sides, release=release, slew=0.5458e-9, window=89e-9)
    values = pool.run_job(pool.Job(arcdeck.capacitance_deck, params), setup.build)
    rise, fall = arcdeck.pin_capacitance(values, setup.vdd)
    print(f"{pin}: rise {rise * 1e15:.4f} fF, fall {fall * 1e15:.4f} fF, Q {values['e1']:.4f} V before the falling "
          f"ramp and {values['e2']:.4f} V at the end, {values['_doublings']} doublings")
    assert abs(values["e1"]) < 0.01 * setup.vdd and abs(values["e2"]) < 0.01 * setup.vdd
    assert values["_doublings"] == 0

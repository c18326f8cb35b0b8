"""Characterisation tests."""

import dataclasses
import json
import math
import shutil
import string
import types
from pathlib import Path

import pytest

from oglit import arcdeck, bench, characterise, grid, logic, pool
from oglit.arcdeck import CharacteriseError
from oglit.characterise import Plan
from oglit.kit import CellView, PinView

CASES = Path(__file__).resolve().parent / "cases"
INVERTER = "sky130_fd_sc_hd__clkinv_8"
O311AI = "sky130_fd_sc_hd__o311ai_2"
SERIES_OHMS = 10e3


def inverter_arc(setup):
    view = setup.view(INVERTER)
    return logic.sensitising_cubes(logic.parse(view.pin("Y").function), "A", view.inputs)[0]


def capacitance_of(setup, slew_ns, load_ff):
    params = characterise.arc_params(setup, INVERTER, "Y", inverter_arc(setup), {}, slew_ns, load_ff, 2e-9)
    params["title"] += " capacitance"
    values = pool.run_job(pool.Job(arcdeck.capacitance_deck, params), setup.build)
    return arcdeck.pin_capacitance(values, setup.vdd)


# Side states kept by the screening

STATES = [{"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
KEYS = [characterise.state_key(state) for state in STATES]


def figures_of(*rows):
    return [dict(zip(KEYS, row)) for row in rows]


@pytest.mark.parametrize("delays, expected", [
    ([1.0, 2.0, 3.0], [2]),
    ([3.0, 2.0, 1.0], [0]),
    ([1.0, 3.0, 2.0], [1]),
], ids=["last", "first", "middle"])
def test_covering_states_take_the_slowest(delays, expected):
    chosen = characterise.covering_states(STATES, figures_of(delays))
    print(f"delays {delays}: chose {chosen}")
    assert chosen == [STATES[index] for index in expected]


def test_covering_states_tie_goes_to_the_first_listed():
    for order in (STATES, STATES[::-1]):
        chosen = characterise.covering_states(order, [{characterise.state_key(state): 2.0 for state in order}])
        print(f"tie: chose {chosen}")
        assert chosen == [order[0]]


def test_covering_states_keep_one_per_corner_where_the_slowest_differs():
    chosen = characterise.covering_states(STATES, figures_of([3.0, 1.0, 1.0], [1.0, 1.0, 3.0]))
    assert chosen == [STATES[0], STATES[2]]


def test_covering_states_merge_states_within_the_share():
    # 0.4% and 0.6% below the slowest, against a share of 0.5%
    inside = figures_of([1.0, 0.996, 0.5], [0.996, 1.0, 0.5])
    outside = figures_of([1.0, 0.994, 0.5], [0.994, 1.0, 0.5])
    assert characterise.covering_states(STATES, inside) == [STATES[0]]
    assert characterise.covering_states(STATES, outside) == [STATES[0], STATES[1]]


def test_covering_states_prefer_the_state_that_covers_most():
    # the third state is near the slowest at both corners, the first only at one
    figures = figures_of([1.0, 0.5, 0.999], [0.5, 1.0, 0.999])
    assert characterise.covering_states(STATES, figures) == [STATES[2]]
    assert characterise.covering_states(STATES[::-1], [dict(figure) for figure in figures]) == [STATES[2]]


def test_covering_states_refuse_a_missing_state():
    with pytest.raises(CharacteriseError, match="no delay of side state A=1 B=1"):
        characterise.covering_states(STATES, [{KEYS[0]: 1.0, KEYS[1]: 1.0}])


# Arcs with when

def test_state_dependent_arcs():
    mux = logic.parse("(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)")
    inverter = logic.parse("!A")
    assert characterise.state_dependent(logic.sensitising_cubes(mux, "A0"))
    assert characterise.state_dependent(logic.sensitising_cubes(mux, "S0"))
    assert not characterise.state_dependent(logic.sensitising_cubes(inverter, "A"))


# Interior points

SLEWS = [0.02, 0.04, 0.08, 0.16]
LOADS = [1.0, 3.0, 9.0]


def plane(slew, load):
    """Values that bilinear interpolation gives exactly, with every corner of the table different."""
    return 0.1 + 2.0 * slew + 0.01 * load + 0.5 * slew * load


def bent_case(slew_bend=0.0, load_bend=0.0, slew_interval=1, load_interval=0):
    """A table of the plane and its probes, with a bump at the midpoint of one interval of each axis."""
    tables = {name: [[plane(slew, load) for load in LOADS] for slew in SLEWS] for name in characterise.TABLE_NAMES}
    measured = {}
    for axis, interval, slew, load in characterise.probe_points(SLEWS, LOADS):
        value = plane(slew, load)
        if axis == "slew" and interval == slew_interval:
            value *= 1 + slew_bend
        if axis == "load" and interval == load_interval:
            value *= 1 + load_bend
        measured[(axis, interval, slew, load)] = {name: value for name in characterise.TABLE_NAMES}
    return tables, measured


def test_probe_points_cover_each_interval_at_the_extreme_rows_and_columns_and_each_cell_centre():
    points = characterise.probe_points(SLEWS, LOADS)
    print(f"{len(points)} probes")
    assert len(points) == 2 * (len(SLEWS) - 1) + 2 * (len(LOADS) - 1) + (len(SLEWS) - 1) * (len(LOADS) - 1)
    assert ("slew", 2, 0.12, 1.0) in points and ("slew", 2, 0.12, 9.0) in points
    assert ("load", 1, 0.02, 6.0) in points and ("load", 1, 0.16, 6.0) in points
    centres = [(interval, slew, load) for probe, interval, slew, load in points if probe == "centre"]
    assert ((0, 0), 0.03, 2.0) in centres and ((1, 1), 0.06, 6.0) in centres and ((2, 1), 0.12, 6.0) in centres
    assert len(set(centres)) == 6


def centre_case(bend_share, cell, name="cell_rise"):
    """Plane tables whose probe at the centre of one grid cell is off by bend_share in one table."""
    tables, measured = bent_case()
    for key, values in measured.items():
        if key[:2] == ("centre", cell):
            values[name] *= 1 + bend_share
    return tables, measured


@pytest.mark.parametrize("cell", [(0, 0), (1, 1), (2, 0)], ids=["first", "middle", "last slew"])
def test_a_missed_cell_centre_adds_the_midpoints_of_both_its_intervals(cell):
    tables, measured = centre_case(-0.06, cell)
    found = characterise.bent_intervals(SLEWS, LOADS, tables, measured)
    print(f"centre of cell {cell}: {sorted(found)}")
    assert sorted(found) == [("load", cell[1]), ("slew", cell[0])]
    for finding in found.values():
        assert (finding["slew_ns"], finding["load_ff"]) == (characterise.midpoints(SLEWS)[cell[0]],
                                                            characterise.midpoints(LOADS)[cell[1]])
        assert finding["table"] == "cell_rise"
        assert finding["error_pct"] == pytest.approx(100 * (1 / 0.94 - 1))


def measured_sides(measured, cell, bent=(), shares=(0.0, 0.0, 0.0, 0.0)):
    """measured with the plane at the four side midpoints of cell, raised by 10% at the sides in bent
    and by each side's share elsewhere (slew sides first)."""
    sides = characterise.cell_sides(SLEWS, LOADS, cell)
    for number, side in enumerate(sides):
        value = plane(side[2], side[3]) * (1.10 if number in bent else 1.0 + shares[number])
        measured[side] = {name: value for name in characterise.TABLE_NAMES}
    return sides


@pytest.mark.parametrize("shares, expected", [((0.02, 0.0, 0.01, 0.0), "slew"), ((0.0, 0.01, 0.0, 0.02), "load"),
                                              ((0.0, -0.02, 0.01, 0.0), "slew"), ((0.01, 0.0, -0.02, 0.0), "load"),
                                              ((0.0, 0.0, 0.0, 0.0), "slew")],
                         ids=["slew further", "load further", "slew further below", "load further below", "tie"])
def test_a_missed_centre_with_sides_inside_the_limit_adds_the_axis_further_off(shares, expected):
    tables, measured = centre_case(-0.06, (1, 1))
    measured_sides(measured, (1, 1), shares=shares)
    found = characterise.bent_intervals(SLEWS, LOADS, tables, measured)
    print(f"side shares {shares}: {sorted(found)}")
    assert sorted(found) == [(expected, 1)]
    assert (found[(expected, 1)]["slew_ns"], found[(expected, 1)]["load_ff"]) == (characterise.midpoints(SLEWS)[1],
                                                                                 characterise.midpoints(LOADS)[1])


@pytest.mark.parametrize("bent, expected", [((), [("slew", 1)]), ((0,), [("slew", 1)]),
                                            ((1,), [("slew", 1)]), ((2,), [("load", 1)]), ((3,), [("load", 1)]),
                                            ((1, 3), [("load", 1), ("slew", 1)])],
                         ids=["no side", "slew side low", "slew side high", "load side low", "load side high",
                              "both"])
def test_a_missed_centre_adds_the_axis_whose_side_misses(bent, expected):
    tables, measured = centre_case(-0.06, (1, 1))
    sides = measured_sides(measured, (1, 1), bent)
    found = characterise.bent_intervals(SLEWS, LOADS, tables, measured)
    print(f"sides {bent} bent: {sorted(found)}")
    assert sorted(found) == expected
    for number in bent:
        axis = sides[number][0]
        assert (found[(axis, 1)]["slew_ns"], found[(axis, 1)]["load_ff"]) == sides[number][2:]
        assert found[(axis, 1)]["error_pct"] == pytest.approx(100 * (1 / 1.10 - 1))
    if not bent:
        assert found[("slew", 1)]["load_ff"] == characterise.midpoints(LOADS)[1]


def test_the_sides_of_missed_centres_are_asked_for_once():
    tables, measured = centre_case(-0.06, (0, 0))
    for key, values in measured.items():
        if key[:2] == ("centre", (1, 0)):
            values["cell_fall"] *= 1.06
    wanted = characterise.side_points(SLEWS, LOADS, tables, measured)
    print(wanted)
    # Cells (0, 0) and (1, 0) share the side at SLEWS[1]; those on the smallest load and the smallest
    # slew were probed already
    middles, load = characterise.midpoints(SLEWS), characterise.midpoints(LOADS)[0]
    assert sorted(wanted) == sorted([("slew", 0, middles[0], LOADS[1]), ("slew", 1, middles[1], LOADS[1]),
                                     ("load", 0, SLEWS[1], load), ("load", 0, SLEWS[2], load)])
    assert ("load", 0, SLEWS[0], load) in measured
    assert characterise.side_points(SLEWS, LOADS, *bent_case()) == []


@pytest.mark.parametrize("first, second", [(0.03, 0.04), (0.04, 0.03)], ids=["rise less", "rise more"])
def test_a_probe_s_finding_is_its_worst_table_both_ways(first, second):
    tables, measured = bent_case()
    key = next(key for key in measured if key[:2] == ("centre", (1, 1)))
    measured[key]["cell_rise"] *= 1 + first
    measured[key]["cell_fall"] *= 1 + second
    finding = characterise.missed_probes(SLEWS, LOADS, tables, measured)[key]
    print(f"cell_rise +{first:.0%}, cell_fall +{second:.0%}: {finding['table']}")
    assert finding["table"] == ("cell_fall" if second > first else "cell_rise")
    assert finding["error_pct"] == pytest.approx(100 * (1 / (1 + max(first, second)) - 1))


def test_the_centre_limit_is_half_the_arc_bound():
    # 2.4% at a centre passes and 2.6% adds both midpoints
    for bend_share, expected in ((0.024, []), (0.026, [("load", 1), ("slew", 2)])):
        tables, measured = centre_case(bend_share, (2, 1))
        found = characterise.bent_intervals(SLEWS, LOADS, tables, measured)
        print(f"bend {bend_share:.1%}: {sorted(found)}")
        assert sorted(found) == expected


def test_the_worst_of_an_edge_and_a_centre_miss_is_kept_both_ways():
    for edge_share, centre_share, worst in ((0.05, 0.10, "centre"), (0.10, 0.05, "slew")):
        tables, measured = centre_case(centre_share, (1, 1))
        for key, values in measured.items():
            if key[:2] == ("slew", 1) and key[3] == LOADS[0]:
                values["cell_rise"] *= 1 + edge_share
        found = characterise.bent_intervals(SLEWS, LOADS, tables, measured)
        print(f"edge {edge_share:.0%}, centre {centre_share:.0%}: slew finding at "
              f"{found[('slew', 1)]['load_ff']} fF")
        assert sorted(found) == [("load", 1), ("slew", 1)]
        expected_load = characterise.midpoints(LOADS)[1] if worst == "centre" else LOADS[0]
        assert found[("slew", 1)]["load_ff"] == expected_load
        assert found[("slew", 1)]["error_pct"] == pytest.approx(100 * (1 / (1 + max(edge_share, centre_share)) - 1))
        assert found[("load", 1)]["load_ff"] == characterise.midpoints(LOADS)[1]


def test_a_bilinear_table_needs_no_point():
    tables, measured = bent_case()
    assert characterise.bent_intervals(SLEWS, LOADS, tables, measured) == {}


@pytest.mark.parametrize("slew_interval, load_interval", [(1, 0), (2, 1), (0, 1)],
                         ids=["middle-first", "last-last", "first-last"])
def test_a_bend_adds_a_point_in_its_interval_only(slew_interval, load_interval):
    tables, measured = bent_case(0.10, -0.10, slew_interval, load_interval)
    found = characterise.bent_intervals(SLEWS, LOADS, tables, measured)
    print(f"found {sorted(found)}")
    assert sorted(found) == [("load", load_interval), ("slew", slew_interval)]
    slew_finding = found[("slew", slew_interval)]
    assert slew_finding["error_pct"] == pytest.approx(100 * (1 / 1.1 - 1))
    assert found[("load", load_interval)]["error_pct"] == pytest.approx(100 * (1 / 0.9 - 1))


def test_the_limit_is_half_the_arc_bound():
    # values near 1 ns, so the relative bound governs: 2.4% passes and 2.6% adds a point
    for bend_share, expected in ((0.024, []), (0.026, [("slew", 1)])):
        tables, measured = bent_case(bend_share)
        scaled_tables = {name: [[10 * value for value in row] for row in table] for name, table in tables.items()}
        scaled = {key: {name: 10 * value for name, value in values.items()} for key, values in measured.items()}
        found = characterise.bent_intervals(SLEWS, LOADS, scaled_tables, scaled)
        print(f"bend {bend_share:.1%}: {sorted(found)}")
        assert sorted(found) == expected


def test_the_limit_has_a_one_picosecond_floor():
    tables = {name: [[0.010 for _ in LOADS] for _ in SLEWS] for name in characterise.TABLE_NAMES}
    for offset, expected in ((0.0009, []), (0.0011, [("slew", 0)])):
        measured = {key: {name: 0.010 + (offset if key[:2] == ("slew", 0) else 0.0)
                          for name in characterise.TABLE_NAMES}
                    for key in characterise.probe_points(SLEWS, LOADS)}
        found = characterise.bent_intervals(SLEWS, LOADS, tables, measured)
        assert sorted(found) == expected


def test_the_worst_miss_of_an_interval_is_kept_both_ways():
    tables, measured = bent_case()
    low, high = [key for key in measured if key[:2] == ("slew", 1)]
    for first, second in ((low, high), (high, low)):
        case = {key: dict(values) for key, values in measured.items()}
        case[first]["cell_rise"] *= 1.05
        case[second]["cell_rise"] *= 1.10
        found = characterise.bent_intervals(SLEWS, LOADS, tables, case)
        assert found[("slew", 1)]["slew_ns"] == second[2] and found[("slew", 1)]["load_ff"] == second[3]
        assert found[("slew", 1)]["error_pct"] == pytest.approx(100 * (1 / 1.10 - 1))


def test_a_probe_without_its_table_fails():
    tables, measured = bent_case()
    del tables["fall_transition"]
    with pytest.raises(CharacteriseError, match="no table fall_transition"):
        characterise.bent_intervals(SLEWS, LOADS, tables, measured)


def test_the_most_bent_plan_is_probed_both_ways():
    straight = {"cell_rise": [[1.0, 2.0, 3.0], [2.0, 3.0, 4.0], [3.0, 4.0, 5.0]]}
    bent = {"cell_rise": [[1.0, 2.5, 3.0], [2.0, 3.0, 4.0], [3.0, 4.0, 5.0]]}
    first = Plan("cell", "Y", None, [], tables=straight)
    second = Plan("cell", "Y", None, [], tables=bent)
    assert characterise.bend(straight) == 0.0
    assert characterise.bend(bent) == pytest.approx(0.5 / 2.5)
    assert characterise.probe_plans([first, second]) == [second]
    assert characterise.probe_plans([second, first]) == [second]


# Cube counts and default tables

def test_cube_counts(corner_setup):
    setup = corner_setup("tt_025C_1v80")
    counts = {cell: len(characterise.plans_for(setup, cell)) for cell in (O311AI, INVERTER)}
    print(f"plans: {counts}")
    assert counts == {O311AI: 9, INVERTER: 1}
    plans = characterise.plans_for(setup, O311AI)
    per_pin = {pin: sum(plan.arc.pin == pin for plan in plans) for pin in ("A1", "A2", "A3", "B1", "C1")}
    assert per_pin == {"A1": 1, "A2": 1, "A3": 1, "B1": 3, "C1": 3}
    assert all(len(plan.assignments) == (1 if plan.arc.pin.startswith("A") else 4) for plan in plans)


@pytest.mark.parametrize("spread, tables", [(False, 63), (True, 189)], ids=["ties", "spread"])
def test_dry_run_counts_o311ai_by_hand(corner_setup, spread, tables):
    # Three single-state A cubes and six B1 or C1 cubes of four states: 27 states in 9 cubes.
    # Each cube takes 2 drive loads and one secant step, each state one sizing run and three
    # screened corners, and each kept state 7 rows of 5 table points; spread keeps all four states.
    # The made-up tables do not bend, so the first plan (A1, one state) is probed at its 44 midpoints
    # in 8 rows (6 slew midpoints of 2 extreme loads and 4 load midpoints, 2 slews of 4 load midpoints).
    counts = bench.DryRun(spread).corner(corner_setup("tt_025C_1v80"), [O311AI])
    print(f"o311ai_2: {counts}")
    assert counts == {"FO4": 1, "drive": 27, "sizing": 27, "screening": 81, "constraints": 0, "tables": tables,
                      "interior": 8, "capacitance": 9}


def test_dry_run_counts_shared_decks_once(corner_setup):
    dry = bench.DryRun(spread=False)
    first = dry.corner(corner_setup("tt_025C_1v80"), [INVERTER])
    second = dry.corner(corner_setup("tt_025C_0v90"), [INVERTER])
    print(f"1.80 V: {first}; then 0.90 V: {second}")
    assert first == {"FO4": 1, "drive": 3, "sizing": 1, "screening": 3, "constraints": 0, "tables": 7,
                     "interior": 8, "capacitance": 1}
    assert second == {"FO4": 9, "drive": 0, "sizing": 1, "screening": 3, "constraints": 0, "tables": 7,
                      "interior": 8, "capacitance": 1}


def made_up_plan(name, rise, fall, rise_slew, fall_slew):
    tables = {"cell_rise": rise, "cell_fall": fall, "rise_transition": rise_slew, "fall_transition": fall_slew}
    return Plan("made_up", "Y", name, [], tables=tables)


# The first plan is slower on rise at (0, 1) and (1, 0), the second at (0, 0) and (1, 1).
# Fall swaps that pattern, and each transition table runs against its delay table, so a
# table that took the largest transition instead of the slowest cube's would differ.
FIRST = made_up_plan("first", [[1.0, 5.0], [2.0, 2.0]], [[4.0, 1.0], [1.0, 7.0]],
                     [[90.0, 40.0], [20.0, 90.0]], [[10.0, 90.0], [90.0, 10.0]])
SECOND = made_up_plan("second", [[3.0, 4.0], [1.0, 6.0]], [[2.0, 3.0], [5.0, 6.0]],
                      [[30.0, 50.0], [80.0, 60.0]], [[50.0, 20.0], [30.0, 80.0]])
EXPECTED = {
    "cell_rise": [[3.0, 5.0], [2.0, 6.0]],
    "rise_transition": [[30.0, 40.0], [20.0, 60.0]],
    "cell_fall": [[4.0, 3.0], [5.0, 7.0]],
    "fall_transition": [[10.0, 20.0], [30.0, 10.0]],
}


@pytest.mark.parametrize("order", [[FIRST, SECOND], [SECOND, FIRST]], ids=["first-second", "second-first"])
def test_default_tables_take_the_slowest_cube_at_each_point(order):
    tables = characterise.default_tables(order)
    print(f"default tables: {tables}")
    assert tables == EXPECTED


# Pin capacitance

def test_pin_capacitance_signs():
    vdd = 1.8
    rise, fall = arcdeck.pin_capacitance({"qrise": -10e-15 * vdd, "qfall": 12e-15 * vdd}, vdd)
    print(f"rise {rise * 1e15:.3f} fF, fall {fall * 1e15:.3f} fF")
    assert (rise, fall) == (pytest.approx(10e-15), pytest.approx(12e-15))
    for values in ({"qrise": 10e-15 * vdd, "qfall": 12e-15 * vdd}, {"qrise": -10e-15 * vdd, "qfall": -12e-15 * vdd},
                   {"qrise": 10e-15 * vdd, "qfall": -12e-15 * vdd}, {"qrise": 0.0, "qfall": 12e-15 * vdd}):
        with pytest.raises(CharacteriseError, match="wrong sign"):
            arcdeck.pin_capacitance(values, vdd)
        print(f"refused {values}")


def test_pin_capacitance_needs_both_charges():
    with pytest.raises(KeyError):
        arcdeck.pin_capacitance({"qrise": -1e-14}, 1.8)
    print("refused")


RAMP_THRESHOLDS = {"lower_rise": 0.3, "upper_rise": 0.7, "lower_fall": 0.1, "upper_fall": 0.9, "derate": 1.0}
# The same with the edges swapped: a falling ramp of slew / 0.4 and a rising one of slew / 0.8
SWAPPED_THRESHOLDS = {"lower_rise": 0.1, "upper_rise": 0.9, "lower_fall": 0.3, "upper_fall": 0.7, "derate": 1.0}


def ramp_params(window, slew, thresholds=RAMP_THRESHOLDS):
    """Capacitance deck parameters, by default with a rising ramp of slew / 0.4 and a falling one of slew / 0.8."""
    return {"title": "ramp case", "models": "m.spice", "netlist": "n.spice", "temperature": "25", "vdd": 1.8,
            "thresholds": thresholds, "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "pin": "A",
            "output": "Y", "sides": {}, "cell": "cell", "load": 5e-15, "slew": slew, "window": window}


@pytest.mark.parametrize("edge, share, thresholds", [("rise", 0.5, RAMP_THRESHOLDS), ("fall", 0.48, SWAPPED_THRESHOLDS)])
def test_a_ramp_that_does_not_reach_its_rail_in_the_window_fails(edge, share, thresholds):
    # The rising ramp must end before the falling one starts (half the window after a 2% lead), and
    # the falling ramp before the window ends (0.48 of it); each case's longer ramp is the edge tested
    window = 1e-9
    inside = ramp_params(window, share * window * 0.4 * (1 - 1e-6), thresholds)
    deck = arcdeck.capacitance_deck(inside)
    assert "qrise" in deck.names and "qfall" in deck.names
    past = ramp_params(window, share * window * 0.4 * (1 + 1e-6), thresholds)
    with pytest.raises(pool.DeckError, match="ramp case: the input ramp .* does not reach its rail"):
        arcdeck.capacitance_deck(past)
    print(f"{edge}: a ramp of {share} of the window builds, one just past it fails")


def test_the_charge_is_taken_from_each_ramp_start_to_its_rail():
    deck = arcdeck.capacitance_deck(ramp_params(1e-9, 100e-12))
    lines = [line for line in deck.text.splitlines() if "INTEG" in line]
    print("\n".join(lines))
    # 2% lead, rising ramp 100 ps / 0.4, falling ramp from half the window after the lead, 100 ps / 0.8
    assert lines == [".measure tran qrise INTEG i(vdrive) FROM=2e-11 TO=2.7e-10",
                     ".measure tran qfall INTEG i(vdrive) FROM=5.2e-10 TO=6.45e-10"]


def test_a_released_pin_starts_at_its_level_and_leaves_it_before_the_ramp():
    params = dict(ramp_params(1e-9, 100e-12), sides={"CLK": 0}, release={"RESET_B": 0})
    text = arcdeck.capacitance_deck(params).text
    print(text)
    # The first ramp starts at 2% of the window; the clear leaves its level between a quarter and a half of that
    assert "Vreset_b reset_b 0 PWL(0 0 5e-12 0 1e-11 1.8)" in text.splitlines()
    assert "Vclk clk 0 0" in text.splitlines()


def test_the_capacitance_step_is_held_to_the_ramp():
    # A window of 1 us over 2,000 is 500 ps; the falling ramp of 100 ps / 0.8 over 40 is less
    long = arcdeck.capacitance_deck(ramp_params(1e-6, 100e-12)).text
    assert ".tran 3.125e-12 1e-06 0 3.125e-12" in long.splitlines()
    # On a short window its own term is the least
    short = arcdeck.capacitance_deck(ramp_params(1e-9, 100e-12)).text
    assert ".tran 5e-13 1e-09 0 5e-13" in short.splitlines()


@pytest.mark.parametrize("value, settled", [(0.1799, True), (0.1801, False), (1.6201, True), (1.6199, False)])
@pytest.mark.parametrize("name", ["e1", "e2"])
def test_the_output_must_rest_on_a_rail(name, value, settled):
    values = {"e1": 0.0, "e2": 1.8, name: value}
    if settled:
        arcdeck.check_settled({"vdd": 1.8}, values)
        return
    with pytest.raises(pool.measure.MeasureError, match="is not within 10% of a rail"):
        arcdeck.check_settled({"vdd": 1.8}, values)
    print(f"{name} at {value} V refused")


@pytest.mark.parametrize("order", ["first-second", "second-first"])
def test_the_largest_capacitance_of_each_edge_is_taken_over_the_side_states(order):
    # One state has the larger rise, the other the larger fall, and a second pin has one state
    states = [(("cell", "A"), 2.0, 3.5), (("cell", "A"), 2.5, 3.0)]
    if order == "second-first":
        states.reverse()
    pins = arcdeck.largest_capacitances(states + [(("cell", "B"), 1.0, 1.25)])
    print(f"{order}: {pins}")
    assert pins == {("cell", "A"): (2.5, 3.5), ("cell", "B"): (1.0, 1.25)}


def test_a_pin_whose_state_fails_is_missed_even_when_another_state_passed(monkeypatch):
    # Two plans of pin A: the first gives a value, the second's charge has the wrong sign
    plans = [types.SimpleNamespace(label=label, cell="cell", output="Y", arc=types.SimpleNamespace(pin="A"),
                                   chosen={"s": {}}, sizing={"s": None}) for label in ("one", "two")]
    results = {"one": {"qrise": -2e-15 * 1.8, "qfall": 3e-15 * 1.8}, "two": {"qrise": 1e-15, "qfall": 1e-15}}
    monkeypatch.setattr(characterise, "point_response", lambda *args: 1e-9)
    monkeypatch.setattr(characterise, "arc_params", lambda *args: {"title": "cell A->Y"})
    monkeypatch.setattr(characterise, "run_grid", lambda setup, jobs, stage: (results, {}))
    setup = types.SimpleNamespace(vdd=1.8)
    misses = []
    pins = characterise.capacitances(setup, plans, [0.028], {("cell", "Y"): [2.0, 10.0]}, misses)
    print(f"pins {pins}, misses {misses}")
    assert pins == {("cell", "A"): None}
    assert misses and "wrong sign" in misses[0]["reason"]


def test_capacitance_is_the_mean_of_rise_and_fall():
    view = CellView(INVERTER, 1.0, [PinView("A", "input", None), PinView("Y", "output", "(!A)")], [], ["A", "Y"])
    setup = types.SimpleNamespace(view=lambda cell: view)
    cells = characterise.assemble(setup, [INVERTER], [], {(INVERTER, "A"): (0.020, 0.018)}, [0.1],
                                  {(INVERTER, "Y"): [1.0]}, [])
    pin = cells[0]["pins"][0]
    print(pin)
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == (0.020, 0.018)
    assert pin["capacitance"] == pytest.approx(0.019, rel=1e-12)


def test_capacitance_deck_reads_a_known_capacitor(corner_setup, tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copy(CASES / "grid_cap10f.spice", netlists / f"{INVERTER}.spice")
    setup = dataclasses.replace(corner_setup("tt_025C_1v80", tmp_path / "build"), netlists=netlists)
    rise, fall = capacitance_of(setup, 0.138, 10.0)
    print(f"10 fF capacitor reads rise {rise * 1e15:.4f} fF, fall {fall * 1e15:.4f} fF")
    assert rise == pytest.approx(10e-15, rel=0.01)
    assert fall == pytest.approx(10e-15, rel=0.01)


def series_charging(setup, load_ff):
    """Half-swing times of the inverter's input, charged and then discharged through a resistor."""
    vdd = setup.vdd
    half = 3e-9
    t1 = 0.1e-9
    t2 = t1 + half
    template = string.Template((CASES / "grid_pin_rc.sp").read_text())
    text = template.substitute(
        title=f"{INVERTER} A through {SERIES_OHMS:g} ohm at {setup.corner.name}", models=setup.models,
        netlist=setup.netlist(INVERTER), temperature=f"{setup.temperature:g}", vdd=f"{vdd:g}",
        t1=f"{t1:g}", t1r=f"{t1 + 1e-12:g}", t2=f"{t2:g}", t2r=f"{t2 + 1e-12:g}",
        resistance=f"{SERIES_OHMS:g}", ports=arcdeck.instance_ports(setup.ports(INVERTER)),
        cell=INVERTER, load=f"{load_ff * 1e-15:g}", step="1e-12", stop=f"{2 * half + t1:g}",
        mid=f"{vdd / 2:g}")
    return pool.run_deck(pool.Deck("series charging", text, ["trise", "tfall"]), setup.build)


SLOW_RAMP_MISS = ("listed miss: with a 138 ps input ramp, slow against the 1.80 V inverter, the charge while the "
                  "ramp moves takes in the output's Miller charge, so the fall capacitance (21.8 fF) lies 33.8% above "
                  "the series-charging estimate (16.3 fF), past the 25% bound; one capacitance cannot follow every "
                  "driver's ramp; see capacitance:series-charging in signoff/pending")


@pytest.mark.parametrize("slew_ns", [grid.THESIS_SLEWS_NS[0],
                                     pytest.param(0.138, marks=pytest.mark.xfail(strict=True, reason=SLOW_RAMP_MISS))],
                         ids=["smallest index slew", "138 ps"])
def test_capacitance_deck_matches_series_charging(corner_setup, slew_ns):
    # The product's conditions at 1.80 V are a ramp of the smallest index slew and the fixed output load
    setup = corner_setup("tt_025C_1v80")
    rise, fall = capacitance_of(setup, slew_ns, arcdeck.CAPACITANCE_LOAD_FF)
    times = series_charging(setup, arcdeck.CAPACITANCE_LOAD_FF)
    rc_rise = times["trise"] / (SERIES_OHMS * math.log(2))
    rc_fall = times["tfall"] / (SERIES_OHMS * math.log(2))
    print(f"capacitance deck: rise {rise * 1e15:.3f} fF, fall {fall * 1e15:.3f} fF")
    print(f"series charging: rise {rc_rise * 1e15:.3f} fF ({times['trise'] * 1e12:.1f} ps), "
          f"fall {rc_fall * 1e15:.3f} fF ({times['tfall'] * 1e12:.1f} ps)")
    assert grid.relative_error(rise, rc_rise) < 0.25
    assert grid.relative_error(fall, rc_fall) < 0.25


# Largest load

def test_largest_load_reaches_the_top_slew(corner_setup):
    setup = corner_setup("tt_025C_1v80")
    misses = []
    largest = characterise.largest_loads(setup, [INVERTER], misses)[(INVERTER, "Y")]
    assert not misses
    params = characterise.arc_params(setup, INVERTER, "Y", inverter_arc(setup), {}, characterise.DRIVE_SLEW_NS,
                                     largest, characterise.DRIVE_WINDOW)
    values = pool.run_job(pool.Job(characterise.arc_deck, params), setup.build)
    slowest = max(values["s1"], values["s2"]) * 1e9
    print(f"largest load {largest:.2f} fF: output slews fall {values['s1'] * 1e9:.4f} ns, "
          f"rise {values['s2'] * 1e9:.4f} ns; slowest {slowest:.4f} ns against {grid.THESIS_SLEWS_NS[-1]} ns")
    assert slowest == pytest.approx(grid.THESIS_SLEWS_NS[-1], rel=0.05)


# Added slew points

# Added slew points, on the CI sample's own results at 0.90 V

RESULTS = Path(__file__).resolve().parent.parent / "build" / "results"
ADDED_CORNER = "tt_025C_0v90"


@pytest.fixture(scope="module")
def results_at_0v90():
    """The CI sample's results file at 0.90 V, where o311ai_2's rising output needs points above the axis."""
    path = RESULTS / f"{ADDED_CORNER}.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no results; make ci-sample writes them")
    data = json.loads(path.read_text())
    for key in ("slews_ns", "added_slews_ns", "misses", "library"):
        if key not in data:
            raise KeyError(f"{path}: no {key}")
    return path, data


def output_slews(data):
    """Every output transition of the combinational cells' tables, as (cell, arc, table, largest value)."""
    found = []
    for cell in data["library"]["cells"]:
        for pin in cell["pins"]:
            for arc in pin.get("timing", []):
                if arc.get("timing_type") not in (None, "combinational"):
                    continue
                for name in ("rise_transition", "fall_transition"):
                    found.append((cell["name"], f"{arc['related_pin']}->{pin['name']} when {arc.get('when')}",
                                  name, max(max(row) for row in arc[name])))
    return found


@pytest.mark.after_run
def test_added_slews_cover_every_output_slew(results_at_0v90):
    path, data = results_at_0v90
    slews = data["slews_ns"]
    print(f"{path}: slew axis {[round(slew, 5) for slew in slews]} ns, added {data['added_slews_ns']}")
    assert not [miss for miss in data["misses"] if "arc" not in miss], data["misses"]
    found = output_slews(data)
    cells = {cell for cell, *_ in found}
    assert {INVERTER, O311AI} <= cells, cells
    for cell, arc, name, largest in found:
        print(f"{cell} {arc} {name}: largest {largest:.4f} ns")
        assert largest <= slews[-1] * (1 + characterise.COVER_TOLERANCE), (cell, arc, name)


@pytest.mark.after_run
def test_added_slews_follow_the_top_ratio(results_at_0v90):
    path, data = results_at_0v90
    slews, added = data["slews_ns"], data["added_slews_ns"]
    base = slews[:len(slews) - len(added)]
    assert len(base) == len(grid.THESIS_SLEWS_NS) and slews[len(base):] == added, path
    ratio = base[-1] / base[-2]
    for lower, upper in zip(slews[len(base) - 1:], added):
        print(f"{lower:.5f} ns -> {upper:.5f} ns, ratio {upper / lower:.5f} against {ratio:.5f}")
        assert upper == pytest.approx(lower * ratio, rel=1e-12)

    # The point below the top must not have covered the slowest output on its own
    worst = max(largest for *_, largest in output_slews(data))
    print(f"slowest output slew {worst:.4f} ns, {len(added)} points added")
    assert added, f"{path}: no point was added above the axis at {ADDED_CORNER}"
    assert worst > slews[-2]


# Assembled arcs

FULL_ADDER = "sky130_fd_sc_hd__fa_2"


def marked_tables(mark, slews, loads):
    """Tables whose every entry is the plan's own number."""
    return {name: [[float(mark) for _ in loads] for _ in slews] for name in characterise.TABLE_NAMES}


def assembled(setup, cell):
    slews, load_axis = [0.01, 0.1], [1.0, 10.0]
    view = setup.view(cell)
    plans = characterise.plans_for(setup, cell)
    for number, plan in enumerate(plans, start=1):
        plan.tables = marked_tables(number, slews, load_axis)
    caps = {(cell, pin): (0.001, 0.001) for pin in view.inputs}
    loads = {(cell, output): load_axis for output in view.outputs}
    misses = []
    cells = characterise.assemble(setup, [cell], plans, caps, slews, loads, misses)
    assert misses == []
    return plans, {pin["name"]: pin for pin in cells[0]["pins"]}


def test_two_outputs_keep_their_own_function_and_arcs(corner_setup):
    setup = corner_setup("tt_025C_1v80")
    plans, pins = assembled(setup, FULL_ADDER)
    view = setup.view(FULL_ADDER)
    for output in ("SUM", "COUT"):
        pin = pins[output]
        expr = logic.parse(view.pin(output).function)
        assert pin["function"] == view.pin(output).function
        own = {plan.arc.cube.when(): plan for plan in plans if plan.output == output}
        marks = {plan.tables["cell_rise"][0][0] for plan in own.values()}
        other = {plan.tables["cell_rise"][0][0] for plan in plans if plan.output != output}
        print(f"{output} = {pin['function']}: {len(pin['timing'])} arcs")
        for arc in pin["timing"]:
            value = arc["cell_rise"][0][0]
            assert value not in other
            if arc["when"] is None:
                assert arc["timing_sense"] == logic.pin_sense(expr, arc["related_pin"])
                assert value in marks
                continue
            plan = own[arc["when"]]
            assert plan.arc.pin == arc["related_pin"] and plan.arc.sense == arc["timing_sense"]
            assert value == plan.tables["cell_rise"][0][0]
    assert {arc["timing_sense"] for arc in pins["COUT"]["timing"]} == {"positive_unate"}
    assert {arc["timing_sense"] for arc in pins["SUM"]["timing"] if arc["when"] is None} == {"non_unate"}
    assert len(pins["SUM"]["timing"]) == 3 * (1 + 4) and len(pins["COUT"]["timing"]) == 3 * (1 + 2)


def test_a_select_that_follows_in_one_state_and_inverts_in_another_splits(corner_setup):
    setup = corner_setup("tt_025C_1v80")
    cell = "madeup_select"
    setup.views[cell] = CellView(cell, 1.0, [PinView("S0", "input", None), PinView("K", "input", None),
                                             PinView("Y", "output", "S0 ^ K")], [], ["S0", "K", "Y"])
    _, pins = assembled(setup, cell)
    arcs = [(arc["timing_sense"], arc["when"], arc["sdf_cond"]) for arc in pins["Y"]["timing"]
            if arc["related_pin"] == "S0"]
    print(arcs)
    assert arcs == [("non_unate", None, None), ("positive_unate", "!K", "K == 1'b0"),
                    ("negative_unate", "K", "K == 1'b1")]


# Interior points of one cell

def sized_inverter(setup):
    """The inverter's plan, sized at the corners of SLEWS and LOADS, with its one state chosen."""
    plan = characterise.plans_for(setup, INVERTER)[0]
    key = characterise.state_key({})
    corners = arcdeck.corner_points(SLEWS, LOADS)
    plan.sizing = {key: {"responses": {point: 1e-10 for point in corners},
                         "edges": {point: 5e-11 for point in corners}, "window": 1e-9}}
    plan.chosen = {key: {}}
    return plan


def probed_inverter(corner_setup, monkeypatch, bump=0.0, fail_at=None, bump_load=LOADS[0], stages=None):
    """The inverter's plan with plane tables, probed through a stand-in for ngspice.

    Each probe deck answers the plane at its slew and load, raised by bump at the second
    slew interval's midpoint and each load of bump_load (one or a tuple). A probe at fail_at
    (slew, load) fails. stages, a list, gets the stage and the points of every run.
    """
    bump_loads = bump_load if isinstance(bump_load, tuple) else (bump_load,)
    setup = corner_setup("tt_025C_1v80")
    plan = sized_inverter(setup)
    plan.tables = {name: [[plane(slew, load) for load in LOADS] for slew in SLEWS]
                   for name in characterise.TABLE_NAMES}
    middle = characterise.midpoints(SLEWS)[1]

    def run_grid(setup, jobs, stage):
        done, failed = {}, {}
        if stages is not None:
            stages.append((stage, sorted(key[2:] for key in jobs)))
        for job_key, job in jobs.items():
            slew, load = job.params["slew"] * 1e9, job.params["load"] * 1e15
            if fail_at and math.isclose(slew, fail_at[0]) and math.isclose(load, fail_at[1]):
                failed[job_key] = pool.DeckError("stand-in failure")
                continue
            bent = math.isclose(slew, middle) and any(math.isclose(load, bumped) for bumped in bump_loads)
            value = plane(slew, load) * (1 + (bump if bent else 0.0)) * 1e-9
            done[job_key] = {"d1": value, "d2": value, "s1": value, "s2": value}
        return done, failed

    monkeypatch.setattr(characterise, "run_points", run_grid)
    misses = []
    result = characterise.interior_points(setup, [plan], SLEWS, {(INVERTER, "Y"): LOADS}, misses)
    return plan, result, misses


def test_a_bent_probe_adds_its_midpoint_to_the_cell_only(corner_setup, monkeypatch):
    plan, (kept, cell_slews, loads, added), misses = probed_inverter(corner_setup, monkeypatch, bump=0.10)
    print(f"added {[(point['axis'], point['point']) for point in added]}")
    assert misses == [] and kept == [plan]
    assert cell_slews == {INVERTER: sorted(SLEWS + [characterise.midpoints(SLEWS)[1]])}
    assert loads == {(INVERTER, "Y"): LOADS}
    assert [(point["axis"], point["between"]) for point in added] == [("slew", [SLEWS[1], SLEWS[2]])]

    # The probes on the added row are kept, so the regrown table does not run them again
    middle, state = characterise.midpoints(SLEWS)[1], characterise.state_key({})
    assert {(state, middle, LOADS[0]), (state, middle, LOADS[-1])} <= set(plan.points)


def test_a_bent_cell_centre_with_straight_sides_adds_its_slew_midpoint_to_the_cell_only(corner_setup,
                                                                                      monkeypatch):
    centre_load = characterise.midpoints(LOADS)[1]
    plan, (kept, cell_slews, loads, added), misses = probed_inverter(corner_setup, monkeypatch, bump=-0.06,
                                                                     bump_load=centre_load)
    print(f"added {[(point['axis'], point['point']) for point in added]}")
    assert misses == [] and kept == [plan]
    assert cell_slews == {INVERTER: sorted(SLEWS + [characterise.midpoints(SLEWS)[1]])}
    assert loads == {(INVERTER, "Y"): LOADS}
    assert [(point["axis"], point["between"]) for point in added] == [("slew", [SLEWS[1], SLEWS[2]])]
    assert (added[0]["slew_ns"], added[0]["load_ff"]) == (characterise.midpoints(SLEWS)[1], centre_load)


def test_a_bent_centre_and_side_add_the_side_s_axis_after_a_second_round(corner_setup, monkeypatch):
    centre_load, middle = characterise.midpoints(LOADS)[1], characterise.midpoints(SLEWS)[1]
    stages = []
    plan, (kept, cell_slews, loads, added), misses = probed_inverter(
        corner_setup, monkeypatch, bump=-0.06, bump_load=(centre_load, LOADS[1]), stages=stages)
    print(f"runs {stages}; added {[(point['axis'], point['point']) for point in added]}")
    assert misses == [] and kept == [plan]
    assert [stage for stage, _ in stages] == ["interior points", "interior sides"]
    assert stages[1][1] == sorted([(middle, LOADS[1]), (SLEWS[1], centre_load), (SLEWS[2], centre_load)])
    assert cell_slews == {INVERTER: sorted(SLEWS + [middle])}
    assert loads == {(INVERTER, "Y"): LOADS}
    assert [(point["axis"], point["slew_ns"], point["load_ff"]) for point in added] == [("slew", middle, LOADS[1])]


def test_a_failed_side_probe_leaves_the_cell_out_and_names_it(corner_setup, monkeypatch):
    centre_load = characterise.midpoints(LOADS)[1]
    stages = []
    _, (kept, _, _, added), misses = probed_inverter(corner_setup, monkeypatch, bump=-0.06, bump_load=centre_load,
                                                     fail_at=(SLEWS[1], centre_load), stages=stages)
    print(misses)
    assert [stage for stage, _ in stages] == ["interior points", "interior sides"]
    assert kept == [] and added == []
    assert len(misses) == 1 and misses[0]["reason"].startswith("interior probe failed: stand-in failure")


def test_a_regrown_grid_runs_only_its_new_points(corner_setup, monkeypatch):
    setup = corner_setup("tt_025C_1v80")
    plan = sized_inverter(setup)
    ran = []

    # Each pass answers the plane raised by its own share, so a point run twice would show it
    def run_grid(setup, jobs, stage):
        share = 0.01 * len({job_key for job_key in ran})
        ran.extend(jobs)
        done = {}
        for job_key, job in jobs.items():
            value = plane(job.params["slew"] * 1e9, job.params["load"] * 1e15) * (1 + share) * 1e-9
            done[job_key] = {"d1": value, "d2": value, "s1": value, "s2": value}
        return done, {}

    monkeypatch.setattr(characterise, "run_points", run_grid)
    characterise.characterise_tables(setup, [plan], SLEWS, {(INVERTER, "Y"): LOADS}, [])
    first = len(ran)
    slews = sorted(SLEWS + [characterise.midpoints(SLEWS)[2]])
    loads = sorted(LOADS + [characterise.midpoints(LOADS)[0]])
    kept = characterise.characterise_tables(setup, [plan], {INVERTER: slews}, {(INVERTER, "Y"): loads}, [])
    new = {(slew, load) for slew in slews for load in loads} - {(slew, load) for slew in SLEWS for load in LOADS}
    print(f"first pass {first} points, regrown {len(ran) - first}")
    assert first == len(SLEWS) * len(LOADS) and kept == [plan]
    assert sorted(key[2:] for key in ran[first:]) == sorted(new)
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            share = 0.01 * first if (slew, load) in new else 0.0
            assert plan.tables["cell_fall"][i][j] == pytest.approx(plane(slew, load) * (1 + share), rel=1e-12)


def test_a_straight_probe_adds_nothing(corner_setup, monkeypatch):
    stages = []
    _, (_, cell_slews, loads, added), misses = probed_inverter(corner_setup, monkeypatch, stages=stages)
    assert (misses, added) == ([], []) and cell_slews == {INVERTER: SLEWS}
    assert [stage for stage, _ in stages] == ["interior points"]


def test_a_failed_probe_leaves_the_cell_out_and_names_it(corner_setup, monkeypatch):
    middle = characterise.midpoints(SLEWS)[1]
    _, (kept, _, _, added), misses = probed_inverter(corner_setup, monkeypatch, fail_at=(middle, LOADS[0]))
    print(misses)
    assert kept == [] and added == []
    assert len(misses) == 1 and misses[0]["reason"].startswith("interior probe failed: stand-in failure")

"""Extraction study checks."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "extract"))

import rc_study  # noqa: E402
from oglit import arcdeck, measure  # noqa: E402


ONCE = rc_study.ONCE
CONTACTS = rc_study.CONTACTS


def short(threshold):
    return f"{ONCE}, short {threshold} ohm"


def measured(errors):
    """Made-up figures: every network at 1 ns, moved by its error in one delay of one point."""
    figures = {}
    for name in (ONCE, *errors):
        for vdd in rc_study.SUPPLIES:
            for cell, points in rc_study.POINTS.items():
                for slew, load in points:
                    values = {edge: {quantity: 1.0 for quantity in rc_study.QUANTITIES} for edge in rc_study.EDGES}
                    figures[(name, vdd, cell, slew, load)] = values
        if name != ONCE:
            cell = next(iter(rc_study.POINTS))
            slew, load = rc_study.POINTS[cell][-1]
            figures[(name, rc_study.SUPPLIES[-1], cell, slew, load)]["fall"]["delay"] = 1.0 + errors[name]
    return figures


def test_largest_threshold_inside_the_limit_is_chosen():
    figures = measured({short(2): 0.0, short(10): 0.0099, short(50): 0.0101})
    chosen = rc_study.choose([ONCE, short(2), short(10), short(50), "C-only"], figures, ONCE)
    print("chosen:", chosen)
    assert chosen == (short(10), 10.0)


def test_unreduced_is_chosen_when_every_reduction_misses():
    figures = measured({short(2): -0.0101, short(10): 0.02})
    chosen = rc_study.choose([ONCE, short(2), short(10), "C-only"], figures, ONCE)
    print("chosen:", chosen)
    assert chosen == (ONCE, 0.0)


def test_reductions_of_another_family_are_not_chosen():
    other = f"{rc_study.NETWORK}, short 10 ohm"
    figures = measured({short(2): 0.0, other: 0.0})
    chosen = rc_study.choose([ONCE, short(2), rc_study.NETWORK, other], figures, ONCE)
    print("chosen:", chosen)
    assert chosen == (short(2), 2.0)


def terminal_rows(errors):
    """Made-up terminal table: one terminal per family error, the hand value 100 ohms."""
    return {("cell", "p", "X"): {"hand": 100.0, **{name: 100.0 * (1 + error) for name, error in errors.items()}}}


def family_errors(**chosen):
    """Every family 31% off the hand value, but the families given."""
    errors = {name: 0.31 for name in rc_study.FAMILIES}
    errors.update({getattr(rc_study, name.upper()): error for name, error in chosen.items()})
    return errors


def test_family_within_the_terminal_bound_is_chosen():
    rows = terminal_rows(family_errors(once=0.29))
    print("chosen:", rc_study.choose_family(rows))
    assert rc_study.choose_family(rows) == ONCE
    rows = terminal_rows(family_errors(contacts=-0.29))
    assert rc_study.choose_family(rows) == CONTACTS


def test_closest_family_is_chosen_in_both_orders():
    rows = terminal_rows(family_errors(contacts=-0.05, once=0.06))
    assert rc_study.choose_family(rows) == CONTACTS
    rows = terminal_rows(family_errors(contacts=0.06, once=-0.05))
    assert rc_study.choose_family(rows) == ONCE


@pytest.mark.parametrize("family", ["network", "skip", "twice"])
def test_family_counting_a_resistance_twice_is_never_chosen(family):
    rows = terminal_rows(family_errors(**{family: 0.0, "contacts": 0.20, "once": -0.25}))
    chosen = rc_study.choose_family(rows)
    print(f"{family} exact, chosen:", chosen)
    assert chosen == CONTACTS


def test_no_family_within_the_bound_stops_the_study():
    rows = terminal_rows(family_errors(network=0.0, skip=0.0, twice=0.0, contacts=0.31, once=-0.31))
    with pytest.raises(SystemExit, match="no family that counts each resistance once"):
        rc_study.choose_family(rows)


def test_largest_terminal_error_decides_the_family():
    rows = terminal_rows(family_errors(contacts=0.01, once=0.10))
    rows[("cell", "n", "X")] = {"hand": 100.0, **{name: 100.0 for name in rc_study.FAMILIES}, CONTACTS: 60.0}
    assert rc_study.choose_family(rows) == ONCE


def test_family_without_terminals_stops_the_study():
    errors = family_errors(once=0.0)
    del errors[CONTACTS]
    with pytest.raises(SystemExit, match="no output terminals of contacts to model"):
        rc_study.choose_family(terminal_rows(errors))
    with pytest.raises(SystemExit, match="no output terminals"):
        rc_study.choose_family({})


def flop_values(vdd, e1, e2):
    return {"e1": e1 * vdd, "e2": e2 * vdd, "f1": 1e-9, "l1": 1e-9, "f2": 5e-9, "l2": 5e-9}


@pytest.mark.parametrize("e1, e2, settled", [(0.91, 0.09, True), (0.89, 0.09, False), (0.91, 0.11, False)])
def test_flop_must_settle_within_ten_percent(e1, e2, settled):
    params = {"vdd": 1.8, "window": 8e-9}
    values = flop_values(1.8, e1, e2)
    if settled:
        rc_study.check_flop(params, values)
    else:
        with pytest.raises(measure.MeasureError, match="did not settle"):
            rc_study.check_flop(params, values)


def test_flop_glitch_is_refused():
    params = {"vdd": 1.8, "window": 8e-9}
    values = dict(flop_values(1.8, 0.95, 0.05), l2=5.1e-9)
    with pytest.raises(arcdeck.NonMonotonic, match="edge 2"):
        rc_study.check_flop(params, values)


def test_kit_tables_of_a_garbled_liberty_name_the_line(tmp_path, monkeypatch):
    garbled = tmp_path / "nokit.lib"
    garbled.write_text("library (nokit) {\n  cell (x {\n    area : 1;\n  }\n}\n")

    class Kit:
        def liberty_path(self, corner):
            return garbled

    with pytest.raises(Exception, match=r"nokit\.lib:2: not valid Liberty"):
        rc_study.kit_tables(Kit())

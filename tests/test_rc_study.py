"""Extraction study checks."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "extract"))

import rc_study  # noqa: E402
from oglit import characterise, measure  # noqa: E402


def measured(errors):
    """Made-up figures: every network at 1 ns, moved by its error in one delay of one point."""
    figures = {}
    for name in ("unreduced", *errors):
        for vdd in rc_study.SUPPLIES:
            for cell, points in rc_study.POINTS.items():
                for slew, load in points:
                    values = {edge: {quantity: 1.0 for quantity in rc_study.QUANTITIES} for edge in rc_study.EDGES}
                    figures[(name, vdd, cell, slew, load)] = values
        if name != "unreduced":
            cell = next(iter(rc_study.POINTS))
            slew, load = rc_study.POINTS[cell][-1]
            figures[(name, rc_study.SUPPLIES[-1], cell, slew, load)]["fall"]["delay"] = 1.0 + errors[name]
    return figures


def test_largest_threshold_inside_the_limit_is_chosen():
    figures = measured({"short 2 ohm": 0.0, "short 10 ohm": 0.0099, "short 50 ohm": 0.0101})
    chosen = rc_study.choose(["unreduced", "short 2 ohm", "short 10 ohm", "short 50 ohm", "C-only"], figures)
    print("chosen:", chosen)
    assert chosen == ("short 10 ohm", 10.0)


def test_unreduced_is_chosen_when_every_reduction_misses():
    figures = measured({"short 2 ohm": -0.0101, "short 10 ohm": 0.02})
    chosen = rc_study.choose(["unreduced", "short 2 ohm", "short 10 ohm", "C-only"], figures)
    print("chosen:", chosen)
    assert chosen == ("unreduced", 0.0)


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
    with pytest.raises(characterise.NonMonotonic, match="edge 2"):
        rc_study.check_flop(params, values)


def test_kit_tables_of_a_garbled_liberty_name_the_line(tmp_path, monkeypatch):
    garbled = tmp_path / "nokit.lib"
    garbled.write_text("library (nokit) {\n  cell (x {\n    area : 1;\n  }\n}\n")

    class Kit:
        def liberty_path(self, corner):
            return garbled

    with pytest.raises(Exception, match=r"nokit\.lib:2: not valid Liberty"):
        rc_study.kit_tables(Kit())

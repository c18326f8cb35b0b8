"""Grid tests."""

import math

import pytest

from oglit import arcdeck, characterise, grid, logic, measure, pool
from oglit.grid import GridError

INVERTER = "sky130_fd_sc_hd__clkinv_8"
SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 40.0]
TABLE = [[1.0, 2.0, 4.0],
         [3.0, 7.0, 11.0],
         [5.0, 13.0, 30.0]]
TOP_RATIO = 1.02 / 0.516
FO4_EDGE_BOUND = 0.05


# Bilinear interpolation

@pytest.mark.parametrize("x, y, expected", [
    (3.0, 30.0, 15.25),
    (5.0, 50.0, 51.25),
    (0.5, 5.0, 0.25),
    (5.0, 5.0, 1.0),
    (0.5, 60.0, 1.5),
    (4.0, 40.0, 30.0),
    (1.0, 10.0, 1.0),
], ids=["last interval", "above both", "below both", "above and below", "below and above", "top corner",
        "first corner"])
def test_bilinear_by_hand(x, y, expected):
    value = grid.bilinear(SLEWS, LOADS, TABLE, x, y)
    print(f"bilinear at ({x}, {y}) = {value}, by hand {expected}")
    assert value == pytest.approx(expected, rel=1e-12, abs=1e-12)


def test_bilinear_extends_a_plane_linearly():
    table = [[2 * x + 3 * y for y in LOADS] for x in SLEWS]
    for x, y in ((10.0, 100.0), (-3.0, 0.0), (6.0, 15.0)):
        value = grid.bilinear(SLEWS, LOADS, table, x, y)
        print(f"plane at ({x}, {y}) = {value}")
        assert value == pytest.approx(2 * x + 3 * y, rel=1e-12)


def test_bilinear_keeps_rows_on_the_first_index():
    # Transpose the table and swap the point; a mix-up of the two indices changes the value
    transposed = [list(column) for column in zip(*TABLE)]
    value = grid.bilinear(LOADS, SLEWS, transposed, 30.0, 3.0)
    print(f"transposed table gives {value}")
    assert value == pytest.approx(15.25)
    assert grid.bilinear(SLEWS, LOADS, TABLE, 30.0, 3.0) != pytest.approx(15.25)


@pytest.mark.parametrize("table", [
    [[1.0, 2.0, 4.0], [3.0, 7.0], [5.0, 13.0, 30.0]],
    [[1.0, 2.0, 4.0], [3.0, 7.0, 11.0]],
    [[1.0, 2.0, 4.0, 8.0], [3.0, 7.0, 11.0, 1.0], [5.0, 13.0, 30.0, 1.0]],
], ids=["ragged row", "missing row", "extra column"])
def test_bilinear_refuses_a_misshapen_table(table):
    with pytest.raises(GridError, match="shape"):
        grid.bilinear(SLEWS, LOADS, table, 2.0, 20.0)
    print("refused")


def test_bilinear_refuses_a_one_point_axis():
    with pytest.raises(GridError, match="two points"):
        grid.bilinear([1.0], LOADS, [[1.0, 2.0, 4.0]], 1.0, 20.0)
    print("refused")


# Slew axis extension

def test_extend_axis_just_past_the_top_adds_one_point():
    axis, added = grid.extend_axis(grid.THESIS_SLEWS_NS, 1.0201)
    print(f"added {added}")
    assert added == [pytest.approx(1.02 * TOP_RATIO)]
    assert added[0] == pytest.approx(2.01628, rel=1e-5)
    assert axis == grid.THESIS_SLEWS_NS + added


def test_extend_axis_at_the_top_adds_nothing():
    axis, added = grid.extend_axis(grid.THESIS_SLEWS_NS, 1.02)
    print(f"added {added}")
    assert added == [] and axis == grid.THESIS_SLEWS_NS


def test_extend_axis_up_to_its_limit():
    top = 1.02 * TOP_RATIO ** grid.AXIS_EXTENSIONS
    axis, added = grid.extend_axis(grid.THESIS_SLEWS_NS, top * 0.999)
    print(f"{len(added)} points up to {axis[-1]:.4g} ns")
    assert len(added) == grid.AXIS_EXTENSIONS
    assert axis[-1] == pytest.approx(top)
    for lower, upper in zip(axis[6:], axis[7:]):
        assert upper / lower == pytest.approx(TOP_RATIO)


def test_extend_axis_just_past_its_limit_fails():
    top = 1.02 * TOP_RATIO ** grid.AXIS_EXTENSIONS
    with pytest.raises(GridError, match="more than 8 points"):
        grid.extend_axis(grid.THESIS_SLEWS_NS, top * 1.001)
    print("refused")


def test_extend_axis_refuses_a_one_point_axis():
    with pytest.raises(GridError):
        grid.extend_axis([1.0], 2.0)
    print("refused")


# Slew and load axes

def test_slew_axis_scales_by_the_fo4_ratio():
    axis = grid.slew_axis(0.2, 0.1)
    print(f"slew axis {axis}")
    assert axis == pytest.approx([0.056, 0.088, 0.152, 0.276, 0.528, 1.032, 2.04])
    assert grid.slew_axis(0.05, 0.1) == pytest.approx([0.014, 0.022, 0.038, 0.069, 0.132, 0.258, 0.51])


@pytest.mark.parametrize("here, nominal", [(0.0, 0.1), (0.1, 0.0), (-0.1, 0.1)])
def test_slew_axis_refuses_a_non_positive_fo4(here, nominal):
    with pytest.raises(GridError, match="positive"):
        grid.slew_axis(here, nominal)
    print("refused")


def test_load_axis_keeps_the_thesis_shape():
    axis = grid.load_axis(500.544)
    print(f"load axis {axis}")
    assert axis == pytest.approx([18.96, 49.296, 113.76, 242.688, 500.544])
    shape = [load / grid.THESIS_LOADS_FF[-1] for load in grid.THESIS_LOADS_FF]
    assert [load / axis[-1] for load in axis] == pytest.approx(shape)


@pytest.mark.parametrize("largest", [0.0, -1.0, math.nan])
def test_load_axis_refuses_a_non_positive_load(largest):
    with pytest.raises(GridError, match="not positive"):
        grid.load_axis(largest)
    print("refused")


def test_largest_load_for_slew_by_hand():
    # 0.3 ns at 50 fF and 0.6 ns at 200 fF is 2 ps/fF, so 1.02 ns is 360 fF past 50 fF
    load = grid.largest_load_for_slew([50.0, 200.0], [0.3, 0.6], 1.02)
    print(f"largest load {load} fF")
    assert load == pytest.approx(410.0)
    assert grid.largest_load_for_slew([200.0, 50.0], [0.6, 0.3], 1.02) == pytest.approx(410.0)


@pytest.mark.parametrize("loads, slews", [
    ([50.0, 200.0], [0.6, 0.6]),
    ([50.0, 200.0], [0.6, 0.3]),
    ([50.0, 50.0], [0.3, 0.6]),
    ([50.0], [0.3]),
], ids=["flat", "falling", "same load", "one load"])
def test_largest_load_for_slew_refuses_a_bad_fit(loads, slews):
    with pytest.raises(GridError):
        grid.largest_load_for_slew(loads, slews, 1.02)
    print("refused")


# FO4 supply ladder

@pytest.mark.parametrize("corner, supplies", [
    ("tt_025C_1v80", [1.8]),
    ("ss_n40C_1v28", [1.8, 1.7, 1.6, 1.5, 1.4, 1.3, 1.28]),
    ("tt_025C_0v90", [1.8, 1.7, 1.6, 1.5, 1.4, 1.3, 1.2, 1.1, 1.0, 0.9]),
])
def test_fo4_steps_down_by_hand(corner_setup, monkeypatch, corner, supplies):
    setup = corner_setup(corner)
    ran = []

    def run_jobs(jobs, build, workers=None):
        ran.extend((job.params["vdd"], job.params["window"]) for job in jobs)
        return [{"trise": 1e-10, "tfall": 3e-10} for _ in jobs]

    monkeypatch.setattr(grid, "run_jobs", run_jobs)
    delay = grid.fo4(setup, setup.vdd)
    print(f"{corner}: FO4 decks at {ran}")
    assert [vdd for vdd, _ in ran] == pytest.approx(supplies)
    assert delay == pytest.approx(2e-10)

    # Each window after the first is sixty mean delays
    assert [window for _, window in ran] == pytest.approx([2e-9] + [1.2e-8] * (len(supplies) - 1))


# FO4 against the inverter's own arc

def fo4_edges(setup):
    """The FO4 deck at 1.80 V with the shaping stage's output slews measured as well."""
    params = grid.fo4_job(setup, grid.NOMINAL_VDD, 2e-9).params
    deck = grid.fo4_deck(params)
    vdd, window = params["vdd"], params["window"]
    half = 0.02 * window + window / 2
    lines = [measure.transition("drv_fall", "drv", "fall", 0.2 * vdd, 0.8 * vdd),
             measure.transition("drv_rise", "drv", "rise", 0.2 * vdd, 0.8 * vdd, start=half)]
    text = deck.text.replace(".control", "\n".join(lines) + "\n\n.control", 1)
    values = pool.run_deck(pool.Deck(deck.title + " with slews", text, deck.names + ["drv_fall", "drv_rise"]),
                           setup.build)
    deck.check(params, values)
    return values


def inverter_capacitance(setup, slew, load):
    view = setup.view(INVERTER)
    arc = logic.sensitising_cubes(logic.parse(view.pin("Y").function), "A", view.inputs)[0]
    params = characterise.arc_params(setup, INVERTER, "Y", arc, {}, slew * 1e9, load * 1e15, 2e-9)
    params["title"] += " capacitance"
    values = pool.run_job(pool.Job(arcdeck.capacitance_deck, params), setup.build)
    return arcdeck.pin_capacitance(values, setup.vdd)


def inverter_delay(setup, slew, load, delay):
    view = setup.view(INVERTER)
    arc = logic.sensitising_cubes(logic.parse(view.pin("Y").function), "A", view.inputs)[0]
    params = characterise.arc_params(setup, INVERTER, "Y", arc, {}, slew * 1e9, load * 1e15, 2e-9)
    return pool.run_job(pool.Job(characterise.arc_deck, params), setup.build)[delay]


@pytest.fixture(scope="module")
def fo4_against_arcs(corner_setup):
    """FO4 at 1.80 V beside the inverter's arc decks loaded by four lumped input capacitances."""
    setup = corner_setup("tt_025C_1v80")
    fo4 = grid.fo4(setup, grid.NOMINAL_VDD)
    edges = fo4_edges(setup)
    print(f"FO4 {fo4 * 1e12:.2f} ps: output rise {edges['tfall'] * 1e12:.2f} ps, "
          f"fall {edges['trise'] * 1e12:.2f} ps; drv slews rise {edges['drv_rise'] * 1e12:.2f} ps, "
          f"fall {edges['drv_fall'] * 1e12:.2f} ps")

    # Load the inverter with four of its own inputs, unloaded as the FO4 loads are
    rise_cap, fall_cap = inverter_capacitance(setup, edges["drv_rise"], 1e-15)
    print(f"clkinv_8 A: rise {rise_cap * 1e15:.2f} fF, fall {fall_cap * 1e15:.2f} fF")

    # Pair each output edge with the input slew and the load pin swing it sees
    out_fall = inverter_delay(setup, edges["drv_rise"], 4 * fall_cap, "d1")
    out_rise = inverter_delay(setup, edges["drv_fall"], 4 * rise_cap, "d2")
    print(f"arc decks: output rise {out_rise * 1e12:.2f} ps, fall {out_fall * 1e12:.2f} ps")
    return setup, fo4, edges, out_rise, out_fall


def test_fo4_matches_the_loaded_inverter(fo4_against_arcs):
    _, fo4, edges, out_rise, out_fall = fo4_against_arcs
    reference = 0.5 * (out_rise + out_fall)
    error = grid.relative_error(fo4, reference)
    print(f"arc decks mean {reference * 1e12:.2f} ps; FO4 differs by {error:.1%}")
    assert fo4 == pytest.approx(0.5 * (edges["trise"] + edges["tfall"]), rel=1e-9)
    assert error < 0.15


@pytest.mark.xfail(strict=True, reason="listed miss: with RC netlists the FO4 output rise (137.6 ps) lies "
                   "15.8% above the arc deck loaded by four lumped input capacitances (118.9 ps), past "
                   "the 15% bound; see fo4:edges in signoff/pending")
def test_fo4_edges_match_the_lumped_loads(fo4_against_arcs):
    _, _, edges, out_rise, out_fall = fo4_against_arcs
    rise_error = grid.relative_error(edges["tfall"], out_rise)
    fall_error = grid.relative_error(edges["trise"], out_fall)
    print(f"output rise differs by {rise_error:.1%}, fall by {fall_error:.1%}")
    assert rise_error < 0.15
    assert fall_error < 0.15


def loaded_by_inverters(setup, slew, delay):
    """The inverter's arc deck with its load capacitor replaced by four unloaded copies of itself."""
    view = setup.view(INVERTER)
    arc = logic.sensitising_cubes(logic.parse(view.pin("Y").function), "A", view.inputs)[0]
    params = characterise.arc_params(setup, INVERTER, "Y", arc, {}, slew * 1e9, 1.0, 2e-9)
    deck = characterise.arc_deck(params)
    nodes = {"VGND": "vgnd", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr"}
    loads = [f"Xload{k} " + " ".join({"A": "y", "Y": f"load{k}"}.get(port, nodes.get(port)) for port in
                                      setup.ports(INVERTER)) + f" {INVERTER}" for k in range(1, 5)]
    card = next(line for line in deck.text.splitlines() if line.startswith("Cload "))
    text = deck.text.replace(card, "\n".join(loads), 1)
    assert text != deck.text
    values = pool.run_deck(pool.Deck(deck.title + " four inverter loads", text, deck.names), setup.build)
    deck.check(params, values)
    return values[delay]


@pytest.mark.xfail(strict=True, reason="listed miss: a ramp of the shaping stage's 20-80% slew into four "
                   "clkinv_8 loads gives output rise 116.4 ps and fall 97.1 ps, 18.3% and 11.6% below the FO4 "
                   "deck's 137.6 ps and 108.3 ps, past the 5% bound, because the shaping stage's waveform is "
                   "no ramp; see fo4:edges in signoff/pending")
def test_fo4_edges_match_four_inverter_loads(fo4_against_arcs):
    setup, _, edges, _, _ = fo4_against_arcs

    # Drive a ramp of the shaping stage's measured slew into the same four loads
    out_fall = loaded_by_inverters(setup, edges["drv_rise"], "d1")
    out_rise = loaded_by_inverters(setup, edges["drv_fall"], "d2")
    rise_error = grid.relative_error(edges["tfall"], out_rise)
    fall_error = grid.relative_error(edges["trise"], out_fall)
    print(f"ramp into four inverters: output rise {out_rise * 1e12:.2f} ps ({rise_error:.1%}), "
          f"fall {out_fall * 1e12:.2f} ps ({fall_error:.1%})")

    # The edges differ by far more than the bound, so a swapped pair fails
    assert grid.relative_error(edges["tfall"], edges["trise"]) > 2 * FO4_EDGE_BOUND
    assert rise_error < FO4_EDGE_BOUND
    assert fall_error < FO4_EDGE_BOUND

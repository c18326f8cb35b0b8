"""Published tables between grid points against direct runs, in a deck of the test code."""

from pathlib import Path

import pytest

import pin_load
from pin_load import CheckError, Library

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "between_points"
CELL = "sky130_fd_sc_hd__clkinv_8"
# The arc bound of the published tables: 5% or 2 ps, whichever is larger
BOUND = 0.05
BOUND_NS = 0.002
# A step of a thousandth of the input ramp moves no figure here by more than 0.01%
STEPS_A_RAMP = 1000

# Fixed points, each at the centre of a cell of the grid before interior points; the interior step has
# since made both 0.90 V figures and the 0.70 V loads grid points, so the 0.70 V rows lie between two slews
ROWS = [
    ("tt_025C_0v90", ROOT / "lib" / "oglit_tt_025C_0v90.lib", 0.90, "rise_transition", 29.59, 162.48),
    ("tt_025C_0v70", ROOT / "lib" / "default" / "oglit_tt_025C_0v70.lib", 0.70, "rise_transition", 251.3, 68.02),
    ("tt_025C_0v70", ROOT / "lib" / "default" / "oglit_tt_025C_0v70.lib", 0.70, "fall_transition", 251.3, 355.2),
]


def table_error(table_ns, ngspice_ns):
    """The table's relative error when it misses the arc bound, else None."""
    if not (ngspice_ns > 0 and table_ns > 0):
        raise CheckError(f"figures must be positive: table {table_ns!r} ns, ngspice {ngspice_ns!r} ns")
    if abs(table_ns - ngspice_ns) <= max(BOUND * ngspice_ns, BOUND_NS):
        return None
    return table_ns / ngspice_ns - 1


@pytest.mark.parametrize("corner, library_path, vdd, name, slew_ns, load_ff", ROWS,
                         ids=[f"{row[0]}-{row[3]}-{row[4]:g}ns-{row[5]:g}fF" for row in ROWS])
def test_clkinv_8_between_points_meets_the_arc_bound(netlists, trimmed_models, tmp_path, corner, library_path, vdd,
                                                     name, slew_ns, load_ff):
    library = Library.read(library_path)
    index_1, index_2, values = library.table(CELL, "Y", "A", name)
    table_ns = pin_load.bilinear(index_1, index_2, values, slew_ns, load_ff / 1000)

    # Run the straight ramp into the lumped load, long enough for the output to settle before the second edge
    slew = slew_ns * 1e-9
    low, high = library.slew_thresholds()
    half_window = 2 * slew / (high - low) + 10 * table_ns * 1e-9
    bench = pin_load.Bench(CELL, "A", "Y", Path(trimmed_models["tt"][0]), netlists / f"{CELL}.spice", vdd, 25.0,
                           slew, (low, high), tmp_path, half_window, STEPS_A_RAMP)
    figures = bench.driven(load_ff * 1e-15)
    ngspice_ns = figures["srise" if name == "rise_transition" else "sfall"] * 1e9
    error = table_error(table_ns, ngspice_ns)
    print(f"{library_path.name} {CELL} A->Y {name} at {slew_ns:g} ns, {load_ff:g} fF: table {table_ns:.4f} ns, "
          f"ngspice {ngspice_ns:.4f} ns ({table_ns / ngspice_ns - 1:+.2%})", flush=True)
    assert error is None, f"{corner} {name}: table {table_ns:.4g} ns against ngspice {ngspice_ns:.4g} ns ({error:+.2%})"


# The check's own parts

@pytest.mark.parametrize("table_ns, missed", [(1.0499, False), (1.0501, True), (0.9501, False), (0.9499, True),
                                              (0.0319, False), (0.0321, True)])
def test_the_bound_holds_just_inside_and_fails_just_past(table_ns, missed):
    # 5% of 1 ns governs above; 2 ps of a 30 ps figure governs the last two
    reference = 1.0 if table_ns > 0.5 else 0.030
    error = table_error(table_ns, reference)
    print(f"table {table_ns} ns against {reference} ns: {error}")
    assert (error is not None) == missed


def test_the_bound_refuses_a_figure_that_is_not_positive():
    for table_ns, ngspice_ns in ((0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0)):
        with pytest.raises(CheckError, match="must be positive"):
            table_error(table_ns, ngspice_ns)


def test_the_reader_takes_the_arc_without_when(tmp_path):
    library = Library.read(CASES / "two_arcs.lib")
    index_1, index_2, values = library.table("cell", "Y", "A", "rise_transition")
    assert (index_1, index_2) == ([0.1, 0.2, 0.4], [0.001, 0.003, 0.009])
    assert values[2] == [1.4, 1.9, 3.5]


def test_the_reader_fails_on_a_missing_or_garbled_table(tmp_path):
    text = (CASES / "two_arcs.lib").read_text()
    library = Library(tmp_path / "two_arcs.lib", text)
    with pytest.raises(CheckError, match="two_arcs.lib: line 24: arc A->Y of cell has no fall_transition"):
        library.table("cell", "Y", "A", "fall_transition")
    with pytest.raises(CheckError, match="no arc B->Y without when"):
        library.table("cell", "Y", "B", "rise_transition")
    with pytest.raises(CheckError, match="cell has no pin Z"):
        library.table("cell", "Z", "A", "rise_transition")
    garbled = Library(tmp_path / "garbled.lib", text.replace('"1.1, 1.5, 2.6"', '"1.1, 1.x5, 2.6"'))
    with pytest.raises(CheckError, match="garbled.lib: line 29: rise_transition values is not a list of numbers"):
        garbled.table("cell", "Y", "A", "rise_transition")
    short = Library(tmp_path / "short.lib", text.replace('"1.1, 1.5, 2.6"', '"1.1, 1.5"'))
    with pytest.raises(CheckError, match="rise_transition values are not 3 by 3"):
        short.table("cell", "Y", "A", "rise_transition")


# A table whose entries all differ, so a swapped axis or corner shows
INDEX_1 = [0.1, 0.2, 0.4]
INDEX_2 = [0.001, 0.003, 0.009]
VALUES = [[1.0, 1.3, 2.2], [1.1, 1.5, 2.6], [1.4, 1.9, 3.5]]


@pytest.mark.parametrize("x, y, expected", [
    (0.1, 0.003, 1.3),
    (0.15, 0.002, (1.0 + 1.3 + 1.1 + 1.5) / 4),
    (0.3, 0.006, (1.5 + 2.6 + 1.9 + 3.5) / 4),
    (0.35, 0.008, 1.5 + 0.75 * (1.9 - 1.5) + (2.6 - 1.5) * 5 / 6 + 0.75 * 5 / 6 * (3.5 - 1.9 - 2.6 + 1.5)),
    (0.5, 0.012, 1.5 + 1.5 * (1.9 - 1.5) + (2.6 - 1.5) * 1.5 + 1.5 * 1.5 * (3.5 - 1.9 - 2.6 + 1.5)),
], ids=["on the grid", "first cell centre", "last cell centre", "last interval, off the grid in both axes",
        "past both ends"])
def test_the_bilinear_value_is_opensta_s(x, y, expected):
    value = pin_load.bilinear(INDEX_1, INDEX_2, VALUES, x, y)
    print(f"({x}, {y}): {value:.6f} against {expected:.6f}")
    assert value == pytest.approx(expected, rel=1e-12)

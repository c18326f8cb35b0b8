"""Pin capacitance against the load that a real driver sees, in decks written by the test code."""

import math
from pathlib import Path

import pytest

import pin_load
from pin_load import CheckError, Library

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "pin_load"
LIBRARY = ROOT / "build" / "lib" / "internal" / "oglit_tt_025C_1v80.lib"
MODELS = ROOT / "build" / "models" / "tt.spice"
CELL = "sky130_fd_sc_hd__clkinv_8"
# The lumped capacitance that a clkinv_8 driver sees must lie within this share of the written one
BOUND = 0.10


def relative(value, reference):
    return (value - reference) / reference


@pytest.mark.after_run
def test_clkinv_8_a_loads_a_clkinv_8_driver_as_its_written_capacitance(netlists, tmp_path):
    library = Library.read(LIBRARY)
    rise, fall, mean = library.pin_capacitance(CELL, "A")
    if not MODELS.is_file():
        raise CheckError(f"{MODELS}: no trimmed models; make ci-sample writes them")
    bench = pin_load.Bench(CELL, "A", "Y", MODELS, netlists / f"{CELL}.spice", 1.8, 25.0,
                           library.smallest_slew(CELL), library.slew_thresholds(), tmp_path)
    print(f"{LIBRARY.name} {CELL} A: rise {rise * 1e15:.3f} fF, fall {fall * 1e15:.3f} fF, mean {mean * 1e15:.3f} fF; "
          f"ramps of {bench.slew * 1e12:.1f} ps slew, {pin_load.OUTPUT_LOAD * 1e15:g} fF on Y", flush=True)
    assert mean == pytest.approx((rise + fall) / 2, rel=1e-6)

    # The test deck's own charges: while the ramp moves it is the written value, over the whole half the old one
    charges = bench.charges()
    reference = bench.driven(None)
    found = {}

    def figures(load):
        if load not in found:
            found[load] = bench.driven(load)
        return found[load]

    misses = []
    for edge, written in (("rise", rise), ("fall", fall)):
        ramp, whole = charges["ramp"][edge], charges["whole"][edge]
        by_delay = pin_load.lumped_match(lambda load: figures(load)[f"d{edge}"], reference[f"d{edge}"],
                                         0.8 * written, 1.2 * written)
        by_slew = pin_load.lumped_match(lambda load: figures(load)[f"s{edge}"], reference[f"s{edge}"],
                                        0.8 * written, 1.2 * written)
        joint = pin_load.joint_match(lambda load: (figures(load)[f"d{edge}"], figures(load)[f"s{edge}"]),
                                     (reference[f"d{edge}"], reference[f"s{edge}"]), by_delay, by_slew)
        print(f"{edge}: driver delay {reference[f'd{edge}'] * 1e12:.2f} ps, slew {reference[f's{edge}'] * 1e12:.2f} ps "
              f"into the cell; lumped match by delay {by_delay * 1e15:.3f} fF, by slew {by_slew * 1e15:.3f} fF, "
              f"both {joint * 1e15:.3f} fF", flush=True)
        print(f"{edge}: written {written * 1e15:.3f} fF ({relative(written, joint):+.1%} of the match of both, "
              f"{relative(written, by_delay):+.1%} by delay, {relative(written, by_slew):+.1%} by slew); "
              f"whole swing {whole * 1e15:.3f} fF ({relative(whole, joint):+.1%}, {relative(whole, by_delay):+.1%}, "
              f"{relative(whole, by_slew):+.1%}); the test deck's charge while the ramp moves {ramp * 1e15:.3f} fF",
              flush=True)
        # The product's deck and the test's deck take the same charge over the same ramp
        assert ramp == pytest.approx(written, rel=0.01), f"{edge}: test deck {ramp:.4g} F, written {written:.4g} F"
        error = pin_load.outside(written, joint, BOUND)
        if error is not None:
            misses.append(f"{edge} {error:+.1%}")
    assert not misses, f"written capacitance against the lumped match of delay and slew: {', '.join(misses)}"


# The written charge while the ramp moves, against the test deck's own, where signoff's whole-swing
# comparison cannot judge it: dlygate4sd3_1's slow inner stage keeps charge flowing after the ramp

DELAY_GATE = "sky130_fd_sc_hd__dlygate4sd3_1"


@pytest.mark.after_run
@pytest.mark.parametrize("corner, vdd, half_window", [("tt_025C_1v80", 1.8, 20e-9), ("tt_025C_0v90", 0.9, 400e-9)])
def test_dlygate4sd3_1_a_is_the_charge_while_its_ramp_moves(netlists, tmp_path, corner, vdd, half_window):
    library = Library.read(ROOT / "build" / "lib" / "internal" / f"oglit_{corner}.lib")
    rise, fall, _ = library.pin_capacitance(DELAY_GATE, "A")
    bench = pin_load.Bench(DELAY_GATE, "A", "X", MODELS, netlists / f"{DELAY_GATE}.spice", vdd, 25.0,
                           library.smallest_slew(DELAY_GATE), library.slew_thresholds(), tmp_path, half_window)
    charges = bench.charges()
    for edge, written in (("rise", rise), ("fall", fall)):
        ramp, whole = charges["ramp"][edge], charges["whole"][edge]
        print(f"{corner} {edge}: written {written * 1e15:.4f} fF, the test deck's charge while the ramp moves "
              f"{ramp * 1e15:.4f} fF ({relative(written, ramp):+.2%}), over the whole swing {whole * 1e15:.4f} fF "
              f"({whole / written:.3f} times the written)", flush=True)
        assert ramp == pytest.approx(written, rel=0.01), f"{corner} {edge}: test deck {ramp:.4g} F, written {written:.4g} F"


# The check's own parts

LINEAR = 2e-11 / 1e-14


def test_the_lumped_search_finds_a_straight_line_exactly():
    found = pin_load.lumped_match(lambda load: 1e-11 + LINEAR * load, 1e-11 + LINEAR * 1.7e-14, 1e-14, 2e-14)
    assert found == pytest.approx(1.7e-14, rel=1e-9)


def test_the_lumped_search_fails_on_a_flat_figure_and_when_it_does_not_settle():
    with pytest.raises(CheckError, match="does not change"):
        pin_load.lumped_match(lambda load: 1e-11, 2e-11, 1e-14, 2e-14)
    # A figure that wraps around never settles within the step limit
    with pytest.raises(CheckError, match="did not settle|no positive capacitance"):
        pin_load.lumped_match(lambda load: math.sin(load * 1e15), 2.0, 1e-14, 2e-14)


@pytest.mark.parametrize("order", ["delay first", "slew first"])
def test_the_joint_match_weights_each_figure_by_its_relative_slope(order):
    # Delay rises twice as steeply as slew, relative to their values, so it carries four times the weight
    def figures(load):
        return (1.0 + 2.0 * load, 1.0 + 1.0 * load)
    reference = (1.0, 1.0)
    pair = (0.0, 1.0) if order == "delay first" else (1.0, 0.0)
    joint = pin_load.joint_match(figures, reference, *pair)
    expected = (4 * pair[0] + 1 * pair[1]) / 5
    print(f"{order}: matches {pair}, joint {joint}")
    assert joint == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("written, verdict", [(1.0999, None), (1.1001, "past"), (0.9001, None), (0.8999, "past")])
def test_the_bound_holds_just_inside_and_fails_just_past_on_either_side(written, verdict):
    error = pin_load.outside(written, 1.0, BOUND)
    print(f"written {written} against 1.0: {error}")
    assert (error is None) == (verdict is None)


def test_the_bound_refuses_a_capacitance_that_is_not_positive():
    for written, reference in ((0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0)):
        with pytest.raises(CheckError, match="must be positive"):
            pin_load.outside(written, reference, BOUND)


def test_the_library_reader_fails_on_a_missing_or_garbled_library(tmp_path):
    with pytest.raises(CheckError, match="no such library"):
        Library.read(tmp_path / "none.lib")
    text = (CASES / "one_pin.lib").read_text()
    library = Library(tmp_path / "one_pin.lib", text)
    assert library.pin_capacitance("cell", "A") == (pytest.approx(2e-15), pytest.approx(1e-15), pytest.approx(1.5e-15))
    assert library.smallest_slew("cell") == pytest.approx(0.028e-9)
    with pytest.raises(CheckError, match="no pin B"):
        library.pin_capacitance("cell", "B")
    with pytest.raises(CheckError, match="no cell other"):
        library.pin_capacitance("other", "A")
    garbled = Library(tmp_path / "garbled.lib", text.replace("fall_capacitance : 0.001;", "fall_capacitance : 0.0x1;"))
    with pytest.raises(CheckError, match=r"garbled.lib: line 12: fall_capacitance '0.0x1' is not a number"):
        garbled.pin_capacitance("cell", "A")
    missing = Library(tmp_path / "missing.lib", text.replace("rise_capacitance : 0.002;", ""))
    with pytest.raises(CheckError, match="missing.lib: line 8: pin A of cell has no rise_capacitance"):
        missing.pin_capacitance("cell", "A")


def test_a_deck_without_its_measurement_fails(tmp_path):
    with pytest.raises(CheckError, match="no value for nothing"):
        pin_load.run("* empty\nV1 a 0 1\nR1 a 0 1\n.op\n.end\n", ["nothing"], tmp_path, "empty")

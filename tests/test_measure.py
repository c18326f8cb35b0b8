"""Measurement line and ngspice output checks."""

import string
from pathlib import Path

import pytest

from oglit import measure, pool
from oglit.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
SAMPLE = CASES / "measure_sample.log"
SUPPLY = 1.8


def read_case(name):
    path = CASES / name
    return path.read_text(), str(path)


# Parsing

def test_parse_reads_values():
    text, path = read_case("measure_sample.log")
    values = measure.parse(text, ["tdr", "tdr_late", "tfall", "qa"], path)
    print(values, flush=True)
    assert values == {"tdr": 2e-9, "tdr_late": 5e-9, "tfall": 6e-10, "qa": -3.33e-11}


def test_parse_ignores_case_of_names():
    text, path = read_case("measure_sample.log")
    assert measure.parse(text, ["TDR"], path) == {"tdr": 2e-9}


def test_parse_refuses_failed_measurement():
    text, path = read_case("measure_sample.log")
    with pytest.raises(MeasureError) as caught:
        measure.parse(text, ["tdr", "never"], path)
    print(caught.value, flush=True)
    assert "failed: never" in str(caught.value)
    assert path in str(caught.value)


def test_failed_names_lists_failed_measurement():
    text, _ = read_case("measure_sample.log")
    assert measure.failed_names(text) == {"never"}


def test_parse_refuses_missing_measurement():
    text, path = read_case("measure_sample.log")
    with pytest.raises(MeasureError) as caught:
        measure.parse(text, ["tdr", "trise"], path)
    print(caught.value, flush=True)
    assert "missing: trise" in str(caught.value)
    assert path in str(caught.value)


def test_parse_refuses_empty_log():
    with pytest.raises(MeasureError, match="missing: tdr"):
        measure.parse("", ["tdr"], "empty.log")


@pytest.mark.parametrize("case, problem", [("measure_garbled.log", "unreadable value '1.2.3'"),
                                           ("measure_nan.log", "tdr is nan")])
def test_parse_refuses_bad_value(case, problem):
    text, path = read_case(case)
    with pytest.raises(MeasureError) as caught:
        measure.parse(text, ["tdr"], path)
    print(caught.value, flush=True)
    assert problem in str(caught.value)
    assert path in str(caught.value)


# Generated lines

def test_delay_line():
    line = measure.delay("d2", "a", "fall", 0.9, "y", "rise", 0.9, start=2.5e-9)
    assert line == ".measure tran d2 TRIG v(a) VAL=0.9 TD=2.5e-09 FALL=1 TARG v(y) VAL=0.9 TD=2.5e-09 RISE=1"


def test_transition_line():
    line = measure.transition("s1", "y", "fall", 0.36, 1.44)
    assert line == ".measure tran s1 TRIG v(y) VAL=1.44 FALL=1 TARG v(y) VAL=0.36 FALL=1"


def test_crossing_line():
    line = measure.crossing("l1", "y", 0.9, "cross", 0, 1e-9, "LAST")
    assert line == ".measure tran l1 WHEN v(y)=0.9 CROSS=LAST FROM=0 TO=1e-09"


def test_charge_line():
    line = measure.charge("qrise", "vdrive", 0, 1e-9)
    assert line == ".measure tran qrise INTEG i(vdrive) FROM=0 TO=1e-09"


# Lines run through ngspice

def test_lines_measure_known_edges(tmp_path):
    # Source a rises at 1 ns, falls at 11 ns and rises at 21 ns, in 1 ns each. Source b rises 2 ns after
    # the first rise of a and 5 ns after the second.
    half = 0.5 * SUPPLY
    lines = [
        measure.transition("sfall", "a", "fall", 0.2 * SUPPLY, 0.8 * SUPPLY),
        measure.transition("srise", "a", "rise", 0.2 * SUPPLY, 0.8 * SUPPLY),
        measure.delay("dfirst", "a", "rise", half, "b", "rise", half),
        measure.delay("dlater", "a", "rise", half, "b", "rise", half, start=15e-9),
    ]
    template = string.Template((CASES / "pool_edges.sp").read_text())
    names = ["sfall", "srise", "dfirst", "dlater"]
    deck = pool.Deck("edges", template.substitute(measures="\n".join(lines)), names)
    values = pool.run_deck(deck, tmp_path)
    for name in deck.names:
        print(f"{name} = {values[name] * 1e9:.4f} ns", flush=True)
    assert values["sfall"] == pytest.approx(0.6e-9, rel=1e-3)
    assert values["srise"] == pytest.approx(0.6e-9, rel=1e-3)
    assert values["dfirst"] == pytest.approx(2e-9, rel=1e-3)
    assert values["dlater"] == pytest.approx(5e-9, rel=1e-3)

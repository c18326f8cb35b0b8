"""Boolean function and sensitising cube tests."""

import functools
import itertools
import os
import re
from pathlib import Path

import pytest

from oglit.logic import (
    MAX_INPUTS,
    NEGATIVE,
    NON_UNATE,
    POSITIVE,
    Cube,
    LogicError,
    parse,
    pin_sense,
    sensitising_cubes,
)

# Output functions as the kit Liberty writes them (cell, output pin)
FUNCTIONS = {
    ("clkinv_8", "Y"): "(!A)",
    ("o311ai_2", "Y"): "(!A1&!A2&!A3) | (!B1) | (!C1)",
    ("mux4_1", "X"): "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)",
    ("fa_2", "COUT"): "(A&B) | (A&CIN) | (B&CIN)",
    ("fa_2", "SUM"): "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)",
}

PIN_ORDER = {
    "clkinv_8": ["A"],
    "o311ai_2": ["A1", "A2", "A3", "B1", "C1"],
    "mux4_1": ["A0", "A1", "A2", "A3", "S0", "S1"],
    "fa_2": ["A", "B", "CIN"],
}


@functools.cache
def kit_liberty_text() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit Liberty cannot be read")
    pdk = os.environ.get("PDK", "sky130A")
    path = Path(root) / pdk / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not path.is_file():
        pytest.fail(f"kit Liberty {path} is missing")
    return path.read_text()


def kit_cell_lines(cell: str) -> list[str]:
    lines = kit_liberty_text().splitlines()
    header = f'cell ("sky130_fd_sc_hd__{cell}")'
    starts = [index for index, line in enumerate(lines) if line.strip().startswith(header)]
    assert len(starts) == 1, f"kit Liberty holds {len(starts)} groups for {cell}"

    # Collect the cell group by brace depth, ignoring quoted text
    depth = 0
    block = []
    for line in lines[starts[0]:]:
        bare = re.sub(r'"[^"]*"', "", line)
        depth += bare.count("{") - bare.count("}")
        block.append(line)
        if depth == 0:
            return block
    pytest.fail(f"kit Liberty group for {cell} is never closed")


def kit_function(cell: str, pin: str) -> str:
    current = None
    for line in kit_cell_lines(cell):
        header = re.match(r'\s*pin \("([^"]+)"\)', line)
        if header:
            current = header.group(1)
        function = re.match(r'\s*function : "(.*)";', line)
        if function and current == pin:
            return function.group(1)
    pytest.fail(f"kit Liberty gives no function for {cell} pin {pin}")


def cell_arcs(cell: str, output: str) -> dict[str, list]:
    expr = parse(FUNCTIONS[(cell, output)])
    order = PIN_ORDER[cell]
    return {pin: sensitising_cubes(expr, pin, order) for pin in order}


def whens(arcs) -> list:
    return [arc.cube.when() for arc in arcs]


@pytest.mark.parametrize("cell, output", sorted(FUNCTIONS))
def test_function_literals_match_kit(cell, output):
    assert kit_function(cell, output) == FUNCTIONS[(cell, output)]


def test_clkinv_has_one_empty_negative_cube():
    arcs = cell_arcs("clkinv_8", "Y")["A"]
    assert len(arcs) == 1
    assert arcs[0].pin == "A"
    assert len(arcs[0].cube) == 0
    assert arcs[0].cube.when() is None
    assert arcs[0].cube.sdf_cond() is None
    assert arcs[0].sense == NEGATIVE
    assert pin_sense(parse("(!A)"), "A") == NEGATIVE


def test_o311ai_gives_nine_negative_cubes():
    arcs = cell_arcs("o311ai_2", "Y")
    assert sum(len(pin_arcs) for pin_arcs in arcs.values()) == 9
    assert whens(arcs["A1"]) == ["!A2&!A3&B1&C1"]
    assert whens(arcs["A2"]) == ["!A1&!A3&B1&C1"]
    assert whens(arcs["A3"]) == ["!A1&!A2&B1&C1"]
    assert whens(arcs["B1"]) == ["A1&C1", "A2&C1", "A3&C1"]
    assert whens(arcs["C1"]) == ["A1&B1", "A2&B1", "A3&B1"]
    assert {arc.sense for pin_arcs in arcs.values() for arc in pin_arcs} == {NEGATIVE}


def test_mux4_gives_twelve_cubes():
    arcs = cell_arcs("mux4_1", "X")
    assert sum(len(pin_arcs) for pin_arcs in arcs.values()) == 12
    assert whens(arcs["A0"]) == ["!S0&!S1"]
    assert whens(arcs["A1"]) == ["S0&!S1"]
    assert whens(arcs["A2"]) == ["!S0&S1"]
    assert whens(arcs["A3"]) == ["S0&S1"]
    for data in ("A0", "A1", "A2", "A3"):
        assert arcs[data][0].sense == POSITIVE
    assert [(arc.sense, arc.cube.when()) for arc in arcs["S0"]] == [
        (POSITIVE, "!A0&A1&!S1"),
        (POSITIVE, "!A2&A3&S1"),
        (NEGATIVE, "A0&!A1&!S1"),
        (NEGATIVE, "A2&!A3&S1"),
    ]
    assert [(arc.sense, arc.cube.when()) for arc in arcs["S1"]] == [
        (POSITIVE, "!A0&A2&!S0"),
        (POSITIVE, "!A1&A3&S0"),
        (NEGATIVE, "A0&!A2&!S0"),
        (NEGATIVE, "A1&!A3&S0"),
    ]
    expr = parse(FUNCTIONS[("mux4_1", "X")])
    assert pin_sense(expr, "S0") == NON_UNATE
    assert pin_sense(expr, "A3") == POSITIVE


def test_fa_sum_and_carry_cube_counts():
    sums = cell_arcs("fa_2", "SUM")
    carries = cell_arcs("fa_2", "COUT")
    for pin in PIN_ORDER["fa_2"]:
        assert [arc.sense for arc in sums[pin]] == [POSITIVE, POSITIVE, NEGATIVE, NEGATIVE]
        assert [arc.sense for arc in carries[pin]] == [POSITIVE, POSITIVE]
    assert whens(sums["A"]) == ["!B&!CIN", "B&CIN", "!B&CIN", "B&!CIN"]
    assert whens(carries["CIN"]) == ["!A&B", "A&!B"]


def test_sensitising_cubes_cover_exactly_the_sensitising_states():
    for (cell, output), text in FUNCTIONS.items():
        expr = parse(text)
        for pin in PIN_ORDER[cell]:
            side = [name for name in PIN_ORDER[cell] if name != pin]
            arcs = sensitising_cubes(expr, pin, PIN_ORDER[cell])
            for values in itertools.product((0, 1), repeat=len(side)):
                state = dict(zip(side, values))
                rise = expr.evaluate({**state, pin: 1}) - expr.evaluate({**state, pin: 0})
                senses = {
                    arc.sense
                    for arc in arcs
                    if all(state[name] == value for name, value in arc.cube.items())
                }
                expected = {1: {POSITIVE}, -1: {NEGATIVE}, 0: set()}[rise]
                assert senses == expected, f"{cell} {output} {pin} {state}"


def test_mux4_when_and_sdf_cond_follow_kit_form():
    arc = cell_arcs("mux4_1", "X")["A0"][0]
    assert arc.cube.when() == "!S0&!S1"
    block = kit_cell_lines("mux4_1")
    kit_whens = [match.group(1) for line in block if (match := re.match(r'\s*when : "(.*)";', line))]
    assert kit_whens

    # Compare literal spelling and order with every kit state
    order = PIN_ORDER["mux4_1"]
    matched = 0
    for kit_when in kit_whens:
        literals = kit_when.split("&")
        assert [literal.lstrip("!") for literal in literals] == order, kit_when
        state = {literal.lstrip("!"): int(not literal.startswith("!")) for literal in literals}
        inside = state["S0"] == 0 and state["S1"] == 0
        assert parse(arc.cube.when()).evaluate(state) == int(inside)
        if inside:
            matched += 1
            kept = [literal for literal in literals if literal.lstrip("!") in arc.cube]
            assert "&".join(kept) == arc.cube.when()
    assert matched > 0

    # The kit's hd Liberty carries no sdf_cond, so the form is the SDF COND syntax
    assert not any("sdf_cond" in line for line in block)
    assert arc.cube.sdf_cond() == "S0 == 1'b0 && S1 == 1'b0"


@pytest.mark.parametrize(
    "text, column",
    [
        ("A&(B", 3),
        ("A&", 3),
        ("A)", 2),
        ("A B", 3),
        ("A&&B", 3),
        ("A$B", 2),
        ("2&A", 1),
        ("(A|B", 1),
        ("", 1),
        ("   ", 1),
    ],
)
def test_syntax_error_names_text_and_column(text, column):
    with pytest.raises(LogicError) as error:
        parse(text)
    assert f'"{text}"' in str(error.value)
    assert f"column {column}" in str(error.value)


def test_syntax_error_names_source():
    with pytest.raises(LogicError, match=r"^cells\.lib line 12: .*column 3"):
        parse("A&", source="cells.lib line 12")


def test_unknown_pin_fails():
    expr = parse(FUNCTIONS[("mux4_1", "X")])
    with pytest.raises(LogicError, match="S2"):
        sensitising_cubes(expr, "S2")
    with pytest.raises(LogicError, match="S2"):
        pin_sense(expr, "S2")


def test_pin_without_effect():
    expr = parse("A&!A | B")
    assert sensitising_cubes(expr, "A") == []
    with pytest.raises(LogicError, match="never changes"):
        pin_sense(expr, "A")


@pytest.mark.parametrize(
    "text, reference",
    [
        ("A|B&C", lambda A, B, C: A or (B and C)),
        ("A+B*C", lambda A, B, C: A or (B and C)),
        ("A&B^C", lambda A, B, C: A and (B ^ C)),
        ("A^B'*C + !(D|0)", lambda A, B, C, D: ((A ^ (1 - B)) and C) or not D),
        ("!A'", lambda A: A),
        ("(A+1)*0 | B''", lambda A, B: B),
        ("(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)",
         lambda A0, A1, A2, A3, S0, S1: [A0, A1, A2, A3][S0 + 2 * S1]),
    ],
)
def test_evaluate_matches_truth_table(text, reference):
    expr = parse(text)
    names = expr.inputs()
    assert names == sorted(reference.__code__.co_varnames[: reference.__code__.co_argcount])
    for values in itertools.product((0, 1), repeat=len(names)):
        assignment = dict(zip(names, values))
        assert expr.evaluate(assignment) == int(bool(reference(**assignment))), assignment


def test_inputs_are_sorted():
    assert parse("S1&A0 | B").inputs() == ["A0", "B", "S1"]


def test_evaluate_rejects_missing_and_bad_values():
    expr = parse("A&B")
    with pytest.raises(LogicError, match="B"):
        expr.evaluate({"A": 1})
    with pytest.raises(LogicError, match="not 0 or 1"):
        expr.evaluate({"A": 1, "B": 2})


def test_assignments_of_two_dont_cares():
    cube = Cube({"A1": 1})
    side = ["A1", "A2", "A3"]
    assert cube.dont_cares(side) == ["A2", "A3"]
    assignments = cube.assignments(side)
    assert len(assignments) == 4
    assert len({tuple(sorted(assignment.items())) for assignment in assignments}) == 4
    assert all(assignment["A1"] == 1 and list(assignment) == side for assignment in assignments)


def test_assignments_of_mux4_select_cube():
    cube = cell_arcs("mux4_1", "X")["A0"][0].cube
    side = ["A1", "A2", "A3", "S0", "S1"]
    assert cube.dont_cares(side) == ["A1", "A2", "A3"]
    assert len(cube.assignments(side)) == 8
    assert Cube().assignments([]) == [{}]


def test_cube_rejects_bad_input():
    with pytest.raises(LogicError, match="not 0 or 1"):
        Cube({"A": 2})
    with pytest.raises(LogicError, match="lacks cube input"):
        Cube({"A": 1, "B": 0}, order=["A"])
    with pytest.raises(LogicError, match="more than once"):
        Cube({"A": 1}, order=["A", "A"])
    with pytest.raises(LogicError, match="lack cube input"):
        Cube({"A": 1, "B": 0}).assignments(["A"])
    with pytest.raises(LogicError, match="lack cube input"):
        Cube({"A": 1, "B": 0}).dont_cares(["B"])


def test_when_follows_given_order_else_sorted():
    assert Cube({"C1": 1, "A1": 1}).when() == "A1&C1"
    assert Cube({"C1": 1, "A1": 0}, order=["C1", "B1", "A1"]).when() == "C1&!A1"
    assert Cube({"C1": 1, "A1": 0}, order=["C1", "B1", "A1"]).sdf_cond() == "C1 == 1'b1 && A1 == 1'b0"
    assert Cube({"A1": 1}) == Cube({"A1": 1}, order=["B1", "A1"])


def test_side_input_order_must_name_every_side_input():
    expr = parse(FUNCTIONS[("o311ai_2", "Y")])
    with pytest.raises(LogicError, match="C1"):
        sensitising_cubes(expr, "B1", ["A1", "A2", "A3", "B1"])
    with pytest.raises(LogicError, match="more than once"):
        sensitising_cubes(expr, "B1", ["A1", "A2", "A3", "B1", "C1", "A1"])


def test_tied_covers_choose_the_same_cubes_both_ways():
    # The side condition is the cyclic function with two equal minimum covers
    forward = parse("X&(!A&!B | !A&B&!C | A&!B&C | A&B)")
    reverse = parse("(B&A | C&!B&A | !C&B&!A | !B&!A)&X")
    expected = [(POSITIVE, "!A&!B"), (POSITIVE, "A&C"), (POSITIVE, "B&!C")]
    for expr in (forward, reverse):
        arcs = sensitising_cubes(expr, "X")
        assert [(arc.sense, arc.cube.when()) for arc in arcs] == expected
        reordered = sensitising_cubes(expr, "X", ["C", "B", "A", "X"])
        assert [(arc.sense, arc.cube.when()) for arc in reordered] == [
            (POSITIVE, "!B&!A"), (POSITIVE, "!C&B"), (POSITIVE, "C&A")
        ]
        assert {arc.cube for arc in reordered} == {arc.cube for arc in arcs}


def test_senses_sort_positive_first_both_ways():
    # Rank senses ahead of when strings, since "!B" sorts before "B"
    for text in ("A&!B | !A&B", "!A&B | A&!B"):
        arcs = sensitising_cubes(parse(text), "A")
        assert [(arc.sense, arc.cube.when()) for arc in arcs] == [(POSITIVE, "!B"), (NEGATIVE, "B")]
    for text in ("A&B | !A&!B", "!A&!B | A&B"):
        arcs = sensitising_cubes(parse(text), "A")
        assert [(arc.sense, arc.cube.when()) for arc in arcs] == [(POSITIVE, "B"), (NEGATIVE, "!B")]


def test_input_limit():
    widest = parse("&".join(f"I{index}" for index in range(MAX_INPUTS)))
    arcs = sensitising_cubes(widest, "I0")
    assert len(arcs) == 1 and len(arcs[0].cube) == MAX_INPUTS - 1
    too_wide = parse("&".join(f"I{index}" for index in range(MAX_INPUTS + 1)))
    with pytest.raises(LogicError, match="inputs"):
        sensitising_cubes(too_wide, "I0")
    with pytest.raises(LogicError, match="inputs"):
        pin_sense(too_wide, "I0")

"""Path case reader."""

from pathlib import Path

import pytest

from oglit import logic, paths

CASES = Path(__file__).resolve().parent / "cases" / "paths"
REFUSED = CASES / "refused"

# file, line, words the refusal must contain
REFUSALS = [
    ("unknown_cell", 4, "unknown cell sky130_fd_sc_hd__nand2_1"),
    ("unknown_pin", 4, "unknown pin B"),
    ("unknown_net", 6, "unknown net N7"),
    ("unknown_clock_net", 5, "unknown net CLK2 on FF1/CLK"),
    ("unbound_input", 4, "input C1 of U1 is left unbound"),
    ("driven_twice", 5, "net N2 is driven twice"),
    ("undriven_net", 4, "net N5 on U1/A2 is read but never driven"),
    ("no_launch", 4, "no launch flop"),
    ("no_capture", 4, "no capture flop"),
    ("two_launch", 4, "a second launch flop (FF2"),
    ("two_capture", 6, "a second capture flop (FF2"),
    ("duplicate_instance", 5, "duplicate instance U1"),
    ("loop", 5, "loop through U2"),
    ("garbled_net_value", 6, "cap of net N2 is not a non-negative number"),
    ("negative_net_value", 6, "res of net N2 is not a non-negative number"),
    ("no_clock", 4, "no clock line"),
    ("tied_output", 4, "output Y of U1 is tied to 1"),
    ("blocked", 4, "the tie-offs of U1 hold Y at 1"),
    ("two_path_inputs", 5, "U2 reads 2 nets"),
    ("off_path", 5, "U2 is not on the path from FF0 to FF1"),
    ("reset_low", 5, "FF1/RESET_B must be tied to 1"),
    ("flop_stage", 4, "is a flop, so it can only launch or capture"),
    ("pin_twice", 4, "pin A of U1 is bound twice"),
    ("unknown_keyword", 4, "unknown line 'gate'"),
    ("clock_as_data", 4, "U1/A2 reads the clock net CLK as data"),
    ("latency_launch", 6, "only the capture flop FF1 may have a clock latency"),
    ("latency_twice", 7, "a second latency line (the first on line 6)"),
    ("latency_garbled", 6, "latency of FF1 is not a non-negative time: '-100p'"),
]


def read(path, kit):
    return paths.read(path, kit.cell_view)


@pytest.mark.parametrize("name,line,words", REFUSALS, ids=[entry[0] for entry in REFUSALS])
def test_refusal(kit, name, line, words):
    path = REFUSED / f"{name}.path"
    with pytest.raises(paths.CaseError) as caught:
        read(path, kit)
    message = str(caught.value)
    print(message)
    assert message.startswith(f"{path}:{line}: ")
    assert words in message


def test_every_refusal_file_is_tested():
    assert sorted(path.stem for path in REFUSED.glob("*.path")) == sorted(entry[0] for entry in REFUSALS)


def test_missing_case_fails(kit, tmp_path):
    with pytest.raises(paths.CaseError, match="no such path case"):
        read(tmp_path / "absent.path", kit)


def test_binary_case_fails(kit, tmp_path):
    path = tmp_path / "binary.path"
    path.write_bytes(b"\xff\xfe\x00clock")
    with pytest.raises(paths.CaseError, match="not a text file"):
        read(path, kit)


def test_architecture_example_reads_unchanged(kit):
    case = read(CASES / "example.path", kit)
    assert [step.instance.name for step in case.steps] == ["U1", "U2", "U3"]
    assert case.steps[2].input == "A0"
    assert case.steps[2].sides == {"A1": 0, "A2": 0, "A3": 0, "S0": 0, "S1": 0}
    assert case.wires["N3"].cap == pytest.approx(5e-15)
    assert case.wires["N3"].res == pytest.approx(20.0)
    assert case.data == "D0"
    assert case.clock == "CLK"


def test_own_cases_cover_the_issue(kit):
    cases = [read(path, kit) for path in paths.case_files(CASES)]
    assert len(cases) >= 6
    arcs = {(step.instance.short, step.input, step.output) for case in cases for step in case.steps}
    cells = {cell for cell, _, _ in arcs}
    assert cells == {"clkinv_8", "o311ai_2", "mux4_1", "fa_2", "dlygate4sd3_1"}
    assert ("mux4_1", "A0", "X") in arcs and ("mux4_1", "S0", "X") in arcs
    assert ("fa_2", "A", "SUM") in arcs and ("fa_2", "A", "COUT") in arcs
    assert any(wire.cap > 0 and wire.res > 0 for case in cases for wire in case.wires.values())
    assert any(first.instance.cell == second.instance.cell
               for case in cases for first, second in zip(case.steps, case.steps[1:]))
    assert any(len(case.steps) == 1 for case in cases)

    # The CI case uses only cells of the CI sample
    ci = read(CASES / "ci_path.path", kit)
    used = {instance.short for instance in ci.instances}
    assert used <= {"dfrtp_4", "clkinv_8", "o311ai_2", "dlygate4sd3_1"}


def test_latency_of_the_capture_flop(kit):
    assert read(CASES / "hold_short.path", kit).latency == pytest.approx(450e-12)
    assert read(CASES / "ci_path.path", kit).latency == 0.0


def test_unused_output_is_accepted(kit):
    case = read(CASES / "adder_sum.path", kit)
    assert case.steps[0].output == "SUM"
    assert "N9" in case.drivers and "N9" not in case.readers


@pytest.mark.parametrize("name,inverting,expected", [("ci_path", 2, "rise"), ("inverter_chain", 3, "fall")])
def test_edge_at_capture_flips_per_inverting_stage(kit, name, inverting, expected):
    case = read(CASES / f"{name}.path", kit)
    assert sum(step.sense == logic.NEGATIVE for step in case.steps) == inverting
    assert case.edge_at_capture("rise") == expected
    assert case.edge_at_capture("fall") == ("rise" if expected == "fall" else "fall")


def test_stage_edges_follow_the_senses(kit):
    case = read(CASES / "ci_path.path", kit)
    assert case.edges("rise") == ["fall", "rise", "rise"]
    assert case.edges("fall") == ["rise", "fall", "fall"]


@pytest.mark.parametrize("text,value", [("5f", 5e-15), ("20", 20.0), ("1.5k", 1500.0), ("2meg", 2e6),
                                        ("0", 0.0), ("3e-15", 3e-15), ("7P", 7e-12)])
def test_wire_values(text, value):
    assert paths.parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["-1", "5x", "f", "", "1e999", "nan", "5ff"])
def test_garbled_wire_values_fail(text):
    with pytest.raises(ValueError):
        paths.parse_value(text)


def test_empty_case_fails(kit, tmp_path):
    path = tmp_path / "empty.path"
    path.write_text("")
    with pytest.raises(paths.CaseError, match=r"empty.path:1: no clock line"):
        read(path, kit)


def test_folder_without_cases_fails(tmp_path):
    with pytest.raises(paths.CaseError, match="no path cases"):
        paths.case_files(tmp_path)

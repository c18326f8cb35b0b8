"""Path arrivals against an independent simulation."""

import json
import re
import shutil
from pathlib import Path

import pytest

import path_check
from path_check import CheckError, Missing, Timeline

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "path_check"
CI_CASE = ROOT / "tests" / "cases" / "paths" / "ci_path.path"
REPORT = ROOT / "build" / "report" / "paths.json"
MODELS = ROOT / "build" / "models"
CHECKED_CORNERS = ("tt_025C_0v90",)

CI_TEXT = """# dfrtp_4 through clkinv_8, o311ai_2 and dlygate4sd3_1 into dfrtp_4
clock   CLK
launch  FF0  sky130_fd_sc_hd__dfrtp_4       CLK=CLK D=D0 RESET_B=1 Q=N1
stage   U1   sky130_fd_sc_hd__clkinv_8      A=N1 Y=N2
stage   U2   sky130_fd_sc_hd__o311ai_2      A1=N2 A2=0 A3=0 B1=1 C1=1 Y=N3
stage   U3   sky130_fd_sc_hd__dlygate4sd3_1 A=N3 X=N4
capture FF1  sky130_fd_sc_hd__dfrtp_4       CLK=CLK D=N4 RESET_B=1 Q=Q1
net     N3   cap=5f res=20
"""

SHORT_TEXT = """clock CLK
launch  FF0 sky130_fd_sc_hd__dfrtp_4  CLK=CLK D=D0 RESET_B=1 Q=N1
stage   U1  sky130_fd_sc_hd__clkinv_8 A=N1 Y=N2
capture FF1 sky130_fd_sc_hd__dfrtp_4  CLK=CLK D=N2 RESET_B=1 Q=Q1
"""

OURS = {"rise": 1.53e-9, "fall": 1.372e-9}


# Independent simulation of the CI case, on the report of make ci-sample

@pytest.mark.after_run
@pytest.mark.parametrize("corner", CHECKED_CORNERS)
def test_ci_case_matches_product(corner, netlists, tmp_path):
    record, vdd, temperature, slew, model_file = path_check.product_record(REPORT, CI_CASE, corner, MODELS, ROOT)
    product = path_check.product_arrivals(record, REPORT)
    print(f"{CI_CASE.stem} at {corner}: clock slew {slew * 1e9:.6g} ns, models {model_file}", flush=True)

    result = path_check.simulate(CI_CASE, vdd, temperature, slew, netlists, model_file, tmp_path)
    ours = result.arrivals
    print(f"{CI_CASE.stem} at {corner}: rise {ours['rise'] * 1e9:.5g} ns, fall {ours['fall'] * 1e9:.5g} ns, "
          f"{path_check.spread(ours):.2%} apart, {result.runs} runs in {result.seconds:.1f} s", flush=True)
    for edge, mine, theirs, error, agrees in path_check.compare(ours, product):
        print(f"{CI_CASE.stem} at {corner} {edge}: independent {mine * 1e9:.5g} ns, product {theirs * 1e9:.5g} ns, "
              f"{error:.3%} {'within' if agrees else 'past'} {path_check.BOUND:.0%}", flush=True)

    path_check.check_apart(ours)
    path_check.check_agrees(ours, product)


# Case reading

def test_ci_case_parses():
    case = path_check.parse_case(CI_TEXT, "ci.path")
    assert case.clock == "CLK"
    assert [(instance.role, instance.name) for instance in case.instances] == [
        ("launch", "FF0"), ("stage", "U1"), ("stage", "U2"), ("stage", "U3"), ("capture", "FF1")]
    assert case.only("capture").pins == {"CLK": "CLK", "D": "N4", "RESET_B": "1", "Q": "Q1"}
    assert case.instances[2].pins["A2"] == "0" and case.instances[2].line == 5
    assert case.wires == {"N3": {"cap": pytest.approx(5e-15), "res": pytest.approx(20.0)}}
    assert path_check.watched_nets(case) == ["CLK", "N1", "N2", "N3", "N4"]


@pytest.mark.parametrize("text, value", [("5f", 5e-15), ("20", 20.0), ("2.5p", 2.5e-12), ("1k", 1e3),
                                         ("1.5meg", 1.5e6), ("3m", 3e-3), ("1e-15", 1e-15), ("10fF", 1e-14)])
def test_spice_numbers(text, value):
    assert path_check.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "five", "1..2"])
def test_bad_spice_numbers_refused(text):
    with pytest.raises(ValueError, match="is not a SPICE number"):
        path_check.spice_number(text)


@pytest.mark.parametrize("line, message", [
    ("stage U9 sky130_fd_sc_hd__clkinv_8 A Y=N9", "'A' is not PIN=NET"),
    ("net N1 cap=five", "'five' is not a SPICE number"),
    ("net N1 len=5", "'len=5' is not cap=VALUE or res=VALUE"),
    ("wire N1 cap=5f", "unknown line 'wire N1 cap=5f'"),
    ("clock CLK CLK2", "a clock line names one net"),
])
def test_garbled_case_line_names_file_and_line(line, message):
    with pytest.raises(CheckError, match=re.escape(f"bad.path line 5: {message}")):
        path_check.parse_case(SHORT_TEXT + line + "\n", "bad.path")


def test_garbled_case_file_names_file_and_line():
    path = CASES / "case_garbled.path"
    with pytest.raises(CheckError, match=re.escape(f"{path} line 4: 'A' is not PIN=NET")):
        path_check.read_case(path)


def test_missing_case_file_fails():
    path = CASES / "absent.path"
    with pytest.raises(CheckError, match=re.escape(f"{path} is missing")):
        path_check.read_case(path)


def test_two_capture_flops_refused():
    case = path_check.parse_case(SHORT_TEXT + "capture FF2 sky130_fd_sc_hd__dfrtp_4 CLK=CLK D=N2 RESET_B=1 Q=Q2\n",
                                 "two.path")
    with pytest.raises(CheckError, match="two.path: 2 capture flops"):
        case.only("capture")


# Netlists and deck

def test_outputs_follow_supply_pins():
    assert path_check.output_pins(["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]) == ["COUT", "SUM"]
    with pytest.raises(CheckError, match="have no supply pins"):
        path_check.output_pins(["A", "Y"])


def test_missing_subckt_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt other A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(CheckError, match=re.escape(f"{netlist} has no .subckt sky130_fd_sc_hd__clkinv_8")):
        path_check.subckt_ports(netlist, "sky130_fd_sc_hd__clkinv_8")
    with pytest.raises(CheckError, match=re.escape(f"{tmp_path / 'absent.spice'} is missing")):
        path_check.subckt_ports(tmp_path / "absent.spice", "sky130_fd_sc_hd__clkinv_8")


def test_deck_binds_ports_and_wire(netlists, tmp_path):
    case = path_check.parse_case(CI_TEXT, "ci.path")
    text = path_check.deck(case, 0.9, 25, 1e-10, Timeline(2e-9), netlists, tmp_path / "tt.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* path check ci at 0.9 V")
    assert "XU2 n_n2 vgnd vgnd vpwr vpwr vgnd vgnd vpwr vpwr w_n3 sky130_fd_sc_hd__o311ai_2" in lines
    assert "XU3 n_n3 vgnd vgnd vpwr vpwr n_n4 sky130_fd_sc_hd__dlygate4sd3_1" in lines
    assert "XFF0 n_clk n_d0 vpwr vgnd vgnd vpwr vpwr n_n1 sky130_fd_sc_hd__dfrtp_4" in lines
    assert "Rwire_n3 w_n3 n_n3 20" in lines
    assert "Cwire_n3_drive w_n3 0 2.500000e-15" in lines and "Cwire_n3_read n_n3 0 2.500000e-15" in lines
    assert "set num_threads=1" in lines and ".temp 25" in lines
    assert "wrdata waves.txt v(n_clk) v(n_n1) v(n_n2) v(n_n3) v(n_n4)" in lines
    assert any(line.startswith("Vdata n_d0 0 PWL(") for line in lines)


def points_of(text):
    numbers = [float(word) for word in text.split()]
    return numbers[0::2], numbers[1::2]


def test_clock_ramp_has_the_slew_and_lands_on_its_edges():
    slew = 0.03e-9
    ramp = path_check.ramp_length(slew)
    assert ramp == pytest.approx(0.05e-9)
    timeline = Timeline(1e-9)
    times, values = points_of(path_check.pwl(timeline.clock, ramp, 0.9))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    middles = path_check.crossings(times, values, 0.45)
    assert [direction for _, direction in middles] == ["rise", "fall"] * 3
    assert [moment for moment, _ in middles] == pytest.approx([index * 1e-9 for index in range(1, 7)])
    low = path_check.crossings(times, values, 0.2 * 0.9)[0][0]
    high = path_check.crossings(times, values, 0.8 * 0.9)[0][0]
    assert high - low == pytest.approx(slew)
    data = path_check.crossings(*points_of(path_check.pwl(timeline.data, ramp, 0.9)), 0.45)
    assert data == [(pytest.approx(2e-9), "rise"), (pytest.approx(4e-9), "fall")]


# Crossings

def test_crossing_interpolated_between_samples():
    assert path_check.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 0.2, 1.0, 1.0], 0.5) == [(pytest.approx(1.375), "rise")]


def test_rising_and_falling_crossings_told_apart():
    assert path_check.crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5) == [(0.5, "rise"), (1.5, "fall")]
    assert path_check.crossings([0.0, 1.0, 2.0], [1.0, 0.0, 1.0], 0.5) == [(0.5, "fall"), (1.5, "rise")]


def test_no_crossing_gives_none():
    assert path_check.crossings([0.0, 1.0, 2.0], [0.0, 0.4, 0.49], 0.5) == []


# Waveform files

def test_waveform_file_read():
    waves = path_check.read_waves(CASES / "waves_sample.txt")
    assert list(waves) == ["time", "v(n_clk)", "v(n_n4)"]
    assert waves["v(n_n4)"] == [1.8, 1.8, 1.2, 0.4]
    falls = path_check.crossings(waves["time"], waves["v(n_n4)"], 0.9)
    assert falls == [(pytest.approx(2.375e-10), "fall")]


@pytest.mark.parametrize("name, message", [
    ("waves_garbled.txt", "line 4: unreadable values"),
    ("waves_short_row.txt", "line 3: 2 values where 3 are named"),
])
def test_garbled_waveform_names_file_and_line(name, message):
    path = CASES / name
    with pytest.raises(CheckError, match=re.escape(f"{path} {message}")):
        path_check.read_waves(path)


def test_missing_waveform_fails():
    path = CASES / "waves_absent.txt"
    with pytest.raises(CheckError, match=re.escape(f"{path} is missing")):
        path_check.read_waves(path)


def test_empty_waveform_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(n_clk)\n")
    with pytest.raises(CheckError, match=re.escape(f"{path} holds no samples")):
        path_check.read_waves(path)


# Launch windows of a hand-made waveform

GAP = 1e-9
VDD = 1.0


def linear(points, times):
    """Values at times of a piecewise-linear waveform given as (time, value) points."""
    values = []
    for moment in times:
        if moment <= points[0][0]:
            values.append(points[0][1])
            continue
        for (start, low), (end, high) in zip(points, points[1:]):
            if start <= moment <= end:
                values.append(low + (high - low) * (moment - start) / (end - start))
                break
        else:
            values.append(points[-1][1])
    return values


def hand_waves(capture, clock=None):
    """Waves of SHORT_TEXT with N1 following each launch and FF1/D (N2) given as points."""
    timeline = Timeline(GAP)
    times = [index * timeline.step for index in range(round(timeline.stop / timeline.step) + 1)]
    ramp = GAP / 20
    clock = clock or timeline.clock
    clock_points = [(0.0, 0.0)]
    for middle, to in clock:
        clock_points += [(middle - ramp / 2, 1.0 - to), (middle + ramp / 2, float(to))]
    launch = [(0.0, 0.0), (3.2 * GAP, 0.0), (3.3 * GAP, 1.0), (5.2 * GAP, 1.0), (5.3 * GAP, 0.0)]
    waves = {"time": times, "v(n_clk)": linear(clock_points, times), "v(n_n1)": linear(launch, times),
             "v(n_n2)": linear([(moment * GAP, value) for moment, value in capture], times)}
    return path_check.parse_case(SHORT_TEXT, "short.path"), waves, timeline


INVERTED = [(0, 1.0), (3.35, 1.0), (3.45, 0.0), (5.25, 0.0), (5.35, 1.0)]


def test_edges_keyed_by_what_ff1_d_does():
    case, waves, timeline = hand_waves(INVERTED)
    found = path_check.launches(case, waves, VDD, timeline, "hand")
    assert [(launch.launch, launch.edge) for launch in found] == [("rise", "fall"), ("fall", "rise")]
    assert found[0].arrival == pytest.approx(0.4 * GAP, rel=1e-6)
    assert found[1].arrival == pytest.approx(0.3 * GAP, rel=1e-6)
    assert found[0].stages["N1"] == [(pytest.approx(0.25 * GAP, rel=1e-6), "rise")]


def test_missing_crossing_fails():
    case, waves, timeline = hand_waves([(0, 1.0), (7, 1.0)])
    with pytest.raises(Missing, match=r"hand: FF1/D \(N2\) does not cross 0.5 V .* after the launch rise"):
        path_check.launches(case, waves, VDD, timeline, "hand")


def test_glitch_fails():
    capture = [(0, 1.0), (3.35, 1.0), (3.45, 0.0), (3.6, 0.0), (3.7, 1.0), (3.8, 1.0), (3.9, 0.0), (5.25, 0.0),
               (5.35, 1.0)]
    case, waves, timeline = hand_waves(capture)
    with pytest.raises(CheckError, match=r"crosses 3 times after the launch rise \(fall at "):
        path_check.launches(case, waves, VDD, timeline, "hand")


@pytest.mark.parametrize("late, missing", [(0.98, False), (1.02, True)])
def test_crossing_past_half_window_fails(late, missing):
    capture = [(0, 1.0), (3 + late - 0.05, 1.0), (3 + late + 0.05, 0.0), (5.25, 0.0), (5.35, 1.0)]
    case, waves, timeline = hand_waves(capture)
    if not missing:
        assert path_check.launches(case, waves, VDD, timeline, "hand")[0].arrival == pytest.approx(late * GAP)
        return
    with pytest.raises(Missing, match="later than half its window"):
        path_check.launches(case, waves, VDD, timeline, "hand")


@pytest.mark.parametrize("level, missing", [(0.09, False), (0.11, True)])
def test_unsettled_end_fails(level, missing):
    capture = [(0, 1.0), (3.35, 1.0), (3.45, level), (5.25, level), (5.35, 1.0)]
    case, waves, timeline = hand_waves(capture)
    if not missing:
        path_check.launches(case, waves, VDD, timeline, "hand")
        return
    with pytest.raises(Missing, match="after the launch rise, not within 10% of 0 V"):
        path_check.launches(case, waves, VDD, timeline, "hand")


def test_missing_column_fails():
    case, waves, timeline = hand_waves(INVERTED)
    del waves["v(n_n2)"]
    with pytest.raises(CheckError, match=re.escape("hand has no column v(n_n2) for net N2")):
        path_check.launches(case, waves, VDD, timeline, "hand")


def test_clock_edges_counted():
    case, waves, timeline = hand_waves(INVERTED, clock=Timeline(GAP).clock[:4])
    with pytest.raises(CheckError, match="hand: the clock rises 2 times, the deck drives 3"):
        path_check.launches(case, waves, VDD, timeline, "hand")


# Window doubling, with ngspice replaced

def fake_run(monkeypatch, tmp_path, answers):
    """Replace ngspice and the window reading; answers gives, per run, None for a miss or the arrivals."""
    gaps = []

    def run(text, folder):
        return {"time": [0.0, 1.0]}

    def read(case, waves, vdd, timeline, waves_path):
        gaps.append(timeline.gap)
        answer = answers[len(gaps) - 1]
        if answer is None:
            raise Missing(f"{waves_path}: FF1/D does not cross")
        return [path_check.Launch("rise", "rise", answer[0], {}), path_check.Launch("fall", "fall", answer[1], {})]

    monkeypatch.setattr(path_check, "run_ngspice", run)
    monkeypatch.setattr(path_check, "launches", read)
    models = tmp_path / "tt.spice"
    models.write_text("* models\n")
    return gaps, models


def test_window_doubles_until_crossed(monkeypatch, tmp_path, netlists):
    gaps, models = fake_run(monkeypatch, tmp_path, [None, None, (2e-9, 1.8e-9)])
    result = path_check.simulate(CI_CASE, 1.8, 25, 0.03e-9, netlists, models, tmp_path / "work", say=print)
    assert result.arrivals == {"rise": 2e-9, "fall": 1.8e-9}
    assert result.runs == 3
    first = path_check.GAP_RAMPS * path_check.ramp_length(0.03e-9)
    assert gaps == pytest.approx([first, 2 * first, 4 * first])
    assert result.step == pytest.approx(4 * first / path_check.STEPS_PER_GAP)


def test_window_doublings_are_bounded(monkeypatch, tmp_path, netlists):
    gaps, models = fake_run(monkeypatch, tmp_path, [None] * (path_check.MAX_DOUBLINGS + 2))
    with pytest.raises(CheckError, match=f"does not cross after {path_check.MAX_DOUBLINGS} doublings"):
        path_check.simulate(CI_CASE, 1.8, 25, 0.03e-9, netlists, models, tmp_path / "work", say=print)
    assert len(gaps) == path_check.MAX_DOUBLINGS + 1


def test_missing_models_fail(tmp_path, netlists):
    with pytest.raises(CheckError, match=re.escape(f"{tmp_path / 'tt.spice'} is missing")):
        path_check.simulate(CI_CASE, 1.8, 25, 0.03e-9, netlists, tmp_path / "tt.spice", tmp_path, say=print)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="ngspice is not on PATH"):
        path_check.run_ngspice("* empty\n.end\n", tmp_path / "run")


def test_ngspice_error_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    with pytest.raises(CheckError, match=re.escape(f"ngspice failed in {tmp_path / 'run'}")):
        path_check.run_ngspice("* broken\nX1 a b nosuchcell\n.tran 1p 1n\n.end\n", tmp_path / "run")


# Product report

def product_of(name):
    path = CASES / name
    record = path_check.find_record(path_check.read_report(path), "ci_path", "tt_025C_0v90", path)
    return path_check.product_arrivals(record, path)


def test_within_two_percent_agrees():
    rows = path_check.check_agrees(OURS, product_of("paths_within.json"))
    assert [edge for edge, *_ in rows] == ["rise", "fall"]
    assert all(0.019 < error < 0.02 for _, _, _, error, _ in rows)


@pytest.mark.parametrize("name, edge", [("paths_past_rise.json", "rise"), ("paths_past_fall.json", "fall")])
def test_just_past_two_percent_fails(name, edge):
    with pytest.raises(CheckError, match=rf"more than 2%: {edge} .*\(2\.0\d%\)$"):
        path_check.check_agrees(OURS, product_of(name))


def test_swapped_edges_fail():
    with pytest.raises(CheckError, match=r"more than 2%: rise .*; fall "):
        path_check.check_agrees(OURS, product_of("paths_swapped.json"))


@pytest.mark.parametrize("name, message", [
    ("paths_no_fall.json", "has no fall spice_arrival_ns"),
    ("paths_other_corner.json", "has 0 records of case ci_path at tt_025C_0v90"),
    ("paths_garbled.json", "is not readable JSON"),
    ("paths_absent.json", "is missing: run make ci-sample first"),
])
def test_bad_report_fails_naming_file(name, message):
    with pytest.raises(CheckError, match=re.escape(f"{CASES / name}") + ".*" + re.escape(message)):
        product_of(name)


def test_missing_edge_of_ours_fails():
    with pytest.raises(CheckError, match="the fall edge is missing from our arrivals"):
        path_check.compare({"rise": 1e-9}, {"rise": 1e-9, "fall": 1e-9})


@pytest.mark.parametrize("rise, fall, apart", [(1.0, 1.0417, True), (1.0417, 1.0, True), (1.0, 1.0416, False),
                                               (1.0416, 1.0, False)])
def test_rise_and_fall_must_differ(rise, fall, apart):
    found = {"rise": rise * 1e-9, "fall": fall * 1e-9}
    if apart:
        assert path_check.check_apart(found) == pytest.approx(0.0417 / 1.0417)
        return
    with pytest.raises(CheckError, match="not more than 4%, so a swapped edge would pass"):
        path_check.check_apart(found)


def test_record_model_file_must_match(tmp_path):
    ours = tmp_path / "tt.spice"
    ours.write_text("* models\n")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "tt.spice").write_text("* models\n")
    record = {"case": "ci_path", "corner": "tt_025C_0v90", "model_file": "build/tt.spice"}
    path_check.check_models(record, ours, tmp_path, "paths.json")
    (tmp_path / "build" / "tt.spice").write_text("* other models\n")
    with pytest.raises(CheckError, match="differs from"):
        path_check.check_models(record, ours, tmp_path, "paths.json")
    with pytest.raises(CheckError, match="model file .*absent.spice is missing"):
        path_check.check_models(dict(record, model_file="absent.spice"), ours, tmp_path, "paths.json")


@pytest.mark.parametrize("name, values", [("tt_025C_0v90", ("tt", 25, 0.9)), ("ss_n40C_1v28", ("ss", -40, 1.28)),
                                          ("ff_100C_1v95", ("ff", 100, 1.95))])
def test_corner_names(name, values):
    assert path_check.corner_values(name) == values


def test_bad_corner_name_refused():
    with pytest.raises(CheckError, match="tt_25C is not a corner name"):
        path_check.corner_values("tt_25C")


def test_product_record_must_match_the_corner(tmp_path):
    record = {"case": "ci_path", "corner": "tt_025C_0v90", "case_file": "tests/cases/paths/ci_path.path",
              "vdd": 0.9, "temperature": 25, "clock_slew_ns": 0.55, "model_file": "models/tt.spice"}
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "tt.spice").write_text("* models\n")
    case = tmp_path / "tests" / "cases" / "paths" / "ci_path.path"
    report = tmp_path / "paths.json"
    report.write_text(json.dumps({"records": [record]}))
    found = path_check.product_record(report, case, "tt_025C_0v90", tmp_path / "models", tmp_path)
    assert found[1:4] == (0.9, 25, pytest.approx(0.55e-9))
    report.write_text(json.dumps({"records": [dict(record, vdd=0.8)]}))
    with pytest.raises(CheckError, match="has vdd 0.8, the corner's name says 0.9"):
        path_check.product_record(report, case, "tt_025C_0v90", tmp_path / "models", tmp_path)
    report.write_text(json.dumps({"records": [dict(record, case_file="elsewhere.path")]}))
    with pytest.raises(CheckError, match="names case_file 'elsewhere.path'"):
        path_check.product_record(report, case, "tt_025C_0v90", tmp_path / "models", tmp_path)

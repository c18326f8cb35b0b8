"""OpenSTA path timing tests"""

import json
import math
import re
import shutil
from pathlib import Path

import pytest

from oglit import logic, paths, sta
from oglit.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
PATH_CASES = ROOT / "tests" / "cases" / "paths"
STA_CASES = ROOT / "tests" / "cases" / "sta"
LIB_1V80 = ROOT / "lib" / "oglit_tt_025C_1v80.lib"
LIB_0V90 = ROOT / "lib" / "oglit_tt_025C_0v90.lib"
# Paths are timed on internal libraries, which hold every cell that was characterised: the published
# 0.90 V sample leaves dlygate4sd3_1 out and the default run's 0.70 V one also dfrtp_4 (signoff/pending).
# These copies of the internal libraries of the CI sample and of the default run at commit ce7cb2e were
# written by oglit run, as their headers say.
INTERNAL_0V90 = STA_CASES / "oglit_internal_tt_025C_0v90.lib"
LIB_0V70 = STA_CASES / "oglit_internal_tt_025C_0v70.lib"
MUX_LIB = STA_CASES / "mux_when.lib"
CLOCK_SLEW = 0.028
SUM_TOLERANCE = 1e-5


@pytest.fixture(scope="module")
def kit():
    return Kit.open()


def read_case(kit, name, folder=PATH_CASES):
    case = paths.read(folder / f"{name}.path", kit.cell_view)
    print(f"read {case.name}: {len(case.steps)} stages", flush=True)
    return case


def timed(kit, name, library, folder, corner="tt_025C_1v80", slew=CLOCK_SLEW, cases=PATH_CASES):
    case = read_case(kit, name, cases)
    return case, sta.time_case(case, library, folder, corner, slew)


@pytest.fixture(scope="module")
def ci_path(kit, tmp_path_factory):
    return timed(kit, "ci_path", LIB_1V80, tmp_path_factory.mktemp("ci_path"))


def remove_group(text, start, where):
    """Drop the Liberty group that opens at start, through its closing brace."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            print(f"removed {where}: {text[start:opening].strip()}", flush=True)
            return text[:start] + text[position + 1:]
    raise AssertionError(f"{where}: unbalanced group")


def library_without(tmp_path, anchor, group, backwards=False):
    """Copy the 1.80 V sample with the group named group removed next to anchor."""
    text = LIB_1V80.read_text()
    at = text.index(anchor)
    start = text.rindex(group, 0, at) if backwards else text.index(group, at)
    path = tmp_path / LIB_1V80.name
    path.write_text(remove_group(text, start, f"{group} near {anchor!r}"))
    return path


# Writers

def test_verilog_of_ci_path(kit, tmp_path):
    case = read_case(kit, "ci_path")
    text = sta.write_verilog(case, tmp_path / "ci_path.v").read_text()
    print(text)
    assert "module ci_path (CLK, D0);" in text
    assert "  input CLK;" in text and "  input D0;" in text
    for net in ("N1", "N2", "N3", "N4", "Q1"):
        assert f"  wire {net};" in text
    assert "sky130_fd_sc_hd__dfrtp_4 FF0 (.CLK(CLK), .D(D0), .RESET_B(), .Q(N1));" in text
    assert "sky130_fd_sc_hd__clkinv_8 U1 (.A(N1), .Y(N2));" in text
    assert "sky130_fd_sc_hd__o311ai_2 U2 (.A1(N2), .A2(), .A3(), .B1(), .C1(), .Y(N3));" in text
    assert "sky130_fd_sc_hd__dlygate4sd3_1 U3 (.A(N3), .X(N4));" in text
    assert "sky130_fd_sc_hd__dfrtp_4 FF1 (.CLK(CLK), .D(N4), .RESET_B(), .Q(Q1));" in text
    assert text.rstrip().endswith("endmodule")


def test_verilog_refuses_a_keyword(kit, tmp_path):
    case = read_case(kit, "keyword_net", STA_CASES)
    with pytest.raises(sta.StaError, match=r"keyword_net\.path:4: name wire is a Verilog keyword"):
        sta.write_verilog(case, tmp_path / "keyword_net.v")


def test_sdc_of_ci_path(kit, tmp_path):
    case = read_case(kit, "ci_path")
    lines = sta.write_sdc(case, tmp_path / "ci_path.sdc", 2.5, CLOCK_SLEW).read_text().splitlines()
    print("\n".join(lines))
    assert "create_clock -name CLK -period 2.5 [get_ports CLK]" in lines
    assert "set_clock_transition 0.028 [get_clocks CLK]" in lines
    ties = {"FF0/RESET_B": 1, "U2/A2": 0, "U2/A3": 0, "U2/B1": 1, "U2/C1": 1, "FF1/RESET_B": 1}
    for pin, value in ties.items():
        assert f"set_case_analysis {value} [get_pins {pin}]" in lines
        assert f"set_disable_timing [get_pins {pin}]" in lines
    assert len([line for line in lines if line.startswith("set_case_analysis")]) == len(ties)
    assert len([line for line in lines if line.startswith("create_clock")]) == 1


def test_sdc_of_a_late_capture_clock(kit, tmp_path):
    lines = sta.write_sdc(read_case(kit, "hold_short"), tmp_path / "hold_short.sdc", 0.8, CLOCK_SLEW)
    lines = lines.read_text().splitlines()
    assert "set_clock_latency 0.45 [get_pins FF1/CLK]" in lines
    ci_lines = sta.write_sdc(read_case(kit, "ci_path"), tmp_path / "ci_path.sdc", 2.5, CLOCK_SLEW).read_text()
    assert "set_clock_latency" not in ci_lines


@pytest.mark.parametrize("period, slew", [(0.0, 0.028), (2.5, -0.028), (math.nan, 0.028), (2.5, math.inf)])
def test_sdc_refuses_a_bad_number(kit, tmp_path, period, slew):
    case = read_case(kit, "ci_path")
    with pytest.raises(sta.StaError, match="is not a positive number"):
        sta.write_sdc(case, tmp_path / "ci_path.sdc", period, slew)


def spef_nets(text):
    nets, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("*D_NET"):
            current = nets.setdefault(words[1], {"total": float(words[2]), "conn": [], "cap": [], "res": []})
            section = None
        elif line in ("*CONN", "*CAP", "*RES"):
            section = line[1:].lower()
        elif line == "*END":
            current = None
        elif current is not None and words:
            current[section].append(words)
    return nets


def test_spef_of_ci_path(kit, tmp_path):
    case = read_case(kit, "ci_path")
    text = sta.write_spef(case, tmp_path / "ci_path.spef").read_text()
    print(text)
    for line in ("*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", '*DESIGN "ci_path"', "*DELIMITER :"):
        assert line in text.splitlines()
    nets = spef_nets(text)
    wire = case.wires["N3"]
    assert list(nets) == ["N3"]
    net = nets["N3"]
    assert net["total"] == pytest.approx(wire.cap * 1e12, rel=1e-9)
    assert net["conn"] == [["*I", "U2:Y", "O", "*D", "sky130_fd_sc_hd__o311ai_2"],
                           ["*I", "U3:A", "I", "*D", "sky130_fd_sc_hd__dlygate4sd3_1"]]
    assert [(words[1], float(words[2])) for words in net["cap"]] == [
        ("U2:Y", pytest.approx(0.0025, rel=1e-9)), ("U3:A", pytest.approx(0.0025, rel=1e-9))]
    assert [(words[1], words[2], float(words[3])) for words in net["res"]] == [
        ("U2:Y", "U3:A", pytest.approx(20.0, rel=1e-9))]


def test_spef_of_an_unread_wire(kit, tmp_path):
    case = read_case(kit, "unread_wire", STA_CASES)
    net = spef_nets(sta.write_spef(case, tmp_path / "unread_wire.spef").read_text())["N9"]
    assert net["conn"] == [["*I", "U1:SUM", "O", "*D", "sky130_fd_sc_hd__fa_2"]]
    assert [(words[1], float(words[2])) for words in net["cap"]] == [
        ("U1:SUM", pytest.approx(0.002)), ("N9:1", pytest.approx(0.002))]
    assert [(words[1], words[2], float(words[3])) for words in net["res"]] == [("U1:SUM", "N9:1", 30.0)]


def test_no_spef_without_wires(kit, tmp_path):
    case = read_case(kit, "hold_short")
    assert sta.write_spef(case, tmp_path / "hold_short.spef") is None
    assert not (tmp_path / "hold_short.spef").exists()


# Timing in OpenSTA

def test_arrival_is_the_sum_of_stage_delays(ci_path):
    case, result = ci_path
    assert result["case"] == "ci_path" and result["corner"] == "tt_025C_1v80"
    for edge in sta.EDGES:
        for delay in sta.DELAYS:
            path = result["edges"][edge][delay]
            stages = path["stages"]
            total = sum(stage["delay_ns"] + stage["wire_delay_ns"] for stage in stages)
            print(f"{edge} {delay}: arrival {path['arrival_ns']} ns, stages {total:.6f} ns")
            assert path["arrival_ns"] == pytest.approx(total, abs=SUM_TOLERANCE)
            assert [(stage["instance"], stage["from_pin"], stage["to_pin"]) for stage in stages] == [
                ("FF0", "CLK", "Q"), ("U1", "A", "Y"), ("U2", "A1", "Y"), ("U3", "A", "X")]
            assert stages[0]["input_slew_ns"] == pytest.approx(CLOCK_SLEW)
            for before, after in zip(stages, stages[1:]):
                assert after["input_slew_ns"] == pytest.approx(before["slew_ns"], abs=2e-6)
            assert all(stage["delay_ns"] > 0 and stage["slew_ns"] > 0 and stage["load_pf"] > 0 for stage in stages)

            # The wire on N3 adds its capacitance to the load of U2 and a delay after it
            assert stages[2]["wire_delay_ns"] > 0
            assert stages[2]["load_pf"] > case.wires["N3"].cap * 1e12
            assert [stage["when"] for stage in stages] == [None, None, "!A2&!A3&B1&C1", None]
            margin = path["required_ns"] - path["arrival_ns"]
            assert path["slack_ns"] == pytest.approx(margin if delay == "max" else -margin, abs=2e-6)


def test_files_of_a_timed_case(ci_path):
    _, result = ci_path
    files = result["files"]
    for key in ("verilog", "sdc", "spef", "sdf", "text"):
        assert Path(files[key]).is_file(), key
    for edge in sta.EDGES:
        for delay in sta.DELAYS:
            check = json.loads(Path(files["json"][edge][delay]).read_text())["checks"][0]
            assert check["endpoint"] == "FF1/D" and check["path_type"] == delay
    text = Path(files["text"]).read_text()
    assert "^ FF1/D" in text and "v FF1/D" in text
    json.dumps(result)


def test_period_is_a_quarter_above_the_setup_requirement(ci_path):
    _, result = ci_path
    edges = result["edges"]
    requirement = max(edges[edge]["max"]["arrival_ns"] + edges[edge]["max"]["setup_ns"] for edge in sta.EDGES)
    print(f"setup requirement {requirement} ns, period {result['period_ns']} ns")
    assert result["setup_requirement_ns"] == pytest.approx(requirement, abs=1e-6)
    assert result["period_ns"] == pytest.approx(1.25 * result["setup_requirement_ns"], rel=1e-12)
    sdc = Path(result["files"]["sdc"]).read_text()
    period = float(re.search(r"-period (\S+)", sdc).group(1))
    assert period == pytest.approx(result["period_ns"], rel=1e-8)
    worst = min(edges[edge]["max"]["slack_ns"] for edge in sta.EDGES)
    assert worst == pytest.approx(0.25 * requirement, abs=1e-5)


@pytest.mark.parametrize("name, inverting", [("ci_path", 2), ("inverter_chain", 3)])
def test_edge_at_the_capture_flop(kit, tmp_path, name, inverting):
    case, result = timed(kit, name, LIB_1V80, tmp_path)
    assert sum(step.sense == logic.NEGATIVE for step in case.steps) == inverting
    for edge in sta.EDGES:
        for delay in sta.DELAYS:
            path = result["edges"][edge][delay]
            launch = path["stages"][0]["to_edge"]
            print(f"{name}: {edge} at FF1/D ({delay}) from a {launch} at FF0/Q")
            assert launch == path["launch_edge"]
            assert case.edge_at_capture(launch) == edge
            flipped = {"rise": "fall", "fall": "rise"}[edge]
            assert launch == (edge if inverting % 2 == 0 else flipped)
            assert [stage["to_edge"] for stage in path["stages"][1:]] == case.edges(launch)


def test_latency_moves_both_slacks_and_not_the_period(kit, tmp_path):
    case = read_case(kit, "hold_short")
    late = sta.time_case(case, LIB_1V80, tmp_path / "late", "tt_025C_1v80", CLOCK_SLEW)
    case.latency = 0.0
    early = sta.time_case(case, LIB_1V80, tmp_path / "early", "tt_025C_1v80", CLOCK_SLEW)
    assert late["latency_ns"] == pytest.approx(0.45) and early["latency_ns"] == 0.0
    assert late["period_ns"] == pytest.approx(early["period_ns"], rel=1e-9)
    for edge in sta.EDGES:
        setup = late["edges"][edge]["max"]["slack_ns"] - early["edges"][edge]["max"]["slack_ns"]
        hold = late["edges"][edge]["min"]["slack_ns"] - early["edges"][edge]["min"]["slack_ns"]
        print(f"{edge}: setup slack {setup:+.6f} ns, hold slack {hold:+.6f} ns with the latency")
        assert setup == pytest.approx(0.45, abs=2e-6) and hold == pytest.approx(-0.45, abs=2e-6)


def test_hold_critical_case_has_little_hold_slack(kit, tmp_path):
    _, result = timed(kit, "hold_short", LIB_1V80, tmp_path)
    shares = {edge: result["edges"][edge]["min"]["slack_ns"] / result["edges"][edge]["min"]["arrival_ns"]
              for edge in sta.EDGES}
    print(f"hold slack over path delay at 1.80 V: {shares}")
    assert 0 < min(shares.values()) < 0.2


def test_ci_path_at_0v90(kit, tmp_path):
    slew = sta.smallest_index_slew(LIB_0V90)
    assert sta.smallest_index_slew(INTERNAL_0V90) == slew
    case, result = timed(kit, "ci_path", INTERNAL_0V90, tmp_path, "tt_025C_0v90", slew)
    assert result["clock_slew_ns"] == slew
    rise, fall = (result["edges"][edge]["max"]["arrival_ns"] for edge in sta.EDGES)
    print(f"tt_025C_0v90: rise {rise} ns, fall {fall} ns, clock slew {slew} ns")
    assert rise > 0 and fall > 0


def test_smallest_index_slew():
    assert sta.smallest_index_slew(LIB_1V80) == pytest.approx(0.028)
    assert sta.smallest_index_slew(LIB_0V90) == pytest.approx(0.54577125)
    with pytest.raises(sta.StaError, match="no delay table with an index_1"):
        sta.smallest_index_slew(MUX_LIB)


# Failures

def test_liberty_warning_fails(kit, tmp_path):
    copy = tmp_path / LIB_1V80.name
    text = LIB_1V80.read_text()
    assert 'capacitive_load_unit (1, "pf")' in text
    copy.write_text(text.replace('capacitive_load_unit (1, "pf")', 'capacitive_load_unit (1, "xf")'))
    case = read_case(kit, "ci_path")
    with pytest.raises(sta.StaError, match=r"Warning \d+: .*capacitive_load_units are not ff or pf") as caught:
        sta.time_case(case, copy, tmp_path / "out", "tt_025C_1v80", CLOCK_SLEW)
    print(caught.value)
    assert "OpenSTA timing ci_path at tt_025C_1v80" in str(caught.value)


def broken_tcl(tmp_path, monkeypatch, tail):
    folder = tmp_path / "tcl"
    folder.mkdir()
    shutil.copy(sta.TCL_DIR / "sdf_readback.tcl", folder)
    (folder / "path_checks.tcl").write_text((sta.TCL_DIR / "path_checks.tcl").read_text() + tail)
    monkeypatch.setattr(sta, "TCL_DIR", folder)


def test_missing_json_report_fails(kit, tmp_path, monkeypatch):
    broken_tcl(tmp_path, monkeypatch, 'file delete "$::env(OGLIT_JSON).fall.max.json"\n')
    case = read_case(kit, "ci_path")
    with pytest.raises(sta.StaError, match=r"ci_path\.fall\.max\.json: OpenSTA wrote no JSON report"):
        sta.time_case(case, LIB_1V80, tmp_path / "out", "tt_025C_1v80", CLOCK_SLEW)


def test_garbled_json_report_fails(kit, tmp_path, monkeypatch):
    tail = ('set stream [open "$::env(OGLIT_JSON).rise.max.json" w]\n'
            'puts $stream "\\{\\"checks\\": \\[\\{\\"endpoint\\": "\n'
            'close $stream\n')
    broken_tcl(tmp_path, monkeypatch, tail)
    case = read_case(kit, "ci_path")
    with pytest.raises(sta.StaError, match=r"ci_path\.rise\.max\.json: not a JSON report"):
        sta.time_case(case, LIB_1V80, tmp_path / "out", "tt_025C_1v80", CLOCK_SLEW)


@pytest.mark.parametrize("name, problem", [
    ("garbled.json", "not a JSON report"),
    ("no_checks.json", "no path to FF1/D"),
    ("no_slew.json", "garbled check"),
    ("no_slack.json", r"garbled check \(KeyError: 'slack'\)"),
    ("garbled_slack.json", "garbled check .*slack is '5.3e-10 \\(MET\\)', not a number"),
    ("absent.json", "OpenSTA wrote no JSON report"),
])
def test_json_report_reader_refuses(name, problem):
    with pytest.raises(sta.StaError, match=f"{re.escape(name)}: {problem}"):
        sta.read_json_report(STA_CASES / name, "FF1/D", "max")


def test_json_report_of_another_endpoint_fails(ci_path):
    _, result = ci_path
    with pytest.raises(sta.StaError, match="not a max path to FF0/D"):
        sta.read_json_report(result["files"]["json"]["rise"]["max"], "FF0/D", "max")
    with pytest.raises(sta.StaError, match="not a min path to FF1/D"):
        sta.read_json_report(result["files"]["json"]["rise"]["max"], "FF1/D", "min")


def test_text_report_without_a_path_fails():
    lines = ["Startpoint: FF0", "No paths found."]
    with pytest.raises(sta.StaError, match="no path found"):
        sta.parse_check(lines, "report")


def test_text_report_with_an_unknown_line_fails(ci_path):
    _, result = ci_path
    lines = sta.split_sections(Path(result["files"]["text"]).read_text(), "report")["checks rise max"]
    assert sta.parse_check(lines, "report")[1]["type"] == "max"
    at = next(index for index, line in enumerate(lines) if "data arrival time" in line)
    changed = lines[:at] + ["   0.100000    1.630550   clock uncertainty"] + lines[at:]
    with pytest.raises(sta.StaError, match="unparsed line .*clock uncertainty"):
        sta.parse_check(changed, "report")
    with pytest.raises(sta.StaError, match="FF1/CLK.* has 1 numbers"):
        sta.parse_check(lines[:at] + lines[at + 1:], "report")
    with pytest.raises(sta.StaError, match="no slack line"):
        sta.parse_check([line for line in lines if "slack" not in line], "report")


def test_json_must_agree_with_the_text(ci_path):
    _, result = ci_path
    check = sta.read_json_report(result["files"]["json"]["rise"]["max"], "FF1/D", "max")
    sections = sta.split_sections(Path(result["files"]["text"]).read_text(), "report")
    points, found = sta.parse_check(sections["checks rise max"], "report")
    sta.compare_json(check, points, found, "report")

    # Move the arrival just inside and just past the JSON's rounding
    arrival = found["arrival"]
    for factor, fails in ((1 + 0.9e-3, False), (1 + 1.2e-3, True), (1 - 1.2e-3, True)):
        changed = dict(check, data_arrival_time=arrival * factor * 1e-9)
        if fails:
            with pytest.raises(sta.StaError, match="data arrival time"):
                sta.compare_json(changed, points, found, "report")
        else:
            sta.compare_json(changed, points, found, "report")


def test_sdf_readback_warning_fails(kit, ci_path, tmp_path):
    case, result = ci_path
    sdf = Path(result["files"]["sdf"]).read_text()
    assert "(INSTANCE U1)" in sdf
    bad = tmp_path / "ci_path.sdf"
    bad.write_text(sdf.replace("(INSTANCE U1)", "(INSTANCE U9)"))
    with pytest.raises(sta.StaError, match="Warning") as caught:
        sta.read_back_sdf(case, LIB_1V80, result["files"]["verilog"], bad, tmp_path / "sdf.log", "reading back")
    print(caught.value)
    assert "U9" in str(caught.value)


def test_missing_sta_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    case = read_case(kit, "ci_path")
    with pytest.raises(sta.StaError, match="sta is not on PATH"):
        sta.time_case(case, LIB_1V80, tmp_path / "out", "tt_025C_1v80", CLOCK_SLEW)


# Figures the path needs

def test_not_timed_without_the_inverter_arc(kit, tmp_path):
    library = library_without(tmp_path, 'cell ("sky130_fd_sc_hd__clkinv_8")', "timing () {")
    case = read_case(kit, "ci_path")
    with pytest.raises(sta.NotTimed, match=r"sky130_fd_sc_hd__clkinv_8 A->Y \(U1\): no timing arc") as caught:
        sta.time_case(case, library, tmp_path / "out", "tt_025C_1v80", CLOCK_SLEW)
    print(caught.value)
    assert caught.value.missing == [
        {"instance": "U1", "cell": "sky130_fd_sc_hd__clkinv_8", "arc": "A->Y", "figure": "timing arc"}]
    assert caught.value.figure == "sky130_fd_sc_hd__clkinv_8 A->Y timing arc"
    assert not (tmp_path / "out").exists()


def test_not_timed_without_a_table_of_the_when_arc(kit, tmp_path):
    library = library_without(tmp_path, 'when : "!A2&!A3&B1&C1";', "cell_fall (")
    case = read_case(kit, "ci_path")
    with pytest.raises(sta.NotTimed, match=r"o311ai_2 A1->Y when !A2&!A3&B1&C1 \(U2\): no cell_fall"):
        sta.time_case(case, library, tmp_path / "out", "tt_025C_1v80", CLOCK_SLEW)


def test_not_timed_without_setup(kit, tmp_path):
    library = library_without(tmp_path, 'timing_type : "setup_rising";', "timing () {", backwards=True)
    case = read_case(kit, "ci_path")
    with pytest.raises(sta.NotTimed, match=r"dfrtp_4 CLK->D \(FF1\): no setup_rising"):
        sta.time_case(case, library, tmp_path / "out", "tt_025C_1v80", CLOCK_SLEW)


def test_not_timed_without_the_cell(kit, tmp_path):
    case = read_case(kit, "example")
    with pytest.raises(sta.NotTimed, match=r"sky130_fd_sc_hd__mux4_1 A0->X \(U3\): no cell") as caught:
        sta.time_case(case, LIB_1V80, tmp_path / "out", "tt_025C_1v80", CLOCK_SLEW)
    assert [row["instance"] for row in caught.value.missing] == ["U3"]


# Arcs with when conditions

def test_when_arc_times_the_stage(kit, tmp_path):
    case, result = timed(kit, "mux_when", MUX_LIB, tmp_path, "made_up", 0.03, STA_CASES)
    for edge, delay_ns, slews in (("rise", 0.2, (0.4, 0.1)), ("fall", 0.25, (0.42, 0.12))):
        for delay, slew in zip(sta.DELAYS, slews):
            stage = result["edges"][edge][delay]["stages"][1]
            print(f"{edge} {delay}: {stage['delay_ns']} ns, slew {stage['slew_ns']} ns, when {stage['when']}")
            assert stage["when"] == "!S0&!S1&!A1"
            assert stage["delay_ns"] == pytest.approx(delay_ns)

            # OpenSTA 3.1.0 takes the slew from every arc between the pins, the default's included
            assert stage["slew_ns"] == pytest.approx(slew)


def test_default_arc_when_no_condition_holds(kit, tmp_path):
    case, result = timed(kit, "mux_default", MUX_LIB, tmp_path, "made_up", 0.03, STA_CASES)
    for edge, delay_ns in (("rise", 0.5), ("fall", 0.55)):
        for delay in sta.DELAYS:
            stage = result["edges"][edge][delay]["stages"][1]
            assert stage["when"] is None
            assert stage["delay_ns"] == pytest.approx(delay_ns)


@pytest.mark.parametrize("name", sorted(path.stem for path in PATH_CASES.glob("*.path")))
def test_every_case_times_at_0v70(kit, tmp_path, name):
    case, result = timed(kit, name, LIB_0V70, tmp_path, "tt_025C_0v70", sta.smallest_index_slew(LIB_0V70))
    for edge in sta.EDGES:
        path = result["edges"][edge]["max"]
        total = sum(stage["delay_ns"] + stage["wire_delay_ns"] for stage in path["stages"])
        assert path["arrival_ns"] == pytest.approx(total, rel=1e-6)
    if name == "example":
        assert result["edges"]["rise"]["max"]["stages"][3]["when"] == "!S0&!S1"


def test_unread_wire_times(kit, tmp_path):
    case, result = timed(kit, "unread_wire", LIB_0V70, tmp_path, "tt_025C_0v70", 1.0, STA_CASES)
    assert result["files"]["spef"] is not None
    assert result["edges"]["rise"]["max"]["stages"][1]["when"] == "B&!CIN"


def test_condition_values():
    sides = {"S0": 0, "S1": 0, "A1": 0}
    assert sta.condition_value("!S0&!S1", sides, "A0", "test") == 1
    assert sta.condition_value("S0&!S1", sides, "A0", "test") == 0
    assert sta.condition_value("A0&!S1", sides, "A0", "test") is None
    with pytest.raises(sta.StaError, match="names B"):
        sta.condition_value("B&!S1", sides, "A0", "test")


class Timing(dict):
    """A stand-in for a liberty-parser timing group."""

    def __getitem__(self, key):
        return self.get(key)


def test_enabled_arcs_follow_the_case_analysis():
    default, held, dropped, open_ = (Timing(), Timing(when="!S0&!S1"), Timing(when="S0&!S1"), Timing(when="A0&!S1"))
    sides = {"S0": 0, "S1": 0}
    assert sta.enabled_arcs([default, held, dropped], sides, "A0", "test") == [held]
    assert sta.enabled_arcs([held, default], sides, "A0", "test") == [held]
    assert sta.enabled_arcs([default, dropped], sides, "A0", "test") == [default]
    assert sta.enabled_arcs([dropped, default], sides, "A0", "test") == [default]
    assert sta.enabled_arcs([open_, default], sides, "A0", "test") == [open_, default]
    assert sta.enabled_arcs([dropped], sides, "A0", "test") == []


@pytest.mark.parametrize("rise, fall", [(1.0, 0.9), (0.9, 1.0)])
def test_setup_requirement_takes_the_later_edge(rise, fall):
    edges = {"rise": {"max": {"arrival_ns": rise, "setup_ns": 0.1}},
             "fall": {"max": {"arrival_ns": fall, "setup_ns": 0.1}}}
    assert sta.setup_requirement(edges) == pytest.approx(1.1)


def test_setup_requirement_counts_the_setup_time():
    edges = {"rise": {"max": {"arrival_ns": 1.0, "setup_ns": 0.05}},
             "fall": {"max": {"arrival_ns": 0.98, "setup_ns": 0.1}}}
    assert sta.setup_requirement(edges) == pytest.approx(1.08)


def arc_blocks(delay_ns):
    return [{"title": "A -> Y combinational", "condition": None, "disabled": None,
             "arcs": [{"from": "rise", "to": "fall", "min": delay_ns, "max": delay_ns, "disabled": False}]}]


def test_arc_delay_must_match_the_path():
    stage = {"from_edge": "rise", "to_edge": "fall", "delay_ns": 0.060285, "arrival_ns": 0.5}
    limit = sta.TEXT_TOLERANCE + sta.FLOAT_TOLERANCE * 0.5
    assert sta.chosen_arc(arc_blocks(0.060285 + 0.9 * limit), [None], stage, "max", "test") is None
    with pytest.raises(sta.StaError, match="no kept arc rise -> fall"):
        sta.chosen_arc(arc_blocks(0.060285 + 1.1 * limit), [None], stage, "max", "test")
    with pytest.raises(sta.StaError, match="no kept arc rise -> fall"):
        sta.chosen_arc(arc_blocks(0.060285 - 1.1 * limit), [None], stage, "max", "test")


def test_arc_kept_against_the_library_check():
    stage = {"from_edge": "rise", "to_edge": "fall", "delay_ns": 0.1, "arrival_ns": 0.5}
    blocks = arc_blocks(0.1)
    blocks[0]["condition"] = "(!A2*!A3)*B1"
    assert sta.chosen_arc(blocks, ["!A2&!A3&B1"], stage, "max", "test") == "!A2&!A3&B1"
    with pytest.raises(sta.StaError, match="the library check expected"):
        sta.chosen_arc(blocks, [None], stage, "max", "test")

"""STA against SPICE arrivals."""

import json

import pytest

from oglit import compare


def stage(instance, from_pin, to_pin, edge, delay, slew, cell="sky130_fd_sc_hd__clkinv_8"):
    return {"instance": instance, "cell": cell, "from_pin": from_pin, "to_pin": to_pin, "to_edge": edge,
            "edge": edge, "delay_ns": delay, "slew_ns": slew}


def record(sta_rise=1.0, spice_rise=1.0, sta_fall=2.0, spice_fall=2.0, corner="tt_025C_1v80"):
    """A timed record of a one-inverter path."""
    def sta_edge(arrival, edge, launch):
        stages = [stage("FF0", "CLK", "Q", launch, arrival * 0.6, 0.05, "sky130_fd_sc_hd__dfrtp_4"),
                  stage("U1", "A", "Y", edge, arrival * 0.4, 0.04)]
        return {"max": {"arrival_ns": arrival, "stages": stages}, "min": {"arrival_ns": arrival, "stages": stages}}

    def spice_edge(arrival, edge, launch):
        return {"launch_edge": launch, "arrival_ns": arrival,
                "stages": [stage("FF0", "CLK", "Q", launch, arrival * 0.6, 0.05, "sky130_fd_sc_hd__dfrtp_4"),
                           stage("U1", "A", "Y", edge, arrival * 0.4, 0.04)]}

    return {"case": "hold_short", "corner": corner, "vdd": 1.8, "status": compare.NOT_TIMED,
            "sta": {"edges": {"rise": sta_edge(sta_rise, "rise", "fall"), "fall": sta_edge(sta_fall, "fall", "rise")}},
            "spice": {"edges": {"rise": spice_edge(spice_rise, "rise", "fall"),
                                "fall": spice_edge(spice_fall, "fall", "rise")}}}


def slacks(case, sta=None, spice=None, delay=None):
    """Give a record STA and SPICE slack, {(kind, edge): ns}, 0.3 ns everywhere not given."""
    sta, spice, delay = sta or {}, spice or {}, delay or {}
    edges = {}
    for edge in compare.EDGES:
        for kind in compare.KINDS:
            report = case["sta"]["edges"][edge][compare.STA_DELAY[kind]]
            report["slack_ns"] = sta.get((kind, edge), 0.3)
            value = spice.get((kind, edge), 0.3)
            edges.setdefault(edge, {})[kind] = value if isinstance(value, dict) else {
                "slack_ns": value, "path_delay_ns": delay.get(edge, 1.0), "width_ns": 0.01, "trials": 9}
    case["spice_slack"] = {"period_ns": 1.5, "latency_ns": 0.0, "edges": edges}
    return case


def timed(sta=None, spice=None, delay=None, case="hold_short", corner="tt_025C_1v80"):
    done = compare.compare_slack(compare.compare(slacks(record(corner=corner), sta, spice, delay)))
    done["case"] = case
    return done


@pytest.mark.parametrize("sta,met", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_bound_just_inside_and_past(sta, met):
    entry = compare.judge(sta, 1.0)
    print(sta, entry)
    assert entry["met"] is met


def test_error_is_relative_to_spice_with_its_sign():
    # Hand value: STA 1.1 ns against SPICE 1.0 ns is +10%, and against 2.2 ns it is -50%
    assert compare.judge(1.1, 1.0)["error"] == pytest.approx(0.10)
    assert compare.judge(1.1, 2.2)["error"] == pytest.approx(-0.50)


@pytest.mark.parametrize("reference", [0.0, -1.0, float("nan"), None])
def test_bad_reference_fails(reference):
    with pytest.raises(compare.CompareError):
        compare.relative_error(1.0, reference)


def test_worst_edge_in_both_orders():
    small, large = {"error": 0.02}, {"error": -0.05}
    assert compare.worst_edge({"rise": small, "fall": large}) == "fall"
    assert compare.worst_edge({"fall": large, "rise": small}) == "fall"
    assert compare.worst_edge({"rise": large, "fall": small}) == "rise"
    assert compare.worst_edge({"fall": small, "rise": large}) == "rise"
    with pytest.raises(compare.CompareError):
        compare.worst_edge({})


def test_compare_fills_the_edges():
    done = compare.compare_slack(compare.compare(slacks(record(sta_rise=1.05, spice_rise=1.0, sta_fall=1.6,
                                                               spice_fall=2.0))))
    assert done["status"] == compare.TIMED
    assert done["edges"]["rise"]["error"] == pytest.approx(0.05) and done["edges"]["rise"]["met"]
    assert done["edges"]["fall"]["error"] == pytest.approx(-0.2) and not done["edges"]["fall"]["met"]
    assert done["worst_edge"] == "fall"
    assert [miss[1] for miss in compare.misses([done])] == ["fall"]
    rows = compare.unmet_rows([done])
    assert [row["key"] for row in rows] == ["path:hold_short/tt_025C_1v80/fall"]
    assert rows[0]["value"] == "-20.00%"
    assert "hold_short fall arrival -20.00%" in compare.corner_misses([done])["tt_025C_1v80"]


def test_swapped_stage_edge_fails():
    case = record()
    case["spice"]["edges"]["rise"]["stages"][1]["edge"] = "fall"
    with pytest.raises(compare.CompareError, match="U1/Y is rise in STA and fall in SPICE"):
        compare.compare(case)


def test_missing_stage_fails():
    case = record()
    del case["spice"]["edges"]["fall"]["stages"][1]
    with pytest.raises(compare.CompareError, match="STA has 2 stages and SPICE 1"):
        compare.compare(case)


def test_missing_edge_fails():
    case = record()
    del case["spice"]["edges"]["fall"]
    with pytest.raises(compare.CompareError, match="no fall edge at the capture flop in SPICE"):
        compare.compare(case)


def test_not_timed_is_a_miss():
    case = record()
    case.update(status=compare.NOT_TIMED, reason="sky130_fd_sc_hd__clkinv_8 A->Y has no cell_rise",
                figure="sky130_fd_sc_hd__clkinv_8 A->Y cell_rise")
    rows = compare.unmet_rows([case])
    assert rows[0]["key"] == "path:hold_short/tt_025C_1v80/not-timed"
    assert rows[0]["figure"] == "sky130_fd_sc_hd__clkinv_8 A->Y cell_rise"
    assert compare.csv_rows([case])[0]["status"].startswith("not timed: ")


def test_csv_has_the_arrival_every_stage_and_the_slacks(tmp_path):
    done = compare.compare_slack(compare.compare(slacks(record(sta_rise=1.05, spice_rise=1.0),
                                                        sta={("setup", "rise"): 0.35})))
    path = compare.write_csv([done], tmp_path / "paths.csv")
    lines = path.read_text().splitlines()
    print("\n".join(lines))
    assert lines[0].split(",") == compare.CSV_HEADER
    assert len(lines) == 1 + 2 * 5 + 2
    assert "hold_short,tt_025C_1v80,1.80,rise,fall,arrival,CLK->D,1.05,1,+5.00" in lines[1]
    assert lines[2] == "hold_short,tt_025C_1v80,1.80,rise,fall,setup slack,CLK->D,,1,,,,,0.35,0.3,+5.00,10,met"
    assert lines[-2].startswith("all cases,tt_025C_1v80,1.80,,,worst setup slack,\"STA hold_short fall, SPICE ")


def test_report_reader_fails_on_bad_files(tmp_path):
    with pytest.raises(compare.CompareError, match="no path report"):
        compare.read(tmp_path / "paths.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"records": [')
    with pytest.raises(compare.CompareError, match="not JSON"):
        compare.read(garbled)
    empty = tmp_path / "empty.json"
    empty.write_text("{}")
    with pytest.raises(compare.CompareError, match="no records list"):
        compare.read(empty)
    lacking = tmp_path / "lacking.json"
    done = timed()
    del done["edges"]["rise"]
    lacking.write_text(json.dumps({"records": [done]}))
    with pytest.raises(compare.CompareError, match="lacks an edge"):
        compare.read(lacking)
    done = timed()
    del done["slack"]["fall"]["hold"]
    lacking.write_text(json.dumps({"records": [done]}))
    with pytest.raises(compare.CompareError, match=r"record 1 \(hold_short at tt_025C_1v80\) lacks a slack"):
        compare.read(lacking)


def test_report_of_another_run_file_fails(tmp_path):
    path = tmp_path / "paths.json"
    path.write_text(json.dumps({"runfile": "runs/ci.toml", "records": []}))
    with pytest.raises(compare.CompareError, match="not runs/default.toml"):
        compare.read(path, "runs/default.toml")


def test_histogram_per_corner(tmp_path):
    records = [timed(corner=corner) for corner in ("tt_025C_1v80", "tt_025C_0v90")]
    images = compare.histograms(records, tmp_path)
    assert [image.name for image in images] == ["path_error_tt_025C_1v80.png", "slack_error_tt_025C_1v80.png",
                                                "path_error_tt_025C_0v90.png", "slack_error_tt_025C_0v90.png",
                                                "slack_error.png"]
    assert all(image.read_bytes().startswith(b"\x89PNG") for image in images)


# Slack

@pytest.mark.parametrize("sta,met", [(0.399, True), (0.401, False), (0.201, True), (0.199, False)])
def test_slack_bound_just_inside_and_past(sta, met):
    entry = compare.judge_slack(sta, 0.3, 1.0)
    assert entry["met"] is met
    assert entry["error"] == pytest.approx(sta - 0.3)


def test_slack_error_is_divided_by_the_path_delay_not_the_slack():
    entry = compare.judge_slack(0.33, 0.30, 2.0)
    assert entry["error"] == pytest.approx(0.015)
    assert compare.judge_slack(0.30, 0.33, 2.0)["error"] == pytest.approx(-0.015)


@pytest.mark.parametrize("sta,spice,delay,words", [(0.3, 0.3, 0.0, "path delay 0.0 is not a positive time"),
                                                   (0.3, float("nan"), 1.0, "SPICE slack nan is not a finite"),
                                                   (None, 0.3, 1.0, "STA slack None is not a finite")])
def test_bad_slack_figures_fail(sta, spice, delay, words):
    with pytest.raises(compare.CompareError, match=words):
        compare.judge_slack(sta, spice, delay)


def test_slack_of_each_edge_and_kind():
    done = timed(sta={("setup", "rise"): 0.45, ("hold", "fall"): 0.1}, spice={("hold", "fall"): 0.25},
                 delay={"rise": 1.0, "fall": 2.0})
    assert done["slack"]["rise"]["setup"]["error"] == pytest.approx(0.15)
    assert not done["slack"]["rise"]["setup"]["met"]
    assert done["slack"]["fall"]["hold"]["error"] == pytest.approx(-0.075)
    assert done["slack"]["fall"]["hold"]["met"]
    assert [miss[1] for miss in compare.misses([done])] == [("setup", "rise")]
    keys = [row["key"] for row in compare.unmet_rows([done])]
    assert keys[0] == "path:hold_short/tt_025C_1v80/setup-slack-rise"
    assert "hold_short setup slack rise +15.00% of the path delay" in compare.corner_misses([done])["tt_025C_1v80"]


def test_setup_comes_from_the_max_report_and_hold_from_the_min():
    case = slacks(record())
    case["sta"]["edges"]["rise"]["max"]["slack_ns"] = 0.31
    case["sta"]["edges"]["rise"]["min"]["slack_ns"] = 0.29
    done = compare.compare_slack(compare.compare(case))
    assert done["slack"]["rise"]["setup"]["sta_ns"] == 0.31
    assert done["slack"]["rise"]["hold"]["sta_ns"] == 0.29


def test_search_that_failed_is_a_miss_not_a_figure():
    done = timed(spice={("hold", "rise"): {"error": "the trial fails at the bracket's high end"}})
    assert done["slack"]["rise"]["hold"] == {"reason": "the trial fails at the bracket's high end"}
    assert ("hold", "rise") in [miss[1] for miss in compare.misses([done])]
    assert "hold_short hold slack rise not found" in compare.corner_misses([done])["tt_025C_1v80"]
    rows = {row["key"]: row for row in compare.unmet_rows([done])}
    assert rows["path:hold_short/tt_025C_1v80/hold-slack-rise"]["error"].startswith("not found: the trial fails")
    assert rows["path:tt_025C_1v80/least-hold-slack"]["error"].startswith("not found: hold_short hold rise")


@pytest.mark.parametrize("spice, words", [({"slack_ns": float("nan"), "path_delay_ns": 1.0, "width_ns": 0.01,
                                             "trials": 8}, "SPICE slack nan is not a finite time"),
                                           ({"path_delay_ns": 1.0, "width_ns": 0.01, "trials": 8},
                                            "no slack_ns to compare")])
def test_garbled_search_result_is_a_miss_not_a_crash(spice, words):
    done = timed(spice={("setup", "fall"): spice})
    assert done["slack"]["fall"]["setup"]["reason"] == f"hold_short at tt_025C_1v80, setup fall: {words}"
    assert ("setup", "fall") in [miss[1] for miss in compare.misses([done])]
    assert done["slack"]["rise"]["setup"]["met"]


def test_no_search_at_all_is_a_miss():
    case = compare.compare(record())
    case["spice_slack"] = {"error": "SPICE rise arrival nan ns is not a positive time"}
    done = compare.compare_slack(case)
    assert all(entry == {"reason": "SPICE rise arrival nan ns is not a positive time"}
               for _, _, entry in compare.slack_entries(done))
    assert len(compare.misses([done])) == 4


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smallest_picks_the_least_in_both_orders(order):
    pairs = [("first", "rise", {"sta_ns": 0.2}), ("second", "fall", {"sta_ns": 0.5})]
    ordered = [pairs[index] for index in order]
    assert compare.smallest(ordered, "sta_ns")[0] == "first"
    with pytest.raises(compare.CompareError, match="no slack to pick"):
        compare.smallest([], "sta_ns")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_and_least_slack_of_a_corner_in_both_orders(order):
    # STA's worst setup is the short case, SPICE's the long one, whose path delay divides the error
    short = timed(case="short", sta={("setup", "rise"): 0.20, ("hold", "fall"): 0.05},
                  spice={("setup", "rise"): 0.26, ("hold", "fall"): 0.08}, delay={"rise": 0.5, "fall": 0.4})
    long = timed(case="long", sta={("setup", "fall"): 0.22, ("hold", "rise"): 0.9},
                 spice={("setup", "fall"): 0.24, ("hold", "rise"): 0.9}, delay={"rise": 2.0, "fall": 2.0})
    records = [[short, long][index] for index in order]
    figures = compare.corner_slacks(records)["tt_025C_1v80"]
    setup, hold = figures["setup"], figures["hold"]
    assert (setup["sta_case"], setup["sta_edge"], setup["sta_ns"]) == ("short", "rise", 0.20)
    assert (setup["spice_case"], setup["spice_edge"], setup["spice_ns"]) == ("long", "fall", 0.24)
    assert setup["error"] == pytest.approx((0.20 - 0.24) / 2.0)
    assert (hold["sta_case"], hold["spice_case"], hold["sta_ns"], hold["spice_ns"]) == ("short", "short", 0.05, 0.08)
    assert hold["error"] == pytest.approx((0.05 - 0.08) / 0.4)
    assert setup["met"] and hold["met"]


def test_corner_slack_past_the_bound_is_a_miss():
    records = [timed(case="short", sta={("hold", "rise"): 0.05}, spice={("hold", "rise"): 0.1},
                     delay={"rise": 0.4}),
               timed(case="long", sta={("hold", "rise"): 0.9}, delay={"rise": 2.0})]
    found = compare.corner_misses_of_slack(records)
    assert [(corner, kind) for corner, kind, _ in found] == [("tt_025C_1v80", "hold")]
    assert found[0][2]["error"] == pytest.approx(-0.125)
    rows = [row for row in compare.unmet_rows(records) if row["path"] == "all cases"]
    assert [row["key"] for row in rows] == ["path:tt_025C_1v80/least-hold-slack"]
    assert "least hold slack -12.50% of the path delay" in compare.corner_misses(records)["tt_025C_1v80"]


def test_corner_with_a_case_not_timed_has_no_worst_slack():
    lost = record()
    lost.update(status=compare.NOT_TIMED, reason="no cell_rise")
    figures = compare.corner_slacks([timed(), lost])["tt_025C_1v80"]
    assert figures["setup"] == {"reason": "hold_short not timed"}
    assert len(compare.corner_misses_of_slack([timed(), lost])) == 2


def test_tables_hold_the_slacks():
    lines = compare.tables([timed(sta={("setup", "rise"): 0.45})], "a test run")
    text = "\n".join(lines)
    print(text)
    assert "| hold_short | rise | 0.45 | 0.3 | +15.00% (missed) | 0.3 | 0.3 | +0.00% |" in text
    assert "| worst setup slack | 0.3 | hold_short fall | 0.3 | hold_short rise | +0.00% |" in text

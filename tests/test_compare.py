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
    done = compare.compare(record(sta_rise=1.05, spice_rise=1.0, sta_fall=1.6, spice_fall=2.0))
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


def test_csv_has_the_arrival_and_every_stage(tmp_path):
    done = compare.compare(record(sta_rise=1.05, spice_rise=1.0))
    path = compare.write_csv([done], tmp_path / "paths.csv")
    lines = path.read_text().splitlines()
    print("\n".join(lines))
    assert lines[0].split(",") == compare.CSV_HEADER
    assert len(lines) == 1 + 2 * 3
    assert "hold_short,tt_025C_1v80,1.80,rise,fall,arrival,CLK->D,1.05,1,+5.00" in lines[1]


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
    done = compare.compare(record())
    del done["edges"]["rise"]
    lacking.write_text(json.dumps({"records": [done]}))
    with pytest.raises(compare.CompareError, match="lacks an edge"):
        compare.read(lacking)


def test_report_of_another_run_file_fails(tmp_path):
    path = tmp_path / "paths.json"
    path.write_text(json.dumps({"runfile": "runs/ci.toml", "records": []}))
    with pytest.raises(compare.CompareError, match="not runs/default.toml"):
        compare.read(path, "runs/default.toml")


def test_histogram_per_corner(tmp_path):
    records = [compare.compare(record(corner=corner)) for corner in ("tt_025C_1v80", "tt_025C_0v90")]
    images = compare.histograms(records, tmp_path)
    assert [image.name for image in images] == ["path_error_tt_025C_1v80.png", "path_error_tt_025C_0v90.png"]
    assert all(image.read_bytes().startswith(b"\x89PNG") for image in images)

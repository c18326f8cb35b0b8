"""Path deck tests."""

import math
import re
from pathlib import Path

import pytest

from oglit import measure, pathsim, paths, pool
from oglit.pathsim import PathError, PathGlitch, PathLimit

CASES = Path(__file__).resolve().parent / "cases"
PATH_CASES = CASES / "paths"
OWN_CASES = CASES / "pathsim"
CORNER = "tt_025C_1v80"
CLOCK_SLEW_NS = 0.028


@pytest.fixture(scope="module")
def setup(corner_setup):
    return corner_setup(CORNER)


def read_case(setup, path):
    return paths.read(path, setup.kit.cell_view)


def deck_of(setup, path, arrival_ns=0.6):
    job = pathsim.path_job(setup, read_case(setup, path), CLOCK_SLEW_NS, arrival_ns)
    return job, job.builder(job.params)


def element(text, name):
    found = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name}: {len(found)} lines"
    return found[0].split()


# Rendered deck

def test_ci_path_deck_holds_every_instance_in_port_order(setup):
    job, deck = deck_of(setup, PATH_CASES / "ci_path.path")
    case = job.params["case"]
    expected = {
        "xff0": "clk d0 vpwr vgnd vnb vpb vpwr n1 sky130_fd_sc_hd__dfrtp_4",
        "xu1": "n1 vgnd vnb vpb vpwr n2 sky130_fd_sc_hd__clkinv_8",
        "xu2": "n2 vgnd vgnd vpwr vpwr vgnd vnb vpb vpwr n3 sky130_fd_sc_hd__o311ai_2",
        "xu3": "n3_far vgnd vnb vpb vpwr n4 sky130_fd_sc_hd__dlygate4sd3_1",
        "xff1": "clk n4 vpwr vgnd vnb vpb vpwr q1 sky130_fd_sc_hd__dfrtp_4",
    }
    for instance in case.instances:
        line = element(deck.text, f"x{instance.name.lower()}")
        print(" ".join(line))
        assert " ".join(line[1:]) == expected[line[0]]
        ports = setup.ports(instance.cell)
        assert len(line) == len(ports) + 2

    # Ties and the reset: A2, A3 low and B1, C1 high on U2; RESET_B high on both flops
    u2 = dict(zip(setup.ports("sky130_fd_sc_hd__o311ai_2"), element(deck.text, "xu2")[1:]))
    assert (u2["A2"], u2["A3"], u2["B1"], u2["C1"]) == ("vgnd", "vgnd", "vpwr", "vpwr")
    for flop in ("xff0", "xff1"):
        pins = dict(zip(setup.ports("sky130_fd_sc_hd__dfrtp_4"), element(deck.text, flop)[1:]))
        assert pins["RESET_B"] == "vpwr"


def test_ci_path_deck_holds_the_wire_as_a_pi(setup):
    _, deck = deck_of(setup, PATH_CASES / "ci_path.path")
    assert element(deck.text, "Rwire_n3") == ["Rwire_n3", "n3", "n3_far", "20"]
    near, far = element(deck.text, "Cwire_n3_near"), element(deck.text, "Cwire_n3_far")
    print(near, far)
    assert near[1:3] == ["n3", "0"] and far[1:3] == ["n3_far", "0"]
    assert float(near[3]) == pytest.approx(2.5e-15) and float(far[3]) == pytest.approx(2.5e-15)


def test_ci_path_deck_includes_each_netlist_once_and_the_models(setup):
    _, deck = deck_of(setup, PATH_CASES / "ci_path.path")
    includes = [line for line in deck.text.splitlines() if line.startswith(".include")]
    print("\n".join(includes))
    assert includes[0] == f'.include "{setup.models}"'
    cells = ["dfrtp_4", "clkinv_8", "o311ai_2", "dlygate4sd3_1"]
    assert includes[1:] == [f'.include "{setup.netlist(f"sky130_fd_sc_hd__{cell}")}"' for cell in cells]
    assert deck.text.startswith("* OGLIT path ci_path at tt_025C_1v80")
    assert ".temp 25\n" in deck.text and "set num_threads=1" in deck.text


def test_wire_forms_and_an_unbound_output(setup):
    _, deck = deck_of(setup, OWN_CASES / "wire_forms.path")

    # Both values on the launch flop's Q, so U1 reads the far end
    assert element(deck.text, "Rwire_n1")[1:] == ["n1", "n1_far", "40"]
    assert element(deck.text, "xu1")[1] == "n1_far"

    # Capacitance only: both halves on the one node and no resistor
    assert "Rwire_n2" not in deck.text
    assert element(deck.text, "Cwire_n2_near")[1] == element(deck.text, "Cwire_n2_far")[1] == "n2"

    # Resistance only: no capacitor
    assert element(deck.text, "Rwire_n3")[1:] == ["n3", "n3_far", "30"]
    assert "Cwire_n3" not in deck.text

    ports = dict(zip(setup.ports("sky130_fd_sc_hd__fa_2"), element(deck.text, "xu1")[1:]))
    print(ports)
    assert ports["COUT"] == "u1_cout_open" and ports["SUM"] == "n2"


def test_clock_and_data_sources_follow_the_toggle(setup):
    job, deck = deck_of(setup, PATH_CASES / "hold_short.path")
    times = pathsim.timeline(job.params)
    ramp = pathsim.ramp_time(job.params["clock_slew"], setup.thresholds, "rise")
    print(f"clock edges {times.edges}, ramp {ramp:.4g} s")

    # The ramp's 20% to 80% time is the clock slew
    lower, upper = setup.thresholds["lower_rise"], setup.thresholds["upper_rise"]
    assert (upper - lower) * ramp / setup.thresholds["derate"] == pytest.approx(CLOCK_SLEW_NS * 1e-9)

    # Three clock edges; D0 rises before the second and falls before the third
    def pwl(name):
        card = element(deck.text, name)
        numbers = [float(value) for value in " ".join(card[3:]).strip("PWL()").split()]
        return list(zip(numbers[::2], numbers[1::2]))

    vdd = setup.vdd
    clock, data = pwl("Vclock"), pwl("Vdata")
    rises = [start for (start, low), (_, high) in zip(clock, clock[1:]) if low == 0 and high == vdd]
    assert len(rises) == 3
    data_rise = [start for (start, low), (_, high) in zip(data, data[1:]) if low == 0 and high == vdd]
    data_fall = [start for (start, high), (_, low) in zip(data, data[1:]) if high == vdd and low == 0]
    assert len(data_rise) == 1 and len(data_fall) == 1
    assert rises[0] < data_rise[0] < rises[1] < data_fall[0] < rises[2]


def test_late_capture_clock_is_the_clock_delayed_by_the_latency(setup):
    job, deck = deck_of(setup, PATH_CASES / "hold_short.path")
    assert job.params["case"].latency == pytest.approx(450e-12)

    def points(name):
        card = element(deck.text, name)
        numbers = [float(value) for value in " ".join(card[3:]).strip("PWL()").split()]
        return list(zip(numbers[::2], numbers[1::2]))

    clock, late = points("Vclock"), points("Vcapture")
    print(f"clock {clock[:3]}, capture clock {late[:3]}")
    assert element(deck.text, "Vcapture")[1] == "ff1_clock"
    assert element(deck.text, "xff1")[1] == "ff1_clock" and element(deck.text, "xff0")[1] == "clk"
    assert len(late) == len(clock)
    for (time, volts), (later, level) in zip(clock[1:], late[1:]):
        assert later == pytest.approx(time + 450e-12, abs=1e-15) and level == volts


def test_no_latency_keeps_both_flops_on_the_clock(setup):
    _, deck = deck_of(setup, PATH_CASES / "ci_path.path")
    assert "Vcapture" not in deck.text and "ff1_clock" not in deck.text


# Edges at the capture flop

@pytest.mark.parametrize("name, at_capture", [("ci_path", "rise"), ("inverter_chain", "fall")])
def test_edge_at_the_capture_flop(setup, name, at_capture):
    job, deck = deck_of(setup, PATH_CASES / f"{name}.path")
    case = job.params["case"]
    plan = pathsim.plan_of(case, pathsim.nodes_of(case))
    capture = plan.points[plan.capture]
    print(f"{name}: FF1/D on node {capture.node} gives a {capture.edge} for a rising launch")
    assert capture.edge == at_capture == case.edge_at_capture("rise")

    # The slew crossings of the capture node name that edge in window 1 and the other in window 2
    first = measure.EDGE[at_capture]
    second = measure.EDGE[pathsim.flip(at_capture)]
    assert re.search(rf"\.measure tran a1_{plan.capture} WHEN v\({capture.node}\)=\S+ {first}=1 ", deck.text)
    assert re.search(rf"\.measure tran a2_{plan.capture} WHEN v\({capture.node}\)=\S+ {second}=1 ", deck.text)


# Refused cases and requests

@pytest.mark.parametrize("name, line, message", [
    ("net_case_clash", 4, "net n1 would be SPICE node n1, which is already net N1"),
    ("net_supply_name", 4, "net VGND would be SPICE node vgnd, which is already a supply node"),
    ("instance_case_clash", 5, "instance u1 would be SPICE element xu1, which is already instance U1"),
    ("far_node_clash", 7, "the reading end of wire N2 would be SPICE node n2_far, which is already net N2_far"),
    ("capture_clock_clash", 5, "the clock pin of FF1 would be SPICE node ff1_clock, which is already net FF1_clock"),
])
def test_names_that_short_in_spice_are_refused(setup, name, line, message):
    path = OWN_CASES / f"{name}.path"
    with pytest.raises(PathError) as error:
        deck_of(setup, path)
    print(error.value)
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert message in str(error.value)


@pytest.mark.parametrize("slew, arrival", [(0.0, 0.6), (-0.028, 0.6), (0.028, 0.0), (0.028, math.nan),
                                           (0.028, math.inf), (0.028, "0.6")])
def test_bad_slew_or_arrival_is_refused(setup, slew, arrival):
    case = read_case(setup, PATH_CASES / "hold_short.path")
    with pytest.raises(PathError, match="is not a positive number"):
        pathsim.path_job(setup, case, slew, arrival)


def test_port_that_is_neither_pin_nor_supply_is_refused(setup):
    job, _ = deck_of(setup, PATH_CASES / "hold_short.path")
    ports = dict(job.params["ports"])
    ports["sky130_fd_sc_hd__clkinv_8"] = ports["sky130_fd_sc_hd__clkinv_8"] + ["EXTRA"]
    with pytest.raises(PathError, match="hold_short.path:4: port EXTRA of sky130_fd_sc_hd__clkinv_8"):
        pathsim.path_deck(dict(job.params, ports=ports))


def test_points_limit(setup):
    # The transient is 7 clock ramps and 9 arrivals long, and past 2,000 points its step is a tenth of a ramp
    ramp = pathsim.ramp_time(CLOCK_SLEW_NS * 1e-9, setup.thresholds, "rise")
    limit = (pathsim.POINTS_LIMIT - 7 / pathsim.STEP_SHARE) * pathsim.STEP_SHARE * ramp / 9 * 1e9
    case = read_case(setup, PATH_CASES / "hold_short.path")
    job = pathsim.path_job(setup, case, CLOCK_SLEW_NS, limit * (1 - 1e-6))
    times = pathsim.timeline(job.params)
    print(f"arrival {limit:.6g} ns: {times.stop / times.step:.1f} points")
    assert times.stop / times.step <= pathsim.POINTS_LIMIT
    with pytest.raises(PathLimit, match="more than the limit of 100000"):
        pathsim.path_job(setup, case, CLOCK_SLEW_NS, limit * (1 + 1e-6))


# The deck's check, on made-up measurements

def clean_values(params):
    """Measurements of a path that switches once in each window and settles on its rails."""
    case, vdd = params["case"], params["vdd"]
    plan = pathsim.plan_of(case, pathsim.nodes_of(case))
    times = pathsim.timeline(params)
    values = {}
    for window in (1, 2):
        start = times.edges[window]
        values[f"c{window}"] = start
        for number, _ in enumerate(plan.points):
            crossing = start + (number + 1) * 1e-10
            values.update({f"m{window}_{number}": crossing, f"n{window}_{number}": crossing,
                           f"a{window}_{number}": crossing - 1e-11, f"b{window}_{number}": crossing + 1e-11})
    for window in (0, 1, 2):
        for number, point in enumerate(plan.points):
            values[f"v{window}_{number}"] = pathsim.expected_level(point, window) * vdd
    return plan, times, values


def test_check_takes_a_clean_path(setup):
    job, _ = deck_of(setup, PATH_CASES / "ci_path.path")
    _, _, values = clean_values(job.params)
    pathsim.check_path(job.params, values)


@pytest.mark.parametrize("share, passes", [(0.1 - 1e-9, True), (0.1 + 1e-9, False)])
@pytest.mark.parametrize("window", [0, 1, 2])
def test_check_settle_limit(setup, window, share, passes):
    job, _ = deck_of(setup, PATH_CASES / "ci_path.path")
    plan, _, values = clean_values(job.params)
    vdd = job.params["vdd"]
    rail = pathsim.expected_level(plan.points[plan.capture], window)
    values[f"v{window}_{plan.capture}"] = (rail + (share if rail == 0 else -share)) * vdd
    if passes:
        pathsim.check_path(job.params, values)
        return
    with pytest.raises(measure.MeasureError, match=f"node n4 is at .* not within 10% of"):
        pathsim.check_path(job.params, values)


@pytest.mark.parametrize("steps, passes", [(1 - 1e-6, True), (1 + 1e-6, False), (-1 - 1e-6, False)])
def test_check_glitch_limit(setup, steps, passes):
    job, _ = deck_of(setup, PATH_CASES / "ci_path.path")
    plan, times, values = clean_values(job.params)
    values["n2_1"] = values["m2_1"] + steps * times.step
    if passes:
        pathsim.check_path(job.params, values)
        return
    with pytest.raises(PathGlitch, match="node n2 crosses mid-rail more than once on the launch fall"):
        pathsim.check_path(job.params, values)


def test_figures_chain_the_stages(setup):
    job, _ = deck_of(setup, PATH_CASES / "ci_path.path")
    _, _, values = clean_values(job.params)
    values.update({"_window": job.params["window"], "_doublings": 0, "_deck": "made-up.sp"})
    result = pathsim.figures(job.params, values)
    for edge, entry in result["edges"].items():
        stages = entry["stages"]
        print(edge, [(stage["instance"], stage["edge"], round(stage["delay_ns"], 6)) for stage in stages])
        assert [stage["instance"] for stage in stages] == ["FF0", "U1", "U2", "U3"]
        total = sum(stage["delay_ns"] + (stage["wire"]["delay_ns"] if stage["wire"] else 0) for stage in stages)
        assert total == pytest.approx(entry["arrival_ns"], abs=1e-9)
    assert result["edges"]["rise"]["launch_edge"] == "rise"
    assert [stage["edge"] for stage in result["edges"]["fall"]["stages"]] == ["fall", "rise", "fall", "fall"]
    assert result["edges"]["rise"]["stages"][2]["wire"]["net"] == "N3"


def test_result_of_another_job_is_refused(setup):
    job, _ = deck_of(setup, PATH_CASES / "ci_path.path")
    other = read_case(setup, PATH_CASES / "hold_short.path")
    _, _, values = clean_values(job.params)
    values.update({"_window": job.params["window"], "_doublings": 0, "_deck": "made-up.sp"})
    with pytest.raises(PathError, match="the job is ci_path at tt_025C_1v80, not hold_short at tt_025C_1v80"):
        pathsim.path_result(setup, other, job, values)
    assert pathsim.path_result(setup, job.params["case"], job, values)["case"] == "ci_path"


# Ramp chain inputs

def test_ramp_chain_needs_every_reading_pin(setup):
    job, _ = deck_of(setup, PATH_CASES / "hold_short.path")
    _, _, values = clean_values(job.params)
    values.update({"_window": job.params["window"], "_doublings": 0, "_deck": "made-up.sp"})
    result = pathsim.figures(job.params, values)
    with pytest.raises(PathError, match=r"hold_short.path:5: no capacitance of sky130_fd_sc_hd__dfrtp_4/D"):
        pathsim.ramp_chain(setup, job.params["case"], CLOCK_SLEW_NS, result, {})
    with pytest.raises(PathError, match="for a clock slew of 0.028 ns, not 0.044 ns"):
        pathsim.ramp_chain(setup, job.params["case"], 0.044, result, {})


# ngspice at 1.80 V

# Each delay is a difference of two crossing times that the arrival shares, so the sum telescopes
# to the arrival up to float rounding; 1 fs is ten times finer than the 6 digits ngspice prints
SUM_TOLERANCE_NS = 1e-6


def test_hold_short_arrivals(setup):
    case = read_case(setup, PATH_CASES / "hold_short.path")
    result = pathsim.time_case(setup, case, CLOCK_SLEW_NS, 0.6)
    print(f"window {result['window_ns']:.4g} ns, {result['doublings']} doublings, deck {result['deck']}")
    assert set(result["edges"]) == {"rise", "fall"}
    assert result["edges"]["fall"]["launch_edge"] == "rise"
    for edge, entry in result["edges"].items():
        stages = entry["stages"]
        total = sum(stage["delay_ns"] for stage in stages)
        print(f"FF1/D {edge}: arrival {entry['arrival_ns']:.5f} ns, stages " +
              ", ".join(f"{stage['instance']} {stage['delay_ns']:.5f}" for stage in stages))
        assert entry["arrival_ns"] > 0
        assert [stage["instance"] for stage in stages] == ["FF0", "U1"]
        assert all(stage["delay_ns"] > 0 and stage["slew_ns"] > 0 for stage in stages)
        assert abs(total - entry["arrival_ns"]) <= SUM_TOLERANCE_NS
    assert Path(result["deck"]).is_file()


def test_short_window_finishes_after_a_doubling(setup):
    case = read_case(setup, PATH_CASES / "hold_short.path")
    start = pathsim.window_for(setup, CLOCK_SLEW_NS, 0.15) * 1e9
    result = pathsim.time_case(setup, case, CLOCK_SLEW_NS, 0.15)
    print(f"window {start:.4g} ns grew to {result['window_ns']:.4g} ns in {result['doublings']} doublings")
    assert 1 <= result["doublings"] <= pool.DOUBLINGS
    assert result["window_ns"] == pytest.approx(start * 2 ** result["doublings"])
    assert {entry["launch_edge"] for entry in result["edges"].values()} == {"rise", "fall"}


def test_missing_measurement_fails_naming_the_deck(setup):
    # A 5 ps clock and a 1 fs arrival give a window that stays far below the arrival after every doubling
    case = read_case(setup, PATH_CASES / "hold_short.path")
    with pytest.raises(PathError) as error:
        pathsim.time_case(setup, case, 0.005, 1e-6)
    message = str(error.value)
    print(message)
    found = re.search(r"deck (\S+\.sp) \(log (\S+)\)", message)
    assert found and Path(found.group(1)).is_file() and Path(found.group(2)).is_file()
    assert "measurement failed" in message and f"after {pool.DOUBLINGS} window doublings" in message


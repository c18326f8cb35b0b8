"""Job pool and deck cache checks."""

import io
import math
import os
import shutil
import string
import subprocess
import sys
import types
from pathlib import Path

import pytest

from oglit import characterise, pool
from oglit.pool import Deck, DeckError, Job

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FAULT = Path(__file__).resolve().parent / "faults" / "cache_key_supply.patch"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
SUPPLY_SAYS = "cache key ignores the supply"
RC_SECONDS = 1e-9
RC_WINDOW = 5e-9


def rc_text(vdd, level=0.5, stop=RC_WINDOW):
    template = string.Template((CASES / "pool_rc.sp").read_text())
    return template.substitute(vdd=f"{vdd:.6g}", level=f"{level:.6g}", stop=f"{stop:.6g}")


def rc_deck(params):
    """Job builder of the RC deck; params may hold vdd, level and window."""
    window = params.get("window", RC_WINDOW)
    if "attempts" in params:
        params["attempts"].append(window)
    text = rc_text(params["vdd"], params.get("level", 0.5), window)
    return Deck("RC charge", text, ["tcross"], window)


def garbled_deck(params):
    return Deck("garbled RC", (CASES / "pool_garbled.sp").read_text(), ["tcross"])


def expected_crossing(vdd, level=0.5):
    return RC_SECONDS * math.log(vdd / (vdd - level))


def cache_results(build):
    return sorted(Path(build).glob("cache/*/*.json"))


def count_run_folders(monkeypatch):
    """Count the run folders that pool makes from now on."""
    made = []
    real = pool.tempfile.mkdtemp

    def mkdtemp(*args, **kwargs):
        made.append(real(*args, **kwargs))
        return made[-1]

    monkeypatch.setattr(pool, "tempfile", types.SimpleNamespace(mkdtemp=mkdtemp))
    return made


# Cache

def test_cache_key_follows_supply(tmp_path):
    print("pool module:", pool.__file__, flush=True)

    # Run one deck at two supplies through one cache
    delays = {}
    for vdd in (1.8, 0.9):
        values = pool.run_deck(Deck("RC charge", rc_text(vdd), ["tcross"]), tmp_path)
        delays[vdd] = values["tcross"]
        print(f"{vdd:.2f} V: crossing of 0.5 V at {delays[vdd] * 1e12:.2f} ps", flush=True)
    assert delays[1.8] != delays[0.9], (f"the 1.80 V and 0.90 V decks gave one delay ({delays[1.8]:.6g} s), "
                                        f"so the {SUPPLY_SAYS}")

    # Compare with the RC charging time
    for vdd, delay in delays.items():
        assert delay == pytest.approx(expected_crossing(vdd), rel=0.01)


def test_second_run_is_a_cache_hit(tmp_path, monkeypatch):
    made = count_run_folders(monkeypatch)
    deck = Deck("RC charge", rc_text(1.8), ["tcross"])
    first = pool.run_deck(deck, tmp_path)
    print(f"first run: {len(made)} run folder, result {first['tcross']:.6g} s", flush=True)
    assert len(made) == 1

    # Run the same deck again, which must make no run folder
    second = pool.run_deck(deck, tmp_path)
    print(f"second run: {len(made)} run folder in all, result {second['tcross']:.6g} s", flush=True)
    assert len(made) == 1
    assert "_cached" not in first and second.pop("_cached") is True
    assert second == first
    assert len(cache_results(tmp_path)) == 1


def test_included_model_changes_key(tmp_path):
    model = tmp_path / "model.spice"
    model.write_text(".model dmodel D(is=1e-14)\n")
    text = f'* include test\n.include "{model}"\nD1 a 0 dmodel\n.end\n'
    before = pool.cache_key(text)

    # Edit the model and key the same deck text again
    model.write_text(".model dmodel D(is=2e-14)\n")
    after = pool.cache_key(text)
    print(f"key before {before[:16]}, after the model edit {after[:16]}", flush=True)
    assert before != after


def test_missing_include_fails(tmp_path):
    text = f'* include test\n.include "{tmp_path / "absent.spice"}"\n.end\n'
    with pytest.raises(DeckError, match="absent.spice"):
        pool.cache_key(text)


def test_ngspice_version_changes_key(monkeypatch):
    text = rc_text(1.8)
    keys = []
    for version in ("ngspice-45", "ngspice-44"):
        monkeypatch.setattr(pool, "ngspice_version", lambda: version)
        keys.append(pool.cache_key(text))
        print(f"{version}: key {keys[-1][:16]}", flush=True)
    assert keys[0] != keys[1]


# Planted fault

def test_cache_key_fault_is_caught(tmp_path):
    # Copy the package and plant the fault
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "oglit", tree / "oglit", ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)], cwd=tree,
                             capture_output=True, text=True)
    print(patched.stdout, flush=True)
    assert patched.returncode == 0, f"{FAULT} does not apply: {patched.stdout}{patched.stderr}"
    assert "deliberate test bug" in FAULT.read_text().splitlines()[0].lower()

    # Run the supply check against the patched copy only
    environment = dict(os.environ, PYTHONPATH=str(tree))
    command = [sys.executable, "-m", "pytest", f"{Path(__file__).resolve()}::test_cache_key_follows_supply"]
    print("running", " ".join(command), "in", tree, flush=True)
    done = subprocess.run(command, cwd=tree, env=environment, capture_output=True, text=True)
    print(done.stdout[-3000:], flush=True)
    assert str(tree / "oglit" / "pool.py") in done.stdout, "the check did not import the patched copy"
    assert done.returncode == 1, f"the check passed with the patch (exit {done.returncode})"
    assert SUPPLY_SAYS in done.stdout


# Failed runs

def test_garbled_deck_names_deck_and_log(tmp_path):
    deck = garbled_deck({})
    with pytest.raises(DeckError) as caught:
        pool.run_deck(deck, tmp_path)
    message = str(caught.value)
    print(message, flush=True)
    assert "not a valid capacitor instance line" in message

    # Check that the run folder and its log are kept, and nothing is cached
    folders = list(tmp_path.glob("runs/worker*/*"))
    assert len(folders) == 1
    assert str(folders[0] / "deck.sp") in message
    assert str(folders[0] / "ngspice.log") in message
    assert (folders[0] / "ngspice.log").is_file()
    assert not cache_results(tmp_path)


def test_missing_crossing_stops_after_doublings(tmp_path):
    attempts = []
    params = {"vdd": 1.8, "level": 2.5, "window": RC_WINDOW, "attempts": attempts}
    with pytest.raises(DeckError) as caught:
        pool.run_job(Job(rc_deck, params), tmp_path)
    print(f"{len(attempts)} attempts at windows {', '.join(f'{w * 1e9:g} ns' for w in attempts)}", flush=True)
    print(caught.value, flush=True)
    assert len(attempts) == pool.DOUBLINGS + 1 == 4
    assert attempts == [RC_WINDOW * 2 ** count for count in range(4)]
    assert f"after {pool.DOUBLINGS} window doublings" in str(caught.value)
    assert "tcross" in str(caught.value)
    assert not cache_results(tmp_path)


def test_crossing_found_at_last_doubling(tmp_path):
    # Start at 0.15 ns, so only the third doubling (1.2 ns) reaches the 0.81 ns crossing
    attempts = []
    params = {"vdd": 0.9, "window": 0.15e-9, "attempts": attempts}
    values = pool.run_job(Job(rc_deck, params), tmp_path)
    print(f"crossing at {values['tcross'] * 1e12:.1f} ps after {values['_doublings']} doublings", flush=True)
    assert values["_doublings"] == pool.DOUBLINGS
    assert len(attempts) == 4
    assert values["tcross"] == pytest.approx(expected_crossing(0.9), rel=0.01)


def test_crossing_past_last_doubling_fails(tmp_path):
    # Start at 0.075 ns, so even the third doubling (0.6 ns) ends before the crossing
    attempts = []
    params = {"vdd": 0.9, "window": 0.075e-9, "attempts": attempts}
    with pytest.raises(DeckError, match="after 3 window doublings") as caught:
        pool.run_job(Job(rc_deck, params), tmp_path)
    print(caught.value, flush=True)
    assert len(attempts) == 4
    assert not cache_results(tmp_path)


def clkinv_params(setup, window):
    plan = characterise.plans_for(setup, CLKINV)[0]
    return characterise.arc_params(setup, CLKINV, plan.output, plan.arc, plan.assignments[0], 0.138, 56.88,
                                   window)


def test_short_window_doubles_once(corner_setup, tmp_path):
    # Measure the response time with a generous window
    sizing = corner_setup("tt_025C_1v80", tmp_path / "sizing")
    params = clkinv_params(sizing, 4e-9)
    values = pool.run_job(Job(characterise.arc_deck, params), sizing.build)
    response = characterise.response_time(dict(params, window=values["_window"]), values)
    print(f"clkinv_8 response {response * 1e12:.1f} ps at a {values['_window'] * 1e9:g} ns window", flush=True)

    # Start at 1.6 response times, so the first half window ends before the output settles
    short = 1.6 * response
    setup = corner_setup("tt_025C_1v80", tmp_path / "short")
    result = pool.run_job(Job(characterise.arc_deck, clkinv_params(setup, short)), setup.build)
    print(f"started at {short * 1e12:.1f} ps: {result['_doublings']} doublings, d1 {result['d1']:.6g} s, "
          f"d2 {result['d2']:.6g} s", flush=True)
    assert result["_doublings"] == 1
    assert result["_window"] == pytest.approx(2 * short, rel=1e-12)

    # Compare with a fresh run that starts at the doubled window
    reference_setup = corner_setup("tt_025C_1v80", tmp_path / "doubled")
    reference = pool.run_job(Job(characterise.arc_deck, clkinv_params(reference_setup, 2 * short)),
                             reference_setup.build)
    print(f"started at {2 * short * 1e12:.1f} ps: d1 {reference['d1']:.6g} s, d2 {reference['d2']:.6g} s",
          flush=True)
    assert reference["_doublings"] == 0
    for name in ("d1", "d2", "s1", "s2"):
        assert result[name] == reference[name]


# Pool

@pytest.mark.parametrize("workers", [1, 2])
def test_run_jobs_keeps_order_and_failures(tmp_path, workers):
    jobs = [Job(rc_deck, {"vdd": 1.8}, "1.80 V"), Job(garbled_deck, {}, "garbled"),
            Job(rc_deck, {"vdd": 0.9}, "0.90 V")]
    results = pool.run_jobs(jobs, tmp_path, workers=workers)

    # Show each result in job order
    for job, result in zip(jobs, results):
        shown = result if isinstance(result, Exception) else f"{result['tcross']:.6g} s"
        print(f"{workers} workers, {job.label}: {shown}", flush=True)

    # Expect the error in the garbled job's place and values around it
    assert len(results) == 3
    assert isinstance(results[1], DeckError)
    assert "not a valid capacitor instance line" in str(results[1])
    assert results[0]["tcross"] == pytest.approx(expected_crossing(1.8), rel=0.01)
    assert results[2]["tcross"] == pytest.approx(expected_crossing(0.9), rel=0.01)


# Progress lines

@pytest.mark.parametrize("planned, lines", [(3, 1), (9, 1), (10, 10), (11, 10), (25, 10), (1, 1)])
def test_progress_prints_each_tenth_once(planned, lines):
    out = io.StringIO()
    progress = pool.Progress("tt_025C_1v80 tables", planned, out=out)
    for number in range(planned):
        progress.add(DeckError("boom") if number == 0 else {"d1": 1.0, "_cached": number % 2 == 1})
    printed = out.getvalue().splitlines()
    print("\n".join(printed))
    assert printed[0] == f"[oglit] tt_025C_1v80 tables: {planned} deck{'s' if planned > 1 else ''} planned"
    assert len(printed) == lines + 1
    cached = sum(1 for number in range(1, planned) if number % 2 == 1)
    assert printed[-1] == (f"[oglit] tt_025C_1v80 tables: {planned} of {planned} decks done "
                           f"({cached} from the cache, 1 failed)")


def test_progress_without_a_stage_prints_nothing():
    out = io.StringIO()
    progress = pool.Progress(None, 4, out=out)
    for _ in range(4):
        progress.add({"d1": 1.0})
    assert out.getvalue() == ""

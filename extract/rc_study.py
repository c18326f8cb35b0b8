"""RC network reduction study."""

import argparse
import json
import os
import re
import shlex
import statistics
import string
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import terminals
from oglit import arcdeck, characterise, grid, measure, models, netlists, pool
from oglit.kit import REFERENCE_CORNER, Kit
from oglit.liberty import read as read_liberty
from oglit.runfile import Corner

PROCESS = "tt"
TEMPERATURE = 25
SUPPLIES = (1.80, 0.90)
THRESHOLDS = (2.0, 10.0, 50.0)
LIMIT = 0.01
REPEATS = 5
COMPARE_STEPS = 8000
CHECK_STEPS = 32000
FLOP_WINDOW = 8e-9
# The delay gate slows far more than FO4 toward threshold (its delay grows about 5,000 times
# from 1.80 to 0.70 V against FO4's 300), so its first window is longer.
WINDOW_FACTOR = {"sky130_fd_sc_hd__dlygate4sd3_1": 8}

# kit index points: (input slew in ns, load in fF) at 1.80 V
POINTS = {
    "sky130_fd_sc_hd__clkinv_8": [(0.0230506, 7.01619), (0.0531329, 98.4538), (0.282311, 368.806)],
    "sky130_fd_sc_hd__o311ai_2": [(0.0230506, 2.74138), (0.0531329, 15.0303), (0.282311, 82.4074)],
    "sky130_fd_sc_hd__dfrtp_4": [(0.0230506, 5.16502), (0.0531329, 53.3548), (0.282311, 171.484)],
    "sky130_fd_sc_hd__mux4_1": [(0.0230506, 3.42807), (0.0531329, 23.5034), (0.282311, 61.5419)],
    "sky130_fd_sc_hd__dlygate4sd3_1": [(0.0230506, 3.38201), (0.0531329, 22.876), (0.282311, 59.4954)],
}
ARCS = {
    "sky130_fd_sc_hd__clkinv_8": ("A", "Y", {}),
    "sky130_fd_sc_hd__o311ai_2": ("A1", "Y", {"A2": 0, "A3": 0, "B1": 1, "C1": 1}),
    "sky130_fd_sc_hd__dfrtp_4": ("CLK", "Q", {"RESET_B": 1}),
    "sky130_fd_sc_hd__mux4_1": ("A0", "X", {"A1": 0, "A2": 0, "A3": 0, "S0": 0, "S1": 0}),
    "sky130_fd_sc_hd__dlygate4sd3_1": ("A", "X", {}),
}
# cells whose output devices are checked against the hand calculation, with their output
TERMINAL_CELLS = {"sky130_fd_sc_hd__mux4_1": "X", "sky130_fd_sc_hd__dlygate4sd3_1": "X",
                  "sky130_fd_sc_hd__clkinv_8": "Y"}
TERMINAL_BOUND = 0.30

# Network families. The first three count a resistance twice: the diffusion (Magic's own tech file,
# with and without extresist skip of the diffusion types) or the diffusion contacts (the netlists
# before nrd and nrs were set). Only the last two may be chosen.
NETWORK = "diffusion in network"
SKIP = "extresist skip"
TWICE = "contacts twice"
CONTACTS = "contacts to model"
ONCE = "each element once"
C_ONLY = "C-only"
FAMILIES = (NETWORK, SKIP, TWICE, CONTACTS, ONCE)
COUNTED_ONCE = (CONTACTS, ONCE)
OLD_THRESHOLD = 10.0
EDGES = ("rise", "fall")
QUANTITIES = ("delay", "slew")
TIMING = re.compile(r"^Transient analysis time\s*=\s*(\S+)", re.MULTILINE)


def log(message):
    print(f"[rc-study] {message}", flush=True)


# Flop deck

FLOP_DECK = string.Template("""* OGLIT study ${title}
.include "${models}"
.include "${netlist}"
.temp ${temperature}
.option klu method=gear

* supplies
Vvpwr vpwr 0 ${vdd}
Vvpb vpb 0 ${vdd}
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* clear the flop, then clock a one and a zero through it
Vreset reset_b 0 PWL(0 0 ${release} 0 ${released} ${vdd})
Vd d 0 PWL(0 ${vdd} ${d_fall} ${vdd} ${d_fallen} 0)
Vclk clk 0 PWL(${clock})

Xdut ${ports} ${cell}
Cload q 0 ${load}

.tran ${step} ${stop} 0 ${step}
${measures}

.control
set num_threads=1
run
quit
.endc
.end
""")


def flop_deck(params):
    """Clock-to-Q of a rising and then a falling Q, with D settled long before each clock edge."""
    vdd = params["vdd"]
    th = params["thresholds"]
    window = params["window"]
    ramp = characteristic_ramp(params)
    t1 = 0.1 * window
    t2 = t1 + window / 2
    high = window / 4
    clock = [0, 0]
    for edge in (t1, t2):
        clock += [edge, 0, edge + ramp, vdd, edge + high, vdd, edge + high + ramp, 0]
    mid = th["out_rise"] * vdd
    levels = {edge: (th[f"lower_{edge}"] * vdd, th[f"upper_{edge}"] * vdd) for edge in EDGES}
    lines = [
        measure.delay("d1", "clk", "rise", th["in_rise"] * vdd, "q", "rise", th["out_rise"] * vdd),
        measure.transition("s1", "q", "rise", *levels["rise"]),
        measure.delay("d2", "clk", "rise", th["in_rise"] * vdd, "q", "fall", th["out_fall"] * vdd, start=t2),
        measure.transition("s2", "q", "fall", *levels["fall"], start=t2),
        measure.value_at("e1", "q", t2),
        measure.value_at("e2", "q", 0.999 * window),
        measure.crossing("f1", "q", mid, "cross", 0, t2),
        measure.crossing("l1", "q", mid, "cross", 0, t2, "LAST"),
        measure.crossing("f2", "q", mid, "cross", t2, window),
        measure.crossing("l2", "q", mid, "cross", t2, window, "LAST"),
    ]
    text = FLOP_DECK.substitute(
        title=params["title"], models=params["models"], netlist=params["netlist"],
        temperature=params["temperature"], vdd=f"{vdd:.6g}", release=f"{0.02 * window:.6g}",
        released=f"{0.02 * window + ramp:.6g}", d_fall=f"{t1 + window / 8:.6g}",
        d_fallen=f"{t1 + window / 8 + ramp:.6g}", clock=" ".join(f"{value:.6g}" for value in clock),
        ports=arcdeck.instance_ports(params["ports"]), cell=params["cell"], load=f"{params['load']:.6g}",
        step=f"{window / params.get('steps', arcdeck.STEPS):.6g}", stop=f"{window:.6g}",
        measures="\n".join(lines))
    names = ["d1", "s1", "d2", "s2", "e1", "e2", "f1", "l1", "f2", "l2"]
    return pool.Deck(params["title"], text, names, window, check_flop)


def characteristic_ramp(params):
    return arcdeck.ramp_time(params["slew"], params["thresholds"], "rise")


def check_flop(params, values):
    """Q must settle on its rail before the next clock edge and cross mid-rail once per edge."""
    vdd = params["vdd"]
    if values["e1"] < (1 - arcdeck.SETTLE) * vdd or values["e2"] > arcdeck.SETTLE * vdd:
        raise measure.MeasureError("Q did not settle within 10% of its rail inside the window")
    tolerance = params["window"] / params.get("steps", arcdeck.STEPS)
    for edge in ("1", "2"):
        if abs(values[f"l{edge}"] - values[f"f{edge}"]) > tolerance:
            raise arcdeck.NonMonotonic(f"Q crosses mid-rail more than once on edge {edge}")


# Networks

def count_elements(path):
    resistors = capacitors = 0
    for _, text in netlists.logical_lines(path):
        kind = text[:1].upper()
        resistors += kind == "R"
        capacitors += kind == "C"
    return resistors, capacitors


def make_networks(folders, build, chosen_family):
    """Folders of every network: the extracted families, their reductions, and C-only."""
    networks = {}
    for name, folder in folders.items():
        networks[name] = Path(folder)
        if name == NETWORK:
            networks.update(reduced(networks[name], build, f"{name}, ", [OLD_THRESHOLD]))
        if name == chosen_family:
            networks.update(reduced(networks[name], build, f"{name}, ", THRESHOLDS))
    return networks


def reduced(unreduced, build, prefix, thresholds):
    found = {}
    for threshold in thresholds:
        name = f"{prefix}short {threshold:g} ohm"
        folder = build / "netlists" / name.replace(", ", "-").replace(" ", "_")
        folder.mkdir(parents=True, exist_ok=True)
        for cell in POINTS:
            counts = netlists.short_netlist(unreduced / f"{cell}.spice", cell, threshold, folder / f"{cell}.spice")
            log(f"{name}: {cell} shorted {counts.shorted} of {counts.resistors} resistors, "
                f"kept {counts.kept_capacitors} of {counts.capacitors} capacitors")
        found[name] = folder
    return found


def family(name):
    """The unreduced network that a network was reduced from."""
    return name.split(", ")[0]


def terminal_table(networks, kit_root):
    """Hand calculation and extracted resistance of each output terminal, for every network with resistors."""
    values = terminals.tech_values(kit_root / "libs.tech" / "magic" / "sky130A.tech")
    rows = {}
    for name, folder in networks.items():
        if name == C_ONLY:
            continue
        work = networks[family(name)] / "work"
        for cell, port in TERMINAL_CELLS.items():
            layout = terminals.read_mag(kit_root / "libs.ref" / "sky130_fd_sc_hd" / "mag" / f"{cell}.mag")
            found = terminals.compare(cell, layout, values, port, work / cell / "extracted.spice",
                                      work / cell / f"{cell}.res.ext", folder / f"{cell}.spice")
            for polarity, terminal, estimate, ohms in found:
                key = (cell, polarity, terminal)
                rows.setdefault(key, {"hand": estimate.ohms})[name] = ohms
    return rows


# Decks

def setup_for(vdd, folder, model, kit, build):
    corner = Corner(PROCESS, TEMPERATURE, vdd, extrapolated=False)
    header = kit.header(kit.nearest_shipped(PROCESS, TEMPERATURE, vdd))
    return characterise.Setup(corner, Path(model).resolve(), folder, build, kit, header)


def arc_of(setup, cell, pin, output, sides):
    for plan in characterise.plans_for(setup, cell):
        if plan.arc.pin == pin and plan.output == output and sides in plan.assignments:
            return plan.arc
    raise SystemExit(f"error: {cell} has no arc {pin}->{output} with sides {sides}")


def job_for(setup, cell, slew, load, window, steps=None):
    pin, output, sides = ARCS[cell]
    if setup.view(cell).ff:
        params = {
            "title": f"{cell} {pin}->{output} at {setup.corner.name} slew {slew:.5g} ns load {load:.5g} fF",
            "cell": cell, "models": str(setup.models), "netlist": str(setup.netlist(cell)),
            "temperature": f"{setup.temperature:g}", "vdd": setup.vdd, "thresholds": setup.thresholds,
            "ports": setup.ports(cell), "slew": slew * 1e-9, "load": load * 1e-15, "window": window,
        }
        builder = flop_deck
    else:
        arc = arc_of(setup, cell, pin, output, sides)
        params = characterise.arc_params(setup, cell, output, arc, sides, slew, load, window)
        builder = characterise.arc_deck
    if steps:
        params["steps"] = steps
    return pool.Job(builder, params, cell)


def edge_values(setup, cell, values):
    """Delay and slew in ns by output edge."""
    if setup.view(cell).ff:
        first, second = "rise", "fall"
    else:
        arc = arc_of(setup, cell, *ARCS[cell])
        first, second = arcdeck.output_edges(arc.sense)
    return {first: {"delay": values["d1"] * 1e9, "slew": values["s1"] * 1e9},
            second: {"delay": values["d2"] * 1e9, "slew": values["s2"] * 1e9}}


def first_window(cell, slew, load, scale):
    """Window at 1.80 V of a point given at 1.80 V, stretched by the FO4 ratio."""
    window = 2 * characterise.sizing_window(slew, load)
    if cell.endswith("dfrtp_4"):
        window += FLOP_WINDOW
    return window * scale * WINDOW_FACTOR.get(cell, 1)


def run_points(setups, folders, build, steps=None, networks=None):
    """Every network, supply, cell and point; each point runs with one window for all networks."""
    networks = list(networks or folders)
    keys, jobs = [], []
    for network in networks:
        for vdd, (setup, scale) in setups[network].items():
            for cell, points in POINTS.items():
                for slew, load in points:
                    keys.append((network, vdd, cell, slew, load))
                    jobs.append(job_for(setup, cell, slew * scale, load,
                                        first_window(cell, slew, load, scale), steps))
    results = dict(zip(keys, pool.run_jobs(jobs, build)))
    failed = {key: value for key, value in results.items() if isinstance(value, Exception)}
    if failed:
        for key, error in failed.items():
            log(f"failed {key}: {error}")
        raise SystemExit("error: some decks failed")

    # rerun any point whose window was doubled with the widest window of that point
    widest = {}
    for (network, vdd, cell, slew, load), values in results.items():
        point = (vdd, cell, slew, load)
        widest[point] = max(widest.get(point, 0.0), values["_window"])
    again = {}
    for key, values in results.items():
        network, vdd, cell, slew, load = key
        if values["_window"] < widest[(vdd, cell, slew, load)]:
            setup, scale = setups[network][vdd]
            again[key] = job_for(setup, cell, slew * scale, load, widest[(vdd, cell, slew, load)], steps)
    if again:
        log(f"rerunning {len(again)} decks with their point's widest window")
        for key, values in zip(again, pool.run_jobs(list(again.values()), build)):
            if isinstance(values, Exception):
                raise SystemExit(f"error: {key} failed: {values}")
            results[key] = values
    return results


# Run time

def timed_text(job):
    """Deck text that also prints ngspice's own transient analysis time."""
    text = job.builder(job.params).text
    return text.replace("run\nquit\n", "run\nrusage trantime\nquit\n", 1)


def time_deck(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment)
    found = TIMING.search(done.stdout)
    if done.returncode != 0 or not found:
        raise SystemExit(f"error: timing run in {folder} failed:\n{done.stdout[-2000:]}{done.stderr}")
    return float(found.group(1))


def run_times(setups, results, build, workers):
    """Median over REPEATS of ngspice's transient analysis time, for every deck of results on the product's step."""
    decks = {}
    for key, values in results.items():
        network, vdd, cell, slew, load = key
        setup, scale = setups[network][vdd]
        decks[key] = timed_text(job_for(setup, cell, slew * scale, load, values["_window"]))
    scratch = Path(tempfile.mkdtemp(prefix="timing_", dir=build))
    order = [(repeat, key) for repeat in range(REPEATS) for key in decks]
    with ThreadPoolExecutor(max_workers=workers) as executor:
        futures = [executor.submit(time_deck, decks[key], scratch / f"run{index}")
                   for index, (repeat, key) in enumerate(order)]
        seconds = [future.result() for future in futures]
    samples = {}
    for (repeat, key), value in zip(order, seconds):
        samples.setdefault(key, []).append(value)
    return {key: statistics.median(values) for key, values in samples.items()}


# Kit tables

def kit_tables(kit):
    """Kit delay and slew tables of each study arc at the reference corner, as (index_1, index_2, rows)."""
    path = kit.liberty_path(REFERENCE_CORNER)
    log(f"reading {REFERENCE_CORNER} kit tables")
    library = read_liberty(path)
    tables = {}
    for cell_group in library.get_groups("cell"):
        cell = plain(cell_group.args[0])
        if cell not in ARCS:
            continue
        pin, output, _ = ARCS[cell]
        for pin_group in cell_group.get_groups("pin"):
            if plain(pin_group.args[0]) != output:
                continue
            for timing in pin_group.get_groups("timing"):
                if plain(timing["related_pin"]) != pin or timing.get("when") is not None:
                    continue
                for edge in EDGES:
                    for quantity, name in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition")):
                        group = timing.get_group(name)
                        tables[(cell, edge, quantity)] = (
                            [float(value) for value in group.get_array("index_1")[0]],
                            [float(value) for value in group.get_array("index_2")[0]],
                            [[float(value) for value in row] for row in group.get_array("values")],
                        )
    missing = [(cell, edge, quantity) for cell in ARCS for edge in EDGES for quantity in QUANTITIES
               if (cell, edge, quantity) not in tables]
    if missing:
        raise SystemExit(f"error: {path} lacks the tables {missing}")
    return tables


def plain(value):
    """Text of a Liberty name, quoted or not."""
    return getattr(value, "value", value)


def kit_value(tables, cell, edge, quantity, slew, load):
    index_1, index_2, rows = tables[(cell, edge, quantity)]
    return grid.bilinear(index_1, index_2, rows, slew, load / 1000)


# Report

def run_facts(arguments):
    root = Path(__file__).resolve().parent.parent
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    workers = os.environ.get("OGLIT_WORKERS", "")
    command = " ".join(["extract/rc_study.py", *map(shlex.quote, arguments)])
    return {"commit": commit + (" with uncommitted changes" if dirty else ""),
            "ngspice": pool.ngspice_version(), "command": command, "workers": workers}


def percent(value):
    return f"{100 * value:+.2f}"


def error(value, reference):
    return (value - reference) / reference


def worst(errors):
    """The error of largest magnitude, with its sign."""
    return max(errors, key=abs)


def report(facts, networks, counts, measured, fine, times, kit, fo4, table, chosen_family, choice, path):
    names = list(networks)
    reductions = [name for name in names if family(name) != name]
    cells = list(POINTS)
    lines = [
        "<!-- Generated by extract/rc_study.py; do not edit. -->",
        "",
        f"Run: commit {facts['commit']}, {facts['ngspice']}, `{facts['command']}` "
        f"with OGLIT_WORKERS={facts['workers'] or 'unset'}.",
        "",
        f"Family chosen by the output terminals among {' and '.join(COUNTED_ONCE)}, the families that "
        f"count each resistance once: {chosen_family}.",
        "",
        f"FO4 of clkinv_8 on the unreduced {chosen_family} network: "
        f"{fo4[1.8] * 1e12:.2f} ps at 1.80 V, {fo4[0.9] * 1e12:.2f} ps at 0.90 V; input slews at 0.90 V are "
        f"scaled by {fo4[0.9] / fo4[1.8]:.3f}.",
        "",
        "Resistors / capacitors of each network:",
        "",
        "| network | " + " | ".join(short(cell) for cell in cells) + " |",
        "|---|" + "---|" * len(cells),
    ]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(f"{counts[name][cell][0]} / {counts[name][cell][1]}"
                                                 for cell in cells) + " |")

    # output terminals against the hand calculation
    measured_names = [name for name in names if name != C_ONLY]
    lines += ["", "Resistance in ohms from each output device's drain and source to its port, against the hand "
              "calculation from the layout (contacts in parallel, local interconnect, mcon and metal1 squares):", "",
              "| cell | device | port | hand | " + " | ".join(measured_names) + " |",
              "|---|---|---|---|" + "---|" * len(measured_names)]
    for (cell, polarity, port), row in table.items():
        cells_text = [f"{row[name]:.0f} ({100 * (row[name] / row['hand'] - 1):+.0f}%)" for name in measured_names]
        lines.append(f"| {short(cell)} | {polarity}fet | {port} | {row['hand']:.0f} | " + " | ".join(cells_text) + " |")

    # errors against each reduction's unreduced network
    lines += ["", "Largest delay / slew error of each reduction against its unreduced network over the three "
              "points, in %:", "",
              "| cell | edge | supply | " + " | ".join(reductions) + " |",
              "|---|---|---|" + "---|" * len(reductions)]
    for cell in cells:
        for edge in EDGES:
            for vdd in SUPPLIES:
                row = [short(cell), edge, f"{vdd:.2f} V"]
                for name in reductions:
                    row.append(" / ".join(percent(worst(errors_against(measured, name, family(name), vdd, cell,
                                                                       edge, quantity)))
                                          for quantity in QUANTITIES))
                lines.append("| " + " | ".join(row) + " |")

    # errors against the chosen family and the kit
    others = [name for name in names if name != chosen_family]
    lines += ["", f"Largest delay / slew error against the unreduced {chosen_family} network "
              "over the three points, in %:", "",
              "| cell | edge | supply | " + " | ".join(others) + " |",
              "|---|---|---|" + "---|" * len(others)]
    for cell in cells:
        for edge in EDGES:
            for vdd in SUPPLIES:
                row = [short(cell), edge, f"{vdd:.2f} V"]
                for name in others:
                    row.append(" / ".join(percent(worst(errors_against(measured, name, chosen_family, vdd, cell,
                                                                       edge, quantity)))
                                          for quantity in QUANTITIES))
                lines.append("| " + " | ".join(row) + " |")
    lines += ["", f"Largest delay / slew error against the kit's {REFERENCE_CORNER} tables over the three points, "
              "in %:", "",
              "| cell | edge | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for cell in cells:
        for edge in EDGES:
            row = [short(cell), edge]
            for name in names:
                row.append(" / ".join(percent(worst(kit_errors(measured, kit, name, cell, edge, quantity)))
                                      for quantity in QUANTITIES))
            lines.append("| " + " | ".join(row) + " |")

    # run time
    lines += ["", f"Transient analysis time reported by ngspice, median of {REPEATS} runs of each deck, "
              "summed over the three points, as a ratio to the C-only decks:", "",
              "| cell | supply | " + " | ".join(names) + " | C-only time |",
              "|---|---|" + "---|" * (len(names) + 1)]
    for cell in cells:
        for vdd in SUPPLIES:
            base = summed_time(times, C_ONLY, vdd, cell)
            row = [short(cell), f"{vdd:.2f} V"]
            row += [f"{summed_time(times, name, vdd, cell) / base:.2f}" for name in names]
            row.append(f"{base * 1e3:.0f} ms")
            lines.append("| " + " | ".join(row) + " |")

    # resolution of the measurement
    noise = max(abs(error(fine[key][edge][quantity], measured[key][edge][quantity]))
                for key in fine for edge in EDGES for quantity in QUANTITIES)
    lines += ["", f"Delays and slews come from decks whose largest time step is the window over {COMPARE_STEPS}, "
              f"and the run times from the same decks on the product's window over {arcdeck.STEPS}. "
              f"With the window over {CHECK_STEPS}, the delays and slews of the unreduced {NETWORK} and "
              f"{chosen_family} networks move by at most {100 * noise:.3f}%.", "", f"Chosen: {choice}."]
    Path(path).write_text("\n".join(lines) + "\n")
    return lines


def short(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def errors_against(measured, name, reference, vdd, cell, edge, quantity):
    return [error(measured[(name, vdd, cell, slew, load)][edge][quantity],
                  measured[(reference, vdd, cell, slew, load)][edge][quantity])
            for slew, load in POINTS[cell]]


def kit_errors(measured, kit, name, cell, edge, quantity):
    return [error(measured[(name, 1.8, cell, slew, load)][edge][quantity],
                  kit_value(kit, cell, edge, quantity, slew, load))
            for slew, load in POINTS[cell]]


def summed_time(times, name, vdd, cell):
    return sum(times[(name, vdd, cell, slew, load)] for slew, load in POINTS[cell])


def choose_family(table):
    """The family counting each resistance once whose largest output terminal error is least.

    Its every terminal must lie within TERMINAL_BOUND of the hand calculation. The other families
    are logged for comparison and never chosen.
    """
    largest = {}
    for name in FAMILIES:
        errors = [row[name] / row["hand"] - 1 for row in table.values() if name in row]
        if errors:
            largest[name] = max(errors, key=abs)
            log(f"{name}: largest terminal error against the hand calculation {100 * largest[name]:+.1f}%")
    missing = [name for name in COUNTED_ONCE if name not in largest]
    if missing:
        raise SystemExit(f"error: no output terminals of {', '.join(missing)}")
    best = min(COUNTED_ONCE, key=lambda name: abs(largest[name]))
    if abs(largest[best]) > TERMINAL_BOUND:
        raise SystemExit("error: no family that counts each resistance once matches the hand calculation "
                         "of the output terminals")
    return best


def choose(networks, measured, chosen_family):
    """The smallest reduction of a family within LIMIT of its unreduced network everywhere, else the unreduced one."""
    passing = []
    for name in networks:
        if family(name) != chosen_family or name == chosen_family:
            continue
        errors = [value for vdd in SUPPLIES for cell in POINTS for edge in EDGES for quantity in QUANTITIES
                  for value in errors_against(measured, name, chosen_family, vdd, cell, edge, quantity)]
        largest = max(abs(value) for value in errors)
        log(f"{name}: largest error against the unreduced network {100 * largest:.3f}%")
        if largest <= LIMIT:
            passing.append(name)
    if not passing:
        return chosen_family, 0.0
    best = max(passing, key=threshold_of)
    return best, threshold_of(best)


def threshold_of(name):
    return float(name.split("short ")[1].split()[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare extracted RC networks in ngspice.")
    parser.add_argument("--network", required=True,
                        help="folder of unreduced RC netlists extracted with Magic's own tech file")
    parser.add_argument("--skip", required=True, help="the same with extresist skip of the diffusion types")
    parser.add_argument("--twice", required=True,
                        help="folder of unreduced RC netlists with the diffusion contacts in both network and models")
    parser.add_argument("--contacts", required=True,
                        help="folder of unreduced RC netlists with the diffusion contacts left to the models")
    parser.add_argument("--once", required=True,
                        help="folder of unreduced RC netlists with the models given the diffusion alone")
    parser.add_argument("--c", required=True, help="folder of the C-only netlists")
    parser.add_argument("--build", default="build/study")
    arguments = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(arguments)
    build = Path(args.build)
    build.mkdir(parents=True, exist_ok=True)
    workers = int(os.environ.get("OGLIT_WORKERS", 0)) or os.cpu_count() or 1
    facts = run_facts(arguments)
    log(f"commit {facts['commit']}, {facts['ngspice']}, {workers} workers")

    families = {NETWORK: args.network, SKIP: args.skip, TWICE: args.twice, CONTACTS: args.contacts,
                ONCE: args.once, C_ONLY: args.c}
    families = {name: Path(folder) for name, folder in families.items()}

    # choose the family by the output terminals' hand calculation
    kit_root = models.kit_root()
    chosen_family = choose_family(terminal_table(families, kit_root))
    log(f"family chosen by the hand calculation: {chosen_family}")

    # make the reduced networks and count their elements
    folders = make_networks(families, build, chosen_family)
    table = terminal_table(folders, kit_root)
    counts = {name: {cell: count_elements(folder / f"{cell}.spice") for cell in POINTS}
              for name, folder in folders.items()}
    devices = {name: models.device_names([folder / f"{cell}.spice" for cell in POINTS])
               for name, folder in folders.items()}
    if len({tuple(names) for names in devices.values()}) != 1:
        raise SystemExit(f"error: the networks name different devices: {devices}")

    # trim the models to the devices of the netlists
    model, _ = models.write_models(PROCESS, [folders[chosen_family] / f"{cell}.spice" for cell in POINTS],
                                   build / "models")
    kit = Kit.open()

    # scale the input slews at 0.90 V by the FO4 ratio of the chosen family
    fo4 = {}
    for vdd in SUPPLIES:
        log(f"FO4 at {vdd:.2f} V")
        fo4[vdd] = grid.fo4(setup_for(vdd, folders[chosen_family], model, kit, build), vdd)
    scale = {vdd: fo4[vdd] / fo4[SUPPLIES[0]] for vdd in SUPPLIES}
    setups = {name: {vdd: (setup_for(vdd, folder, model, kit, build), scale[vdd]) for vdd in SUPPLIES}
              for name, folder in folders.items()}

    # Compare on a step finer than the product's, because the product's step moves
    # the smallest flop slews by a few tenths of a percent, near the 1% limit.
    log("running the decks")
    results = run_points(setups, folders, build, COMPARE_STEPS)
    log("running the unreduced decks on a finer step")
    fine_results = run_points(setups, folders, build, CHECK_STEPS, [NETWORK, chosen_family])
    measured, fine = {}, {}
    for key, values in results.items():
        measured[key] = edge_values(setups[key[0]][key[1]][0], key[2], values)
    for key, values in fine_results.items():
        fine[key] = edge_values(setups[key[0]][key[1]][0], key[2], values)

    log(f"timing every deck {REPEATS} times")
    times = run_times(setups, results, build, workers)
    tables = kit_tables(kit)

    # pick the smallest reduction of the chosen family that stays within the limit
    chosen, threshold = choose(folders, measured, chosen_family)
    choice = (f"{chosen} (SHORT_BELOW={threshold:g})" if threshold else
              f"{chosen_family}, unreduced (SHORT_BELOW=0), no reduced network stays within 1%")
    log(f"chosen: {choice}")

    # write the figures and the generated tables
    dump = {
        "facts": facts, "family": chosen_family, "choice": choice,
        "fo4": {f"{vdd:.2f}": value for vdd, value in fo4.items()},
        "counts": counts,
        "terminals": [{"cell": cell, "device": polarity, "port": port, **row}
                      for (cell, polarity, port), row in table.items()],
        "points": [{"network": key[0], "vdd": key[1], "cell": key[2], "slew_ns": key[3] * scale[key[1]],
                    "load_ff": key[4], "window": results[key]["_window"], "time_s": times[key],
                    **{f"{quantity}_{edge}_ns": measured[key][edge][quantity]
                       for edge in EDGES for quantity in QUANTITIES}}
                   for key in results],
    }
    (build / "rc_study.json").write_text(json.dumps(dump, indent=1))
    lines = report(facts, folders, counts, measured, fine, times, tables, fo4, table, chosen_family, choice,
                   build / "rc_study.md")
    print("\n".join(lines))
    log(f"wrote {build / 'rc_study.md'} and {build / 'rc_study.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""STA against SPICE on the path cases."""

import csv
import io
import json
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib.figure import Figure  # noqa: E402

BOUND = 0.10
EDGES = ("rise", "fall")
CSV_HEADER = ["case", "corner", "supply", "edge", "launch_edge", "stage", "arc", "sta_delay_ns", "spice_delay_ns",
              "delay_error_pct", "sta_slew_ns", "spice_slew_ns", "slew_error_pct", "bound_pct", "status"]
TIMED = "timed"
NOT_TIMED = "not timed"


class CompareError(ValueError):
    pass


def relative_error(value, reference):
    """Error of value against a positive reference, as a fraction."""
    if not (isinstance(reference, (int, float)) and math.isfinite(reference) and reference > 0):
        raise CompareError(f"reference {reference!r} is not a positive time")
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise CompareError(f"value {value!r} is not a finite time")
    return (value - reference) / reference


def judge(sta_ns, spice_ns, bound=BOUND):
    """Arrival error against the SPICE arrival and whether it is within the bound."""
    error = relative_error(sta_ns, spice_ns)
    return {"sta_arrival_ns": sta_ns, "spice_arrival_ns": spice_ns, "error": error, "met": abs(error) <= bound}


def worst_edge(edges):
    """Edge whose arrival error is largest in magnitude; the first such edge on a tie."""
    if not edges:
        raise CompareError("no edge to pick the worst of")
    return max(edges, key=lambda edge: abs(edges[edge]["error"]))


def stage_pairs(sta_stages, spice_stages, where):
    """STA and SPICE figures of each stage, matched by instance and pins."""
    if len(sta_stages) != len(spice_stages):
        raise CompareError(f"{where}: STA has {len(sta_stages)} stages and SPICE {len(spice_stages)}")
    pairs = []
    for sta, spice in zip(sta_stages, spice_stages):
        key = (sta["instance"], sta["from_pin"], sta["to_pin"])
        if key != (spice["instance"], spice["from_pin"], spice["to_pin"]):
            raise CompareError(f"{where}: STA stage {'/'.join(key)} against SPICE stage "
                               f"{spice['instance']}/{spice['from_pin']}/{spice['to_pin']}")
        if sta["to_edge"] != spice["edge"]:
            raise CompareError(f"{where}: {sta['instance']}/{sta['to_pin']} is {sta['to_edge']} in STA "
                               f"and {spice['edge']} in SPICE")
        pairs.append((sta, spice))
    return pairs


def compare(record):
    """Fill a timed record's edges from its STA and SPICE results."""
    where = f"{record['case']} at {record['corner']}"
    edges = {}
    for edge in EDGES:
        sta = record["sta"]["edges"].get(edge)
        spice = record["spice"]["edges"].get(edge)
        if sta is None or spice is None:
            raise CompareError(f"{where}: no {edge} edge at the capture flop in "
                               f"{'STA' if sta is None else 'SPICE'}")
        entry = judge(sta["max"]["arrival_ns"], spice["arrival_ns"])
        entry["launch_edge"] = spice["launch_edge"]
        entry["min_arrival_ns"] = sta["min"]["arrival_ns"]
        entry["stages"] = [
            {"instance": first["instance"], "cell": first["cell"], "arc": f"{first['from_pin']}->{first['to_pin']}",
             "sta_delay_ns": first["delay_ns"], "spice_delay_ns": second["delay_ns"],
             "sta_slew_ns": first["slew_ns"], "spice_slew_ns": second["slew_ns"]}
            for first, second in stage_pairs(sta["max"]["stages"], spice["stages"], f"{where}, {edge}")]
        edges[edge] = entry
    record["edges"] = edges
    record["worst_edge"] = worst_edge(edges)
    record["status"] = TIMED
    return record


def misses(records):
    """Every edge of a timed record outside the bound, and every record that was not timed."""
    found = []
    for record in records:
        if record["status"] != TIMED:
            found.append((record, None))
            continue
        for edge in EDGES:
            if not record["edges"][edge]["met"]:
                found.append((record, edge))
    return found


def percent(value):
    return "" if value is None else f"{100 * value:+.2f}"


def number(value):
    return "" if value is None else f"{value:.6g}"


def csv_rows(records):
    rows = []
    for record in records:
        common = {"case": record["case"], "corner": record["corner"], "supply": f"{record['vdd']:.2f}",
                  "bound_pct": f"{100 * BOUND:.0f}"}
        if record["status"] != TIMED:
            rows.append(dict(common, stage="arrival", status=f"{NOT_TIMED}: {record['reason']}"))
            continue
        for edge in EDGES:
            entry = record["edges"][edge]
            status = "met" if entry["met"] else "missed"
            rows.append(dict(common, edge=edge, launch_edge=entry["launch_edge"], stage="arrival", arc="CLK->D",
                             sta_delay_ns=number(entry["sta_arrival_ns"]),
                             spice_delay_ns=number(entry["spice_arrival_ns"]),
                             delay_error_pct=percent(entry["error"]), status=status))
            for stage in entry["stages"]:
                rows.append(dict(common, edge=edge, launch_edge=entry["launch_edge"], stage=stage["instance"],
                                 arc=f"{stage['cell'].removeprefix('sky130_fd_sc_hd__')} {stage['arc']}",
                                 sta_delay_ns=number(stage["sta_delay_ns"]),
                                 spice_delay_ns=number(stage["spice_delay_ns"]),
                                 delay_error_pct=percent(relative_error(stage["sta_delay_ns"],
                                                                        stage["spice_delay_ns"])),
                                 sta_slew_ns=number(stage["sta_slew_ns"]), spice_slew_ns=number(stage["spice_slew_ns"]),
                                 slew_error_pct=percent(relative_error(stage["sta_slew_ns"], stage["spice_slew_ns"])),
                                 bound_pct="", status="figure"))
    return rows


def write_csv(records, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, CSV_HEADER)
        writer.writeheader()
        writer.writerows(csv_rows(records))
    return path


def unmet_rows(records):
    """unmet.csv rows of the path misses, by case, supply and error."""
    rows = []
    for record, edge in misses(records):
        if edge is None:
            rows.append({"key": f"path:{record['case']}/{record['corner']}/not-timed", "path": record["case"],
                         "supply": record["corner"], "figure": record.get("figure") or "arrival", "value": "",
                         "bound": "", "error": f"not timed: {record['reason']}"})
            continue
        entry = record["edges"][edge]
        rows.append({"key": f"path:{record['case']}/{record['corner']}/{edge}", "path": record["case"],
                     "supply": record["corner"], "figure": f"{edge} arrival at the capture flop's D",
                     "value": f"{100 * entry['error']:+.2f}%", "bound": f"{100 * BOUND:.0f}%",
                     "error": f"STA {entry['sta_arrival_ns']:.4g} ns against SPICE {entry['spice_arrival_ns']:.4g} ns"})
    return rows


def corner_misses(records):
    """Text of the path misses of each corner, which leave it out of the published library."""
    texts = {}
    for record, edge in misses(records):
        if edge is None:
            text = f"{record['case']} not timed ({record['reason']})"
        else:
            entry = record["edges"][edge]
            text = f"{record['case']} {edge} arrival {100 * entry['error']:+.2f}% against SPICE (bound 10%)"
        texts.setdefault(record["corner"], []).append(text)
    return {corner: "; ".join(parts) for corner, parts in texts.items()}


def read(path, runfile=None):
    """The path records of a paths.json, checked for shape."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise CompareError(f"{path}: no path report; run oglit paths first") from None
    except ValueError as error:
        raise CompareError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("records"), list):
        raise CompareError(f"{path}: no records list")
    if runfile is not None and Path(data.get("runfile", "")).resolve() != Path(runfile).resolve():
        raise CompareError(f"{path}: the path report is of {data.get('runfile')}, not {runfile}")
    for index, record in enumerate(data["records"]):
        for key in ("case", "corner", "vdd", "status"):
            if key not in record:
                raise CompareError(f"{path}: record {index + 1} has no {key}")
        if record["status"] == TIMED and not all(edge in record.get("edges", {}) for edge in EDGES):
            raise CompareError(f"{path}: record {index + 1} ({record['case']} at {record['corner']}) lacks an edge")
    return data


def draw(corner, records, path):
    """Histogram of the arrival errors of one corner."""
    values = [100 * record["edges"][edge]["error"] for record in records if record["status"] == TIMED
              for edge in EDGES]
    figure = Figure(figsize=(6.4, 4.0), dpi=100, layout="constrained")
    axis = figure.subplots()
    axis.set_title(f"path arrival, STA against SPICE, {corner} ({len(values)} edges)", fontsize=10)
    axis.set_xlabel("error (%)", fontsize=8)
    axis.set_ylabel("count", fontsize=8)
    if values:
        low, high = min(values + [-100 * BOUND]), max(values + [100 * BOUND])
        axis.hist(values, bins=20, range=(low - 1, high + 1), color="tab:green")
    else:
        axis.text(0.5, 0.5, "nothing timed", ha="center", va="center", transform=axis.transAxes)
    for limit in (-100 * BOUND, 100 * BOUND):
        axis.axvline(limit, color="black", linestyle="--", linewidth=0.8)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Path(path).write_bytes(buffer.getvalue())
    return Path(path)


def histograms(records, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corners = []
    for record in records:
        if record["corner"] not in corners:
            corners.append(record["corner"])
    return [draw(corner, [record for record in records if record["corner"] == corner],
                 folder / f"path_error_{corner}.png") for corner in corners]


def tables(records, run_label):
    """Markdown tables of the arrivals, one per supply."""
    lines = []
    corners = []
    for record in records:
        if record["corner"] not in corners:
            corners.append(record["corner"])
    for corner in corners:
        lines += ["", f"### {corner}", "", f"Arrivals at the capture flop's D from {run_label}.", "",
                  "| case | edge at D | STA (ns) | SPICE (ns) | error | within 10% | ramp chain (ns) |",
                  "|---|---|---|---|---|---|---|"]
        for record in records:
            if record["corner"] != corner:
                continue
            if record["status"] != TIMED:
                lines.append(f"| {record['case']} | | not timed: {record['reason']} | | | no | |")
                continue
            chain = record.get("ramp_chain", {}).get("edges", {})
            for edge in EDGES:
                entry = record["edges"][edge]
                chained = f"{chain[edge]['arrival_ns']:.4g}" if edge in chain else "not run"
                lines.append(f"| {record['case']} | {edge} | {entry['sta_arrival_ns']:.4g} "
                             f"| {entry['spice_arrival_ns']:.4g} | {100 * entry['error']:+.2f}% "
                             f"| {'yes' if entry['met'] else 'no'} | {chained} |")
    return lines

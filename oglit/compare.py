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
KINDS = ("setup", "hold")
STA_DELAY = {"setup": "max", "hold": "min"}
CORNER_FIGURES = {"setup": "worst setup slack", "hold": "least hold slack"}
CSV_HEADER = ["case", "corner", "supply", "edge", "launch_edge", "stage", "arc", "sta_delay_ns", "spice_delay_ns",
              "delay_error_pct", "sta_slew_ns", "spice_slew_ns", "slew_error_pct", "sta_slack_ns", "spice_slack_ns",
              "slack_error_pct", "bound_pct", "status"]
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


def judge_slack(sta_ns, spice_ns, delay_ns, bound=BOUND):
    """Slack error against the SPICE path delay, so that a long slack cannot hide it."""
    for name, value in (("STA slack", sta_ns), ("SPICE slack", spice_ns)):
        if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)):
            raise CompareError(f"{name} {value!r} is not a finite time")
    if not (isinstance(delay_ns, (int, float)) and math.isfinite(delay_ns) and delay_ns > 0):
        raise CompareError(f"SPICE path delay {delay_ns!r} is not a positive time")
    error = (sta_ns - spice_ns) / delay_ns
    return {"sta_ns": sta_ns, "spice_ns": spice_ns, "path_delay_ns": delay_ns, "error": error,
            "met": abs(error) <= bound}


def compare_slack(record):
    """Fill a timed record's setup and hold slack of each edge from STA and the SPICE searches.

    A slack that cannot be compared keeps its reason, so it stands as a miss and never stops the run.
    """
    where = f"{record['case']} at {record['corner']}"
    spice = record.get("spice_slack")
    if not isinstance(spice, dict):
        spice = {"error": "no SPICE slack search ran"}
    slacks = {}
    for edge in EDGES:
        for kind in KINDS:
            found = None if "error" in spice else spice.get("edges", {}).get(edge, {}).get(kind)
            if found is None:
                entry = {"reason": spice.get("error", f"no SPICE {kind} slack of the {edge} edge")}
            elif "error" in found:
                entry = {"reason": found["error"]}
            else:
                try:
                    sta = record["sta"]["edges"][edge][STA_DELAY[kind]]["slack_ns"]
                    entry = judge_slack(sta, found["slack_ns"], found["path_delay_ns"])
                    entry.update(width_ns=found["width_ns"], trials=found["trials"])
                except KeyError as error:
                    entry = {"reason": f"{where}, {kind} {edge}: no {error.args[0]} to compare"}
                except CompareError as error:
                    entry = {"reason": f"{where}, {kind} {edge}: {error}"}
            slacks.setdefault(edge, {})[kind] = entry
    record["slack"] = slacks
    return record


def slack_entries(record):
    """(edge, kind, entry) of a timed record's slack comparison."""
    return [(edge, kind, record["slack"][edge][kind]) for edge in EDGES for kind in KINDS]


def smallest(pairs, key):
    """The pair whose entry has the smallest value of key; the first such pair on a tie."""
    if not pairs:
        raise CompareError("no slack to pick the smallest of")
    return min(pairs, key=lambda pair: pair[2][key])


def corners_of(records):
    found = []
    for record in records:
        if record["corner"] not in found:
            found.append(record["corner"])
    return found


def corner_slacks(records):
    """Worst setup slack and least hold slack of each corner, STA's smallest against SPICE's smallest.

    The error is divided by the SPICE path delay of the path and edge that SPICE found smallest.
    A corner with a case not timed or a slack not found has no figure, only the reason.
    """
    figures = {}
    for corner in corners_of(records):
        here = [record for record in records if record["corner"] == corner]
        figures[corner] = {}
        for kind in KINDS:
            lacking = [f"{record['case']} not timed" for record in here if record["status"] != TIMED]
            pairs = []
            for record in here:
                if record["status"] != TIMED:
                    continue
                for edge in EDGES:
                    entry = record["slack"][edge][kind]
                    if "reason" in entry:
                        lacking.append(f"{record['case']} {kind} {edge} not found")
                    else:
                        pairs.append((record["case"], edge, entry))
            if lacking or not pairs:
                figures[corner][kind] = {"reason": "; ".join(lacking) or "no case timed"}
                continue
            sta_case, sta_edge, sta = smallest(pairs, "sta_ns")
            spice_case, spice_edge, spice = smallest(pairs, "spice_ns")
            figure = judge_slack(sta["sta_ns"], spice["spice_ns"], spice["path_delay_ns"])
            figure.update(sta_case=sta_case, sta_edge=sta_edge, spice_case=spice_case, spice_edge=spice_edge)
            figures[corner][kind] = figure
    return figures


def misses(records):
    """Every figure of a timed record outside the bound or not found, and every record that was not timed.

    The second item of a miss is None for a record not timed, the edge for an arrival, or
    (kind, edge) for a slack.
    """
    found = []
    for record in records:
        if record["status"] != TIMED:
            found.append((record, None))
            continue
        for edge in EDGES:
            if not record["edges"][edge]["met"]:
                found.append((record, edge))
        for edge, kind, entry in slack_entries(record):
            if "reason" in entry or not entry["met"]:
                found.append((record, (kind, edge)))
    return found


def corner_misses_of_slack(records):
    """(corner, kind, figure) of every corner's worst or least slack that missed or was not found."""
    return [(corner, kind, figure) for corner, figures in corner_slacks(records).items()
            for kind, figure in figures.items() if "reason" in figure or not figure["met"]]


def miss_text(record, item):
    """A short text of one miss of a record."""
    if item is None:
        return f"{record['case']} not timed ({record['reason']})"
    if isinstance(item, str):
        return f"{record['case']} {item} arrival {100 * record['edges'][item]['error']:+.2f}% against SPICE (bound 10%)"
    kind, edge = item
    entry = record["slack"][edge][kind]
    if "reason" in entry:
        return f"{record['case']} {kind} slack {edge} not found ({entry['reason']})"
    return (f"{record['case']} {kind} slack {edge} {100 * entry['error']:+.2f}% of the path delay against SPICE "
            f"(bound 10%)")


def corner_miss_text(kind, figure):
    if "reason" in figure:
        return f"{CORNER_FIGURES[kind]} not found ({figure['reason']})"
    return f"{CORNER_FIGURES[kind]} {100 * figure['error']:+.2f}% of the path delay against SPICE (bound 10%)"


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
            for kind in KINDS:
                slack = record["slack"][edge][kind]
                row = dict(common, edge=edge, launch_edge=entry["launch_edge"], stage=f"{kind} slack", arc="CLK->D")
                if "reason" in slack:
                    rows.append(dict(row, status=f"not found: {slack['reason']}"))
                    continue
                rows.append(dict(row, spice_delay_ns=number(slack["path_delay_ns"]), sta_slack_ns=number(slack["sta_ns"]),
                                 spice_slack_ns=number(slack["spice_ns"]), slack_error_pct=percent(slack["error"]),
                                 status="met" if slack["met"] else "missed"))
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


def corner_rows(records):
    """paths.csv rows of each corner's worst setup slack and least hold slack."""
    rows = []
    supplies = {record["corner"]: record["vdd"] for record in records}
    for corner, figures in corner_slacks(records).items():
        for kind, figure in figures.items():
            row = {"case": "all cases", "corner": corner, "supply": f"{supplies[corner]:.2f}",
                   "stage": CORNER_FIGURES[kind], "bound_pct": f"{100 * BOUND:.0f}"}
            if "reason" in figure:
                rows.append(dict(row, status=f"not found: {figure['reason']}"))
                continue
            rows.append(dict(row, arc=f"STA {figure['sta_case']} {figure['sta_edge']}, SPICE {figure['spice_case']} "
                                      f"{figure['spice_edge']}",
                             spice_delay_ns=number(figure["path_delay_ns"]), sta_slack_ns=number(figure["sta_ns"]),
                             spice_slack_ns=number(figure["spice_ns"]), slack_error_pct=percent(figure["error"]),
                             status="met" if figure["met"] else "missed"))
    return rows


def write_csv(records, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, CSV_HEADER)
        writer.writeheader()
        writer.writerows(csv_rows(records) + corner_rows(records))
    return path


def unmet_rows(records):
    """unmet.csv rows of the path misses, by case, supply and error."""
    rows = []
    for record, item in misses(records):
        common = {"path": record["case"], "supply": record["corner"]}
        if item is None:
            rows.append(dict(common, key=f"path:{record['case']}/{record['corner']}/not-timed",
                             figure=record.get("figure") or "arrival", value="", bound="",
                             error=f"not timed: {record['reason']}"))
            continue
        if isinstance(item, str):
            entry = record["edges"][item]
            rows.append(dict(common, key=f"path:{record['case']}/{record['corner']}/{item}",
                             figure=f"{item} arrival at the capture flop's D", value=f"{100 * entry['error']:+.2f}%",
                             bound=f"{100 * BOUND:.0f}%",
                             error=f"STA {entry['sta_arrival_ns']:.4g} ns against SPICE "
                                   f"{entry['spice_arrival_ns']:.4g} ns"))
            continue
        kind, edge = item
        rows.append(dict(common, key=f"path:{record['case']}/{record['corner']}/{kind}-slack-{edge}",
                         figure=f"{kind} slack, {edge} at the capture flop's D",
                         **slack_values(record["slack"][edge][kind])))
    for corner, kind, figure in corner_misses_of_slack(records):
        rows.append({"key": f"path:{corner}/{CORNER_FIGURES[kind].replace(' ', '-')}", "path": "all cases",
                     "supply": corner, "figure": CORNER_FIGURES[kind], **slack_values(figure)})
    return rows


def slack_values(entry):
    """value, bound and error of an unmet.csv row of a slack."""
    if "reason" in entry:
        return {"value": "", "bound": "", "error": f"not found: {entry['reason']}"}
    return {"value": f"{100 * entry['error']:+.2f}%", "bound": f"{100 * BOUND:.0f}% of the path delay",
            "error": f"STA {entry['sta_ns']:.4g} ns against SPICE {entry['spice_ns']:.4g} ns, "
                     f"path delay {entry['path_delay_ns']:.4g} ns"}


def corner_misses(records):
    """Text of the path misses of each corner, which leave it out of the published library."""
    texts = {}
    for record, item in misses(records):
        texts.setdefault(record["corner"], []).append(miss_text(record, item))
    for corner, kind, figure in corner_misses_of_slack(records):
        texts.setdefault(corner, []).append(corner_miss_text(kind, figure))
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
        if record["status"] == TIMED and not all(kind in record.get("slack", {}).get(edge, {})
                                                 for edge in EDGES for kind in KINDS):
            raise CompareError(f"{path}: record {index + 1} ({record['case']} at {record['corner']}) lacks a slack; "
                               f"run oglit paths again")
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


def slack_errors(records):
    """Slack errors in percent of the path delay, by kind, of every slack found in the records."""
    return {kind: [100 * entry["error"] for record in records if record["status"] == TIMED
                   for _, other, entry in slack_entries(record) if other == kind and "reason" not in entry]
            for kind in KINDS}


def slack_histogram(axis, values, bins, size):
    """Stacked setup and hold histogram on one axis, with the bound marked."""
    every = [value for found in values.values() for value in found]
    if every:
        low, high = min(every + [-100 * BOUND]), max(every + [100 * BOUND])
        axis.hist([values[kind] for kind in KINDS], bins=bins, range=(low - 1, high + 1), stacked=True,
                  color=["tab:blue", "tab:orange"], label=list(KINDS))
    else:
        axis.text(0.5, 0.5, "no slack found", ha="center", va="center", transform=axis.transAxes, fontsize=size)
    for limit in (-100 * BOUND, 100 * BOUND):
        axis.axvline(limit, color="black", linestyle="--", linewidth=0.8)
    return len(every)


def save(figure, path):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Path(path).write_bytes(buffer.getvalue())
    return Path(path)


def draw_slack(corner, records, path):
    """Histogram of the setup and hold slack errors of one corner, in percent of the path delay."""
    figure = Figure(figsize=(6.4, 4.0), dpi=100, layout="constrained")
    axis = figure.subplots()
    count = slack_histogram(axis, slack_errors(records), 20, 10)
    axis.set_title(f"path slack, STA against SPICE, {corner} ({count} slacks)", fontsize=10)
    axis.set_xlabel("error (% of the SPICE path delay)", fontsize=8)
    axis.set_ylabel("count", fontsize=8)
    if count:
        axis.legend(fontsize=8)
    return save(figure, path)


def slack_panels(records, path):
    """One figure of the slack error histograms of every corner, for the results document."""
    corners = corners_of(records)
    columns = 3
    rows = max(1, -(-len(corners) // columns))
    figure = Figure(figsize=(9.6, 2.6 * rows), dpi=100, layout="constrained")
    axes = figure.subplots(rows, columns, squeeze=False)
    for index, axis in enumerate(axes.flat):
        if index >= len(corners):
            axis.set_axis_off()
            continue
        here = [record for record in records if record["corner"] == corners[index]]
        count = slack_histogram(axis, slack_errors(here), 16, 8)
        axis.set_title(f"{corners[index]} ({count} slacks)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes.flat[0].legend(fontsize=7)
    figure.supxlabel("slack error, STA against SPICE (% of the SPICE path delay)", fontsize=8)
    return save(figure, path)


def histograms(records, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    images = []
    for corner in corners_of(records):
        here = [record for record in records if record["corner"] == corner]
        images.append(draw(corner, here, folder / f"path_error_{corner}.png"))
        images.append(draw_slack(corner, here, folder / f"slack_error_{corner}.png"))
    if records:
        images.append(slack_panels(records, folder / "slack_error.png"))
    return images


def tables(records, run_label):
    """Markdown tables of the arrivals, one per supply."""
    lines = []
    for corner in corners_of(records):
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
        lines += slack_table([record for record in records if record["corner"] == corner])
    return lines


def slack_cells(entry):
    if "reason" in entry:
        return f"not found: {entry['reason']} | | |"
    return (f"{entry['sta_ns']:.4g} | {entry['spice_ns']:.4g} | {100 * entry['error']:+.2f}%"
            f"{'' if entry['met'] else ' (missed)'}")


def slack_table(records):
    """Markdown table of one corner's setup and hold slack, then its worst and least slack."""
    lines = ["", "Setup and hold slack in ns, with the error in percent of the SPICE path delay.", "",
             "| case | edge at D | setup STA | setup SPICE | error | hold STA | hold SPICE | error |",
             "|---|---|---|---|---|---|---|---|"]
    for record in records:
        if record["status"] != TIMED:
            continue
        for edge in EDGES:
            lines.append(f"| {record['case']} | {edge} | {slack_cells(record['slack'][edge]['setup'])} "
                         f"| {slack_cells(record['slack'][edge]['hold'])} |")
    lines += ["", "| corner figure | STA (ns) | from | SPICE (ns) | from | error |", "|---|---|---|---|---|---|"]
    for corner, figures in corner_slacks(records).items():
        for kind, figure in figures.items():
            if "reason" in figure:
                lines.append(f"| {CORNER_FIGURES[kind]} | not found: {figure['reason']} | | | | |")
                continue
            lines.append(f"| {CORNER_FIGURES[kind]} | {figure['sta_ns']:.4g} | {figure['sta_case']} "
                         f"{figure['sta_edge']} | {figure['spice_ns']:.4g} | {figure['spice_case']} "
                         f"{figure['spice_edge']} | {100 * figure['error']:+.2f}%"
                         f"{'' if figure['met'] else ' (missed)'} |")
    return lines

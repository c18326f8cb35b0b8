"""Results document"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from oglit import compare, configs, histograms, publish
from oglit.kit import parse_corner_name

PREFIX = "sky130_fd_sc_hd__"
FIGURES = (("arc_error.png", "arcs", "tt_025C_0v70", "table against ngspice"),
           ("kit_error.png", "kit", "tt_025C_1v80", "tables against the kit"))
RECORD_KEYS = (("runfile", str), ("name", str), ("commit", str), ("ngspice", str), ("corners", list),
               ("failures", dict))
SUMMARY_KEYS = (("fo4_ps", "number"), ("slews_ns", "numbers"), ("added_slews_ns", "numbers"),
                ("interior_points", list), ("cell_slews_ns", dict), ("misses", list), ("library", dict))
POINT_KEYS = (("cell", str), ("output", str), ("arc", str), ("table", str), ("point", "number"),
              ("slew_ns", "number"), ("load_ff", "number"), ("table_ns", "number"), ("ngspice_ns", "number"),
              ("error_pct", "number"))
MISS_KEYS = (("figure", str), ("bound", str), ("text", str))


class ResultsError(ValueError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    summary: dict | None = None
    failure: str | None = None
    worst: tuple | None = None
    cells: dict = field(default_factory=dict)
    set_aside: int = 0
    kit_median: float | None = None
    kit_reason: str | None = None
    histogram: dict | None = None


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def fits(value, kind):
    if kind == "number":
        return number(value)
    if kind == "numbers":
        return isinstance(value, list) and all(number(entry) for entry in value)
    return isinstance(value, kind)


def require_miss(miss, where):
    require(miss, MISS_KEYS, where)
    if miss.get("value") is not None and not number(miss["value"]):
        raise ResultsError(f"{where}: value {miss['value']!r} is not a number")


def require(data, keys, where):
    if not isinstance(data, dict):
        raise ResultsError(f"{where} is not an object")
    for key, kind in keys:
        if key not in data:
            raise ResultsError(f"{where} has no {key}")
        if not fits(data[key], kind):
            raise ResultsError(f"{where}: {key} {data[key]!r} is not of the expected kind")


def short(cell):
    return cell.removeprefix(PREFIX)


def read_json(path, what, hint=""):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ResultsError(f"{path}: no {what}{hint}") from None
    except (ValueError, UnicodeDecodeError) as error:
        raise ResultsError(f"{path}: {what} is not JSON ({error})") from None


# Run record and corner results

def check_record(build):
    """Refuse a garbled run.json before read_run touches it."""
    path = Path(build) / "report" / "run.json"
    record = read_json(path, "run record", "; run oglit run first")
    require(record, RECORD_KEYS, str(path))
    if not all(isinstance(corner, str) for corner in record["corners"]):
        raise ResultsError(f"{path}: corners is not a list of corner names")
    for corner, reason in record["failures"].items():
        if corner not in record["corners"] or not isinstance(reason, str):
            raise ResultsError(f"{path}: failure of {corner} names no corner of the run or gives no reason")
    return record


def check_summary(summary, path):
    require(summary, SUMMARY_KEYS, str(path))
    for position, point in enumerate(summary["interior_points"], 1):
        where = f"{path}: interior point {position}"
        require(point, POINT_KEYS, where)
        if point["axis"] not in ("slew", "load"):
            raise ResultsError(f"{where}: axis {point['axis']!r} is neither slew nor load")
        between = point.get("between")
        if not (fits(between, "numbers") and len(between) == 2):
            raise ResultsError(f"{where}: between {between!r} is not [low, high]")
    for cell, axis in summary["cell_slews_ns"].items():
        if not fits(axis, "numbers"):
            raise ResultsError(f"{path}: cell_slews_ns of {cell} is not a list of slews")
    for position, miss in enumerate(summary["misses"], 1):
        if not (isinstance(miss, dict) and isinstance(miss.get("cell"), str) and isinstance(miss.get("reason"), str)):
            raise ResultsError(f"{path}: miss {position} has no cell or reason")


def corners_of(build, record, written):
    """A Corner for every corner of run.json, from its results or its failure."""
    corners = []
    for name in record["corners"]:
        path = Path(build) / "results" / f"{name}.json"
        try:
            vdd = parse_corner_name(name)[2]
        except ValueError as error:
            raise ResultsError(f"{Path(build) / 'report' / 'run.json'}: {error}") from None
        failure = record["failures"].get(name)
        if name in written:
            if failure is not None:
                raise ResultsError(f"{path}: results of a corner that run.json lists as failed; run oglit run again")
            check_summary(written[name], path)
            corners.append(Corner(name, vdd, summary=written[name]))
        elif failure is not None:
            corners.append(Corner(name, vdd, failure=failure))
        else:
            raise ResultsError(f"{path}: no corner results, and run.json does not list {name} as failed")
    return corners


# Publication

def read_publication(build, gate_name, corners):
    path = Path(build) / "report" / "publish.json"
    publication = read_json(path, "publication", "; run oglit publish first")
    require(publication, (("name", str), ("published", dict), ("corners_out", dict), ("cells_out", dict)), str(path))
    if publication["name"] != gate_name:
        raise ResultsError(f"{path}: published for {publication['name']}, not {gate_name}")
    for corner, miss in publication["corners_out"].items():
        require_miss(miss, f"{path}: corners_out {corner}")
    for corner, cells in publication["cells_out"].items():
        if not isinstance(cells, dict):
            raise ResultsError(f"{path}: cells_out {corner} is not an object")
        for cell, miss in cells.items():
            require_miss(miss, f"{path}: cells_out {corner} {cell}")

    # Check that every corner was decided exactly once
    names = {corner.name for corner in corners}
    for corner in corners:
        decided = (corner.name in publication["published"]) + (corner.name in publication["corners_out"])
        if corner.failure is None and decided != 1:
            raise ResultsError(f"{path}: {corner.name} is "
                               f"{'both published and' if decided else 'neither published nor'} left out")
        if corner.failure is not None and decided:
            raise ResultsError(f"{path}: {corner.name} failed characterisation but was decided on")
    for corner in [*publication["published"], *publication["corners_out"], *publication["cells_out"]]:
        if corner not in names:
            raise ResultsError(f"{path}: {corner} is no corner of the run")
    return publication


# Signoff reports

def read_signoff(path, name):
    report = publish.read_report(path)
    if report.get("name") != name:
        raise ResultsError(f"{path}: report of {report.get('name')!r}, not {name}")
    return report


def tally_arcs(report, path, corners):
    """Worst signed arc error per corner and per cell, from the twin's arcs items."""
    publish.check_ran(report, path, ("arcs", "reference"))
    tallies = histograms.arc_tallies(report, path)
    for corner in corners:
        if corner.failure is not None:
            continue
        tally = tallies.get(corner.name)
        if tally is None:
            raise ResultsError(f"{path}: no arcs item of {corner.name}")
        corner.set_aside = sum(tally.set_aside.values())
        pairs = [pair for kind in histograms.KINDS for pair in tally.errors[kind]]
        corner.worst = histograms.worst(pairs)

        # Group by the cell that opens each item name
        cells = {cell["name"]: [] for cell in corner.summary["library"].get("cells", []) if "name" in cell}
        for item in report["checks"]["arcs"]["items"]:
            cell, item_corner = item["name"].split("/")[:2]
            if item_corner == corner.name:
                cells.setdefault(cell, [])
        for error, name in pairs:
            cells[name.split("/")[0]].append((error, name))
        corner.cells = {cell: (len(pairs), histograms.worst(pairs)) for cell, pairs in sorted(cells.items())}


def kit_medians(report, path, corners):
    reasons = histograms.not_compared(report)
    for corner in corners:
        if corner.failure is not None:
            continue
        value = report["figures"].get(f"kit_median_error_{corner.name}_extracted_pct")
        if number(value):
            corner.kit_median = value
        elif corner.name in reasons:
            corner.kit_reason = reasons[corner.name]
        else:
            raise ResultsError(f"{path}: neither a kit median of {corner.name} nor a reason it was not compared")


def read_histograms(build, twin_name, corners):
    """Per-corner summaries of histograms.json, or None where it was not drawn."""
    path = Path(build) / "report" / "histograms.json"
    if not path.exists():
        return None
    summary = read_json(path, "histogram summary")
    require(summary, (("report", str), ("corners", dict)), str(path))
    if Path(summary["report"]).parent.name != twin_name:
        raise ResultsError(f"{path}: drawn from {summary['report']}, not from the report of {twin_name}")
    for corner in corners:
        if corner.failure is not None:
            continue
        entry = summary["corners"].get(corner.name)
        if not (isinstance(entry, dict) and isinstance(entry.get("arcs"), dict) and isinstance(entry.get("kit"), dict)):
            raise ResultsError(f"{path}: no arcs and kit summary of {corner.name}")
        corner.histogram = entry
    return summary


# Document text

def axis_text(values, unit=""):
    return ", ".join(f"{value:.4g}" for value in values) + unit if values else "none"


def percent(value):
    return "0.00%" if value == 0 else f"{value:+.2f}%"


def worst_text(worst):
    if worst is None:
        return "no delay or slew figure"
    error, name = worst
    cell, _, rest = name.split("/", 2)
    return f"{percent(error)} ({short(cell)}, {rest})"


def decision(corner, publication):
    if corner.failure is not None:
        return "failed"
    if corner.name in publication["published"]:
        return "published"
    return "left out"


def interior_table(rows):
    """Markdown table of (corner, interior point) rows."""
    lines = ["| corner | cell | axis | point | between | probe arc | table | at slew (ns), load (fF) "
             "| table (ns) | ngspice (ns) | error |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, point in rows:
        unit = "ns" if point["axis"] == "slew" else "fF"
        low, high = point["between"]
        lines.append(f"| {corner} | {point['cell'].removeprefix('sky130_fd_sc_hd__')} | {point['axis']} "
                     f"| {point['point']:.4g} {unit} | {low:.4g} to {high:.4g} | {point['output']}: {point['arc']} "
                     f"| {point['table']} | {point['slew_ns']:.4g}, {point['load_ff']:.4g} | {point['table_ns']:.4g} "
                     f"| {point['ngspice_ns']:.4g} | {point['error_pct']:+.2f}% |")
    return lines


def run_lines(data):
    record = data["record"]
    return [
        f"<!-- Written by `{data['command']}`; edit its generator, oglit/results.py, rather than this file. -->",
        f"# Results of the {record['name']} run", "",
        f"These are the results of run file `{record['runfile']}` at OGLIT commit {record['commit']}, "
        f"simulated with {record['ngspice']}. The file was written by `{data['command']}` from the run's "
        f"results, its publication and the signoff reports of the twin ({data['twin']}) and the gate "
        f"({data['gate']}).", ""]


def supply_lines(corners, publication):
    lines = ["## Supplies", "",
             "The worst arc error is the signed error, of largest magnitude, of a delay or slew figure of the "
             "twin's `arcs` check against the span that ngspice measured (user guide, section Error histograms).",
             "",
             "| corner | supply (V) | FO4 (ps) | slew axis (ns) | added above (ns) | interior points "
             "| worst arc error | library |", "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        if corner.failure is not None:
            lines.append(f"| {corner.name} | {corner.vdd:.2f} | failed: {corner.failure} | | | | | failed |")
            continue
        summary = corner.summary
        lines.append(f"| {corner.name} | {corner.vdd:.2f} | {summary['fo4_ps']:.2f} | {axis_text(summary['slews_ns'])} "
                     f"| {axis_text(summary['added_slews_ns'])} | {len(summary['interior_points'])} "
                     f"| {worst_text(corner.worst)} | {decision(corner, publication)} |")
    return lines


def interior_lines(corners):
    lines = ["", "## Interior points", ""]
    rows = [(corner.name, point) for corner in corners if corner.summary for point in corner.summary["interior_points"]]
    if not rows:
        lines.append("No interior point was added at any corner.")
    else:
        lines += ["An interior point was added where the bilinear value between two points missed ngspice by "
                  "more than half the arc bound. The error is that of the probe arc before the point was added.", ""]
        lines += interior_table(rows)

    own = [(corner.name, cell, axis) for corner in corners if corner.summary
           for cell, axis in sorted(corner.summary["cell_slews_ns"].items())]
    if own:
        lines += ["", "These cells have a slew axis of their own:", "",
                  "| corner | cell | slew axis (ns) |", "|---|---|---|"]
        lines += [f"| {corner} | {short(cell)} | {axis_text(axis)} |" for corner, cell, axis in own]
    return lines


def cell_lines(corners):
    lines = ["", "## Arc error by cell", "",
             "| corner | cell | figures | worst arc error | item |", "|---|---|---|---|---|"]
    for corner in corners:
        for cell, (count, worst) in corner.cells.items():
            if worst is None:
                lines.append(f"| {corner.name} | {short(cell)} | {count} | no delay or slew figure | |")
            else:
                lines.append(f"| {corner.name} | {short(cell)} | {count} | {percent(worst[0])} "
                             f"| {worst[1].split('/', 2)[2]} |")
    aside = [f"{corner.name} ({corner.set_aside})" for corner in corners if corner.set_aside]
    if aside:
        lines += ["", "Capacitance and constraint items, and items without an ngspice value, were set aside: "
                  + ", ".join(aside) + "."]
    return lines


def measured(miss):
    return "" if miss.get("value") is None else f"{miss['value']:.4g}"


def left_out_lines(corners, publication):
    lines = ["", "## Left out", ""]
    failed = [corner for corner in corners if corner.failure is not None]
    if failed:
        lines += ["These corners failed characterisation, so they have no library:", ""]
        lines += [f"- {corner.name}: {corner.failure}" for corner in failed]
        lines.append("")

    if publication["corners_out"]:
        lines += ["These corners were left out of the published library:", "",
                  "| corner | figure | measured | bound | reason |", "|---|---|---|---|---|"]
        for corner, miss in publication["corners_out"].items():
            lines.append(f"| {corner} | {miss['figure']} | {measured(miss)} | {miss['bound']} | {miss['text']} |")
    else:
        lines.append("No corner was left out of the published library.")

    cells = [(corner, cell, miss) for corner, table in publication["cells_out"].items()
             for cell, miss in sorted(table.items())]
    lines.append("")
    if cells:
        lines += ["These cells were left out of a published corner:", "",
                  "| corner | cell | figure | measured (%) | bound | reason |", "|---|---|---|---|---|---|"]
        lines += [f"| {corner} | {short(cell)} | {miss['figure']} | {measured(miss)} | {miss['bound']} "
                  f"| {miss['text']} |" for corner, cell, miss in cells]
    else:
        lines.append("No cell was left out of a published corner.")

    misses = [(corner.name, miss) for corner in corners if corner.summary for miss in corner.summary["misses"]]
    lines.append("")
    if misses:
        lines += ["These cells and arcs were not characterised and are named in the internal library:", "",
                  "| corner | cell | arc | reason |", "|---|---|---|---|"]
        lines += [f"| {corner} | {short(miss['cell'])} | {miss.get('arc', 'every arc')} | {miss['reason']} |"
                  for corner, miss in misses]
    else:
        lines.append("Every cell and arc of the run was characterised.")
    return lines


def kit_lines(corners, data):
    lines = ["", "## Kit comparison", ""]
    shipped = [corner for corner in corners if corner.kit_median is not None]
    drawn = data["histograms"] is not None
    if shipped:
        lines += ["The kit median is the median signed error of the tables against the kit's own, where the kit "
                  "ships the corner.", ""]
        header = "| corner | kit median, signoff (extracted) |" + (" kit median, histograms |" if drawn else "")
        lines += [header, "|---|---|" + ("---|" if drawn else "")]
        for corner in shipped:
            row = f"| {corner.name} | {corner.kit_median:.2f}% |"
            if drawn:
                median = corner.histogram["kit"].get("median_pct")
                row += f" {percent(median) if number(median) else 'nothing plotted'} |"
            lines.append(row)
    else:
        lines.append("The kit ships none of the run's corners.")
    others = [corner for corner in corners if corner.kit_reason is not None]
    if others:
        lines += ["", "These corners were not compared with the kit:", ""]
        lines += [f"- {corner.name}: {corner.kit_reason}" for corner in others]
    if not drawn:
        return lines + ["", "No histograms were drawn for this run, so no figure is given."]

    # Reference the figures that make results copies into doc/
    for image, source, corner_name, title in FIGURES:
        corner = next((corner for corner in corners if corner.name == corner_name), None)
        if corner is None or corner.histogram is None or not corner.histogram[source].get("image"):
            lines += ["", f"No {image} figure, because the run has no {source} histogram at {corner_name}."]
            continue
        lines += ["", f"![{corner_name}: {title}]({image})", "",
                  f"Signed error at {corner_name}, {title}, from run file `{data['record']['runfile']}` at commit "
                  f"{data['record']['commit']}."]
    return lines


def gate_lines(gate, data, corners, publication):
    lines = ["", "## Signoff gate", "",
             f"The gate `signoff run {data['published']}` judged the published libraries, and the verdict field "
             f"of its report is {gate['verdict']}. Its last printed line is not stored.", "",
             "| check | status |", "|---|---|"]
    lines += [f"| {name} | {result['status']} |" for name, result in gate["checks"].items()]
    for word in ("published", "left out", "failed"):
        names = [corner.name for corner in corners if decision(corner, publication) == word]
        lines += ["", f"Corners {word}: {', '.join(names) if names else 'none'}."]
    return lines


def render(data):
    corners, publication = data["corners"], data["publication"]
    lines = run_lines(data)
    lines += supply_lines(corners, publication)
    lines += interior_lines(corners)
    lines += cell_lines(corners)
    lines += left_out_lines(corners, publication)
    lines += kit_lines(corners, data)
    lines += path_lines(data.get("paths"))
    lines += gate_lines(data["gate_report"], data, corners, publication)
    return "\n".join(lines) + "\n"


def path_lines(paths):
    if paths is None:
        return []
    label = f"`oglit paths {paths['runfile']}` at OGLIT commit {paths.get('commit', 'unknown')}"
    lines = ["", "## Path timing", "",
             "Each path case is timed by OpenSTA on the corner's internal library and simulated as a whole in "
             "one ngspice deck. The arrival error is the STA arrival at the capture flop's D against the SPICE "
             "arrival, relative to the SPICE arrival. The SPICE setup and hold slack are found by bisection on "
             "the capture flop's clock edge in the path deck, and the slack error is STA's slack less SPICE's, "
             "divided by the SPICE arrival of that edge. The bound is 10% on both. `build/report/paths.csv` "
             "holds every stage's delay and slew beside the arrivals and slacks, and "
             "`build/report/slack_error_CORNER.png` the slack error histogram of each corner.",
             "", "![Slack error of every case, edge and kind at each supply](slack_error.png)"]
    return lines + compare.tables(paths["records"], label) + [""]


# Whole document

def gather(run, build, record, written, command):
    """Read and check every input of the document."""
    build = Path(build)
    if not run.internal or not run.published:
        raise ResultsError(f"{run.path} names no signoff pair, so the run has no signoff reports")
    twin_name = configs.read(run.internal).name
    gate_name = configs.read(run.published).name
    corners = corners_of(build, record, written)
    publication = read_publication(build, gate_name, corners)

    # Read the twin's report against the internal libraries of the run
    twin_path = build / "signoff" / twin_name / "report.json"
    twin = read_signoff(twin_path, twin_name)
    publish.check_inputs(twin, twin_path, {entry["internal"]: entry["sha256"] for entry in written.values()})
    tally_arcs(twin, twin_path, corners)
    kit_medians(twin, twin_path, corners)
    summary = read_histograms(build, twin_name, corners)

    # Read the gate's report against the published libraries
    gate_path = build / "signoff" / gate_name / "report.json"
    gate = read_signoff(gate_path, gate_name)
    if not gate["checks"]:
        raise ResultsError(f"{gate_path}: holds no check")
    try:
        digests = {lib: publish.sha256(lib) for lib in publication["published"].values()}
    except OSError as error:
        raise ResultsError(f"{error.filename}: cannot read the published library ({error.strerror})") from None
    publish.check_inputs(gate, gate_path, digests)

    # Read the path report of the same run
    paths = None
    if run.cases:
        try:
            paths = compare.read(build / "report" / "paths.json", run.path)
        except compare.CompareError as error:
            raise ResultsError(str(error)) from None

    return {"record": record, "command": command, "twin": twin_name, "gate": gate_name, "paths": paths,
            "published": str(run.published), "corners": corners, "publication": publication,
            "histograms": summary, "gate_report": gate}


def write(run, build, record, written, out, command, progress=lambda line: None):
    """Write the document only after every input was read."""
    data = gather(run, build, record, written, command)
    text = render(data)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    progress(f"wrote {out}: {len(data['corners'])} corners, gate verdict {data['gate_report']['verdict']}")
    return text

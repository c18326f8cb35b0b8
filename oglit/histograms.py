"""Error histograms"""

import csv
import io
import json
import math
import re
import statistics
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib.figure import Figure  # noqa: E402

KINDS = ("delay", "slew")
KIT_TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CSV_HEADER = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
FIGURE_INCHES = (6.4, 4.0)
FIGURE_DPI = 100
BINS = 30
NOT_COMPARED = re.compile(r"^corner (\S+) was not compared: (.*)$")


class HistogramError(ValueError):
    pass


@dataclass
class Tally:
    """Signed errors of one corner and source, and what was set aside."""
    read: int = 0
    errors: dict = field(default_factory=lambda: {kind: [] for kind in KINDS})
    set_aside: Counter = field(default_factory=Counter)

    def plot(self, kind, error, name):
        self.errors[kind].append((error, name))

    def plotted(self):
        return sum(len(values) for values in self.errors.values())

    def check(self, where):
        counted = self.plotted() + sum(self.set_aside.values())
        if counted != self.read:
            raise HistogramError(f"{where}: {self.read} rows read but {counted} plotted or set aside")


def signed_error(value, reference):
    """Percent error of value against reference."""
    # Divide by the magnitude so that a negative reference keeps the sign of value minus reference
    return 100 * (value - reference) / abs(reference)


def arc_error(table, lowest, highest):
    """Percent error of a table figure outside the span that ngspice measured, 0 inside it."""
    if lowest <= table <= highest:
        return 0.0
    return signed_error(table, lowest if table < lowest else highest)


def worst(pairs):
    """The (error, name) of largest magnitude, the first one on a tie."""
    return max(pairs, key=lambda pair: abs(pair[0]), default=None)


def statistics_of(pairs):
    if not pairs:
        return {"count": 0, "median_pct": None, "worst_pct": None, "worst": None}
    error, name = worst(pairs)
    return {"count": len(pairs), "median_pct": statistics.median(value for value, _ in pairs),
            "worst_pct": error, "worst": name}


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# Signoff report

def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise HistogramError(f"{path}: no signoff report; run signoff on the twin first") from None
    except (ValueError, UnicodeDecodeError) as error:
        raise HistogramError(f"{path}: not JSON ({error})") from None
    section = report
    for key in ("checks", "arcs", "items"):
        section = section.get(key) if isinstance(section, dict) else None
    if not isinstance(section, list):
        raise HistogramError(f"{path}: no checks.arcs.items list")
    if not section:
        raise HistogramError(f"{path}: checks.arcs.items is empty")
    return report


def arc_tallies(report, path):
    """{corner: Tally} of the arcs check, in the order the corners first appear."""
    tallies = {}
    items = report["checks"]["arcs"]["items"]
    for position, item in enumerate(items, 1):
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise HistogramError(f"{path}: arcs item {position} has no name")
        name = item["name"]
        fields = name.split("/")
        if len(fields) < 3 or not all(fields[:3]):
            raise HistogramError(f"{path}: arcs item {name} names no cell, corner and kind")
        corner, kind = fields[1], fields[2]
        tally = tallies.setdefault(corner, Tally())
        tally.read += 1

        # Set aside items that are not timing figures
        if "table_ps" not in item:
            if "ngspice_ps" in item:
                raise HistogramError(f"{path}: arcs item {name} has ngspice_ps but no table_ps")
            tally.set_aside[f"{kind} item without table_ps"] += 1
            continue

        table, span = item["table_ps"], item.get("ngspice_ps")
        if not number(table):
            raise HistogramError(f"{path}: arcs item {name}: table_ps {table!r} is not a number")
        if not isinstance(span, list):
            raise HistogramError(f"{path}: arcs item {name}: ngspice_ps {span!r} is not a list [lowest, highest]")

        # An output that never crossed the thresholds leaves signoff with no value
        if not span:
            tally.set_aside[f"{kind} item with no ngspice value"] += 1
            continue
        if len(span) != 2 or not all(number(value) for value in span):
            raise HistogramError(f"{path}: arcs item {name}: ngspice_ps {span!r} is not a list [lowest, highest]")
        lowest, highest = span
        if lowest > highest:
            raise HistogramError(f"{path}: arcs item {name}: ngspice_ps {span!r} is not in rising order")
        if kind not in KINDS:
            tally.set_aside[f"{kind} item, neither delay nor slew"] += 1
            continue
        try:
            error = arc_error(table, lowest, highest)
        except ZeroDivisionError:
            raise HistogramError(f"{path}: arcs item {name}: ngspice gives 0 ps at the nearest end") from None
        tally.plot(kind, error, name)

    counted = sum(tally.read for tally in tallies.values())
    if counted != len(items):
        raise HistogramError(f"{path}: {len(items)} arcs items but {counted} counted")
    for corner, tally in tallies.items():
        tally.check(f"{path}: arcs items of {corner}")
    return tallies


def not_compared(report):
    """{corner: reason} for every corner that signoff's reference check did not compare with the kit."""
    reasons = {}
    section = report["checks"].get("reference")
    notes = section.get("notes", []) if isinstance(section, dict) else []
    for note in notes if isinstance(notes, list) else []:
        found = NOT_COMPARED.match(note) if isinstance(note, str) else None
        if found:
            reasons[found[1]] = found[2]
    return reasons


# Kit reference tables

def kit_tally(path):
    """The Tally of one reference.CORNER.csv."""
    tally = Tally()
    try:
        stream = open(path, newline="")
    except FileNotFoundError:
        raise HistogramError(f"{path}: no kit reference table") from None
    with stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != CSV_HEADER:
            raise HistogramError(f"{path}:1: header is {','.join(header or [])!r}, not {','.join(CSV_HEADER)!r}")
        for row in reader:
            line = reader.line_num
            tally.read += 1
            if len(row) != len(CSV_HEADER):
                raise HistogramError(f"{path}:{line}: {len(row)} fields, not {len(CSV_HEADER)}")
            cell, arc, _, table, index, own, kit = row
            try:
                own, kit = float(own), float(kit)
            except ValueError:
                raise HistogramError(f"{path}:{line}: own_ps {row[5]!r} or kit_ps {row[6]!r} is not a number") from None
            if not (math.isfinite(own) and math.isfinite(kit)):
                raise HistogramError(f"{path}:{line}: own_ps {row[5]!r} or kit_ps {row[6]!r} is not finite")

            if table in CONSTRAINT_TABLES:
                tally.set_aside[f"{table} row, a constraint defined unlike the kit's"] += 1
                continue
            if table not in KIT_TABLES:
                raise HistogramError(f"{path}:{line}: unknown table {table!r}")
            if kit == 0:
                raise HistogramError(f"{path}:{line}: kit_ps is 0 on a {table} row")
            tally.plot(KIT_TABLES[table], signed_error(own, kit), f"{cell}/{arc}/{table}/{index}")
    tally.check(path)
    return tally


def kit_tallies(report, folder, corners):
    """({corner: Tally}, {corner: reason}) for the corners of the arc items."""
    skipped = not_compared(report)
    tallies, reasons = {}, {}
    for corner in corners:
        path = folder / "models" / f"reference.{corner}.csv"
        if not path.is_file() and corner in skipped:
            reasons[corner] = skipped[corner]
            continue
        tallies[corner] = kit_tally(path)
    return tallies, reasons


# Figures

def draw(title, tally, label):
    """PNG bytes of one histogram figure, delays and slews side by side."""
    figure = Figure(figsize=FIGURE_INCHES, dpi=FIGURE_DPI, layout="constrained")
    figure.suptitle(title, fontsize=10)
    axes = figure.subplots(1, len(KINDS), sharey=True)
    for kind, axis in zip(KINDS, axes):
        values = [error for error, _ in tally.errors[kind]]
        axis.set_title(f"{kind} ({len(values)})", fontsize=9)
        axis.set_xlabel(label, fontsize=8)
        axis.tick_params(labelsize=8)
        if not values:
            axis.text(0.5, 0.5, "nothing plotted", ha="center", va="center", transform=axis.transAxes, fontsize=8)
            continue
        low, high = min(values), max(values)
        span = (low - 1, high + 1) if low == high else (low, high)
        axis.hist(values, bins=BINS, range=span, color="tab:blue" if kind == "delay" else "tab:orange")
        axis.axvline(statistics.median(values), color="black", linestyle="--", linewidth=0.8)
    axes[0].set_ylabel("count", fontsize=8)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    return buffer.getvalue()


def summary_of(tally, image):
    every = [pair for kind in KINDS for pair in tally.errors[kind]]
    return {"image": image, "read": tally.read, "plotted": tally.plotted(), "set_aside": dict(tally.set_aside),
            **{key: value for key, value in statistics_of(every).items() if key != "count"},
            **{kind: statistics_of(tally.errors[kind]) for kind in KINDS}}


def build(report_path, out, progress=lambda line: None):
    """Read the report and its reference tables, then write every figure and the summary.

    Nothing is written before every input has been read and every figure drawn.
    """
    report_path, out = Path(report_path), Path(out)
    report = read_report(report_path)
    arcs = arc_tallies(report, report_path)
    kits, reasons = kit_tallies(report, report_path.parent, list(arcs))
    strays = sorted(str(path) for path in (report_path.parent / "models").glob("reference.*.csv")
                    if path.name[len("reference."):-len(".csv")] not in arcs)

    # Draw every figure first
    images, lines = {}, {}
    summary = {"report": str(report_path), "corners": {}, "reference_files_of_other_corners": strays}
    for corner, tally in arcs.items():
        name = f"arc_error_{corner}.png"
        images[name] = draw(f"{corner}: table against ngspice, {tally.plotted()} figures", tally,
                            "signed error (%)")
        entry = {"arcs": summary_of(tally, name)}
        lines[name] = figure_line(corner, "arcs", entry["arcs"])
        if corner in kits:
            name = f"kit_error_{corner}.png"
            images[name] = draw(f"{corner}: tables against the kit, {kits[corner].plotted()} entries", kits[corner],
                                "signed error (%)")
            entry["kit"] = summary_of(kits[corner], name)
            lines[name] = figure_line(corner, "kit", entry["kit"])
        else:
            entry["kit"] = {"image": None, "not_compared": reasons[corner]}
        summary["corners"][corner] = entry

    # Write the figures and the summary
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, data in images.items():
        (out / name).write_bytes(data)
        written.append(out / name)
        progress(f"wrote {out / name}: {lines[name]}")
    (out / "histograms.json").write_text(json.dumps(summary, indent=1) + "\n")
    written.append(out / "histograms.json")
    progress(f"wrote {out / 'histograms.json'}")
    for corner, reason in reasons.items():
        progress(f"{corner}: no kit comparison, because {reason}")
    for path in strays:
        progress(f"{path} not read, because no arcs item names its corner")
    return summary, written


def figure_line(corner, source, entry):
    aside = sum(entry["set_aside"].values())
    text = f"{corner} {source}, {entry['read']} read, {entry['plotted']} plotted, {aside} set aside"
    if entry["plotted"]:
        text += f", median {entry['median_pct']:+.2f}%, worst {entry['worst_pct']:+.2f}% ({entry['worst']})"
    return text

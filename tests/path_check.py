"""Independent path arrival check."""

import json
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

SLEW_LOW = 0.2
SLEW_HIGH = 0.8
MIDDLE = 0.5
SETTLED = 0.1
GAP_RAMPS = 40
STEPS_PER_GAP = 800
MAX_DOUBLINGS = 3
BOUND = 0.02
APART = 0.04

POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")
POWER_NODES = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
TIES = {"0": "vgnd", "1": "vpwr"}
ROLES = ("launch", "stage", "capture")
WIRE_KEYS = ("cap", "res")
EDGES = ("rise", "fall")
WAVES = "waves.txt"

_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_FATAL = re.compile(r"^\s*(?:Error|Fatal|.*Timestep too small|.*simulation\(s\) aborted|.*could not find|"
                    r".*unknown subckt|.*Unknown model)", re.IGNORECASE)
_CORNER = re.compile(r"^([a-z]+)_(n?)(\d+)C_(\d+)v(\d+)$")


class CheckError(Exception):
    """A path check that cannot give an arrival or does not agree."""


# Case reading

@dataclass
class Instance:
    role: str
    name: str
    cell: str
    pins: dict
    line: int


@dataclass
class Case:
    path: Path
    clock: str
    instances: list
    wires: dict = field(default_factory=dict)

    def only(self, role):
        found = [instance for instance in self.instances if instance.role == role]
        if len(found) != 1:
            raise CheckError(f"{self.path}: {len(found)} {role} flops, the check needs one")
        return found[0]


def spice_number(text):
    """Value of a SPICE number such as 5f, 20 or 1.5meg."""
    hit = _NUMBER.match(text)
    if not hit:
        raise ValueError(f"{text!r} is not a SPICE number")
    scale = _SCALES[hit.group(2).lower()] if hit.group(2) else 1.0
    return float(hit.group(1)) * scale


def parse_case(text, path):
    path = Path(path)
    clock = None
    instances = []
    wires = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path} line {number}"
        keyword = words[0].lower()
        if keyword == "clock":
            if len(words) != 2:
                raise CheckError(f"{where}: a clock line names one net: {raw.strip()!r}")
            clock = words[1]
        elif keyword in ROLES:
            if len(words) < 4:
                raise CheckError(f"{where}: an instance line needs a name, a cell and pins: {raw.strip()!r}")
            instances.append(Instance(keyword, words[1], words[2], bindings(words[3:], where), number))
        elif keyword == "net":
            if len(words) < 3:
                raise CheckError(f"{where}: a net line needs a name and a value: {raw.strip()!r}")
            wires[words[1]] = wire_values(words[2:], where)
        else:
            raise CheckError(f"{where}: unknown line {raw.strip()!r}")
    if clock is None:
        raise CheckError(f"{path}: no clock line")
    return Case(path, clock, instances, wires)


def bindings(words, where):
    pins = {}
    for word in words:
        pin, equals, net = word.partition("=")
        if not equals or not pin or not net:
            raise CheckError(f"{where}: {word!r} is not PIN=NET")
        pins[pin] = net
    return pins


def wire_values(words, where):
    values = dict.fromkeys(WIRE_KEYS, 0.0)
    for word in words:
        key, equals, text = word.partition("=")
        if not equals or key.lower() not in WIRE_KEYS:
            raise CheckError(f"{where}: {word!r} is not cap=VALUE or res=VALUE")
        try:
            value = spice_number(text)
        except ValueError as error:
            raise CheckError(f"{where}: {error}") from None
        if value < 0:
            raise CheckError(f"{where}: {word!r} is negative")
        values[key.lower()] = value
    return values


def read_case(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    return parse_case(path.read_text(), path)


# Netlists

def subckt_ports(netlist, cell):
    """Port names of cell in the order of its .subckt line."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"{netlist} is missing")
    words = None
    for line in netlist.read_text().splitlines():
        if words is not None:
            if not line.startswith("+"):
                break
            words.extend(line[1:].split())
            continue
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1].lower() == cell.lower():
            words = parts[2:]
    if not words:
        raise CheckError(f"{netlist} has no .subckt {cell}")
    return [word for word in words if "=" not in word]


def output_pins(ports):
    """Pins after the supply pins, which is where the kit's netlists put outputs."""
    last = max((index for index, port in enumerate(ports) if port in POWER_PINS), default=None)
    if last is None:
        raise CheckError(f"ports {' '.join(ports)} have no supply pins")
    return ports[last + 1:]


# Deck

def ramp_length(slew):
    """Full 0-100% length of a linear ramp whose 20%-80% time is slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def net_node(net):
    return TIES.get(net, f"n_{net.lower()}")


def driver_node(net):
    return f"w_{net.lower()}"


def pwl(edges, ramp, vdd):
    """PWL points of a source that starts low and moves to level at each 50% time."""
    points = [(0.0, 0.0)]
    level = 0.0
    for middle, to in edges:
        points.append((middle - ramp / 2, level))
        level = to * vdd
        points.append((middle + ramp / 2, level))
    return " ".join(f"{point:.9e} {value:.6g}" for point, value in points)


@dataclass
class Timeline:
    """Clock and data edges for a gap, with three rising clock edges two gaps apart."""

    gap: float

    @property
    def clock(self):
        return [(self.gap * index, index % 2) for index in range(1, 7)]

    @property
    def data(self):
        return [(2 * self.gap, 1), (4 * self.gap, 0)]

    @property
    def stop(self):
        return 7 * self.gap

    @property
    def step(self):
        return self.gap / STEPS_PER_GAP


def deck(case, vdd, temperature_c, ramp, timeline, netlist_folder, model_file):
    launch = case.only("launch")
    cells = sorted({instance.cell for instance in case.instances})
    netlists = {cell: Path(netlist_folder) / f"{cell}.spice" for cell in cells}
    lines = [f"* path check {case.path.stem} at {vdd:g} V and {temperature_c:g} C",
             f'.include "{Path(model_file).resolve()}"']
    lines += [f'.include "{netlists[cell].resolve()}"' for cell in cells]
    lines += [f".temp {temperature_c:g}", ".option method=gear", "",
              f"Vvpwr vpwr 0 {vdd:g}", "Vvgnd vgnd 0 0",
              f"Vclock {net_node(case.clock)} 0 PWL({pwl(timeline.clock, ramp, vdd)})",
              f"Vdata {net_node(launch.pins['D'])} 0 PWL({pwl(timeline.data, ramp, vdd)})", ""]

    lines += circuit_lines(case, netlists)
    vectors = " ".join(f"v({net_node(net)})" for net in watched_nets(case))
    lines += ["", f".tran {timeline.step:.6e} {timeline.stop:.6e} 0 {timeline.step:.6e}", "",
              ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {WAVES} {vectors}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def circuit_lines(case, netlists, clocks=None):
    """Instances and wires of a case; clocks maps an instance name to a clock node of its own."""
    clocks = clocks or {}
    lines = []

    # Instances in port order, outputs of a wire onto its driver end
    for instance in case.instances:
        ports = subckt_ports(netlists[instance.cell], instance.cell)
        outputs = output_pins(ports)
        nodes = []
        for port in ports:
            if port in POWER_NODES:
                nodes.append(POWER_NODES[port])
                continue
            if port not in instance.pins:
                raise CheckError(f"{case.path} line {instance.line}: pin {port} of {instance.name} is unbound")
            if port == "CLK" and instance.name in clocks:
                nodes.append(clocks[instance.name])
                continue
            net = instance.pins[port]
            wired = port in outputs and net in case.wires and case.wires[net]["res"] > 0
            nodes.append(driver_node(net) if wired else net_node(net))
        lines.append(f"X{instance.name} {' '.join(nodes)} {instance.cell}")

    # Wires as a pi
    for net, values in case.wires.items():
        name = net.lower()
        if values["res"] > 0:
            lines.append(f"Rwire_{name} {driver_node(net)} {net_node(net)} {values['res']:.6g}")
            lines.append(f"Cwire_{name}_drive {driver_node(net)} 0 {values['cap'] / 2:.6e}")
            lines.append(f"Cwire_{name}_read {net_node(net)} 0 {values['cap'] / 2:.6e}")
        elif values["cap"] > 0:
            lines.append(f"Cwire_{name} {net_node(net)} 0 {values['cap']:.6e}")
    return lines


def watched_nets(case):
    """The clock, then every net of the launch flop and the stages but its D and the ties, in case order."""
    data = case.only("launch").pins["D"]
    nets = [case.clock]
    for instance in case.instances:
        if instance.role == "capture":
            continue
        for net in instance.pins.values():
            if net not in TIES and net not in nets and net != data:
                nets.append(net)
    return nets


# Waveforms

def read_waves(path):
    """Named columns of a wrdata file written with one time column and a header of names."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    names = None
    columns = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if names is None:
            names = [word.lower() for word in words]
            if names[0] != "time" or len(names) < 2:
                raise CheckError(f"{path} line {number}: the header names no time and vectors: {line.strip()!r}")
            columns = [[] for _ in names]
            continue
        if len(words) != len(names):
            raise CheckError(f"{path} line {number}: {len(words)} values where {len(names)} are named")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CheckError(f"{path} line {number}: unreadable values {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise CheckError(f"{path} line {number}: values are not finite {line.strip()!r}")
        if columns[0] and values[0] < columns[0][-1]:
            raise CheckError(f"{path} line {number}: time {values[0]:g} goes back")
        for column, value in zip(columns, values):
            column.append(value)
    if names is None or not columns[0]:
        raise CheckError(f"{path} holds no samples")
    return dict(zip(names, columns))


def crossings(times, values, level):
    """Times and directions of each crossing of level, linear between samples."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before >= level) == (after >= level):
            continue
        start = times[index - 1]
        moment = start + (level - before) * (times[index] - start) / (after - before)
        found.append((moment, "rise" if after > before else "fall"))
    return found


def vector(waves, net, waves_path):
    name = f"v({net_node(net)})"
    if name not in waves:
        raise CheckError(f"{waves_path} has no column {name} for net {net}")
    return waves[name]


def value_before(times, values, moment):
    """The last sample at or before moment."""
    index = max(index for index, sample in enumerate(times) if sample <= moment)
    return values[index]


# Simulation

@dataclass
class Launch:
    """What FF1/D and each path net did after one launch edge, times from the clock edge in seconds."""

    launch: str
    edge: str
    arrival: float
    stages: dict


@dataclass
class Result:
    arrivals: dict
    launches: list
    gap: float
    step: float
    runs: int
    seconds: float
    folder: Path


class Missing(CheckError):
    """A crossing or a settled level that a longer window may give."""


def run_ngspice(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not on PATH")
    log = folder / "ngspice.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "-o", str(log), "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    output = (log.read_text() if log.is_file() else "") + done.stdout + done.stderr
    fatal = [line.strip() for line in output.splitlines() if _FATAL.match(line)]
    if done.returncode != 0 or fatal:
        reason = fatal[0] if fatal else f"exit status {done.returncode}"
        raise CheckError(f"ngspice failed in {folder}: {reason}")
    return read_waves(folder / WAVES)


def launches(case, waves, vdd, timeline, waves_path):
    """Arrival at FF1/D and the path nets' crossings after the second and third clock edges."""
    times = waves["time"]
    level = MIDDLE * vdd
    clock = vector(waves, case.clock, waves_path)
    rising = [moment for moment, direction in crossings(times, clock, level) if direction == "rise"]
    if len(rising) != 3:
        raise CheckError(f"{waves_path}: the clock rises {len(rising)} times, the deck drives 3")
    capture = case.only("capture").pins["D"]
    found = []
    for launch, start, end in (("rise", rising[1], rising[2]), ("fall", rising[2], timeline.stop)):
        stages = {}
        for net in watched_nets(case)[1:]:
            values = vector(waves, net, waves_path)
            stages[net] = [(moment - start, direction) for moment, direction in crossings(times, values, level)
                           if start <= moment < end]
        data = stages[capture]
        if not data:
            raise Missing(f"{waves_path}: FF1/D ({capture}) does not cross {level:.4g} V in "
                          f"[{start:.4g}, {end:.4g}] s after the launch {launch}")
        if len(data) > 1:
            text = ", ".join(f"{direction} at {moment:.4g} s" for moment, direction in data)
            raise CheckError(f"{waves_path}: FF1/D ({capture}) crosses {len(data)} times after the launch "
                             f"{launch} ({text})")
        arrival, edge = data[0]

        # Keep the arrival in the first half of its window, so that the next launch starts from a settled path
        if arrival > (end - start) / 2:
            raise Missing(f"{waves_path}: FF1/D ({capture}) crosses {arrival:.4g} s after the launch {launch}, "
                          f"later than half its window of {end - start:.4g} s")
        rail = vdd if edge == "rise" else 0.0
        settled = value_before(times, vector(waves, capture, waves_path), end - timeline.step)
        if abs(settled - rail) > SETTLED * vdd:
            raise Missing(f"{waves_path}: FF1/D ({capture}) is at {settled:.4g} V at the end of the window "
                          f"after the launch {launch}, not within {SETTLED:.0%} of {rail:g} V")
        found.append(Launch(launch, edge, arrival, stages))
    return found


def simulate(case_path, vdd, temperature_c, clock_slew_s, netlist_folder, model_file, workdir, say=print):
    """Arrival at FF1/D for each of its edges, with the crossings of every path net."""
    started = time.perf_counter()
    case = read_case(case_path)
    if not Path(model_file).is_file():
        raise CheckError(f"{model_file} is missing")
    ramp = ramp_length(clock_slew_s)
    timeline = Timeline(GAP_RAMPS * ramp)
    label = f"{case.path.stem} at {vdd:g} V, {temperature_c:g} C"
    say(f"path check {label}: clock slew {clock_slew_s * 1e9:.4g} ns, ramp {ramp * 1e9:.4g} ns")

    # Double the gap until FF1/D crosses and settles in each window
    for doubling in range(MAX_DOUBLINGS + 1):
        folder = Path(workdir) / f"gap{doubling}"
        say(f"path check {label}: gap {timeline.gap * 1e9:.4g} ns, step {timeline.step * 1e12:.4g} ps, "
            f"stop {timeline.stop * 1e9:.4g} ns")
        run_started = time.perf_counter()
        waves = run_ngspice(deck(case, vdd, temperature_c, ramp, timeline, netlist_folder, model_file), folder)
        say(f"path check {label}: ngspice took {time.perf_counter() - run_started:.1f} s, "
            f"{len(waves['time'])} samples")
        try:
            found = launches(case, waves, vdd, timeline, folder / WAVES)
            break
        except Missing as error:
            if doubling == MAX_DOUBLINGS:
                raise CheckError(f"{error} after {MAX_DOUBLINGS} doublings of the gap") from None
            say(f"path check {label}: {error}; doubling the gap")
            timeline = Timeline(2 * timeline.gap)

    arrivals = {launch.edge: launch.arrival for launch in found}
    for launch in found:
        stages = ", ".join(f"{net} {crossed[0][1]} {crossed[0][0] * 1e9:.4g}"
                           for net, crossed in launch.stages.items() if crossed)
        say(f"path check {label}: launch {launch.launch} gives FF1/D {launch.edge} at "
            f"{launch.arrival * 1e9:.5g} ns ({stages} ns)")
    seconds = time.perf_counter() - started
    return Result(arrivals, found, timeline.gap, timeline.step, doubling + 1, seconds, folder)


def arrivals(case_path, vdd, temperature_c, clock_slew_s, netlist_folder, model_file, workdir, say=print):
    """Arrival at FF1/D in seconds, keyed by its edge."""
    return simulate(case_path, vdd, temperature_c, clock_slew_s, netlist_folder, model_file, workdir,
                    say).arrivals


# Corner names

def corner_values(name):
    """Process, temperature and supply of a corner name such as tt_025C_0v90."""
    hit = _CORNER.match(name)
    if not hit:
        raise CheckError(f"{name} is not a corner name")
    process, minus, degrees, volts, fraction = hit.groups()
    return process, -int(degrees) if minus else int(degrees), float(f"{volts}.{fraction}")


# Product report

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing: run make ci-sample first")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path} is not readable JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("records"), list):
        raise CheckError(f"{path} has no records list")
    return data


def find_record(data, case, corner, path):
    found = [record for record in data["records"] if isinstance(record, dict)
             and record.get("case") == case and record.get("corner") == corner]
    if len(found) != 1:
        raise CheckError(f"{path} has {len(found)} records of case {case} at {corner}, the check needs one")
    return found[0]


def product_arrivals(record, path):
    """SPICE arrival of each edge of a record, in seconds."""
    edges = record.get("edges")
    if not isinstance(edges, dict):
        raise CheckError(f"{path}: the record of {record.get('case')} at {record.get('corner')} has no edges")
    found = {}
    for edge in EDGES:
        value = edges.get(edge, {}).get("spice_arrival_ns") if isinstance(edges.get(edge), dict) else None
        if not is_number(value) or value <= 0:
            raise CheckError(f"{path}: the record of {record.get('case')} at {record.get('corner')} has no "
                             f"{edge} spice_arrival_ns")
        found[edge] = value * 1e-9
    return found


def record_number(record, key, path):
    value = record.get(key)
    if not is_number(value):
        raise CheckError(f"{path}: the record of {record.get('case')} at {record.get('corner')} has no number "
                         f"in {key}")
    return value


def check_models(record, model_file, root, path):
    """The record's model file must hold the same text as the one that the check simulates with."""
    given = record.get("model_file")
    if not isinstance(given, str) or not given:
        raise CheckError(f"{path}: the record of {record.get('case')} at {record.get('corner')} names no model_file")
    theirs = Path(root) / given
    if not theirs.is_file():
        raise CheckError(f"{path}: the record's model file {theirs} is missing")
    if not Path(model_file).is_file():
        raise CheckError(f"{model_file} is missing: run make ci-sample first")
    if theirs.read_bytes() != Path(model_file).read_bytes():
        raise CheckError(f"{path}: the record's model file {theirs} differs from {model_file}")


def product_record(report, case_path, corner, models, root):
    """The product's record of a case at a corner, held to the case file, the corner and the models.

    Returns the record, the supply, the temperature, the clock slew in seconds and the model file.
    """
    data = read_report(report)
    record = find_record(data, Path(case_path).stem, corner, report)
    process, temperature, vdd = corner_values(corner)
    where = f"{report}: the record of {record.get('case')} at {corner}"
    expected = str(Path(case_path).relative_to(root))
    if record.get("case_file") != expected:
        raise CheckError(f"{where} names case_file {record.get('case_file')!r}, not {expected}")
    for key, value in (("vdd", vdd), ("temperature", temperature)):
        if not math.isclose(record_number(record, key, report), value, rel_tol=1e-9, abs_tol=1e-12):
            raise CheckError(f"{where} has {key} {record[key]}, the corner's name says {value}")
    slew = record_number(record, "clock_slew_ns", report)
    model_file = Path(models) / f"{process}.spice"
    check_models(record, model_file, root, report)
    return record, vdd, temperature, slew * 1e-9, model_file


# Comparison

def compare(ours, product, bound=BOUND):
    """Rows of (edge, ours, product, error relative to product, agrees) for each edge."""
    rows = []
    for edge in EDGES:
        if edge not in ours or edge not in product:
            raise CheckError(f"the {edge} edge is missing from {'our' if edge not in ours else 'the product'} "
                             f"arrivals")
        error = abs(ours[edge] - product[edge]) / product[edge]
        rows.append((edge, ours[edge], product[edge], error, error <= bound))
    return rows


def check_agrees(ours, product, bound=BOUND):
    rows = compare(ours, product, bound)
    misses = [f"{edge} {mine * 1e9:.5g} ns against {theirs * 1e9:.5g} ns ({error:.2%})"
              for edge, mine, theirs, error, agrees in rows if not agrees]
    if misses:
        raise CheckError(f"arrivals differ by more than {bound:.0%}: {'; '.join(misses)}")
    return rows


def spread(found):
    """Difference of the rise and fall arrivals relative to the larger."""
    return abs(found["rise"] - found["fall"]) / max(found["rise"], found["fall"])


def check_apart(found, apart=APART):
    if spread(found) <= apart:
        raise CheckError(f"rise {found['rise'] * 1e9:.5g} ns and fall {found['fall'] * 1e9:.5g} ns differ by "
                         f"{spread(found):.2%}, not more than {apart:.0%}, so a swapped edge would pass")
    return spread(found)

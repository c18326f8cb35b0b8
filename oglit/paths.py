"""Path case reader."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from oglit import logic
from oglit.kit import LIBRARY

CELLS = ("dfrtp_4", "o311ai_2", "mux4_1", "fa_2", "dlygate4sd3_1", "clkinv_8")
TIES = {"0": 0, "1": 1}
ROLES = ("launch", "stage", "capture")

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk])?$", re.IGNORECASE)
_SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
_WIRE_UNITS = {"cap": "F", "res": "ohm"}


class CaseError(ValueError):
    """A path case that cannot be timed as written."""


@dataclass(frozen=True)
class Instance:
    role: str
    name: str
    cell: str
    pins: dict
    line: int
    inputs: tuple
    outputs: tuple

    @property
    def short(self):
        return self.cell.removeprefix(f"{LIBRARY}__")


@dataclass(frozen=True)
class Wire:
    net: str
    cap: float
    res: float
    line: int


@dataclass(frozen=True)
class Step:
    """One arc of the path: a stage from its path input to the output on the path."""

    instance: Instance
    input: str
    output: str
    sense: str
    sides: dict
    net_in: str
    net_out: str


@dataclass
class Case:
    name: str
    path: Path
    clock: str
    launch: Instance
    capture: Instance
    steps: list
    wires: dict
    instances: list
    drivers: dict = field(default_factory=dict)
    readers: dict = field(default_factory=dict)
    latency: float = 0.0

    @property
    def data(self):
        """Net that the testbench drives into the launch flop."""
        return self.launch.pins["D"]

    @property
    def stages(self):
        return [step.instance for step in self.steps]

    def edge_at_capture(self, launch_edge):
        """Edge at the capture flop's data pin for a launch edge of the launch flop's output."""
        edge = launch_edge
        for step in self.steps:
            if step.sense == logic.NEGATIVE:
                edge = "fall" if edge == "rise" else "rise"
        return edge

    def edges(self, launch_edge):
        """Edge of every stage's output along the path."""
        edge, result = launch_edge, []
        for step in self.steps:
            if step.sense == logic.NEGATIVE:
                edge = "fall" if edge == "rise" else "rise"
            result.append(edge)
        return result

    def load_pins(self, net):
        return list(self.readers.get(net, []))


def full_name(cell):
    return cell if cell.startswith(f"{LIBRARY}__") else f"{LIBRARY}__{cell}"


def parse_value(text):
    """A non-negative SPICE number with an optional scale suffix."""
    found = _VALUE.match(text)
    if not found:
        raise ValueError(text)
    value = float(found.group(1)) * _SCALE[found.group(2) and found.group(2).lower()]
    if not math.isfinite(value):
        raise ValueError(text)
    return value


class _Reader:
    def __init__(self, path, view_of):
        self.path = Path(path)
        self.view_of = view_of
        self.views = {}
        self.clock = None
        self.instances = []
        self.wires = {}
        self.latency = None

    def fail(self, line, problem):
        raise CaseError(f"{self.path}:{line}: {problem}")

    def view(self, cell, line):
        if cell not in self.views:
            short = cell.removeprefix(f"{LIBRARY}__")
            if not cell.startswith(f"{LIBRARY}__") or short not in CELLS:
                self.fail(line, f"unknown cell {cell} (path cases use {', '.join(full_name(c) for c in CELLS)})")
            self.views[cell] = self.view_of(cell)
        return self.views[cell]

    def read(self):
        try:
            text = self.path.read_text()
        except FileNotFoundError:
            raise CaseError(f"{self.path}: no such path case") from None
        except UnicodeDecodeError as error:
            raise CaseError(f"{self.path}: not a text file ({error})") from None
        self.last_line = max(1, len(text.splitlines()))
        for number, raw in enumerate(text.splitlines(), 1):
            words = raw.split("#", 1)[0].split()
            if not words:
                continue
            keyword = words[0]
            if keyword == "clock":
                self.clock_line(words, number)
            elif keyword in ROLES:
                self.instance_line(words, number)
            elif keyword == "net":
                self.net_line(words, number)
            elif keyword == "latency":
                self.latency_line(words, number)
            else:
                self.fail(number, f"unknown line {keyword!r} (expected clock, launch, stage, capture, net "
                                  f"or latency)")
        return self.finish()

    def clock_line(self, words, number):
        if len(words) != 2 or not _NAME.match(words[1]) or words[1] in TIES:
            self.fail(number, "a clock line is 'clock NET'")
        if self.clock is not None:
            self.fail(number, f"a second clock line (the first named {self.clock[0]})")
        self.clock = (words[1], number)

    def instance_line(self, words, number):
        role = words[0]
        if len(words) < 3:
            self.fail(number, f"a {role} line is '{role} NAME CELL PIN=NET ...'")
        name, cell = words[1], words[2]
        if not _NAME.match(name):
            self.fail(number, f"instance name {name!r} is not an identifier")
        for other in self.instances:
            if other.name == name:
                self.fail(number, f"duplicate instance {name} (first on line {other.line})")
        view = self.view(cell, number)
        inputs, outputs = tuple(view.inputs), tuple(view.outputs)
        pins = {}
        for binding in words[3:]:
            pin, equals, net = binding.partition("=")
            if not equals or not pin or not net:
                self.fail(number, f"pin binding {binding!r} is not PIN=NET")
            if pin not in inputs and pin not in outputs:
                self.fail(number, f"unknown pin {pin} of {cell} (pins {', '.join(inputs + outputs)})")
            if pin in pins:
                self.fail(number, f"pin {pin} of {name} is bound twice")
            if net not in TIES and not _NAME.match(net):
                self.fail(number, f"net name {net!r} of pin {pin} is not an identifier, 0 or 1")
            if pin in outputs and net in TIES:
                self.fail(number, f"output {pin} of {name} is tied to {net}")
            pins[pin] = net
        for pin in inputs:
            if pin not in pins:
                self.fail(number, f"input {pin} of {name} is left unbound")
        is_flop = view.ff is not None
        if is_flop and role == "stage":
            self.fail(number, f"{cell} is a flop, so it can only launch or capture")
        if not is_flop and role != "stage":
            self.fail(number, f"{cell} is not a flop, so it cannot {role}")
        self.instances.append(Instance(role, name, cell, pins, number, inputs, outputs))

    def net_line(self, words, number):
        if len(words) < 3:
            self.fail(number, "a net line is 'net NET cap=VALUE res=VALUE'")
        net = words[1]
        if not _NAME.match(net) or net in TIES:
            self.fail(number, f"net name {net!r} is not an identifier")
        if net in self.wires:
            self.fail(number, f"a second net line for {net} (the first on line {self.wires[net].line})")
        values = {}
        for item in words[2:]:
            key, equals, text = item.partition("=")
            if key not in _WIRE_UNITS or not equals:
                self.fail(number, f"net value {item!r} is not cap=VALUE or res=VALUE")
            if key in values:
                self.fail(number, f"{key} of net {net} is given twice")
            try:
                values[key] = parse_value(text)
            except ValueError:
                self.fail(number, f"{key} of net {net} is not a non-negative number: {text!r}")
        self.wires[net] = Wire(net, values.get("cap", 0.0), values.get("res", 0.0), number)

    def latency_line(self, words, number):
        if len(words) != 3:
            self.fail(number, "a latency line is 'latency FLOP VALUE'")
        if self.latency is not None:
            self.fail(number, f"a second latency line (the first on line {self.latency[2]})")
        try:
            value = parse_value(words[2])
        except ValueError:
            self.fail(number, f"latency of {words[1]} is not a non-negative time: {words[2]!r}")
        self.latency = (words[1], value, number)

    def finish(self):
        end = self.last_line
        if self.clock is None:
            self.fail(end, "no clock line")
        clock = self.clock[0]
        flops = {}
        for role in ("launch", "capture"):
            found = [instance for instance in self.instances if instance.role == role]
            if not found:
                self.fail(end, f"no {role} flop")
            if len(found) > 1:
                self.fail(found[1].line, f"a second {role} flop ({found[1].name}; the first is {found[0].name})")
            flops[role] = found[0]

        # Bind the flops' clock, data and control pins
        controls = {}
        for flop in flops.values():
            ff = self.views[flop.cell].ff
            clock_pin, data_pin = ff["clocked_on"].strip(), ff["next_state"].strip()
            if flop.pins.get(clock_pin) != clock:
                self.fail(flop.line, f"unknown net {flop.pins.get(clock_pin)} on {flop.name}/{clock_pin}: "
                                     f"the clock net is {clock}")
            for pin in flop.inputs:
                if pin in (clock_pin, data_pin):
                    continue
                inactive = self.inactive_value(flop, pin)
                if flop.pins[pin] != str(inactive):
                    self.fail(flop.line, f"{flop.name}/{pin} must be tied to {inactive}, which leaves the flop "
                                         f"clocked")
            if data_pin != "D" or "Q" not in flop.outputs:
                self.fail(flop.line, f"{flop.cell} has no D to Q data path")
            controls[flop.name] = clock_pin

        # Index drivers and readers
        drivers, readers = {}, {}
        for instance in self.instances:
            for pin in instance.outputs:
                net = instance.pins.get(pin)
                if net is None:
                    continue
                if net == clock:
                    self.fail(instance.line, f"net {net} is the clock, which the testbench drives")
                if net in drivers:
                    first = drivers[net][0]
                    self.fail(instance.line, f"net {net} is driven twice ({first.name}/{drivers[net][1]} "
                                             f"on line {first.line} and {instance.name}/{pin})")
                drivers[net] = (instance, pin)
            for pin in instance.inputs:
                net = instance.pins[pin]
                if net in TIES or (net == clock and pin == controls.get(instance.name)):
                    continue
                if net == clock:
                    self.fail(instance.line, f"{instance.name}/{pin} reads the clock net {clock} as data")
                readers.setdefault(net, []).append((instance, pin))
        launch, capture = flops["launch"], flops["capture"]
        data = launch.pins["D"]
        if data in drivers:
            self.fail(launch.line, f"net {data} on {launch.name}/D is driven by {drivers[data][0].name}, "
                                   f"but the testbench drives the launch flop's D")
        if len(readers.get(data, [])) > 1:
            other = [instance for instance, _ in readers[data] if instance is not launch][0]
            self.fail(other.line, f"{other.name} reads {data}, which only the launch flop's D may read")
        for net, pins in readers.items():
            if net != data and net not in drivers:
                instance, pin = pins[0]
                self.fail(instance.line, f"net {net} on {instance.name}/{pin} is read but never driven")
        for net, wire in self.wires.items():
            if net not in drivers and net not in readers:
                self.fail(wire.line, f"unknown net {net}: no pin is bound to it")
            if net not in drivers:
                self.fail(wire.line, f"net {net} has no driving cell, so a wire on it is not modelled")

        # Only the capture clock may arrive late, so that arrivals stay measured from the launch edge
        latency = 0.0
        if self.latency is not None:
            flop, latency, line = self.latency
            if flop != capture.name:
                self.fail(line, f"latency is given for {flop}, but only the capture flop {capture.name} may have "
                                f"a clock latency")

        steps = self.chain(launch, capture, drivers, readers)
        name = self.path.stem
        return Case(name, self.path, clock, launch, capture, steps, dict(self.wires), list(self.instances),
                    drivers, readers, latency)

    def inactive_value(self, flop, pin):
        ff = self.views[flop.cell].ff
        for key in ("clear", "preset"):
            expression = ff.get(key)
            if expression is None:
                continue
            function = logic.parse(expression, f"{flop.cell} {key}")
            if pin in function.inputs():
                for value in (0, 1):
                    if not function.evaluate({pin: value}):
                        return value
        self.fail(flop.line, f"pin {pin} of {flop.cell} is neither clock, data, clear nor preset")

    def chain(self, launch, capture, drivers, readers):
        """Walk back from the capture flop's D to the launch flop's Q, one stage at a time."""
        steps, seen = [], set()
        net = capture.pins["D"]
        while True:
            if net not in drivers:
                self.fail(capture.line, f"net {net} on the path to {capture.name}/D is never driven")
            instance, output = drivers[net]
            if instance is launch:
                if output != "Q":
                    self.fail(instance.line, f"the path leaves {launch.name} from {output}, not Q")
                break
            if instance is capture:
                self.fail(instance.line, f"loop: the path to {capture.name}/D passes through {capture.name}")
            if instance.name in seen:
                self.fail(instance.line, f"loop through {instance.name}")
            seen.add(instance.name)
            path_inputs = [pin for pin in instance.inputs if instance.pins[pin] not in TIES]
            if len(path_inputs) != 1:
                self.fail(instance.line, f"{instance.name} reads {len(path_inputs)} nets "
                                         f"({', '.join(instance.pins[p] for p in path_inputs) or 'none'}); "
                                         f"a stage has one path input and its other inputs tied")
            pin = path_inputs[0]
            sides = {other: TIES[instance.pins[other]] for other in instance.inputs if other != pin}
            sense = self.sense(instance, pin, output, sides)
            steps.append(Step(instance, pin, output, sense, sides, instance.pins[pin], net))
            net = instance.pins[pin]
        steps.reverse()

        # Every stage must lie on the path
        for instance in self.instances:
            if instance.role == "stage" and instance.name not in seen:
                self.fail(instance.line, f"{instance.name} is not on the path from {launch.name} "
                                         f"to {capture.name}")
        for net, pins in readers.items():
            for instance, pin in pins:
                if instance.role == "stage" and not any(step.instance is instance and step.input == pin
                                                        for step in steps):
                    self.fail(instance.line, f"{instance.name}/{pin} reads {net} off the path")
        return steps

    def sense(self, instance, pin, output, sides):
        function = self.views[instance.cell].pin(output).function
        if function is None:
            self.fail(instance.line, f"{instance.cell}/{output} has no function")
        expression = logic.parse(function, f"{instance.cell} {output}")
        low = expression.evaluate(dict(sides, **{pin: 0}))
        high = expression.evaluate(dict(sides, **{pin: 1}))
        if low == high:
            self.fail(instance.line, f"the tie-offs of {instance.name} hold {output} at {low}, "
                                     f"so {pin} does not reach it")
        return logic.POSITIVE if high else logic.NEGATIVE


def read(path, view_of):
    """Read a path case; view_of(cell) gives the kit's view of a cell."""
    return _Reader(path, view_of).read()


def case_files(folder):
    """Path cases of a folder, by name."""
    files = sorted(Path(folder).glob("*.path"))
    if not files:
        raise CaseError(f"{folder}: no path cases (*.path)")
    return files

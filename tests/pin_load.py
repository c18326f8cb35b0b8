"""A pin's load on a real driver, simulated apart from OGLIT's deck builder and measurement code.

The driven pin is loaded either by the cell itself or by one lumped capacitor. The lumped
capacitance that gives the driver the same 50% delay, or the same slew, as the cell does is
the pin's load as that driver sees it. The decks are templates under tests/cases/pin_load/,
the measurements are their own .measure lines, and ngspice's output is read here.
"""

import re
import string
import subprocess
from dataclasses import dataclass
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases" / "pin_load"
# The driven cell's own output load, as the product's capacitance decks have it
OUTPUT_LOAD = 5e-15
# Secant iterations of the lumped search, and the change in farads at which it stops
SEARCH_LIMIT = 12
SEARCH_RESOLUTION = 1e-18
HALF_WINDOW = 0.5e-9
START = 50e-12
STEPS_A_RAMP = 100

_VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", re.IGNORECASE | re.MULTILINE)
_FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed", re.IGNORECASE | re.MULTILINE)


class CheckError(Exception):
    """An input of the check that is missing or garbled, or a run that did not finish."""


@dataclass
class Library:
    path: Path
    text: str

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{path}: no such library")
        return cls(path, path.read_text())

    def line_of(self, offset):
        return self.text.count("\n", 0, offset) + 1

    def cell(self, cell):
        """Text of a cell group, up to the next cell."""
        start = self.text.find(f'cell ("{cell}")')
        if start < 0:
            raise CheckError(f"{self.path}: no cell {cell}")
        stop = self.text.find("\n  cell (", start + 1)
        return start, self.text[start:stop if stop > 0 else len(self.text)]

    def attribute(self, text, offset, name, where, group=None):
        """A numeric attribute of a group's text, which starts at offset; group is where that group begins."""
        hit = re.search(rf"^[ \t]*{name}[ \t]*:[ \t]*([^;\n]*);", text, re.MULTILINE)
        if hit is None:
            raise CheckError(f"{self.path}: line {self.line_of(offset if group is None else group)}: "
                             f"{where} has no {name}")
        try:
            return float(hit.group(1))
        except ValueError:
            raise CheckError(f"{self.path}: line {self.line_of(offset + hit.start())}: {name} "
                             f"{hit.group(1)!r} is not a number") from None

    def pin_capacitance(self, cell, pin):
        """rise_capacitance, fall_capacitance and capacitance of an input pin, in farads."""
        start, text = self.cell(cell)
        found = re.search(rf'pin \("{pin}"\) \{{(.*?)\n    \}}', text, re.DOTALL)
        if found is None:
            raise CheckError(f"{self.path}: line {self.line_of(start)}: cell {cell} has no pin {pin}")
        body = found.group(1)
        unit = self.capacitive_unit()
        return tuple(self.attribute(body, start + found.start(1), name, f"pin {pin} of {cell}",
                                    start + found.start()) * unit
                     for name in ("rise_capacitance", "fall_capacitance", "capacitance"))

    def capacitive_unit(self):
        hit = re.search(r'capacitive_load_unit\s*\(\s*1\s*,\s*"(pf|ff)"\s*\)', self.text)
        if hit is None:
            raise CheckError(f"{self.path}: no capacitive_load_unit of 1 pf or 1 ff")
        return 1e-12 if hit.group(1) == "pf" else 1e-15

    def smallest_slew(self, cell):
        """First index_1 value of the cell's first delay table, in seconds."""
        start, text = self.cell(cell)
        hit = re.search(r'cell_rise \("[^"]*"\) \{\s*index_1 \("([^",]*)', text)
        if hit is None:
            raise CheckError(f"{self.path}: line {self.line_of(start)}: cell {cell} has no cell_rise index")
        return float(hit.group(1)) * 1e-9

    def table(self, cell, output, related, name):
        """index_1, index_2 and values of a table of the arc without when from related to output."""
        start, text = self.cell(cell)
        pin = re.search(rf'pin \("{output}"\) \{{', text)
        if pin is None:
            raise CheckError(f"{self.path}: line {self.line_of(start)}: cell {cell} has no pin {output}")
        for arc in re.finditer(r"timing \(\) \{(.*?)\n {6}\}", text[pin.end():], re.DOTALL):
            body = arc.group(1)
            if re.search(rf'related_pin : "{related}";', body) is None or "when :" in body:
                continue
            offset = start + pin.end() + arc.start(1)
            found = re.search(rf"{name} \(\"[^\"]*\"\) \{{(.*?)\}}", body, re.DOTALL)
            if found is None:
                raise CheckError(f"{self.path}: line {self.line_of(offset)}: arc {related}->{output} of {cell} "
                                 f"has no {name}")
            return self.table_body(found.group(1), offset + found.start(1), name)
        raise CheckError(f"{self.path}: line {self.line_of(start)}: cell {cell} has no arc {related}->{output} "
                         f"without when")

    def table_body(self, body, offset, name):
        parts = {}
        for key in ("index_1", "index_2", "values"):
            hit = re.search(rf'{key} \((.*?)\);', body, re.DOTALL)
            if hit is None:
                raise CheckError(f"{self.path}: line {self.line_of(offset)}: {name} has no {key}")
            rows = re.findall(r'"([^"]*)"', hit.group(1))
            try:
                parts[key] = [[float(item) for item in row.split(",")] for row in rows]
            except ValueError:
                raise CheckError(f"{self.path}: line {self.line_of(offset + hit.start())}: {name} {key} "
                                 f"is not a list of numbers") from None
        index_1, index_2, values = parts["index_1"][0], parts["index_2"][0], parts["values"]
        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            raise CheckError(f"{self.path}: line {self.line_of(offset)}: {name} values are not "
                             f"{len(index_1)} by {len(index_2)}")
        return index_1, index_2, values

    def slew_thresholds(self):
        values = []
        for name in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise"):
            values.append(self.attribute(self.text, 0, name, "the library") / 100)
        return tuple(values)


def subckt_ports(netlist, cell):
    """Port order of a cell's .subckt line."""
    for number, line in enumerate(Path(netlist).read_text().splitlines(), 1):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CheckError(f"{netlist}: no .subckt {cell}")


def instance(ports, binding):
    """Nodes of an instance line: a port's bound node, or its lower-case name (the supplies)."""
    return " ".join(binding.get(port, port.lower()) for port in ports)


def run(text, names, folder, title):
    """Run one deck and read the named results; a missing or failed one is an error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{title}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise CheckError(f"{deck}: ngspice exited with {done.returncode}")
    failed = {name.lower() for name in _FAILED.findall(output)}
    values = {name.lower(): float(value) for name, value in _VALUE.findall(output)}
    missing = [name for name in names if name in failed or name not in values]
    if missing:
        raise CheckError(f"{deck}: no value for {', '.join(missing)}")
    return {name: values[name] for name in names}


@dataclass
class Bench:
    """The driver, the driven cell and the supply of one check."""

    cell: str
    pin: str
    output: str
    models: Path
    netlist: Path
    vdd: float
    temperature: float
    slew: float
    thresholds: tuple
    folder: Path
    half_window: float = HALF_WINDOW
    steps_a_ramp: int = STEPS_A_RAMP

    def ramp(self):
        low, high = self.thresholds
        return self.slew / (high - low)

    def times(self):
        ramp = self.ramp()
        t1 = START
        t2 = t1 + self.half_window
        return {"t1": t1, "t1r": t1 + ramp, "t2": t2, "t2r": t2 + ramp, "stop": t2 + self.half_window,
                "step": ramp / self.steps_a_ramp}

    def common(self, title):
        return {"title": title, "models": self.models, "netlist": self.netlist,
                "temperature": f"{self.temperature:g}", "vdd": f"{self.vdd:g}",
                **{key: f"{value:.6g}" for key, value in self.times().items()}}

    def driven(self, load):
        """Driver figures with the pin loaded by the cell (load None) or by a lumped capacitor."""
        ports = subckt_ports(self.netlist, self.cell)
        driver = instance(ports, {self.pin: "in", self.output: "pin"})
        if load is None:
            text = (f"Xdriven {instance(ports, {self.pin: 'pin', self.output: 'out'})} {self.cell}\n"
                    f"Cout out 0 {OUTPUT_LOAD:.6g}")
            title = "cell"
        else:
            text = f"Cpin pin 0 {load:.6g}"
            title = f"lumped_{load * 1e15:.6f}f"
        low, high = self.thresholds
        template = string.Template((CASES / "driver.sp").read_text())
        deck = template.substitute(self.common(title), driver=driver, cell=self.cell, load=text,
                                   mid=f"{self.vdd / 2:.6g}", low=f"{low * self.vdd:.6g}",
                                   high=f"{high * self.vdd:.6g}")
        return run(deck, ["drise", "dfall", "srise", "sfall"], self.folder, title)

    def charges(self):
        """Pin capacitance while the ramp moves and over the whole half window, by edge, in farads."""
        ports = subckt_ports(self.netlist, self.cell)
        template = string.Template((CASES / "charge.sp").read_text())
        deck = template.substitute(self.common("charge"), ports=instance(ports, {self.pin: "pin", self.output: "out"}),
                                   cell=self.cell, load=f"{OUTPUT_LOAD:.6g}")
        values = run(deck, ["qramprise", "qrampfall", "qwholerise", "qwholefall"], self.folder, "charge")
        # The source's current flows out of its positive node, so a rising pin's charge is negative
        return {"ramp": {"rise": -values["qramprise"] / self.vdd, "fall": values["qrampfall"] / self.vdd},
                "whole": {"rise": -values["qwholerise"] / self.vdd, "fall": values["qwholefall"] / self.vdd}}


def bilinear(index_1, index_2, values, x, y):
    """A table's value at (x, y), on the end intervals' lines outside the axes, as OpenSTA reads it."""
    def interval(axis, value):
        if len(axis) < 2:
            raise CheckError(f"an axis of {len(axis)} point(s) cannot be interpolated")
        for number in range(len(axis) - 2, -1, -1):
            if value >= axis[number]:
                return number
        return 0

    i, j = interval(index_1, x), interval(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    low = values[i][j] + v * (values[i][j + 1] - values[i][j])
    high = values[i + 1][j] + v * (values[i + 1][j + 1] - values[i + 1][j])
    return low + u * (high - low)


def lumped_match(measure, target, first, second):
    """The capacitance at which measure(C) equals target, by the secant method.

    measure must rise with C. Fails when the search has not settled within SEARCH_LIMIT steps.
    """
    points = [(first, measure(first)), (second, measure(second))]
    for _ in range(SEARCH_LIMIT):
        (c0, m0), (c1, m1) = points[-2], points[-1]
        if m1 == m0:
            raise CheckError(f"the driver's figure does not change between {c0:.4g} F and {c1:.4g} F")
        c2 = c1 + (target - m1) * (c1 - c0) / (m1 - m0)
        if c2 <= 0:
            raise CheckError(f"no positive capacitance gives {target:.4g} (step from {c1:.4g} F)")
        if abs(c2 - c1) < SEARCH_RESOLUTION:
            return c2
        points.append((c2, measure(c2)))
    raise CheckError(f"the lumped search for {target:.4g} did not settle in {SEARCH_LIMIT} steps")


def joint_match(figures, reference, by_delay, by_slew):
    """The one capacitance that comes closest to the reference delay and slew together.

    figures(C) gives the driver's delay and slew of one edge as (delay, slew). Near the two
    single matches both are close to straight lines in C, so the capacitance that minimises
    the sum of the squared relative errors of delay and slew is their weighted mean, each
    weighted by the square of its figure's relative slope.
    """
    if by_delay == by_slew:
        return by_delay
    (d0, s0), (d1, s1) = figures(by_delay), figures(by_slew)
    alpha = (d1 - d0) / (by_slew - by_delay) / reference[0]
    beta = (s1 - s0) / (by_slew - by_delay) / reference[1]
    if alpha <= 0 or beta <= 0:
        raise CheckError(f"the driver's delay or slew does not grow with the load between {by_delay:.4g} F "
                         f"and {by_slew:.4g} F")
    return (alpha ** 2 * by_delay + beta ** 2 * by_slew) / (alpha ** 2 + beta ** 2)


def outside(written, reference, bound):
    """The written value's error against the reference when it lies at or past the bound, else None."""
    if not (written > 0 and reference > 0):
        raise CheckError(f"capacitances must be positive: written {written!r} F, reference {reference!r} F")
    error = (written - reference) / reference
    return error if abs(error) >= bound else None

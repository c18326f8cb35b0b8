"""FO4 delay, index templates and table interpolation."""

import bisect
import math

from oglit import measure
from oglit.pool import Deck, DeckError, Job, render, run_jobs

# load-by-slew grid of the thesis on the low-power reconfigurable fabric, Appendix D
THESIS_SLEWS_NS = [0.028, 0.044, 0.076, 0.138, 0.264, 0.516, 1.02]
THESIS_LOADS_FF = [9.48, 24.648, 56.88, 121.344, 250.272]
NOMINAL_VDD = 1.80
FO4_CELL = "sky130_fd_sc_hd__clkinv_8"
FO4_STEP_V = 0.1
FO4_WINDOW_FACTOR = 30
AXIS_EXTENSIONS = 8


class GridError(Exception):
    """An index axis that cannot be built."""


def fo4_deck(params):
    """FO4 deck: the 50% delay of a clkinv_8 driving four copies of itself."""
    vdd = params["vdd"]
    window = params["window"]
    half = window / 2
    ramp = max(THESIS_SLEWS_NS[0] * 1e-9 / 0.6, window / 400)
    t1 = 0.02 * window
    t2 = t1 + half
    ports = params["ports"]

    def instance(name, a, y):
        nodes = {"A": a, "Y": y, "VGND": "vgnd", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr"}
        return f"{name} {' '.join(nodes[p] for p in ports)} {params['cell']}"

    instances = [instance("Xshape", "in", "drv")]
    instances += [instance(f"Xside{k}", "drv", f"side{k}") for k in (1, 2, 3)]
    instances.append(instance("Xdut", "drv", "out"))
    instances += [instance(f"Xload{k}", "out", f"load{k}") for k in (1, 2, 3, 4)]
    mid = vdd * params["threshold"]
    lines = [
        measure.delay("tfall", "drv", "fall", mid, "out", "rise", mid),
        measure.delay("trise", "drv", "rise", mid, "out", "fall", mid, start=t2),
        measure.value_at("vend1", "out", t2),
        measure.value_at("vend2", "out", 0.999 * window),
    ]
    text = render("fo4.sp", title=params["title"], models=params["models"], netlist=params["netlist"],
                  temperature=params["temperature"], vdd=f"{vdd:.6g}", t1=f"{t1:.6g}",
                  t1r=f"{t1 + ramp:.6g}", t2=f"{t2:.6g}", t2r=f"{t2 + ramp:.6g}",
                  instances="\n".join(instances), step=f"{window / 2000:.6g}", stop=f"{window:.6g}",
                  measures="\n".join(lines))
    return Deck(params["title"], text, ["trise", "tfall", "vend1", "vend2"], window, check_fo4)


def check_fo4(params, values):
    """Both edges must settle within 10% of their rails before the next one."""
    vdd = params["vdd"]
    if values["vend1"] < 0.9 * vdd or values["vend2"] > 0.1 * vdd:
        raise measure.MeasureError("FO4 output did not settle inside the window")


def fo4_job(setup, vdd, window):
    name = f"{setup.process} {setup.temperature:g}C {vdd:.2f}V"
    params = {
        "title": f"{FO4_CELL} {name}", "cell": FO4_CELL, "models": str(setup.models),
        "netlist": str(setup.netlist(FO4_CELL)), "temperature": f"{setup.temperature:g}",
        "vdd": vdd, "window": window,
        "ports": setup.ports(FO4_CELL), "threshold": setup.thresholds["delay"],
    }
    return Job(fo4_deck, params, name)


def fo4(setup, vdd):
    """FO4 delay in seconds at vdd, stepping down from 1.80 V to size each window."""
    supplies = [NOMINAL_VDD]
    level = NOMINAL_VDD
    while level - FO4_STEP_V > vdd + 1e-9:
        level = round(level - FO4_STEP_V, 6)
        supplies.append(level)
    if abs(supplies[-1] - vdd) > 1e-9:
        supplies.append(vdd)
    window = 2e-9
    delay = None
    for supply in supplies:
        if delay is not None:
            window = FO4_WINDOW_FACTOR * delay * 2
        result = run_jobs([fo4_job(setup, supply, window)], setup.build, workers=1)[0]
        if isinstance(result, Exception):
            raise GridError(f"FO4 at {supply:.2f} V failed: {result}")
        delay = 0.5 * (result["trise"] + result["tfall"])
        if delay <= 0:
            raise GridError(f"FO4 at {supply:.2f} V is not positive: {delay}")
    return delay


def slew_axis(fo4_here, fo4_nominal):
    """The thesis slews scaled by the FO4 ratio, in ns."""
    if fo4_here <= 0 or fo4_nominal <= 0:
        raise GridError("FO4 delays must be positive")
    ratio = fo4_here / fo4_nominal
    return [slew * ratio for slew in THESIS_SLEWS_NS]


def load_axis(largest_ff):
    """The thesis load shape scaled to a largest load, in fF."""
    if not largest_ff > 0:
        raise GridError(f"largest load {largest_ff} fF is not positive")
    scale = largest_ff / THESIS_LOADS_FF[-1]
    return [load * scale for load in THESIS_LOADS_FF]


def extend_axis(axis, largest_slew, limit=AXIS_EXTENSIONS):
    """Points added above the top, at the axis's top ratio, until largest_slew is covered."""
    axis = list(axis)
    if len(axis) < 2:
        raise GridError(f"an axis of {len(axis)} point(s) has no top ratio to extend by")
    ratio = axis[-1] / axis[-2]
    added = []
    while axis[-1] < largest_slew:
        if len(added) == limit:
            raise GridError(f"slew {largest_slew:.4g} ns needs more than {limit} points above {axis[-len(added) - 1]:.4g} ns")
        axis.append(axis[-1] * ratio)
        added.append(axis[-1])
    return axis, added


def largest_load_for_slew(loads, slews, target):
    """Load at which a linear fit of output slew against load reaches target."""
    if len(loads) != 2 or len(slews) != 2 or loads[0] == loads[1]:
        raise GridError("two distinct loads are needed to fit the drive")
    slope = (slews[1] - slews[0]) / (loads[1] - loads[0])
    if slope <= 0:
        raise GridError(f"output slew does not grow with load: {slews} at {loads}")
    return loads[0] + (target - slews[0]) / slope


def _locate(axis, value):
    if len(axis) < 2:
        raise GridError("an axis needs two points")
    index = bisect.bisect_right(axis, value) - 1
    return min(max(index, 0), len(axis) - 2)


def bilinear(index_1, index_2, table, x, y):
    """Bilinear interpolation in a table of rows over index_1 and columns over index_2.

    Outside the axes the end intervals are extended linearly, as OpenSTA does.
    """
    if len(table) != len(index_1) or any(len(row) != len(index_2) for row in table):
        raise GridError("table shape does not match its indices")
    i = _locate(index_1, x)
    j = _locate(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def relative_error(estimate, reference):
    if reference == 0:
        return math.inf if estimate else 0.0
    return abs(estimate - reference) / abs(reference)

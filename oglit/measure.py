"""Measurement lines and ngspice output parsing."""

import math
import re


class MeasureError(Exception):
    """A measurement that is missing, failed or cannot be parsed."""


EDGE = {"rise": "RISE", "fall": "FALL"}

_RESULT = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)
_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+tran\s+([a-z_][a-z0-9_]*)\b.*\bfailed!?\s*$", re.IGNORECASE)


def delay(name, trig_node, trig_edge, trig_level, targ_node, targ_edge, targ_level, start=None, count=1):
    """Time from trig_node crossing trig_level to targ_node crossing targ_level."""
    window = f" TD={start:.6g}" if start is not None else ""
    return (f".measure tran {name} TRIG v({trig_node}) VAL={trig_level:.6g}{window} {EDGE[trig_edge]}=1 "
            f"TARG v({targ_node}) VAL={targ_level:.6g}{window} {EDGE[targ_edge]}={count}")


def transition(name, node, edge, low, high, start=None):
    """Time between the low and high levels on one edge of node."""
    first, last = (low, high) if edge == "rise" else (high, low)
    window = f" TD={start:.6g}" if start is not None else ""
    return (f".measure tran {name} TRIG v({node}) VAL={first:.6g}{window} {EDGE[edge]}=1 "
            f"TARG v({node}) VAL={last:.6g}{window} {EDGE[edge]}=1")


def crossing(name, node, level, edge, start, stop, which="1"):
    """Time of a crossing of level inside [start, stop]; which is a count or LAST."""
    key = "CROSS" if edge == "cross" else EDGE[edge]
    return (f".measure tran {name} WHEN v({node})={level:.6g} {key}={which} "
            f"FROM={start:.6g} TO={stop:.6g}")


def value_at(name, node, time):
    return f".measure tran {name} FIND v({node}) AT={time:.6g}"


def charge(name, source, start, stop):
    """Charge that flows through a voltage source between two times."""
    return f".measure tran {name} INTEG i({source}) FROM={start:.6g} TO={stop:.6g}"


def parse(text, names, log_path="the ngspice log", optional=()):
    """Read the named results from ngspice output; a failed or missing one is an error.

    A name in optional may fail, as a crossing that a trial is allowed to miss does, and
    then comes back as None. A garbled value is an error all the same.
    """
    optional = {name.lower() for name in optional}
    wanted = {name.lower() for name in names} | optional
    values = {}
    failed = set()
    for line in text.splitlines():
        hit = _FAILED.match(line)
        if hit:
            failed.add(hit.group(1).lower())
            continue
        hit = _RESULT.match(line)
        if not hit:
            continue
        name = hit.group(1).lower()
        if name not in wanted or name in values:
            continue
        raw = hit.group(2)
        try:
            number = float(raw)
        except ValueError:
            if raw.lower().startswith("failed"):
                failed.add(name)
                continue
            raise MeasureError(f"{log_path}: measurement {name} has an unreadable value {raw!r}")
        if not math.isfinite(number):
            raise MeasureError(f"{log_path}: measurement {name} is {raw}")
        values[name] = number
    for name in optional & failed:
        values.setdefault(name, None)
    missing = sorted(wanted - set(values))
    if missing:
        kind = "failed" if set(missing) & failed else "missing"
        raise MeasureError(f"{log_path}: measurement {kind}: {', '.join(missing)}")
    return values


def failed_names(text):
    """Names of the measurements that ngspice reports as failed."""
    return {hit.group(1).lower() for hit in map(_FAILED.match, text.splitlines()) if hit}

"""Extracted netlist ports."""

import argparse
import sys
from pathlib import Path


class NetlistError(ValueError):
    pass


def logical_lines(path):
    """Yield (line number, text) with continuation lines joined."""
    try:
        raw = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from error
    number, text = None, None
    for index, line in enumerate(raw, start=1):
        if line.startswith("+"):
            if text is None:
                raise NetlistError(f"{path}:{index}: continuation line with nothing to continue")
            text += " " + line[1:]
            continue
        if text is not None:
            yield number, text
        number, text = index, line
    if text is not None:
        yield number, text


def subckt_ports(path, cell):
    """Return (line number, ports) of the .subckt card for cell in a SPICE or CDL file."""
    found = None
    for number, text in logical_lines(path):
        fields = text.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt" or fields[1] != cell:
            continue
        if found is not None:
            raise NetlistError(f"{path}:{number}: second .subckt {cell} (first at line {found[0]})")
        ports = [field for field in fields[2:] if "=" not in field]
        if not ports:
            raise NetlistError(f"{path}:{number}: .subckt {cell} has no ports")
        if len(set(ports)) != len(ports):
            raise NetlistError(f"{path}:{number}: .subckt {cell} repeats a port")
        found = (number, ports)
    if found is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    return found


def order_ports(raw, cdl, cell, out):
    """Write raw to out with the .subckt port order of the CDL; return the order."""
    _, wanted = subckt_ports(cdl, cell)
    number, extracted = subckt_ports(raw, cell)

    # refuse a port set that differs from the CDL
    missing = sorted(set(wanted) - set(extracted))
    extra = sorted(set(extracted) - set(wanted))
    if missing or extra:
        raise NetlistError(
            f"{raw}:{number}: ports of {cell} differ from {cdl}:"
            f" missing {missing or 'none'}, extra {extra or 'none'}"
        )

    # check the subcircuit is closed
    lines = Path(raw).read_text().splitlines()
    if not any(line.lower().startswith(".ends") for line in lines[number:]):
        raise NetlistError(f"{raw}: .subckt {cell} at line {number} has no .ends")

    # rewrite the .subckt card, dropping its continuation lines
    end = number
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    card = f".subckt {cell} " + " ".join(wanted)
    text = "\n".join(lines[: number - 1] + [card] + lines[end:]) + "\n"
    Path(out).write_text(text)
    return wanted


def main(argv=None):
    parser = argparse.ArgumentParser(description="Put an extracted netlist's ports in CDL order.")
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("raw")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        ports = order_ports(args.raw, args.cdl, args.cell, args.out)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {args.cell} {' '.join(ports)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

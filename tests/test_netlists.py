"""Extracted netlist checks."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from oglit.models import device_names, kit_root
from oglit.netlists import NetlistError, Repairs, main, order_ports, short_netlist, subckt_ports

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NETLISTS = ROOT / "build" / "netlists"
CELLS = [
    f"sky130_fd_sc_hd__{name}"
    for name in ("dfrtp_4", "o311ai_2", "mux4_1", "fa_2", "dlygate4sd3_1", "clkinv_8")
]
CLKINV = "sky130_fd_sc_hd__clkinv_8"


def make_netlists(*arguments, environment=None):
    command = ["make", "-f", "extract/netlists.mk", f"PYTHON={sys.executable}", *arguments]
    print("running", " ".join(command), flush=True)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)


def cdl():
    return kit_root() / "libs.ref" / "sky130_fd_sc_hd" / "cdl" / "sky130_fd_sc_hd.cdl"


@pytest.fixture(scope="module")
def netlists():
    # build the netlists when they are missing
    wanted = [NETLISTS / f"{cell}.spice" for cell in CELLS] + [NETLISTS / "cells.spice"]
    if not all(path.is_file() for path in wanted):
        result = make_netlists("-j2", "netlists")
        assert result.returncode == 0, f"make netlists failed:\n{result.stdout}\n{result.stderr}"
    return NETLISTS


@pytest.mark.parametrize("cell", CELLS)
def test_port_order_matches_cdl(netlists, cell):
    _, extracted = subckt_ports(netlists / f"{cell}.spice", cell)
    _, reference = subckt_ports(cdl(), cell)
    print(cell, " ".join(extracted))
    assert extracted == reference


@pytest.mark.parametrize("cell", CELLS)
def test_only_kit_devices(netlists, cell):
    names = device_names([netlists / f"{cell}.spice"])
    print(cell, " ".join(names))
    assert names
    assert all(name.startswith("sky130_fd_pr__") for name in names)


def test_merged_file_has_every_cell(netlists):
    merged = (netlists / "cells.spice").read_text().splitlines()
    headers = [line.split()[1] for line in merged if line.lower().startswith(".subckt")]
    print("merged subcircuits:", " ".join(headers))
    assert sorted(headers) == sorted(CELLS)


def test_magic_order_is_rewritten(tmp_path):
    out = tmp_path / "clkinv_8.spice"
    order_ports(CASES / "clkinv_8_magic_order.spice", cdl(), CLKINV, out)
    _, ports = subckt_ports(out, CLKINV)
    print("reordered:", " ".join(ports))
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert "C0 A Y 0.1f" in out.read_text()


def test_port_set_difference_is_refused(tmp_path):
    case = CASES / "clkinv_8_wrong_port.spice"
    with pytest.raises(NetlistError, match=r"clkinv_8_wrong_port\.spice:2: .*missing \['Y'\], extra \['Z'\]"):
        order_ports(case, cdl(), CLKINV, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_missing_ends_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="has no .ends"):
        order_ports(CASES / "clkinv_8_no_ends.spice", cdl(), CLKINV, tmp_path / "out.spice")


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="absent.spice: cannot read"):
        order_ports(tmp_path / "absent.spice", cdl(), CLKINV, tmp_path / "out.spice")


def test_garbled_netlist_is_refused(tmp_path):
    with pytest.raises(NetlistError, match=r"netlist_garbled\.spice:1: continuation line"):
        order_ports(CASES / "netlist_garbled.spice", cdl(), CLKINV, tmp_path / "out.spice")


def test_cell_missing_from_cdl_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="no .subckt sky130_fd_sc_hd__nokit_1"):
        order_ports(CASES / "clkinv_8_magic_order.spice", cdl(), "sky130_fd_sc_hd__nokit_1", tmp_path / "out.spice")


def test_make_fails_without_pdk_root(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = make_netlists(f"NETLIST_DIR={tmp_path}", "netlists", environment=environment)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_make_fails_when_magic_fails(tmp_path):
    result = make_netlists(f"NETLIST_DIR={tmp_path}", "NETLIST_CELLS=nokit_1", "netlists")
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "Magic failed on sky130_fd_sc_hd__nokit_1" in result.stderr
    assert not (tmp_path / "sky130_fd_sc_hd__nokit_1.spice").exists()


# Resistor shorting

def shorted(case, below, tmp_path):
    out = tmp_path / "shorted.spice"
    counts = short_netlist(CASES / case, "rc_case", below, out)
    body = [line for line in out.read_text().splitlines() if line and not line.startswith(("*", "."))]
    print(case, f"below {below} ohms:", counts)
    print("\n".join(body))
    return body, counts


def test_resistor_just_below_threshold_is_shorted(tmp_path):
    body, counts = shorted("short_threshold.spice", 10, tmp_path)
    assert counts.shorted == 1
    assert "R1 A A.t0 10.01" in body
    assert not any(line.startswith("R0 ") for line in body)


def test_resistor_just_above_threshold_is_kept(tmp_path):
    body, counts = shorted("short_threshold.spice", 9.98, tmp_path)
    assert counts.shorted == 0
    assert "R0 A A.n1 9.99" in body
    assert "R1 A.n1 A.t0 10.01" in body


def test_chain_collapses_onto_the_port(tmp_path):
    body, counts = shorted("short_chain.spice", 10, tmp_path)
    assert body == [
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "C1 Y VGND 0.3f",
        "C2 Y A 0.1f $ **FLOATING",
        "X1 a_27_47#.t1 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "X2 a_27_47#.t1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
    ]
    assert (counts.resistors, counts.shorted, counts.kept_resistors) == (6, 5, 0)
    assert (counts.capacitors, counts.kept_capacitors) == (3, 2)
    assert (counts.nodes, counts.kept_nodes) == (10, 5)


def test_capacitor_across_merged_nodes_is_dropped(tmp_path):
    body, _ = shorted("short_chain.spice", 3, tmp_path)
    assert not any(line.startswith("C0 ") for line in body)
    assert "C1 Y.t0 VGND 0.3f" in body
    assert "R2 Y.t0 Y 3" in body


def test_ports_are_kept(tmp_path):
    out = tmp_path / "shorted.spice"
    short_netlist(CASES / "short_chain.spice", "rc_case", 1000, out)
    _, ports = subckt_ports(out, "rc_case")
    nodes = {word for line in out.read_text().splitlines() if line[:1] in "XRC" for word in line.split()[1:5]}
    print("ports:", " ".join(ports), "nodes:", " ".join(sorted(nodes)))
    assert ports == ["A", "Y", "VGND", "VNB"]
    assert {"A", "Y", "VGND", "VNB"} <= nodes


def test_shorted_ports_are_refused(tmp_path):
    with pytest.raises(NetlistError, match=r"short_ports_joined\.spice:3: resistor R0 .* joins ports A and Y"):
        shorted("short_ports_joined.spice", 10, tmp_path)


@pytest.mark.parametrize("case, line", [("short_no_value.spice", 4), ("short_bad_value.spice", 4),
                                        ("short_inductor.spice", 4), ("netlist_garbled.spice", 1)])
def test_garbled_netlist_is_refused_by_the_shorting(tmp_path, case, line):
    with pytest.raises(NetlistError, match=rf"{case.replace('.', r'[.]')}:{line}: "):
        shorted(case, 10, tmp_path)


def test_missing_netlist_is_refused_by_the_shorting(tmp_path):
    with pytest.raises(NetlistError, match="absent.spice: cannot read"):
        short_netlist(tmp_path / "absent.spice", "rc_case", 10, tmp_path / "out.spice")


def test_negative_threshold_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="negative"):
        shorted("short_chain.spice", -1, tmp_path)


def test_short_below_option_orders_and_shorts(tmp_path, capsys):
    out = tmp_path / "clkinv_8.spice"
    status = main(["--cdl", str(cdl()), "--cell", CLKINV, "--short-below", "10", "--squares", "default",
                   "--coupling", "twice", str(CASES / "clkinv_8_rc.spice"), str(out)])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    assert "shorted 1 of 2 resistors below 10 ohms" in printed
    lines = out.read_text().splitlines()
    assert f".subckt {CLKINV} A VGND VNB VPB VPWR Y" in lines
    assert "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in lines
    assert "R1 Y.t1 Y 20" in lines


# Each capacitance counted once, against a C-only extraction of the same Magic

def net_capacitance(path, cell):
    """Capacitance in farads between each pair of nets, the nodes that resistors join making one net."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    cards, inside = [], False
    for line in Path(path).read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields[:2] == [".subckt", cell]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            break
        elif inside and fields and fields[0][0] in "RC":
            cards.append(fields)
    assert cards, f"{path}: no resistors or capacitors in {cell}"
    for fields in cards:
        if fields[0][0] == "R":
            parent[find(fields[1])] = find(fields[2])

    # name each net by its node without a Magic suffix
    names = {}
    for fields in cards:
        for node in fields[1:3]:
            top = find(node)
            if top not in names or "." in names[top]:
                names[top] = node if "." not in node else names.get(top, node)
    found = {}
    for fields in cards:
        if fields[0][0] != "C":
            continue
        first, second = names[find(fields[1])], names[find(fields[2])]
        if first != second:
            scale = 1e-15 if fields[3].endswith("f") else 1.0
            key = tuple(sorted((first, second)))
            found[key] = found.get(key, 0.0) + float(fields[3].rstrip("f")) * scale
    return found


def coupling_misses(netlist, reference, cell):
    """Pairs of a port net and another net whose capacitance is beyond 1% or 0.01 fF of the reference."""
    _, ports = subckt_ports(reference, cell)
    written, wanted = net_capacitance(netlist, cell), net_capacitance(reference, cell)
    misses = []
    for pair in sorted(set(written) | set(wanted)):
        if not set(pair) & set(ports):
            continue
        have, want = written.get(pair, 0.0), wanted.get(pair, 0.0)
        if abs(have - want) > max(0.01 * want, 0.01e-15):
            misses.append((pair, have * 1e15, want * 1e15))
    return misses


def extract_c_only(folder, mode):
    result = make_netlists(f"NETLIST_DIR={folder}", f"EXTRACT_RESISTANCE={mode}", "-j2", "netlists")
    assert result.returncode == 0, f"make netlists EXTRACT_RESISTANCE={mode} failed:\n{result.stdout}\n{result.stderr}"
    return Path(folder)


@pytest.fixture(scope="module")
def lumped(tmp_path_factory):
    """C-only netlists of the same extraction as the RC ones (extract do resistance), without extresist."""
    return extract_c_only(tmp_path_factory.mktemp("lumped"), "lumped")


@pytest.mark.parametrize("cell", CELLS)
def test_each_port_net_counts_its_coupling_once(netlists, lumped, cell):
    misses = coupling_misses(netlists / f"{cell}.spice", lumped / f"{cell}.spice", cell)
    for pair, have, want in misses:
        print(f"{cell} {pair[0]} to {pair[1]}: {have:.4f} fF written, {want:.4f} fF C-only")
    assert not misses


def test_coupling_counted_twice_fails(lumped):
    misses = coupling_misses(CASES / "clkinv_8_coupling_twice.spice", lumped / f"{CLKINV}.spice", CLKINV)
    for pair, have, want in misses:
        print(f"{pair[0]} to {pair[1]}: {have:.4f} fF written, {want:.4f} fF C-only")
    assert (("A", "VNB"), pytest.approx(2.911, abs=0.001), pytest.approx(0.821, abs=0.001)) in misses


@pytest.mark.xfail(strict=True, reason="capacitance:resistance-mode in signoff/pending: Magic's extract do resistance"
                                       " gives some nets more substrate capacitance than extract no resistance")
def test_each_port_net_matches_the_extraction_without_resistance(netlists, tmp_path):
    c_only = extract_c_only(tmp_path / "c", "no")
    misses = {}
    for cell in CELLS:
        misses[cell] = coupling_misses(netlists / f"{cell}.spice", c_only / f"{cell}.spice", cell)
        for pair, have, want in misses[cell]:
            print(f"{cell} {pair[0]} to {pair[1]}: {have:.4f} fF written, {want:.4f} fF C-only")
    assert not any(misses.values())


def repaired(case, tmp_path, substrate="VNB"):
    out = tmp_path / "out.spice"
    order_ports(case, case, "coupling_case", out, repairs=Repairs(substrate))
    return {fields[0]: fields[3] for fields in (line.split() for line in out.read_text().splitlines())
            if fields and fields[0][0] == "C"}


def with_substrate(tmp_path, held):
    """The network case with its three substrate capacitors scaled to `held` femtofarads in all."""
    text = (CASES / "coupling" / "network.spice").read_text()
    for name, share in (("C2 A VNB 1f", 1.0), ("C3 A.t1 VNB 0.9f", 0.9), ("C4 A.n1 VNB 0.6f", 0.6)):
        text = text.replace(name, f"{name.rsplit(' ', 1)[0]} {held * share / 2.5!r}f")
    case = tmp_path / "case.spice"
    case.write_text(text)
    return case


def test_each_node_keeps_its_share(tmp_path):
    values = repaired(CASES / "coupling" / "network.spice", tmp_path)
    print(values)
    # 1.5 fF of coupling taken off 2.5 fF, so every substrate capacitor of A keeps 0.4 of its value
    assert values["C2"] == "0.4f"
    assert values["C3"] == "0.36f"
    assert values["C4"] == "0.24f"
    assert values["C0"] == "1f" and values["C1"] == "0.5f"
    assert values["C5"] == "0.3f"


def test_substrate_just_within_rounding_is_emptied(tmp_path):
    values = repaired(with_substrate(tmp_path, 1.5 * (1 - 0.9e-3)), tmp_path)
    print(values)
    assert [values[name] for name in ("C2", "C3", "C4")] == ["0f", "0f", "0f"]


def test_substrate_just_below_the_coupling_is_refused(tmp_path):
    with pytest.raises(NetlistError, match=r"net A of coupling_case has 1\.4984 fF to VNB, less than its coupling of 1\.5 fF"):
        repaired(with_substrate(tmp_path, 1.5 * (1 - 1.1e-3)), tmp_path)


def test_missing_substrate_node_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="no_substrate.spice: .subckt coupling_case has no substrate node VNB"):
        repaired(CASES / "coupling" / "no_substrate.spice", tmp_path)


def test_garbled_capacitor_is_refused(tmp_path):
    with pytest.raises(NetlistError, match=r"garbled\.spice:5: capacitor C1 has no value in farads \('many'\)"):
        repaired(CASES / "coupling" / "garbled.spice", tmp_path)


@pytest.mark.parametrize("setting, message", [
    ("CONTACTS=nokit", "CONTACTS must be network, model or twice, not nokit"),
    ("COUPLING=thrice", "COUPLING must be once or twice, not thrice"),
    ("EXTRACT_RESISTANCE=yes CONTACTS=model DIFFUSION_RESISTANCE=network", "CONTACTS=model needs DIFFUSION_RESISTANCE=model"),
])
def test_unknown_netlist_setting_is_refused(tmp_path, setting, message):
    result = make_netlists(f"NETLIST_DIR={tmp_path}", *setting.split(), "netlists")
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr

"""Extracted netlist checks."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from oglit.models import device_names, kit_root
from oglit.netlists import NetlistError, order_ports, subckt_ports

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

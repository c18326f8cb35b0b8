"""Shared test fixtures."""

import subprocess
import sys
import time
from pathlib import Path

import pytest

from oglit import characterise, models
from oglit.kit import Kit, parse_corner_name
from oglit.runfile import TEMPERATURE_RANGE, Corner

ROOT = Path(__file__).resolve().parent.parent
NETLIST_FOLDER = ROOT / "build" / "netlists"
NETLIST_CELLS = ("dfrtp_4", "o311ai_2", "mux4_1", "fa_2", "dlygate4sd3_1", "clkinv_8")
MODEL_PROCESSES = ("tt", "ss")


@pytest.fixture(scope="session")
def kit():
    """The sky130 kit under $PDK_ROOT."""
    return Kit.open()


@pytest.fixture(scope="session")
def netlists():
    """The folder of extracted cell netlists, made with make netlists when any is missing."""
    wanted = [NETLIST_FOLDER / f"sky130_fd_sc_hd__{cell}.spice" for cell in NETLIST_CELLS]
    if not all(path.is_file() for path in wanted):
        command = ["make", "-f", "extract/netlists.mk", f"PYTHON={sys.executable}", "-j2", "netlists"]
        print("running", " ".join(command), flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, f"make netlists failed:\n{done.stdout}\n{done.stderr}"
    missing = [str(path) for path in wanted if not path.is_file()]
    assert not missing, f"make netlists left out {', '.join(missing)}"
    return NETLIST_FOLDER


@pytest.fixture(scope="session")
def trimmed_models(netlists, tmp_path_factory):
    """Trimmed tt and ss model files, as {process: (nominal, mismatch)}."""
    folder = tmp_path_factory.mktemp("models")
    files = sorted(netlists.glob("sky130_fd_sc_hd__*.spice"))
    written = {}
    for process in MODEL_PROCESSES:
        start = time.perf_counter()
        written[process] = models.write_models(process, files, folder)
        print(f"wrote trimmed {process} models in {time.perf_counter() - start:.2f} s", flush=True)
    return written


@pytest.fixture(scope="session")
def session_build(tmp_path_factory):
    """A build folder whose deck cache lasts the whole session."""
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="session")
def corner_setup(kit, netlists, trimmed_models, session_build):
    """A function that returns the characterise Setup of a corner name, e.g. corner_setup("tt_025C_1v80")."""

    def make(name, build=None):
        process, temperature, vdd = parse_corner_name(name)
        if process not in trimmed_models:
            raise ValueError(f"corner {name}: the test session trims models only for {', '.join(trimmed_models)}")

        # Mark the corner as the run file reader does
        low, high = TEMPERATURE_RANGE
        corner = Corner(process, temperature, vdd, extrapolated=not low <= temperature <= high)
        header = kit.header(kit.nearest_shipped(process, temperature, vdd))
        nominal = Path(trimmed_models[process][0]).resolve()
        return characterise.Setup(corner, nominal, netlists, Path(build or session_build), kit, header)

    return make

"""A run that cannot characterise every cell."""

import csv
from pathlib import Path

from oglit import cli, liberty

CASES = Path(__file__).resolve().parent / "cases"
FLOP = "sky130_fd_sc_hd__dfrtp_4"
INVERTER = "sky130_fd_sc_hd__clkinv_8"


def test_flop_is_listed_and_the_inverter_written(netlists, tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    (build / "netlists").symlink_to(netlists, target_is_directory=True)

    # Run both cells at one supply
    status = cli.main(["--build", str(build), "run", str(CASES / "runfile_flop_beside_inverter.toml")])
    assert status == 0

    # Expect the inverter in the library and the flop named as absent
    path = build / "lib" / "internal" / "oglit_tt_025C_1v80.lib"
    text = path.read_text()
    cells = [str(cell.args[0]).strip('"') for cell in liberty.read(path).get_groups("cell")]
    print("cells:", cells)
    assert cells == [INVERTER]
    header = text.split("*/", 1)[0]
    assert f"{FLOP}: not built yet" in header

    # Expect the flop as a row of unmet.csv
    with open(build / "report" / "unmet.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    print("unmet:", [(row["key"], row["error"]) for row in rows])
    assert [row["key"] for row in rows] == [f"cell:{FLOP}/tt_025C_1v80"]

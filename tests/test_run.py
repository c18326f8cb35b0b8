"""A run that cannot characterise every cell."""

import csv
from pathlib import Path

from oglit import cli, liberty

CASES = Path(__file__).resolve().parent / "cases"
FLOP = "sky130_fd_sc_hd__dfrtp_4"
INVERTER = "sky130_fd_sc_hd__clkinv_8"


def test_broken_flop_is_listed_and_the_inverter_written(netlists, tmp_path):
    build = tmp_path / "build"
    (build / "netlists").mkdir(parents=True)
    for path in netlists.glob("sky130_fd_sc_hd__*.spice"):
        (build / "netlists" / path.name).write_text(path.read_text())

    # Leave the flop's Q port unconnected inside the cell, so that none of its decks can run
    flop = build / "netlists" / f"{FLOP}.spice"
    text = flop.read_text()
    port_line = f".subckt {FLOP} CLK D RESET_B VGND VNB VPB VPWR Q\n"
    assert port_line in text
    flop.write_text(text.replace(port_line, port_line.replace(" Q\n", " QFLOAT\n")))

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
    assert f"{FLOP}: drive at 1.80 V failed" in header

    # Expect the flop as a row of unmet.csv
    with open(build / "report" / "unmet.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    print("unmet:", [(row["key"], row["error"]) for row in rows])
    assert [row["key"] for row in rows] == [f"cell:{FLOP}/tt_025C_1v80"]

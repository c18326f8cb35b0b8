"""Diffusion squares of each device, and its terminal resistance read back from ngspice."""

import re
import subprocess
from pathlib import Path

import pytest

from oglit import models
from oglit.netlists import NetlistError, Repairs, diffusion_sheets, order_ports

CASES = Path(__file__).resolve().parent / "cases" / "squares"
MUX = "sky130_fd_sc_hd__mux4_1"
FLOP = "sky130_fd_sc_hd__dfrtp_4"


def kit_tech():
    return models.kit_root() / "libs.tech" / "magic" / "sky130A.tech"


def written_cards(case, tmp_path, library=None):
    """Device cards of case with the diffusion squares set, keyed by instance name."""
    terms = models.extrinsic_terms(models.device_uses([case]), library)
    out = tmp_path / "out.spice"
    order_ports(case, case, "squares_case", out, repairs=Repairs(terms=terms, sheets=diffusion_sheets(kit_tech())))
    cards = {}
    for line in out.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            cards[fields[0]] = dict(word.split("=") for word in fields if "=" in word)
    return cards


def test_squares_follow_each_devices_own_rsh(tmp_path):
    cards = written_cards(CASES / "devices.spice", tmp_path)
    print(cards)

    # 197 ohms a square times 0.14 squares over rsh = 361*nf/w + 1489 (pfet) or 89.1*nf/w + 443.5 (nfet)
    wanted = {"X0": 197 * 0.14 / 1850, "X1": 197 * 0.14 / 2211, "X2": 120 * (0.14 / 0.42) / (89.1 / 0.42 + 443.5)}
    for name, squares in wanted.items():
        assert float(cards[name]["nrd"]) == pytest.approx(squares, rel=1e-5)
        assert float(cards[name]["nrs"]) == pytest.approx(squares, rel=1e-5)
    assert "nrd" not in cards["X3"] and "nrs" not in cards["X3"]


def test_kit_diffusion_sheets():
    assert diffusion_sheets(kit_tech()) == {"n": 120.0, "p": 197.0}


def test_tech_without_a_diffusion_sheet_is_refused(tmp_path):
    tech = tmp_path / "nokit.tech"
    tech.write_text("extract\n resist (*ndiff,nsd)/active 120000\nend\n")
    with pytest.raises(NetlistError, match=r"nokit\.tech: no resist line of the extract section names \*pdiff"):
        diffusion_sheets(tech)


def test_zero_diffusion_sheet_is_refused(tmp_path):
    tech = tmp_path / "nokit.tech"
    tech.write_text("extract\n resist (*ndiff,nsd)/active 120000\n resist (*pdiff,*psd)/active 0\nend\n")
    with pytest.raises(NetlistError, match=r"nokit\.tech:3: \*pdiff has no sheet resistance"):
        diffusion_sheets(tech)


def test_missing_tech_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="absent.tech: cannot read"):
        diffusion_sheets(tmp_path / "absent.tech")


def test_model_of_neither_kind_is_refused():
    case = CASES / "nokit_plain.spice"
    with pytest.raises(models.ModelError, match=r"nokit_plain\.spice:3: device nokit_fet_plain has neither"):
        models.extrinsic_terms(models.device_uses([case]), CASES / "nokit_models.spice")


def test_expression_that_cannot_be_evaluated_is_refused(tmp_path):
    with pytest.raises(NetlistError, match=r"nokit_devices\.spice:4: X1: .*rsh = \{sheet_nokit\*nf/w\+400\}"
                                           r" of nokit_fet_unknown cannot be evaluated"):
        written_cards(CASES / "nokit_devices.spice", tmp_path, CASES / "nokit_models.spice")


def test_made_up_combined_model_is_evaluated(tmp_path):
    case = tmp_path / "case.spice"
    case.write_text((CASES / "nokit_devices.spice").read_text().replace("X1 Y A VGND VNB nokit_fet_unknown", "*"))
    cards = written_cards(case, tmp_path, CASES / "nokit_models.spice")
    # 120 ohms a square times 0.28 squares over rsh = 100/0.5 + 400
    assert float(cards["X0"]["nrd"]) == pytest.approx(120 * 0.28 / 600, rel=1e-5)


def test_device_with_its_own_squares_is_refused(tmp_path):
    with pytest.raises(NetlistError, match=r"nrd_set\.spice:3: X0 sets nrd or nrs already"):
        written_cards(CASES / "nrd_set.spice", tmp_path)


# Terminal resistance read back from ngspice

def device_card(netlist, cell, model, port=None):
    """The first device card of model in cell, with a drain or source on the net of port when given."""
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].startswith("X") and fields[5] == model:
            if port is None or any(node.split(".")[0] == port for node in (fields[1], fields[3])):
                return fields
    raise AssertionError(f"{netlist}: no {model} in {cell}" + (f" on {port}" if port else ""))


def read_back(cards, tmp_path):
    """Drain and source resistance in ohms of each (name, card, polarity), from the drop at the device's own current.

    The device is biased fully on with its terminals held by sources, so the internal
    terminal voltages that ngspice reports differ from the applied ones by the drops.
    """
    library = models.combined_library()
    lines = ["terminal resistance read back", f'.lib "{library}" tt', ".temp 25"]
    for name, card, polarity in cards:
        params = " ".join(word for word in card if "=" in word)
        on = (0.0, 1.8, 1.8, 1.8) if polarity == "p" else (1.8, 1.8, 0.0, 0.0)
        gate = 0.0 if polarity == "p" else 1.8
        drain, _, source, bulk = on
        lines += [f"X{name} d{name} g{name} s{name} b{name} {card[5]} {params}",
                  f"Vd{name} d{name} 0 {drain}", f"Vg{name} g{name} 0 {gate}",
                  f"Vs{name} s{name} 0 {source}", f"Vb{name} b{name} 0 {bulk}"]
    lines += [".control", "op"]
    for name, card, _ in cards:
        for quantity in ("vgs", "vds", "id"):
            lines.append(f"print @m.x{name.lower()}.m{card[5]}[{quantity}]")
    lines += [".endc", ".end"]
    deck = tmp_path / "readback.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300,
                          env={"OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"})
    printed = re.findall(r"@m\.x(\w+)\.m\w+\[(\w+)\] = (\S+)", done.stdout)
    values = {(name, quantity): float(value) for name, quantity, value in printed}
    found = {}
    for name, card, _ in cards:
        key = name.lower()
        missing = [quantity for quantity in ("vgs", "vds", "id") if (key, quantity) not in values]
        assert not missing, f"ngspice printed no {', '.join(missing)} of {name}:\n{done.stdout}\n{done.stderr}"
        current = abs(values[(key, "id")])
        source = abs(1.8 - abs(values[(key, "vgs")])) / current
        drain = abs(1.8 - abs(values[(key, "vds")])) / current - source
        found[name] = (drain, source)
        print(f"{name} {card[5]} w={dict(word.split('=') for word in card if '=' in word)['w']}: "
              f"rd {drain:.2f} ohms, rs {source:.2f} ohms at {current * 1e6:.1f} uA")
    return found


def pdiff_sheet():
    """Ohms a square of p diffusion in the kit's tech file, read here on its own."""
    for line in kit_tech().read_text().splitlines():
        found = re.match(r"\s*resist\s+\(([^)]*)\)/active\s+(\d+)", line)
        if found and "*pdiff" in found.group(1).split(","):
            return int(found.group(2)) / 1000
    raise AssertionError("the kit's tech file gives no p diffusion sheet")


def within_diffusion(resistance, width):
    return abs(resistance / (pdiff_sheet() * 0.14 / width) - 1) <= 0.01


@pytest.fixture(scope="module")
def read_terminals(netlists, tmp_path_factory):
    output = device_card(netlists / f"{MUX}.spice", MUX, "sky130_fd_pr__pfet_01v8_hvt", port="X")
    default = [word for word in output if not word.startswith(("nrd=", "nrs="))]
    legacy = device_card(netlists / f"{FLOP}.spice", FLOP, "sky130_fd_pr__special_nfet_01v8")
    cards = [("OUT", output, "p"), ("DEFAULT", default, "p"), ("LEGACY", legacy, "n")]
    return read_back(cards, tmp_path_factory.mktemp("readback")), {name: card for name, card, _ in cards}


def test_output_pfet_reads_back_its_diffusion(read_terminals):
    found, cards = read_terminals
    width = float(dict(word.split("=") for word in cards["OUT"] if "=" in word)["w"])
    drain, source = found["OUT"]
    print(f"hand: {pdiff_sheet():g} ohms a square x 0.14/{width:g} = {pdiff_sheet() * 0.14 / width:.2f} ohms")
    assert within_diffusion(drain, width) and within_diffusion(source, width)


def test_default_squares_fail_the_readback(read_terminals):
    found, cards = read_terminals
    width = float(dict(word.split("=") for word in cards["DEFAULT"] if "=" in word)["w"])
    drain, source = found["DEFAULT"]
    assert not within_diffusion(drain, width) and not within_diffusion(source, width)


def test_legacy_nfet_has_no_extrinsic_resistance(read_terminals):
    found, _ = read_terminals
    drain, source = found["LEGACY"]
    assert abs(drain) < 0.01 and abs(source) < 0.01

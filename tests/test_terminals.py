"""Terminal resistances against a hand calculation from the layout."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "extract"))

import terminals  # noqa: E402
from oglit import netlists as network  # noqa: E402
from oglit.models import kit_root  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BOUND = 0.30
OUTPUTS = {
    "sky130_fd_sc_hd__mux4_1": "X",
    "sky130_fd_sc_hd__dlygate4sd3_1": "X",
    "sky130_fd_sc_hd__clkinv_8": "Y",
}
FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8",
        "sky130_fd_pr__pfet_01v8")
MUX = "sky130_fd_sc_hd__mux4_1"


def kit_tech():
    return kit_root() / "libs.tech" / "magic" / "sky130A.tech"


def kit_layout(cell):
    return terminals.read_mag(kit_root() / "libs.ref" / "sky130_fd_sc_hd" / "mag" / f"{cell}.mag")


def comparisons(cell, raw, res_ext, final):
    layout = kit_layout(cell)
    return terminals.compare(cell, layout, terminals.tech_values(kit_tech()), OUTPUTS[cell], raw, res_ext, final)


def report(cell, rows):
    for polarity, port, estimate, ohms in rows:
        print(f"{cell} {polarity}fet {port}: hand {estimate.ohms:.1f} ohms ({estimate.contacts} cuts "
              f"{estimate.contact_ohms:.1f}, li {estimate.local_squares:.2f} sq {estimate.local_ohms:.1f}, "
              f"mcon {estimate.via_ohms:.1f}, met1 {estimate.metal_squares:.2f} sq {estimate.metal_ohms:.2f}), "
              f"extracted {ohms:.1f} ohms, {100 * (ohms / estimate.ohms - 1):+.1f}%")


@pytest.mark.parametrize("cell", sorted(OUTPUTS))
def test_output_terminals_match_the_hand_calculation(netlists, cell):
    work = netlists / "work" / cell
    rows = comparisons(cell, work / "extracted.spice", work / f"{cell}.res.ext", netlists / f"{cell}.spice")
    report(cell, rows)
    assert len(rows) == 4
    misses = [(polarity, port) for polarity, port, estimate, ohms in rows
              if abs(ohms / estimate.ohms - 1) > BOUND]
    assert not misses, f"{cell}: terminals beyond {BOUND:.0%} of the hand calculation: {misses}"


def test_diffusion_in_the_network_misses_the_hand_calculation():
    case = CASES / "mux4_1_diffusion_network"
    rows = comparisons(MUX, case / "extracted.spice", case / f"{MUX}.res.ext", case / "extracted.spice")
    report(MUX, rows)
    errors = {(polarity, port): ohms / estimate.ohms - 1 for polarity, port, estimate, ohms in rows}
    assert errors[("p", "X")] > BOUND
    assert errors[("p", "VPWR")] > BOUND


# Hand calculation parts

def test_kit_contact_and_sheet_values():
    values = terminals.tech_values(kit_tech())
    print(values)
    assert values == {"local": 12.8, "metal": 0.125, "pdiffc": 585.0, "ndiffc": 185.0, "viali": 9.3}


@pytest.mark.parametrize("width, count", [(34, 1), (101, 1), (102, 2), (170, 3)])
def test_cuts_of_a_contact(width, count):
    assert terminals.cuts(terminals.Rect(0, 0, width, 34)) == count
    assert terminals.cuts(terminals.Rect(0, 0, 34, width)) == count


def test_single_contact_terminal_by_hand():
    # a 0.26 um strip of local interconnect from one p contact to a label 1 um away
    layout = terminals.Layout(
        rects={"scpmoshvt": [terminals.Rect(100, 0, 130, 200)],
               "pdiff": [terminals.Rect(130, 0, 182, 200), terminals.Rect(48, 0, 100, 200)],
               "pdiffc": [terminals.Rect(140, 166, 174, 200), terminals.Rect(56, 166, 90, 200)],
               "locali": [terminals.Rect(131, 160, 183, 400), terminals.Rect(47, 160, 99, 250)]},
        labels=[("locali", terminals.Rect(140, 366, 174, 400), "Y")])
    values = {"local": 12.8, "metal": 0.125, "pdiffc": 585.0, "ndiffc": 185.0, "viali": 9.3}
    found = terminals.estimate(layout, values, terminals.Rect(100, 0, 130, 200), "p", "right")
    print(found)
    assert found.port == "Y"
    assert found.contacts == 1
    assert found.ohms == pytest.approx(585.0 + 12.8 * 200 / 52)


def test_garbled_layout_names_the_line(tmp_path):
    path = tmp_path / "nokit.mag"
    path.write_text("magic\ntech sky130A\n<< pdiff >>\nrect 0 0 ten 20\n")
    with pytest.raises(terminals.LayoutError, match=r"nokit\.mag:4: garbled rect"):
        terminals.read_mag(path)


def test_missing_layout_is_refused(tmp_path):
    with pytest.raises(terminals.LayoutError, match="cannot read"):
        terminals.read_mag(tmp_path / "absent.mag")


def test_tech_without_contact_resistance_is_refused(tmp_path):
    path = tmp_path / "nokit.tech"
    path.write_text("extract\n style ngspice\n variants (),(orig)\n resist (allli)/locali 12800\nend\n")
    with pytest.raises(terminals.LayoutError, match=r"nokit\.tech: the default extract style gives no"):
        terminals.tech_values(path)


def test_garbled_device_line_names_the_line(tmp_path):
    path = tmp_path / "nokit.res.ext"
    path.write_text('scale 1000 1 500000\ndevice msubckt nfet x 47 "VNB" "A" "Y" "VGND"\n')
    with pytest.raises(terminals.LayoutError, match=r"nokit\.res\.ext:2: garbled device"):
        terminals.device_terminals(path)


# Resistor networks

def test_effective_resistance_by_hand():
    resistors = [("a", "b", 100.0), ("b", "c", 200.0), ("b", "c", 200.0), ("d", "e", 5.0)]
    assert network.effective_resistance(resistors, "a", "c") == pytest.approx(200.0)
    assert network.effective_resistance(resistors, "c", "a") == pytest.approx(200.0)
    assert network.effective_resistance(resistors, "a", "a") == 0.0
    assert network.effective_resistance(resistors, "a", "e") is None


def test_zero_ohm_resistor_is_refused():
    with pytest.raises(network.NetlistError, match="0.0 ohms"):
        network.effective_resistance([("a", "b", 0.0), ("b", "c", 1.0)], "a", "c")


def test_network_without_ends_is_refused(tmp_path):
    path = tmp_path / "nokit.spice"
    path.write_text(".subckt nokit A Y\nR1 A Y 10\n")
    with pytest.raises(network.NetlistError, match="has no .ends"):
        network.read_network(path, "nokit")


# Junction capacitance counted once

def test_extraction_tech_gives_diffusion_no_junction(netlists):
    tech = netlists / "tech" / "sky130A.tech"
    found = network.junction_lines(tech)
    print(tech, found)
    assert found == []


def test_diffusion_area_capacitance_is_found(netlists, tmp_path):
    # the kit's tech file carries the line commented out, with a note to rely on the models
    text = (netlists / "tech" / "sky130A.tech").read_text()
    commented = "# defaultareacap     allnactivenonfet active 790"
    assert commented in text
    planted = tmp_path / "nokit.tech"
    planted.write_text(text.replace(commented, commented.lstrip("# ")))
    found = network.junction_lines(planted)
    print(found)
    assert found and all("allnactivenonfet" in line for _, line in found)


def test_tech_without_extract_section_is_refused(tmp_path):
    path = tmp_path / "nokit.tech"
    path.write_text("aliases\n alldiff ndiff,pdiff\nend\n")
    with pytest.raises(network.NetlistError, match="no extract section"):
        network.junction_lines(path)


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__o311ai_2", MUX,
                                  "sky130_fd_sc_hd__fa_2", "sky130_fd_sc_hd__dlygate4sd3_1",
                                  "sky130_fd_sc_hd__clkinv_8"])
def test_every_transistor_carries_its_junction(netlists, cell):
    devices = network.read_network(netlists / f"{cell}.spice", cell).devices
    missing = [name for name, (_, model, params) in devices.items()
               if model in FETS and not all(params.get(key, 0) > 0 for key in ("ad", "as", "pd", "ps"))]
    print(cell, len(devices), "transistors")
    assert devices and not missing


# Tech file with the diffusion left to the models

def test_model_diffusion_tech_keeps_the_taps(tmp_path):
    source = tmp_path / "nokit.tech"
    source.write_text(" resist (*ndiff,nsd)/active 	 120000\n resist (*pdiff,*psd)/active	 197000\n"
                      " contact pdc,psc 585000\n")
    out = tmp_path / "out.tech"
    assert network.model_diffusion_tech(source, out) == [1, 2]
    lines = out.read_text().split("\n")
    print(lines)
    assert lines[:5] == [" resist (*ndiff)/active 	 0", " resist (nsd)/active 	 120000",
                         " resist (*pdiff)/active	 0", " resist (*psd)/active	 197000",
                         " contact pdc,psc 585000"]


def test_tech_without_diffusion_resistance_is_refused(tmp_path):
    source = tmp_path / "nokit.tech"
    source.write_text(" resist (*ndiff,nsd)/active 120000\n")
    with pytest.raises(network.NetlistError, match=r"nokit\.tech: no resist line names \*pdiff"):
        network.model_diffusion_tech(source, tmp_path / "out.tech")


def test_contacts_tech_leaves_the_device_contacts_to_the_models(tmp_path):
    source = tmp_path / "nokit.tech"
    source.write_text("extract\n resist (*ndiff,nsd)/active 	 120000\n resist (*pdiff,*psd)/active	 197000\n"
                      " contact ndc,nsc		185000\n contact pdc,psc		585000\n contact mcon 9300\nend\n"
                      "wiring\n contact pdc 170 pdiff 40 60 li 0 80\nend\n")
    out = tmp_path / "out.tech"
    assert network.model_diffusion_tech(source, out, contacts=True) == [2, 3, 4, 5]
    lines = out.read_text().split("\n")
    print(lines)
    assert lines[5:14] == [" contact ndc		0", " contact nsc		185000", " contact pdc		0",
                           " contact psc		585000", " contact mcon 9300", "end", "wiring",
                           " contact pdc 170 pdiff 40 60 li 0 80", "end"]


def test_contacts_tech_without_a_device_contact_is_refused(tmp_path):
    source = tmp_path / "nokit.tech"
    source.write_text("extract\n resist (*ndiff,nsd)/active 120000\n resist (*pdiff,*psd)/active 197000\n"
                      " contact ndc,nsc 185000\nend\nwiring\n contact pdc 170 pdiff 40 60 li 0 80\nend\n")
    with pytest.raises(network.NetlistError, match=r"nokit\.tech: no resist or contact line names pdc"):
        network.model_diffusion_tech(source, tmp_path / "out.tech", contacts=True)

# ------------------------------------------------------------------------------
# test_views.py  OpenSTA reads and Yosys mapping of Liberty
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

import os

from isowave.views import ViewError, instance_design, opensta_read, opensta_spef, yosys_instances, yosys_map

CASES = Path(__file__).resolve().parent / "cases"
MINIMAL = CASES / "minimal_inv_buf.lib"
DESIGN = CASES / "inv_buf.v"
FANOUT_SPEF = CASES / "fanout_tree.spef"
FANOUT_NETLIST = CASES / "fanout_tree.v"
KIT_TYP = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
INVERTER = "sg13g2_inv_1"
BUFFER = "sg13g2_buf_1"
AREAS = {INVERTER: 5.4, BUFFER: 7.2}


def minimal_text():
    return MINIMAL.read_text()


def write(tmp_path, text, name="library.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def replace_once(text, old, new):
    assert text.count(old) >= 1, old
    return text.replace(old, new, 1)


def only_cell(text, keep):
    """The library text with the other cell group left out."""
    inverter = text.index(f"  cell ({INVERTER}) {{")
    buffer = text.index(f"  cell ({BUFFER}) {{")
    if keep == INVERTER:
        return text[:buffer] + "}\n"
    return text[:inverter] + text[buffer:]


def at_temperature(text, temperature):
    text = replace_once(text, "nom_temperature : 125;", f"nom_temperature : {temperature};")
    return replace_once(text, "    temperature : 125;", f"    temperature : {temperature};")


# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------

def test_minimal_library_reads_clean():
    read = opensta_read(MINIMAL)
    assert read == {"library": "isowave_sg13g2_minimal", "temperature": 125.0, "cells": 2}


@pytest.mark.parametrize("temperature", [150, -40])
def test_library_temperature_comes_back(tmp_path, temperature):
    path = write(tmp_path, at_temperature(minimal_text(), temperature), "isowave_sg13g2_hot150.lib")
    assert opensta_read(path)["temperature"] == temperature


@pytest.mark.parametrize("old, new", [
    ("    area : 5.4;", "    area 5.4 ;;; {"),
    (f"  cell ({BUFFER}) {{", f"  cell ({BUFFER}) "),
    ('function : "!(A)";', 'function : "!(A";'),
], ids=["attribute", "brace", "function"])
def test_garbled_line_fails(tmp_path, old, new):
    path = write(tmp_path, replace_once(minimal_text(), old, new))
    with pytest.raises(ViewError):
        opensta_read(path)


@pytest.mark.parametrize("old, new", [
    ('"0.02, 1.1", \\', '"0.02", \\'),
    ("timing_sense : negative_unate;", "timing_sense : sideways_unate;"),
    ("cell_rise (delay_2x2)", "cell_rise (delay_9x9)"),
], ids=["short_row", "timing_sense", "template"])
def test_warning_fails(tmp_path, old, new):
    path = write(tmp_path, replace_once(minimal_text(), old, new))
    with pytest.raises(ViewError, match="Warning"):
        opensta_read(path)


def test_missing_default_conditions_fails(tmp_path):
    text = replace_once(minimal_text(), "  default_operating_conditions : isowave_sg13g2_minimal;\n", "")
    with pytest.raises(ViewError, match="did not finish"):
        opensta_read(write(tmp_path, text))


def test_missing_library_fails(tmp_path):
    with pytest.raises(ViewError, match="not found"):
        opensta_read(tmp_path / "absent.lib")


def test_empty_library_fails(tmp_path):
    with pytest.raises(ViewError):
        opensta_read(write(tmp_path, ""))


# ------------------------------------------------------------------------------
# Yosys
# ------------------------------------------------------------------------------

def test_design_maps_onto_inverter_and_buffer():
    assert yosys_map(MINIMAL, DESIGN, "inv_buf") == {"cells": [BUFFER, INVERTER]}


@pytest.mark.parametrize("keep", [INVERTER, BUFFER])
def test_single_cell_library_fails(tmp_path, keep):
    path = write(tmp_path, only_cell(minimal_text(), keep))
    assert opensta_read(path)["cells"] == 1
    with pytest.raises(ViewError, match="needs an inverter and a buffer"):
        yosys_map(path, DESIGN, "inv_buf")


def test_missing_design_fails(tmp_path):
    with pytest.raises(ViewError, match="not found"):
        yosys_map(MINIMAL, tmp_path / "absent.v", "inv_buf")


def test_missing_library_fails_mapping(tmp_path):
    with pytest.raises(ViewError, match="not found"):
        yosys_map(tmp_path / "absent.lib", DESIGN, "inv_buf")


# ------------------------------------------------------------------------------
# Yosys links one instance of each cell
# ------------------------------------------------------------------------------

def test_every_cell_is_linked_with_its_area():
    linked = yosys_instances(MINIMAL)
    assert linked["cells"] == [INVERTER, BUFFER]
    assert linked["area"] == pytest.approx(AREAS[INVERTER] + AREAS[BUFFER], rel=1e-6)


def test_committed_library_links_every_cell():
    committed = CASES.parent.parent / "lib" / "isowave_sg13g2_hot125.lib"
    linked = yosys_instances(committed)
    assert "sg13g2_nand3_1" in linked["cells"] and len(linked["cells"]) >= 3


def test_instance_design_connects_every_pin():
    from isowave.kit import LibertyFile
    text = instance_design(LibertyFile(MINIMAL))
    assert f"{INVERTER} u0 (.A(c0_a), .Y(c0_y));" in text
    assert f"{BUFFER} u1 (.A(c1_a), .X(c1_x));" in text


def test_missing_library_fails_the_link(tmp_path):
    with pytest.raises(ViewError, match="not found"):
        yosys_instances(tmp_path / "absent.lib")


def test_garbled_area_fails_the_link(tmp_path):
    text = minimal_text()
    area = f"area : {AREAS[INVERTER]:g};"
    path = write(tmp_path, replace_once(text, area, "area : 1x;"))
    with pytest.raises(ViewError):
        yosys_instances(path)


# ------------------------------------------------------------------------------
# SPEF reads
# ------------------------------------------------------------------------------

def test_fanout_spef_reads_clean():
    assert opensta_spef(FANOUT_SPEF, FANOUT_NETLIST, "fanout_tree", KIT_TYP)["nets"] == 18


def test_fixture_spef_reads_clean():
    fixture = CASES.parent / "fixtures" / "flow_counter"
    read = opensta_spef(fixture / "counter.spef", fixture / "counter_routed.v", "counter", KIT_TYP)
    assert read["nets"] == 56


def test_spef_pin_missing_from_netlist_warns(tmp_path):
    text = FANOUT_SPEF.read_text()
    assert text.count(":A I *D sg13g2_inv_2") >= 1
    spef = write(tmp_path, text.replace(":A I *D sg13g2_inv_2", ":Q I *D sg13g2_inv_2", 1), "bad.spef")
    with pytest.raises(ViewError, match="Warning|warning"):
        opensta_spef(spef, FANOUT_NETLIST, "fanout_tree", KIT_TYP)


def test_spef_with_unknown_top_fails(tmp_path):
    with pytest.raises(ViewError):
        opensta_spef(FANOUT_SPEF, FANOUT_NETLIST, "no_such_top", KIT_TYP)


def test_missing_spef_fails(tmp_path):
    with pytest.raises(ViewError, match="not found"):
        opensta_spef(tmp_path / "none.spef", FANOUT_NETLIST, "fanout_tree", KIT_TYP)

# ------------------------------------------------------------------------------
# test_configurations.py  Sign-off configurations against the cell lists
# ------------------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

from isowave.cli import read_cell_list
from isowave.kit import InputError, read_limits

REPOSITORY = Path(__file__).resolve().parent.parent
SIGNOFF = REPOSITORY / "signoff"


def configuration(name):
    with open(SIGNOFF / f"{name}.toml", "rb") as handle:
        return tomllib.load(handle)


def included(name):
    merged = {"bench": [], "spec": [], "fault": []}
    for path in configuration(name)["include"]:
        if path.endswith(".limits.toml"):
            continue
        with open(REPOSITORY / path, "rb") as handle:
            part = tomllib.load(handle)
        for key in merged:
            merged[key] += part.get(key, [])
    return merged


@pytest.mark.parametrize("name, cells", [("hot", "signoff/hot.cells"), ("isowave", "cells.txt"),
                                         ("corners", "signoff/corners.cells")])
def test_library_cells_follow_the_cell_list(name, cells):
    assert configuration(name)["library"]["cells"] == read_cell_list(REPOSITORY / cells)


@pytest.mark.parametrize("name", ["hot", "corners", "isowave"])
def test_each_configuration_includes_its_locked_limits(name):
    settings = configuration(name)
    assert settings["include"][0] == f"signoff/{name}.limits.toml"
    corners = [corner["name"] for corner in read_limits(SIGNOFF / f"{name}.limits.toml")["corner"]]
    assert [corner["name"] for corner in settings["corner"]] == corners
    for corner in settings["corner"]:
        assert corner["lib"] == [f"build/lib/isowave_sg13g2_{corner['name']}.lib"]


@pytest.mark.parametrize("name", ["hot", "corners", "isowave"])
def test_every_cell_has_its_check_point_bench(name):
    benches = {bench["name"]: bench for bench in included(name)["bench"]}
    for cell in configuration(name)["library"]["cells"]:
        short = cell.removeprefix("sg13g2_")
        assert benches[f"lib_{short}"]["cell"] == cell


@pytest.mark.parametrize("name", ["hot", "corners", "isowave"])
def test_every_spec_row_names_a_bench_of_its_configuration(name):
    parts = included(name)
    benches = {bench["name"] for bench in parts["bench"]}
    for spec in parts["spec"]:
        assert spec["figure"].split(".")[0] in benches, spec["name"]


def test_release_holds_both_samples():
    release = included("isowave")
    for name in ("hot", "corners"):
        sample = included(name)
        for key in ("bench", "spec", "fault"):
            assert all(entry in release[key] for entry in sample[key])


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(InputError):
        read_limits(tmp_path / "nokit.limits.toml")


def test_hot_sample_keeps_its_floor():
    # Section 14: these never leave CI's hot125 sample
    sample = read_cell_list(REPOSITORY / "signoff" / "hot.cells")
    for cell in ("sg13g2_inv_2", "sg13g2_buf_8", "sg13g2_nand3_1", "sg13g2_a21oi_1", "sg13g2_xnor2_1"):
        assert cell in sample
    assert set(sample) <= set(read_cell_list(REPOSITORY / "cells.txt"))

# ------------------------------------------------------------------------------
# test_pending.py  Open-items list and refused accuracy gates
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from isowave.pending import CONFIGURATIONS, PendingError, gate_rows, main, read_rows

REPOSITORY = Path(__file__).resolve().parents[1]

OPEN_ITEMS = """\
# Open items

brief:drive                        isowave drive exits with 2 and "not built yet"
   # indented comment
isowave:liberty:sg13g2_inv_2/hot125/present   written library waits for the corner run

brief:cell:sg13g2_nand3_1          not characterised yet
"""


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def rows(*keys):
    return [(number, key, "some reason") for number, key in enumerate(keys, 1)]


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_read_rows_skips_comments_and_blank_lines(tmp_path):
    assert read_rows(write(tmp_path, OPEN_ITEMS)) == [
        (3, "brief:drive", 'isowave drive exits with 2 and "not built yet"'),
        (5, "isowave:liberty:sg13g2_inv_2/hot125/present", "written library waits for the corner run"),
        (7, "brief:cell:sg13g2_nand3_1", "not characterised yet"),
    ]


def test_read_rows_of_only_comments(tmp_path):
    assert read_rows(write(tmp_path, "# nothing open\n\n")) == []


@pytest.mark.parametrize("line", [
    "brief:drive",
    "brief:drive   ",
    "isowave:spec:inv_2_checked",
    "brief  a key without a colon",
    "brief:  a key with an empty part",
    ":drive  a key without a name",
    "brief:drive:  a key ending in a colon",
])
def test_row_without_key_and_reason_fails(tmp_path, line):
    with pytest.raises(PendingError):
        read_rows(write(tmp_path, OPEN_ITEMS + line + "\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(PendingError):
        read_rows(tmp_path / "pending")


def test_folder_instead_of_file_fails(tmp_path):
    with pytest.raises(PendingError):
        read_rows(tmp_path)


# ------------------------------------------------------------------------------
# Accuracy gates
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", [
    "isowave:arcs:sg13g2_inv_2",
    "isowave:reference:hot125",
    "isowave:spec:inv_2_check_points",
    "*:spec:inv_2_checked",
    "iso*:arcs:sg13g2_buf_8",
    "hot:spec:nand3_1_check_points",
    "corners:reference:typ25",
    "hot-fast:arcs:sg13g2_nand3_1",
])
def test_gate_rows(key):
    assert gate_rows(rows("brief:drive", key)) == [(2, key, "some reason")]


@pytest.mark.parametrize("key", [
    "isowave:liberty:sg13g2_inv_2/hot125/present",
    "brief:drive",
    "brief:spec:inv_2_checked",
    "isowave:specs:inv_2_checked",
    "isowave:drive:spec",
    "isowavex:spec:inv_2_checked",
    "hotter:spec:inv_2_checked",
    "h.t:spec:inv_2_checked",
    "hot:liberty:sg13g2_nand3_1/hot125/present",
])
def test_rows_that_are_not_gates(key):
    assert gate_rows(rows(key)) == []


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_main_passes_without_gate_rows(tmp_path, capsys):
    path = write(tmp_path, OPEN_ITEMS)
    assert main([str(path)]) == 0
    assert "3 open items" in capsys.readouterr().out


@pytest.mark.parametrize("key", ["isowave:spec:inv_2_checked", "*:arcs:sg13g2_inv_2", "isowave:reference:typ25"])
def test_main_fails_on_a_gate_row(tmp_path, capsys, key):
    path = write(tmp_path, OPEN_ITEMS + f"{key}   waits for the next run\n")
    assert main([str(path)]) == 1
    assert f"{path}:8: {key} names an accuracy gate" in capsys.readouterr().out


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "pending")]) == 1
    assert "not found" in capsys.readouterr().out


def test_main_fails_on_a_garbled_row(tmp_path):
    assert main([str(write(tmp_path, OPEN_ITEMS + "brief:drive\n"))]) == 1


def test_shipped_list_has_no_gate_row(capsys):
    assert main([str(REPOSITORY / "signoff" / "pending")]) == 0
    capsys.readouterr()


def test_every_configuration_is_known():
    names = {path.stem for path in (REPOSITORY / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml")}
    assert names == set(CONFIGURATIONS)

# ------------------------------------------------------------------------------
# test_records.py  Stored records, their digests and the keyed sources
# ------------------------------------------------------------------------------
import json
import shutil

import pytest

from isowave import arcs
from isowave.spice import cache
from isowave.spice.run import Engine

SLEW = 18.6e-12


def transient(bench, cell):
    state = next(state for state in arcs.arc_states(cell, cell.arcs[0]) if state.output_edge == "fall")
    return bench.transient_point(state, SLEW, 1e-15, 300e-12, 1e-12)


def stored_path(engine, point):
    return engine.store.folder / point.key[:2] / f"{point.key}.json"


def lines(text):
    return [line for line in text.splitlines() if line.startswith("cache: ")]


# ------------------------------------------------------------------------------
# Store
# ------------------------------------------------------------------------------

def needs_settled(record):
    return [name for name in ("settled",) if name not in record]


@pytest.fixture
def store(tmp_path):
    said = []
    return cache.Store(tmp_path, warn=said.append), said


def test_record_comes_back(store):
    store, said = store
    store.put("ab" * 32, {"settled": True, "out": {"0.5000": 1e-11}})
    assert store.get("ab" * 32, needs_settled) == {"settled": True, "out": {"0.5000": 1e-11}}
    assert said == []


def test_absent_record_is_quiet(store):
    store, said = store
    assert store.get("cd" * 32, needs_settled) is None
    assert said == []


@pytest.mark.parametrize("text", ["{}", "[]", '{"record": {"settled": true}}', "not json", "\xff\xfe"])
def test_unreadable_entry_is_refused(store, text):
    store, said = store
    store.put("ab" * 32, {"settled": True})
    path = store.folder / "ab" / f"{'ab' * 32}.json"
    path.write_bytes(text.encode("latin-1"))
    assert store.get("ab" * 32, needs_settled, "A:rise") is None
    assert len(said) == 1 and str(path) in said[0] and "A:rise" in said[0]


def test_changed_value_fails_digest(store):
    store, said = store
    store.put("ab" * 32, {"settled": True, "out": {"0.5000": 1e-11}})
    path = store.folder / "ab" / f"{'ab' * 32}.json"
    entry = json.loads(path.read_text())
    entry["record"]["out"]["0.5000"] *= 1.5
    path.write_text(json.dumps(entry))
    assert store.get("ab" * 32, needs_settled) is None
    assert "digest" in said[0]


def test_record_lacking_a_field_is_refused(store):
    # The digest matches, so only the field check can refuse it
    store, said = store
    store.put("ab" * 32, {"out": {}})
    assert store.get("ab" * 32, needs_settled) is None
    assert "lacks settled" in said[0]


def test_disabled_store_reads_nothing(tmp_path):
    enabled = cache.Store(tmp_path)
    enabled.put("ab" * 32, {"settled": True})
    assert cache.Store(tmp_path, enabled=False).get("ab" * 32) is None


# ------------------------------------------------------------------------------
# Stored transients, simulated again when damaged
# ------------------------------------------------------------------------------

def damage_empty(path):
    path.write_text("{}")


def damage_scaled(path):
    entry = json.loads(path.read_text())
    record = entry.get("record", entry)
    for level in record["out"]:
        record["out"][level] *= 1.5
    path.write_text(json.dumps(entry))


@pytest.mark.ngspice
@pytest.mark.parametrize("damage", [damage_empty, damage_scaled], ids=["empty", "scaled"])
def test_damaged_record_is_simulated_again(setup, tmp_path, capsys, damage):
    kit, _, cell, bench = setup
    first = Engine(kit, build=tmp_path, jobs=1)
    point = transient(bench, cell)
    good = first.run([point])[0]
    damage(stored_path(first, point))
    capsys.readouterr()

    second = Engine(kit, build=tmp_path, jobs=1)
    again = transient(bench, cell)
    record = second.run([again])[0]
    assert record == good
    assert second.simulated == 1 and second.cached == 0
    said = lines(capsys.readouterr().err)
    assert len(said) == 1 and str(stored_path(second, again)) in said[0]

    # The record written by the rerun is whole again
    third = Engine(kit, build=tmp_path, jobs=1)
    assert third.run([transient(bench, cell)])[0] == good and third.cached == 1


@pytest.mark.ngspice
def test_transient_record_lacking_a_field_is_simulated_again(setup, tmp_path, capsys):
    kit, _, cell, bench = setup
    first = Engine(kit, build=tmp_path, jobs=1)
    point = transient(bench, cell)
    good = first.run([point])[0]
    lacking = {key: value for key, value in good.items() if key != "q_vdd"}
    first.store.put(point.key, lacking)
    capsys.readouterr()

    second = Engine(kit, build=tmp_path, jobs=1)
    assert second.run([transient(bench, cell)])[0] == good
    said = lines(capsys.readouterr().err)
    assert len(said) == 1 and "lacks q_vdd" in said[0]


# ------------------------------------------------------------------------------
# Keyed sources
# ------------------------------------------------------------------------------

@pytest.fixture
def package_copy(tmp_path, monkeypatch):
    copy = tmp_path / "isowave"
    shutil.copytree(cache.PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(cache, "PACKAGE", copy)
    return copy


@pytest.mark.parametrize("name", [
    "measure.py", "benches.py", "spice/script.py", "spice/decks/control.sp",
    "spice/decks/transient_point.sp", "spice/decks/dc_point.sp",
])
def test_reduction_digest_follows_each_source(package_copy, name):
    levels, thresholds = (0.2, 0.5, 0.8), {"input_threshold_pct_rise": 0.5}
    before = cache.reduction_digest(levels, thresholds)
    path = package_copy / name
    path.write_text(path.read_text() + "\n")
    assert cache.reduction_digest(levels, thresholds) != before


def test_reduction_digest_ignores_the_worker_pool(package_copy):
    levels, thresholds = (0.2, 0.5, 0.8), {"input_threshold_pct_rise": 0.5}
    before = cache.reduction_digest(levels, thresholds)
    path = package_copy / "spice" / "run.py"
    path.write_text(path.read_text() + "\n")
    assert cache.reduction_digest(levels, thresholds) == before


def test_missing_keyed_source_fails(package_copy):
    (package_copy / "benches.py").unlink()
    with pytest.raises(FileNotFoundError, match="benches.py"):
        cache.reduction_digest((0.5,), {})

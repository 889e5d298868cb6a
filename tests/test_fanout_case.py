# ------------------------------------------------------------------------------
# test_fanout_case.py  The fanout_tree SPEF case and its OpenSTA read
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases"
GENERATOR = CASES / "fanout_tree.py"
SPEF = CASES / "fanout_tree.spef"

# Metal2 RPERSQ 0.103 ohm/sq (sg13g2_tech.lef line 136) and WIDTH 0.20 um (line 118)
METAL2_RPERSQ = 0.103
METAL2_WIDTH  = 0.20
FAR_LENGTH    = 1200.0


def environment():
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ["PDK_ROOT"])


def sections(path):
    """Lines of each *KEYWORD section of the SPEF, comments and blanks dropped."""
    found = defaultdict(list)
    current = None
    for line in path.read_text().splitlines():
        line = line.split("//", 1)[0].strip()
        if not line:
            continue
        if line.startswith("*") and not line.startswith(("*I ", "*P ")) and not line[1].isdigit():
            current = line.split()[0]
        found[current].append(line)
    return found


def test_committed_files_are_current():
    result = subprocess.run([sys.executable, str(GENERATOR), "--check"], cwd=REPOSITORY,
                            env=environment(), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_total_capacitance_is_sum_of_caps():
    spef = sections(SPEF)
    total = float(spef["*D_NET"][0].split()[2])
    caps = [float(line.split()[2]) for line in spef["*CAP"][1:]]
    assert total == pytest.approx(sum(caps), rel=1e-6)


def test_far_branch_resistance():
    spef = sections(SPEF)
    ids = {name: id for id, name in (line.split() for line in spef["*NAME_MAP"][1:])}
    neighbours = defaultdict(list)
    for line in spef["*RES"][1:]:
        _, a, b, ohm = line.split()
        neighbours[a].append((b, float(ohm)))
        neighbours[b].append((a, float(ohm)))

    # Walk from the u_far pin back to the branch point
    previous, node, resistance = None, f"{ids['u_far']}:A", 0.0
    while len(neighbours[node]) <= 2:
        following, ohm = next((n, r) for n, r in neighbours[node] if n != previous)
        previous, node = node, following
        resistance += ohm

    assert len(neighbours[node]) == 8
    assert resistance == pytest.approx(METAL2_RPERSQ * FAR_LENGTH / METAL2_WIDTH, rel=1e-6)   # 618 ohm


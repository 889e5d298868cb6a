# ------------------------------------------------------------------------------
# pending.py  Open-items list: read, print, refuse accuracy gates
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

# Sign-off checks that judge accuracy; a miss there is never an open item
ACCURACY_CHECKS = ("arcs", "reference", "spec")

# Sign-off configurations under signoff/: the release and CI's two samples
CONFIGURATIONS = ("isowave", "hot", "corners")

_ROW = re.compile(r"^(\S+)\s+(\S.*)$")
_KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[^\s:]+)+$")


class PendingError(Exception):
    pass


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _ROW.match(line.strip())
        if not match or not _KEY.match(match.group(1)):
            raise PendingError(f"{path}:{number}: row without a key and a reason: {line.strip()!r}")
        rows.append((number, match.group(1), match.group(2)))
    return rows


def gate_rows(rows):
    """Rows whose key names an accuracy check of the sign-off."""
    found = []
    for number, key, reason in rows:
        parts = key.split(":")
        name, check = parts[0], parts[1]
        # NAME-VARIANT narrows a configuration to one variant
        names = {name, name.split("-", 1)[0]}
        named = any(re.fullmatch(re.escape(each).replace(r"\*", ".*"), configuration)
                    for each in names for configuration in CONFIGURATIONS)
        if named and check in ACCURACY_CHECKS:
            found.append((number, key, reason))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        rows = read_rows(path)
    except PendingError as error:
        print(f"pending: {error}")
        return 1
    print(f"{len(rows)} open items in {path}:")
    for _, key, reason in rows:
        print(f"  {key:34s} {reason}")
    bad = gate_rows(rows)
    for number, key, _ in bad:
        print(f"pending: {path}:{number}: {key} names an accuracy gate, which can never be an open item")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

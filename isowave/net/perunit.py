# ------------------------------------------------------------------------------
# perunit.py  Per-unit wire R and C from the kit's files
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..kit import InputError, Kit

LEF_KEYWORDS = {
    "RPERSQ":          "ohm/sq",
    "CPERSQDIST":      "pF/um2",
    "EDGECAPACITANCE": "pF/um",
}
ITF_KEYWORDS = {"RPSQ": "ohm/sq"}


@dataclass(frozen=True)
class PerUnit:
    layer: str
    keyword: str
    value: float
    unit: str
    source: str         # file, relative to PDK_ROOT
    line: int

    def cite(self):
        return f"{self.layer} {self.keyword} {self.value:g} {self.unit} ({self.source} line {self.line})"


def _relative(path, pdk_root):
    try:
        return str(Path(path).relative_to(pdk_root))
    except ValueError:
        return str(path)


def _numbered_lines(path, what, pdk_root):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{what} {path} not found")
    return _relative(path, pdk_root), enumerate(path.read_text().splitlines(), 1)


def lef_values(path, pdk_root="/"):
    """RPERSQ, CPERSQDIST and EDGECAPACITANCE of every routing layer."""
    source, lines = _numbered_lines(path, "technology LEF", pdk_root)
    values = []
    layer = kind = None
    for number, line in lines:
        words = line.split("#", 1)[0].replace(";", " ").split()
        if not words:
            continue
        if words[0] == "LAYER" and len(words) == 2 and layer is None:
            layer, kind = words[1], None
        elif words[0] == "END" and len(words) == 2 and words[1] == layer:
            layer = None
        elif layer and words[0] == "TYPE":
            kind = words[1]
        elif layer and kind == "ROUTING":
            if words[0] == "RESISTANCE" and len(words) == 3 and words[1] == "RPERSQ":
                keyword, text = "RPERSQ", words[2]
            elif words[0] == "CAPACITANCE" and len(words) == 3 and words[1] == "CPERSQDIST":
                keyword, text = "CPERSQDIST", words[2]
            elif words[0] == "EDGECAPACITANCE" and len(words) == 2:
                keyword, text = "EDGECAPACITANCE", words[1]
            else:
                continue
            try:
                value = float(text)
            except ValueError:
                raise InputError(f"{path}:{number}: {keyword} value {text!r} is not a number") from None
            values.append(PerUnit(layer, keyword, value, LEF_KEYWORDS[keyword], source, number))
    if not values:
        raise InputError(f"{path}: no routing layer with RPERSQ, CPERSQDIST or EDGECAPACITANCE")
    return values


CONDUCTOR = re.compile(r"^\s*CONDUCTOR\s+(\S+)\s*\{([^}]*)\}")


def itf_values(path, pdk_root="/"):
    """RPSQ of every conductor of the ITF."""
    source, lines = _numbered_lines(path, "ITF", pdk_root)
    values = []
    for number, line in lines:
        match = CONDUCTOR.match(line)
        if not match:
            continue
        fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(2)))
        if "RPSQ" not in fields:
            continue
        try:
            value = float(fields["RPSQ"])
        except ValueError:
            raise InputError(f"{path}:{number}: RPSQ value {fields['RPSQ']!r} is not a number") from None
        values.append(PerUnit(match.group(1), "RPSQ", value, ITF_KEYWORDS["RPSQ"], source, number))
    if not values:
        raise InputError(f"{path}: no CONDUCTOR with RPSQ")
    return values


def kit_files(kit):
    technology_lef = kit.stdcell / "lef" / "sg13g2_tech.lef"
    itf = kit.root / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    return technology_lef, itf


def kit_values(kit):
    """Both files' values, LEF first."""
    technology_lef, itf = kit_files(kit)
    return lef_values(technology_lef, kit.pdk_root) + itf_values(itf, kit.pdk_root)


def pick(values, layer, keyword):
    found = [v for v in values if v.layer == layer and v.keyword == keyword]
    if len(found) != 1:
        raise InputError(f"{len(found)} values of {keyword} for layer {layer}")
    return found[0]


def sheet_table(values):
    """Rows of layer, LEF RPERSQ, ITF RPSQ and their ratio, for layers in both."""
    rows = []
    for lef in (v for v in values if v.keyword == "RPERSQ"):
        itf = [v for v in values if v.keyword == "RPSQ" and v.layer == lef.layer]
        if itf:
            rows.append((lef.layer, lef, itf[0], lef.value / itf[0].value))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isowave.net.perunit",
                                     description="per-unit wire values of the kit's technology LEF and ITF")
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)
    try:
        values = kit_values(Kit(args.kit))
    except InputError as error:
        print(f"isowave: {error}", file=sys.stderr)
        return 2
    print(f"{'layer':<10} {'keyword':<16} {'value':>10}  {'unit':<7} source")
    for v in values:
        print(f"{v.layer:<10} {v.keyword:<16} {v.value:>10g}  {v.unit:<7} {v.source}:{v.line}")
    print()
    print(f"{'layer':<10} {'LEF RPERSQ':>10} {'ITF RPSQ':>10} {'LEF/ITF':>8}")
    for layer, lef, itf, ratio in sheet_table(values):
        print(f"{layer:<10} {lef.value:>10g} {itf.value:>10g} {ratio:>8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

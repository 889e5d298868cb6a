# ------------------------------------------------------------------------------
# check.py  Drive macromodel against transistors, a sign-off bench
# ------------------------------------------------------------------------------
import argparse
import json
import os
import sys
from pathlib import Path

from .. import report
from ..benches import CellBench
from ..ecsm import drive_currents
from ..kit import LIMITS_FILE, InputError, Kit, read_limits
from ..spice.run import Engine, RunError
from . import model as drivemodel

FIGURES = ("delay", "slew")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isowave.drive.check")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--model", required=True, help="drive subcircuit; {corner} is replaced")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--build", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--limits", default=str(LIMITS_FILE))
    arguments = parser.parse_args(argv)
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise InputError(f"{name} is not set; this runs as a sign-off bench")
        if not arguments.corner or not arguments.build:
            raise InputError("no corner or work folder")
        kit = Kit(read_limits(arguments.limits).get("kit"))
        corner = kit.corner(arguments.corner, arguments.limits)
        path = Path(arguments.model.format(corner=corner.name))
        if not path.is_file():
            raise InputError(f"drive model {path} not found")
        text = path.read_text()
        values = path.with_suffix(".json")
        try:
            gates = json.loads(values.read_text())["figures"]["gates"]
            fitted = {name: 100 * gates[name]["worst"] for name in ("dc_held_out", "network")}
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise InputError(f"drive values {values} are missing or unreadable ({error})") from None
        cell = kit.shipped(corner).cell(arguments.cell)
        _, states = drivemodel.single_input_states(cell)
        transistors = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}"
        build = Path(arguments.build) / "isowave"
        engine = Engine(kit, build, arguments.jobs, use_cache=False, label="drive-check")
        bench = CellBench(kit, corner, cell, models=transistors)
        drive = drive_currents(engine, bench, states)
        rows = drivemodel.check(engine, kit, corner, cell, text, states, drive, transistor_models=transistors)
        engine.finish()
    except InputError as error:
        sys.stderr.write(f"drive check: {error}\n")
        return 2
    except RunError as error:
        sys.stderr.write(f"drive check: failed run: {error}\n")
        return 1
    if not rows:
        sys.stderr.write("drive check: no check point was compared\n")
        return 1

    report.write_csv(build / f"drive_{arguments.cell}.csv",
                     report.format_rows(rows, arguments.cell, corner.name), report.CHECK_COLUMNS)
    worst = max(rows, key=lambda row: row["ratio"])
    print(f"checked_points = {len(rows) // len(FIGURES)}")
    print(f"dc_held_out_pct = {fitted['dc_held_out']:.4f}")
    print(f"network_difference_pct = {fitted['network']:.4f}")
    print(f"worst_use_of_bound_pct = {100 * worst['ratio']:.3f}")
    for name in FIGURES:
        mine = [row for row in rows if row["figure"] == name]
        print(f"worst_{name}_error_pct = {max(abs(row['error_pct']) for row in mine):.3f}")
        print(f"worst_{name}_error_ps = {1e12 * max(abs(row['error']) for row in mine):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

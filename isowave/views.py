# ------------------------------------------------------------------------------
# views.py  OpenSTA read and Yosys mapping of written Liberty
# ------------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .arcs import Expression
from .kit import InputError, Kit, LibertyFile

STA_SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "read_lib.tcl"
SPEF_SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "read_spef.tcl"
TOOL_PROBLEM = re.compile(r"\b(warning|error)\b", re.IGNORECASE)
_STA_LINE = re.compile(r"^isowave: library (\S+) temperature (\S+) cells (\d+)$")


class ViewError(Exception):
    pass


def _run(command, env=None, cwd=None):
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=env, cwd=cwd, check=False)
    except FileNotFoundError:
        raise ViewError(f"{command[0]} is not installed") from None
    return result.returncode, result.stdout + result.stderr


def opensta_read(lib):
    """Read a Liberty in OpenSTA; any warning or error fails."""
    lib = Path(lib)
    if not lib.is_file():
        raise ViewError(f"{lib} not found")
    env = dict(os.environ, ISOWAVE_LIB=str(lib))
    code, output = _run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], env=env)
    problems = [line for line in output.splitlines() if TOOL_PROBLEM.search(line)]
    if code != 0 or problems:
        raise ViewError(f"OpenSTA on {lib.name}: exit {code}; " + " | ".join(problems[:5]))
    libraries = [_STA_LINE.match(line) for line in output.splitlines()]
    libraries = [match for match in libraries if match]
    if "isowave: read done" not in output or len(libraries) != 1:
        raise ViewError(f"OpenSTA on {lib.name}: the read did not finish: {output.strip()[-300:]}")
    name, temperature, cells = libraries[0].groups()
    return {"library": name, "temperature": float(temperature), "cells": int(cells)}


def opensta_spef(spef, netlist, top, lib):
    """Read a SPEF with its netlist over a Liberty; any warning or error fails."""
    for path in (spef, netlist, lib):
        if not Path(path).is_file():
            raise ViewError(f"{path} not found")
    env = dict(os.environ, ISOWAVE_LIB=str(lib), ISOWAVE_NETLIST=str(netlist), ISOWAVE_TOP=top,
               ISOWAVE_SPEF=str(spef))
    code, output = _run(["sta", "-no_init", "-no_splash", "-exit", str(SPEF_SCRIPT)], env=env)
    problems = [line for line in output.splitlines() if TOOL_PROBLEM.search(line)]
    if code != 0 or problems:
        raise ViewError(f"OpenSTA on {Path(spef).name}: exit {code}; " + " | ".join(problems[:5]))
    nets = re.search(r"^isowave: nets (\d+)$", output, re.M)
    if "isowave: read done" not in output or not nets:
        raise ViewError(f"OpenSTA on {Path(spef).name}: the read did not finish: {output.strip()[-300:]}")
    return {"nets": int(nets.group(1))}


HELD_SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "held_power.tcl"
HELD_NETLIST = Path(__file__).resolve().parent.parent / "tests" / "cases" / "mux_held.v"
_POWER_LINE = re.compile(r"^isowave: internal (\S+) switching (\S+) leakage (\S+)$", re.M)


def opensta_held_power(lib, level, slew):
    """OpenSTA's power of one mux2_1 whose S toggles once every 10 time units, A0 = A1 = level.

    slew is in the library's time unit. Returns watts; any warning or error fails.
    """
    if not Path(lib).is_file():
        raise ViewError(f"{lib} not found")
    env = dict(os.environ, ISOWAVE_LIB=str(lib), ISOWAVE_NETLIST=str(HELD_NETLIST),
               ISOWAVE_LEVEL=str(int(level)), ISOWAVE_SLEW=f"{slew:g}")
    code, output = _run(["sta", "-no_init", "-no_splash", "-exit", str(HELD_SCRIPT)], env=env)
    problems = [line for line in output.splitlines() if TOOL_PROBLEM.search(line)]
    found = _POWER_LINE.search(output)
    if code != 0 or problems or not found:
        raise ViewError(f"OpenSTA power on {Path(lib).name}: exit {code}; "
                        + " | ".join(problems[:5] or [output.strip()[-300:]]))
    return dict(zip(("internal", "switching", "leakage"), (float(value) for value in found.groups())))


def _buffer_and_inverter(lib):
    """Single-input cells by function, for libraries too small for ABC."""
    library = LibertyFile(lib)
    buffers, inverters = [], []
    for name in library.cell_names():
        cell = library.cell(name)
        if len(cell.inputs) != 1 or len(cell.outputs) != 1:
            continue
        (pin,), (output, function) = cell.inputs, next(iter(cell.outputs.items()))
        expression = Expression(function)
        table = (expression({pin: 0}), expression({pin: 1}))
        if table == (0, 1):
            buffers.append((name, pin, output))
        elif table == (1, 0):
            inverters.append((name, pin, output))
    return library, buffers, inverters


def yosys_map(lib, design, top):
    """Map a design onto a written Liberty; every cell must come from the library."""
    lib, design = Path(lib).resolve(), Path(design).resolve()
    for path in (lib, design):
        if not path.is_file():
            raise ViewError(f"{path} not found")
    library, buffers, inverters = _buffer_and_inverter(lib)
    steps = [f"read_liberty -lib {lib}", f"read_verilog {design}", f"synth -flatten -top {top}"]
    with tempfile.TemporaryDirectory(prefix="isowave-yosys-", dir="/tmp") as work:
        if len(library.cell_names()) >= 3:
            steps.append(f"abc -liberty {lib}")
        else:
            # ABC refuses a library of fewer than three cell classes, so the
            # inverter is mapped by techmap from the Liberty function.
            if not inverters or not buffers:
                raise ViewError(f"{lib.name}: a two-cell library needs an inverter and a buffer")
            name, pin, output = inverters[0]
            mapping = Path(work) / "map.v"
            mapping.write_text(f"module \\$_NOT_ (input A, output Y);\n"
                               f"  {name} _TECHMAP_REPLACE_ (.{pin}(A), .{output}(Y));\nendmodule\n")
            steps.append(f"techmap -map {mapping}")
        if buffers:
            name, pin, output = buffers[0]
            steps.append(f"insbuf -buf {name} {pin} {output}")
        steps += ["opt_clean", f"stat -liberty {lib}", "select -assert-none t:$_*_",
                  "select -assert-min 1 t:sg13g2_*", "tee -o mapped.txt stat"]
        # ABC can hang under a long TMPDIR, so a short one is given
        env = dict(os.environ, TMPDIR="/tmp")
        code, output = _run(["yosys", "-q", "-p", "; ".join(steps)], env=env, cwd=work)
        mapped = (Path(work) / "mapped.txt").read_text() if (Path(work) / "mapped.txt").is_file() else ""
    problems = [line for line in output.splitlines() if TOOL_PROBLEM.search(line)]
    if code != 0 or problems or not mapped:
        raise ViewError(f"Yosys on {lib.name}: exit {code}; " + " | ".join(problems[:5] or [output.strip()[-300:]]))
    used = sorted(set(re.findall(r"\b(sg13g2_\w+)\b", mapped)))
    return {"cells": used}


INSTANCE_TOP = "cell_mix"


def instance_design(library):
    """Verilog with one instance of every cell of a library, each on wires of its own."""
    ports, lines = [], []
    for number, name in enumerate(library.cell_names()):
        cell = library.cell(name)
        connections = []
        for pin in list(cell.inputs) + list(cell.outputs):
            wire = f"c{number}_{pin.lower()}"
            ports.append(f"{'input' if pin in cell.inputs else 'output'} wire {wire}")
            connections.append(f".{pin}({wire})")
        lines.append(f"    {name} u{number} ({', '.join(connections)});")
    return (f"// Written by isowave.views: one instance a cell of {library.path.name}\n"
            f"module {INSTANCE_TOP} (\n    " + ",\n    ".join(ports) + "\n);\n" + "\n".join(lines) + "\nendmodule\n")


def yosys_instances(lib):
    """Yosys links one instance of every cell against the Liberty and gives each its area.

    This stands beside the ABC mapping for cells that ABC cannot map onto: its genlib
    reader needs a two-input AND, NAND, OR or NOR gate, which none of the planned cells is.
    """
    lib = Path(lib).resolve()
    if not lib.is_file():
        raise ViewError(f"{lib} not found")
    library = LibertyFile(lib)
    names = library.cell_names()
    with tempfile.TemporaryDirectory(prefix="isowave-yosys-", dir="/tmp") as work:
        design = Path(work) / f"{INSTANCE_TOP}.v"
        design.write_text(instance_design(library))
        steps = [f"read_liberty -lib {lib}", f"read_verilog {design}", f"hierarchy -check -top {INSTANCE_TOP}",
                 f"tee -o area.txt stat -liberty {lib}"]
        steps += [f"select -assert-count 1 t:{name}" for name in names]
        code, output = _run(["yosys", "-q", "-p", "; ".join(steps)], env=dict(os.environ, TMPDIR="/tmp"), cwd=work)
        report = (Path(work) / "area.txt").read_text() if (Path(work) / "area.txt").is_file() else ""
    problems = [line for line in output.splitlines() if TOOL_PROBLEM.search(line)]
    if code != 0 or problems or not report:
        raise ViewError(f"Yosys on {lib.name}: exit {code}; " + " | ".join(problems[:5] or [output.strip()[-300:]]))
    area = re.search(r"Chip area for module '\\?cell_mix':\s*([0-9.]+)", report)
    try:
        expected = sum(library.area(name) for name in names)
    except InputError as error:
        raise ViewError(f"Yosys on {lib.name}: {error}") from None
    if not area or abs(float(area.group(1)) - expected) > 1e-3 * expected:
        raise ViewError(f"Yosys on {lib.name}: chip area {area.group(1) if area else 'missing'}, "
                        f"the cells' areas add up to {expected:g}")
    return {"cells": names, "area": float(area.group(1))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isowave.views")
    parser.add_argument("libs", nargs="*")
    parser.add_argument("--spef", nargs=3, action="append", default=[], metavar=("SPEF", "NETLIST", "TOP"),
                        help="a SPEF to read with its netlist over the kit's typ25 Liberty")
    parser.add_argument("--design", default="tests/cases/inv_buf.v")
    parser.add_argument("--top", default="inv_buf")
    arguments = parser.parse_args(argv)
    failed = 0
    for lib in arguments.libs:
        try:
            read = opensta_read(lib)
            mapped = yosys_map(lib, arguments.design, arguments.top)
            linked = yosys_instances(lib)
            print(f"{lib}: OpenSTA read {read['library']} ({read['cells']} cells, {read['temperature']:g} C) "
                  f"with no warning; Yosys mapped {arguments.top} onto {', '.join(mapped['cells'])} "
                  f"and linked one instance of each of its {len(linked['cells'])} cells")
        except (ViewError, InputError) as error:
            print(f"{lib}: {error}")
            failed += 1
    if arguments.spef:
        try:
            kit = Kit()
            lib = kit.shipped(kit.corner("typ25")).path
        except InputError as error:
            print(f"SPEF reads: {error}")
            return 1
        for spef, netlist, top in arguments.spef:
            try:
                read = opensta_spef(spef, netlist, top, lib)
                print(f"{spef}: OpenSTA read it with {netlist} over {lib.name} with no warning ({read['nets']} nets)")
            except ViewError as error:
                print(f"{spef}: {error}")
                failed += 1
    if not arguments.libs and not arguments.spef:
        print("views: nothing to read")
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

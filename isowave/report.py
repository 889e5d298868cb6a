# ------------------------------------------------------------------------------
# report.py  Check tables, summaries and error histograms
# ------------------------------------------------------------------------------
import csv
import io
import os

from .files import write_atomic

WORST_COLUMN = "worst error, by share of bound"
CHECK_COLUMNS = ("cell", "corner", "arc", "edge", "figure", "kind", "slew_ps", "load_ff",
                 "measured_ps", "table_ps", "error_ps", "error_pct", "bound_ps", "ratio", "round")


def format_rows(checks, cell, corner):
    rows = []
    for row in checks:
        rows.append({
            "cell": cell, "corner": corner, "arc": row["arc"],
            "edge": row["edge"], "figure": row["figure"], "kind": row["kind"],
            "slew_ps": f"{row['slew'] * 1e12:.3f}", "load_ff": f"{row['load'] * 1e15:.3f}",
            "measured_ps": f"{row['measured'] * 1e12:.4f}", "table_ps": f"{row['table'] * 1e12:.4f}",
            "error_ps": f"{row['error'] * 1e12:.4f}", "error_pct": f"{row['error_pct']:.3f}",
            "bound_ps": f"{row['bound'] * 1e12:.4f}", "ratio": f"{row['ratio']:.4f}",
            "round": row["round"],
        })
    return rows


def write_csv(path, rows, columns):
    stream = io.StringIO()
    writer = csv.DictWriter(stream, fieldnames=columns, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    write_atomic(path, stream.getvalue())


def summary_rows(results):
    rows = []
    for result in results:
        worst = result.worst
        grid = result.grid
        rows.append({
            "cell": result.cell.name,
            "corner": result.corner.name + (" (extrapolated models)" if result.corner.extrapolated else ""),
            "grid": f"{len(grid.slews)}x{len(grid.loads)}",
            "added slews (ps)": " ".join(f"{value * 1e12:.1f}" for value in grid.added_slews) or "none",
            "added loads (fF)": " ".join(f"{value * 1e15:.2f}" for value in grid.added_loads) or "none",
            "checks": len(result.checks),
            WORST_COLUMN: (f"{worst['error_pct']:+.2f}% ({worst['error'] * 1e12:+.2f} ps), "
                            f"{worst['figure']} {worst['edge']}") if worst else "none",
            "use of bound": f"{100 * worst['ratio']:.0f}%" if worst else "none",
            "out-of-swing bump (mV)": " ".join(
                f"{edge} {1e3 * value:.1f}" for tables in result.arcs for edge, value in tables.bump.items()),
            "verdict": "written" if result.passed else "left out",
        })
    return rows


def check_counts(checks):
    """Check points by kind, slew kind before load kind."""
    if not checks:
        raise ValueError("no check points to count")
    counts = {}
    for check in checks:
        kind = f"{check.slew_kind}/{check.load_kind}"
        counts[kind] = counts.get(kind, 0) + 1
    return counts


def summary_records(results, retried=None):
    """Raw figures of each cell and corner, in SI units, for documents.

    retried maps (corner, cell) names to the points run again after an abort; without
    it the records carry no such field.
    """
    records = []
    for result in results:
        worst = result.worst
        record = {
            "cell": result.cell.name, "corner": result.corner.name, "kit_table": result.corner.reference,
            "slews": list(result.grid.slews), "loads": list(result.grid.loads),
            "added_slews": list(result.grid.added_slews), "added_loads": list(result.grid.added_loads),
            "checks": len(result.checks), "rounds": result.rounds, "passed": result.passed,
            "check_points": check_counts(result.grid.check_points()),
            "transients": result.transients, "states": result.states,
            "worst": {key: worst[key] for key in ("arc", "edge", "figure", "slew", "load", "measured",
                                                   "table", "error", "error_pct", "ratio")} if worst else None,
            "bump": {f"{tables.arc.related_pin}->{tables.arc.output} {edge}": value
                     for tables in result.arcs for edge, value in tables.bump.items()},
            "pin_capacitance": {pin: {edge: list(values) for edge, values in edges.items()}
                                for pin, edges in result.pin_caps.items()},
        }
        if retried is not None:
            record["abort_retries"] = retried[(result.corner.name, result.cell.name)]
        records.append(record)
    return records


def markdown(rows):
    if not rows:
        return "(none)\n"
    columns = list(rows[0])
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for row in rows:
        lines.append("| " + " | ".join(str(row[column]) for column in columns) + " |")
    return "\n".join(lines) + "\n"


def histogram_figure(result, xlabel="table - ngspice (%)"):
    """Check-point errors of one cell and corner, one panel per arc and edge."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    groups = {}
    for row in result.checks:
        groups.setdefault(f"{row['arc']} {row['edge']}", []).append(row["error_pct"])
    figure, axes = plt.subplots(1, len(groups), figsize=(5 * len(groups), 4), squeeze=False)
    for axis, (label, values) in zip(axes[0], sorted(groups.items())):
        axis.hist(values, bins=30)
        axis.set_title(f"{result.cell.name} {result.corner.name}\n{label}", fontsize=9)
        axis.set_xlabel(xlabel)
        axis.set_ylabel("check points")
    figure.tight_layout()
    return figure


def histogram(path, result, xlabel="table - ngspice (%)"):
    import matplotlib.pyplot as plt

    figure = histogram_figure(result, xlabel)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.part")
    figure.savefig(temporary, dpi=100, format="png")
    plt.close(figure)
    os.replace(temporary, path)

# ------------------------------------------------------------------------------
# tables.py  NLDM table lookup as a timing tool does it
# ------------------------------------------------------------------------------
import bisect


def _interval(axis, value):
    """Interval for lookup; outside the axis the end interval extrapolates."""
    if len(axis) < 2:
        raise ValueError("an axis needs two points")
    index = bisect.bisect_right(axis, value) - 1
    return min(max(index, 0), len(axis) - 2)


def interpolate(index_1, index_2, values, x, y):
    """Bilinear in the index values, linear beyond the last points."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ValueError("table shape does not match its indices")
    i = _interval(index_1, x)
    j = _interval(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def interpolate_1d(index_1, values, x):
    """Linear in the index values, linear beyond the end points."""
    if len(values) != len(index_1):
        raise ValueError("table length does not match its index")
    i = _interval(index_1, x)
    x0, x1 = index_1[i], index_1[i + 1]
    u = (x - x0) / (x1 - x0)
    return (1 - u) * values[i] + u * values[i + 1]


TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def read_timing_tables(library, cell_name):
    """Timing values of one cell of a written library, in seconds, one dict an arc."""
    time_unit = library.header["time_unit"]
    found = []
    for cell in library.group.get_groups("cell"):
        if str(cell.args[0]).strip('"') != cell_name:
            continue
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                arc = {}
                for name in TIMING_TABLES:
                    for table in timing.get_groups(name):
                        arc[name] = [[value * time_unit for value in row] for row in table.get_array("values").tolist()]
                found.append(arc)
    return found

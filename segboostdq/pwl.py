# ------------------------------------------------------------------------------
# pwl.py  piecewise-linear bench sources, written and read back
# ------------------------------------------------------------------------------

def source_lines(name, node, points, pairs):
    """A PWL source from node to ground, with `pairs` time-value pairs a line."""
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(points), pairs):
        chunk = points[first:first + pairs]
        lines.append("+ " + "  ".join(f"{time} {value}" for time, value in chunk))
    lines.append("+ )")
    return lines


def level_at(corners, time):
    """The level of a stepwise source at `time`, from its (time, level) corners."""
    level = corners[0][1]
    for corner_time, value in corners:
        if corner_time <= time:
            level = value
    return level

# ------------------------------------------------------------------------------
# zq.py  replica crossings, driver counts and cal decisions
# ------------------------------------------------------------------------------

import math
import re


class ZqError(ValueError):
    pass


def crossing_count(values, target):
    """Count whose node voltage lies nearest the target.

    values maps consecutive counts to node voltages, which must move
    monotonically with the count and pass the target inside the sweep.
    """
    if len(values) < 2:
        raise ZqError("a crossing needs two or more counts")
    counts = sorted(values)
    if counts != list(range(counts[0], counts[-1] + 1)):
        raise ZqError(f"counts {counts} are not consecutive")
    volts = [float(values[count]) for count in counts]
    if not all(math.isfinite(value) for value in volts):
        raise ZqError("non-finite node voltage")
    steps = [b - a for a, b in zip(volts, volts[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise ZqError("node voltage is not monotonic in the count")
    if not min(volts) <= target <= max(volts):
        raise ZqError(f"the sweep {min(volts):.4f} to {max(volts):.4f} V does not cross {target:.4f} V")
    return min(counts, key=lambda count: (abs(values[count] - target), count))


def count_for_ohms(unit_ohms, target_ohms, largest=63):
    """Slice count whose parallel resistance lies nearest the target."""
    if not (unit_ohms > 0 and target_ohms > 0):
        raise ZqError("resistances must be positive")
    return min(range(1, largest + 1), key=lambda count: (abs(unit_ohms / count - target_ohms), count))


def expected_decision(reading_above, swap):
    """OUTP of the cal comparator: the reading sits on INP unless swapped."""
    return int(bool(reading_above) != bool(swap))


LINE = re.compile(r"^(\w+) count=(\d+) value=(\S+)\s*$")


def read_sweep(text, kind, counts):
    """{count: volts} from 'KIND count=N value=V' lines; each count once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            if line.strip().startswith(kind + " "):
                raise ZqError(f"garbled sweep line: {line.strip()}")
            continue
        if match.group(1) != kind:
            continue
        count = int(match.group(2))
        try:
            value = float(match.group(3))
        except ValueError as error:
            raise ZqError(f"garbled sweep line: {line.strip()}") from error
        if count in found:
            raise ZqError(f"{kind} count {count} found twice")
        found[count] = value
    if sorted(found) != sorted(counts):
        raise ZqError(f"{kind}: counts {sorted(found)} found, {sorted(counts)} expected")
    return found

"""Critical charge by bisection"""

from dnu.spice import SpiceError


def bisect(crosses, low, high, steps, resolution):
    """Least charge in fC for which crosses(charge) holds, found in at most steps runs.

    The bracket must hold a crossing (none at low, one at high), and it must
    shrink to resolution within the count; otherwise the search is undecided
    and fails.
    """
    if crosses(low):
        raise SpiceError(f"the bracket holds no crossing: {low:g} fC already crosses")
    if not crosses(high):
        raise SpiceError(f"the bracket holds no crossing: {high:g} fC does not cross")
    for _ in range(steps):
        if high - low <= resolution:
            break
        middle = (low + high) / 2
        if crosses(middle):
            high = middle
        else:
            low = middle
    if high - low > resolution:
        raise SpiceError(f"bisection undecided after {steps} steps: {low:g} to {high:g} fC")
    return high


def least_failing(fails, low, high, steps, resolution):
    """Least charge that fails, or None when the high end still recovers; the low end must recover."""
    seen = {}

    def judged(charge):
        if charge not in seen:
            seen[charge] = fails(charge)
        return seen[charge]

    if not judged(high):
        return None
    return bisect(judged, low, high, steps, resolution)

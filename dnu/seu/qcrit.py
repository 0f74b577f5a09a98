"""Critical charge by bisection"""

from dnu.seu.search import Bracket
from dnu.spice import SpiceError


def bisect(crosses, low, high, steps, resolution):
    """Least charge in fC for which crosses(charge) holds, found in at most steps runs.

    The bracket must hold a crossing (none at low, one at high), and it must
    shrink to resolution within the count; otherwise the search is undecided
    and fails.
    """
    if crosses(low):
        raise SpiceError(f"the bracket holds no crossing: {low:g} fC already crosses")
    found = Bracket(low, high, steps, resolution).run(crosses)
    if found is None:
        raise SpiceError(f"the bracket holds no crossing: {high:g} fC does not cross")
    return found


def least_failing(fails, low, high, steps, resolution):
    """Least charge that fails, or None when the high end still recovers; the low end must recover."""
    bracket = Bracket(low, high, steps, resolution)
    bracket.record(high, fails(high))
    if bracket.above:
        return None
    if fails(low):
        raise SpiceError(f"the bracket holds no crossing: {low:g} fC already crosses")
    return bracket.run(fails)

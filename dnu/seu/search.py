"""Charge searches that advance in rounds"""

from dnu.spice import SpiceError

# slack on the resolution for halvings that don't come out exact in binary
ROUNDING = 1e-9


class Bracket:
    """Bisection for the least charge at which a strike crosses, one step a round.

    The low end is taken not to cross without a run (no charge, or a charge
    already judged). The high end is run first, and when it does not cross
    the search ends with no charge. A search still wider than the resolution
    after its count of steps is undecided and fails.
    """

    def __init__(self, low, high, steps, resolution):
        if not 0 <= low < high:
            raise SpiceError(f"bracket {low:g} to {high:g} fC is empty")
        if steps < 0 or resolution <= 0:
            raise SpiceError(f"a search needs a step count ({steps}) and a resolution ({resolution:g} fC)")
        self.low, self.high = low, high
        self.steps, self.resolution = steps, resolution
        self.taken = 0
        self.high_judged = False
        self.above = False

    @property
    def done(self):
        return self.above or (self.high_judged and (self.narrow or self.taken >= self.steps))

    @property
    def narrow(self):
        return self.high - self.low <= self.resolution * (1 + ROUNDING)

    def next_charge(self):
        """Charge of the next run, or None when the search has ended."""
        if self.done:
            return None
        if not self.high_judged:
            return self.high
        return (self.low + self.high) / 2

    def record(self, charge, crossed):
        if charge != self.next_charge():
            raise SpiceError(f"a run at {charge:g} fC was not the one the search asked for")
        if not self.high_judged:
            self.high_judged = True
            self.above = not crossed
            return
        self.taken += 1
        if crossed:
            self.high = charge
        else:
            self.low = charge

    def run(self, crosses):
        """Run the search to its end, with crosses(charge) judging each step, and give its result."""
        while not self.done:
            charge = self.next_charge()
            self.record(charge, crosses(charge))
        return self.result()

    def result(self):
        """Least crossing charge found, or None when the high end did not cross."""
        if not self.high_judged:
            raise SpiceError("the search never ran its high end")
        if self.above:
            return None
        if not self.narrow:
            raise SpiceError(f"search undecided after {self.taken} steps: {self.low:g} to {self.high:g} fC")
        return self.high


def worse(charges):
    """The lower of the charges found at the two stored values; None stands above the bracket."""
    if sorted(charges) != [0, 1]:
        raise SpiceError(f"stored values {sorted(charges)} are not 0 and 1")
    found = [charge for charge in charges.values() if charge is not None]
    return min(found) if found else None

"""The logic's offset search for one comparator (rdphy_offset), for benches that run it on transistor
decisions. tests/test_offset_search.py holds it to the RTL in Icarus."""

DECISIONS = 64

# CTRL's TRIM_INVERT as the datasheet has it written for training
TRIM_INVERT = False


class RangeError(ValueError):
    pass


class Search:
    """Successive approximation from mid-code, then the centre and one neighbour.

    The caller reads `code`, evaluates the comparator there and passes `record` the number of its
    `decisions` decisions that were high (a sampler's Q, the detector's late). `invert` is the
    CTRL register's TRIM_INVERT bit.
    """

    def __init__(self, detector=False, invert=False, decisions=DECISIONS):
        self.bits = 7 if detector else 5
        self.last = (1 << self.bits) - 1
        self.invert = bool(invert)
        self.decisions = decisions
        self.code = 1 << (self.bits - 1)
        self.bit = self.bits - 1
        self.phase = "search"
        self.fail = False
        self.history = []

    @property
    def done(self):
        return self.phase == "done"

    def lowering(self, high):
        """Decisions that ask for a lower code: the low ones, because a higher code raises the
        comparator's trip point, or the high ones with invert."""
        if high != int(high) or not 0 <= high <= self.decisions:
            raise RangeError(f"{high} high decisions of {self.decisions}")
        return high if self.invert else self.decisions - high

    def record(self, high):
        if self.done:
            raise RangeError("the search has ended")
        self.history.append((self.code, int(high)))
        ones = self.lowering(high)
        lower = 2 * ones > self.decisions
        distance = abs(2 * ones - self.decisions)
        one_sided = ones in (0, self.decisions)

        if self.phase == "search":
            if lower:
                self.code &= ~(1 << self.bit)
            if self.bit:
                self.code |= 1 << (self.bit - 1)
                self.bit -= 1
            else:
                self.phase = "centre"
            return

        if self.phase == "centre":
            self.spread, self.downward, self.one_sided = distance, lower, one_sided
            self.moved = (self.code != 0) if lower else (self.code != self.last)
            if self.moved:
                self.code += -1 if lower else 1
            self.phase = "neighbour"
            return

        # the centre is kept unless the neighbour's decisions lie strictly nearer balance
        keep_centre = self.moved and distance >= self.spread
        if keep_centre:
            self.code += 1 if self.downward else -1
        sided = self.one_sided if (keep_centre or not self.moved) else one_sided
        self.fail = sided and self.code in (0, self.last)
        self.phase = "done"


def search(high_at, detector=False, invert=False, decisions=DECISIONS):
    """Code found, whether it ends one-sided at a range end (OFFSET_RANGE), and each (code, high)
    evaluated, where high_at(code) gives the high decisions at a code."""
    state = Search(detector, invert, decisions)
    while not state.done:
        state.record(high_at(state.code))
    return state.code, state.fail, state.history

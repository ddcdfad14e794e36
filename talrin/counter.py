"""Model frequency counter"""

import math

REFERENCE_HZ = 25e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
# start's two synchroniser flops, its edge detect, the clear and one period for the clear to lift
START_PERIODS = 5

# done of the last count falls only once start has crossed the synchroniser, on the third edge
CLEAR_PERIODS = 3
WINDOW_PERIODS = 16
SETTLE_PERIODS = 4
FULL_SCALE = 511
TOP_CODE = 63


def picoseconds(seconds):
    return round(seconds * 1e12)


class ModelCounter:
    """The on-chip counter of a part whose frequency at each code is given, read at a fixed window phase."""

    def __init__(self, frequency, phase=0.0):
        if not 0 <= phase < 1:
            raise ValueError(f"window phase {phase} is outside [0, 1)")
        self.frequency = frequency
        self.phase = phase
        self.code = 0
        self.events = []

        # keep the clock in whole picoseconds, so that a sum of reference-period waits lands
        # exactly on the end of a count instead of a rounding error short of it
        self.now = 0
        self.started = None
        self.finish = None
        self.pending = 0
        self.held = 0

    def set_code(self, code):
        if not 0 <= code <= TOP_CODE:
            raise ValueError(f"trim code {code} is outside 0 to {TOP_CODE}")
        self.code = code
        self.events.append(("set_code", code))

    def wait(self, seconds):
        if seconds < 0:
            raise ValueError(f"negative wait of {seconds} s")
        self.now += picoseconds(seconds)
        self.events.append(("wait", seconds))

    def start(self):
        # hold the last count until this one is done, as the register does
        stale = self.done()
        if stale:
            self.held = self.pending
        self.pending = self.reading(self.code)
        self.started = self.now if stale else None
        self.finish = self.now + picoseconds((START_PERIODS + WINDOW_PERIODS + SETTLE_PERIODS) * REFERENCE_PERIOD)
        self.events.append(("start", self.code))

    def done(self):
        if self.started is not None and self.now < self.started + picoseconds(CLEAR_PERIODS * REFERENCE_PERIOD):
            return True
        return self.finish is not None and self.now >= self.finish

    def count(self):
        return self.pending if self.finish is not None and self.now >= self.finish else self.held

    def reading(self, code):
        """The count at one code: the divided clock's cycles in the window, offset by the window phase."""
        cycles = max(self.frequency(code), 0.0) * WINDOW_PERIODS / (2 * REFERENCE_HZ)
        return min(math.floor(cycles + self.phase), FULL_SCALE)

    def waits(self):
        return [value for event, value in self.events if event == "wait"]

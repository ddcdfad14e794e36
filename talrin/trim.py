"""Production trim"""

import sys
from typing import NamedTuple, Protocol

TARGET = 128
TOLERANCE = 2
BITS = 6
TOP_CODE = 2 ** BITS - 1
SETTLE = 2e-6
REFERENCE_PERIOD = 1 / 25e6

# done is due 25 reference periods after start, so 64 polls leave more than twice that
POLLS = 64


class Counter(Protocol):
    def set_code(self, code: int) -> None: ...

    def wait(self, seconds: float) -> None: ...

    def start(self) -> None: ...

    def done(self) -> bool: ...

    def count(self) -> int: ...


class TrimError(Exception):
    pass


class DoneTimeout(TrimError):
    pass


class FallingCount(TrimError):
    pass


class OutOfRange(TrimError):
    pass


class OffTarget(TrimError):
    pass


class Trim(NamedTuple):
    code: int
    count: int
    readings: list[tuple[int, int]]


def progress(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def trim(counter: Counter) -> Trim:
    """Pick the code whose count lies nearest the target, from as few readings as the search needs."""
    counts = {}
    readings = []

    def read(code):
        if code in counts:
            return counts[code]

        # set the code, let the ring settle and count once
        counter.set_code(code)
        counter.wait(SETTLE)
        counter.start()

        # done of the last count stays high until start has crossed the synchroniser
        for _ in range(POLLS):
            if not counter.done():
                break
            counter.wait(REFERENCE_PERIOD)
        else:
            raise DoneTimeout(f"code {code}: done did not fall within {POLLS} reference periods of start "
                              f"(readings so far {readings})")
        for _ in range(POLLS):
            if counter.done():
                break
            counter.wait(REFERENCE_PERIOD)
        else:
            raise DoneTimeout(f"code {code}: done did not rise within {POLLS} reference periods of start "
                              f"(readings so far {readings})")
        count = counter.count()
        progress(f"code {code:2d} reads {count}")

        # refuse a count that falls by two or more against any code read so far
        for other, other_count in readings:
            low, high = sorted([(other, other_count), (code, count)])
            if low[1] - high[1] >= 2:
                raise FallingCount(f"code {low[0]} reads {low[1]} but higher code {high[0]} reads {high[1]}")
        counts[code] = count
        readings.append((code, count))
        return count

    # wait out power-up and the reference's arrival
    counter.wait(SETTLE)

    # check that the ends bracket the target
    bottom, top = read(0), read(TOP_CODE)
    if not bottom <= TARGET <= top:
        raise OutOfRange(f"codes 0 and {TOP_CODE} read {bottom} and {top}, which do not bracket {TARGET}")

    # search for the highest code at or below the target
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if read(trial) <= TARGET:
            code = trial

    # keep the nearer neighbour, the lower one on a tie
    candidates = [code] + ([code + 1] if code < TOP_CODE else [])
    code = min(candidates, key=lambda candidate: abs(read(candidate) - TARGET))
    count = counts[code]
    if abs(count - TARGET) > TOLERANCE:
        neighbours = ", ".join(f"code {candidate} reads {counts[candidate]}" for candidate in candidates)
        raise OffTarget(f"{neighbours}: the nearest is more than {TOLERANCE} from {TARGET}")
    progress(f"picked code {code}, count {count}")
    return Trim(code, count, readings)

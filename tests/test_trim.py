"""Production trim and model counter tests"""

from pathlib import Path

import pytest

from talrin import counter, trim

TABLE = Path(__file__).resolve().parent / "cases" / "trim_frequencies.txt"
CORNERS = ("tt_1p20V_27C", "ss_1p08V_0C", "ss_1p32V_0C", "ff_1p08V_100C")
PHASES = [round(0.05 * step, 2) for step in range(20)]
COUNT_HZ = 3.125e6
PERIOD = counter.REFERENCE_PERIOD


def load_table(path):
    """Frequencies in Hz per corner, one list of 64 codes each."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0][0] != "code":
        raise ValueError(f"{path}: no column line starting with 'code'")
    names = lines[0][1:]
    table = {name: [] for name in names}
    for index, fields in enumerate(lines[1:]):
        if len(fields) != len(names) + 1 or fields[0] != str(index):
            raise ValueError(f"{path}: row {index} reads {' '.join(fields)}")
        for name, value in zip(names, fields[1:]):
            table[name].append(float(value) * 1e6)
    if len(lines) - 1 != trim.TOP_CODE + 1:
        raise ValueError(f"{path}: {len(lines) - 1} codes, need {trim.TOP_CODE + 1}")
    return table


def from_counts(counts, phase=0.0):
    """A model counter that reads the given count at each code."""
    return counter.ModelCounter(lambda code: (counts[code] + 0.5) * COUNT_HZ, phase)


def stepped(low, high):
    """Counts rising by one a code, with a step from low at code 35 to high at code 36."""
    return [low - 35 + code if code <= 35 else high - 36 + code for code in range(64)]


class NoDone(counter.ModelCounter):
    def done(self):
        return False


# Model counter

@pytest.mark.parametrize("hertz, phase, expected", [
    (400e6, 0.0, 128), (401.6e6, 0.0, 128), (401.6e6, 0.5, 129), (399.9e6, 0.0, 127), (399.9e6, 0.95, 128),
    (800e6, 0.0, 256), (0.0, 0.95, 0)])
def test_reading_at_known_frequency(hertz, phase, expected):
    model = counter.ModelCounter(lambda code: hertz, phase)
    assert model.reading(0) == expected


@pytest.mark.parametrize("hertz, expected", [(1.59e9, 509), (1.596875e9, 511), (1.6e9, 511), (3e9, 511)])
def test_reading_is_capped(hertz, expected):
    assert counter.ModelCounter(lambda code: hertz, 0.5).reading(0) == expected


@pytest.mark.parametrize("phase", [1.0, -0.05])
def test_phase_outside_range_is_refused(phase):
    with pytest.raises(ValueError, match="outside"):
        counter.ModelCounter(lambda code: 400e6, phase)


def test_code_outside_range_is_refused():
    model = counter.ModelCounter(lambda code: 400e6)
    with pytest.raises(ValueError, match="64"):
        model.set_code(64)


def test_done_rises_25_reference_periods_after_start():
    model = counter.ModelCounter(lambda code: 300e6 + code * 10e6)
    assert not model.done()
    assert model.count() == 0

    # first count at code 10
    model.set_code(10)
    model.start()
    for _ in range(24):
        model.wait(PERIOD)
    assert not model.done()
    assert model.count() == 0
    model.wait(PERIOD)
    assert model.done()
    assert model.count() == 128

    # second count holds the first until done; the old done stays high until the third edge
    model.set_code(20)
    model.start()
    for _ in range(3):
        assert model.done()
        assert model.count() == 128
        model.wait(PERIOD)
    assert not model.done()
    assert model.count() == 128
    model.wait(21 * PERIOD)
    assert not model.done()
    model.wait(PERIOD)
    assert model.done()
    assert model.count() == 160


def test_procedure_never_reads_the_last_count_again():
    # each code reads a count of its own, so a stale reading would repeat the code before it
    part = counter.ModelCounter(lambda code: (300e6 + code * 4e6))
    result = trim.trim(part)
    truth = {code: part.reading(code) for code, _ in result.readings}
    assert result.readings == [(code, truth[code]) for code, _ in result.readings]


class StuckDone(counter.ModelCounter):
    def done(self):
        return True


def test_done_that_never_falls_is_refused():
    with pytest.raises(trim.DoneTimeout, match="did not fall"):
        trim.trim(StuckDone(lambda code: 300e6 + code * 4e6))


def test_waits_are_recorded():
    model = counter.ModelCounter(lambda code: 400e6)
    model.wait(2e-6)
    model.set_code(3)
    model.wait(PERIOD)
    assert model.waits() == [2e-6, PERIOD]
    assert model.events == [("wait", 2e-6), ("set_code", 3), ("wait", PERIOD)]


# Search

def test_search_reads_ends_then_bits():
    result = trim.trim(from_counts([96 + code for code in range(64)]))
    assert result.readings == [(0, 96), (63, 159), (32, 128), (48, 144), (40, 136), (36, 132), (34, 130), (33, 129)]
    assert (result.code, result.count) == (32, 128)


@pytest.mark.parametrize("low, high, code, count", [
    (127, 130, 35, 127), (126, 129, 36, 129), (127, 129, 35, 127), (125, 130, 36, 130), (128, 131, 35, 128)])
def test_search_keeps_nearer_neighbour(low, high, code, count):
    result = trim.trim(from_counts(stepped(low, high)))
    assert (result.code, result.count) == (code, count)


def test_search_at_top_code():
    result = trim.trim(from_counts([65 + code for code in range(64)]))
    assert (result.code, result.count) == (63, 128)


def test_waits_after_power_up_and_each_code_change():
    model = from_counts([96 + code for code in range(64)])
    result = trim.trim(model)
    assert model.events[0] == ("wait", 2e-6)
    changes = [index for index, (event, value) in enumerate(model.events) if event == "set_code"]
    assert len(changes) == len(result.readings)
    for index in changes:
        assert model.events[index + 1] == ("wait", 2e-6)
        assert model.events[index + 2] == ("start", model.events[index][1])


# Failures

@pytest.mark.parametrize("flat", [100, 140, 0])
def test_flat_count_is_out_of_range(flat):
    with pytest.raises(trim.OutOfRange, match=f"codes 0 and 63 read {flat} and {flat}, which do not bracket 128"):
        trim.trim(from_counts([flat] * 64))


def test_code_zero_above_target_is_out_of_range():
    with pytest.raises(trim.OutOfRange, match="codes 0 and 63 read 129 and 192"):
        trim.trim(from_counts([129 + code for code in range(64)]))


def test_code_63_below_target_is_out_of_range():
    with pytest.raises(trim.OutOfRange, match="codes 0 and 63 read 64 and 127"):
        trim.trim(from_counts([64 + code for code in range(64)]))


def test_stopped_ring_is_out_of_range():
    with pytest.raises(trim.OutOfRange, match="read 0 and 0"):
        trim.trim(counter.ModelCounter(lambda code: 0.0))


def test_missing_done_times_out():
    model = NoDone(lambda code: 400e6)
    with pytest.raises(trim.DoneTimeout, match=f"code 0: done did not rise within {trim.POLLS} reference periods"):
        trim.trim(model)
    assert model.waits() == [2e-6, 2e-6] + [trim.REFERENCE_PERIOD] * trim.POLLS


def test_count_falling_by_one_is_accepted():
    counts = [96 + code for code in range(64)]
    counts[33] = 127
    result = trim.trim(from_counts(counts))
    assert (32, 128) in result.readings
    assert (result.code, result.count) == (33, 127)


def test_count_falling_by_two_is_refused():
    counts = [96 + code for code in range(64)]
    counts[33] = 126
    with pytest.raises(trim.FallingCount, match="code 32 reads 128 but higher code 33 reads 126"):
        trim.trim(from_counts(counts))


def test_count_falling_by_two_is_refused_when_higher_code_read_first():
    counts = [96 + code for code in range(64)]
    counts[63] = 142
    with pytest.raises(trim.FallingCount, match="code 48 reads 144 but higher code 63 reads 142"):
        trim.trim(from_counts(counts))


def test_final_count_off_target_is_refused():
    with pytest.raises(trim.OffTarget, match="code 35 reads 125, code 36 reads 131: the nearest is more than 2 from 128"):
        trim.trim(from_counts(stepped(125, 131)))


def test_failures_share_one_base_class():
    for error in (trim.DoneTimeout, trim.FallingCount, trim.OutOfRange, trim.OffTarget):
        assert issubclass(error, trim.TrimError)
    assert len({trim.DoneTimeout, trim.FallingCount, trim.OutOfRange, trim.OffTarget}) == 4


# Healthy parts

def test_table_has_the_extracted_ends():
    table = load_table(TABLE)
    ends = {name: (round(values[0] / 1e6, 3), round(values[-1] / 1e6, 3)) for name, values in table.items()}
    assert ends == {"tt_1p20V_27C": (358.5, 607.6), "ss_1p08V_0C": (291.7, 442.8), "ss_1p32V_0C": (311.2, 563.3),
                    "ff_1p08V_100C": (338.3, 643.5)}


@pytest.mark.parametrize("damage", ["drop_row", "garble_value", "drop_column_line"])
def test_damaged_table_is_refused(tmp_path, damage):
    lines = TABLE.read_text().splitlines()
    if damage == "drop_row":
        lines = [line for line in lines if not line.startswith("40 ")]
    elif damage == "garble_value":
        lines = [line.replace("358.500", "358,500") for line in lines]
    else:
        lines = [line for line in lines if not line.startswith("code")]
    path = tmp_path / "table.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        load_table(path)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("phase", PHASES)
@pytest.mark.parametrize("corner", CORNERS)
def test_healthy_corner(corner, phase):
    frequencies = load_table(TABLE)[corner]
    model = counter.ModelCounter(lambda code: frequencies[code], phase)
    result = trim.trim(model)

    # the pick is the highest code reading at most the target, or the code above it when that reads nearer
    below = max(code for code in range(64) if model.reading(code) <= trim.TARGET)
    above = min(below + 1, 63)
    nearer = above if abs(model.reading(above) - trim.TARGET) < abs(model.reading(below) - trim.TARGET) else below
    assert result.code == nearer
    assert abs(result.count - trim.TARGET) <= trim.TOLERANCE
    assert len(result.readings) <= 9

    # the pick misses 400 MHz by at most one count more than the best code does
    best = min(abs(frequency - 400e6) for frequency in frequencies)
    assert abs(frequencies[result.code] - 400e6) <= best + COUNT_HZ

    # every code change was followed by the settling wait
    changes = [index for index, (event, value) in enumerate(model.events) if event == "set_code"]
    assert changes and all(model.events[index + 1] == ("wait", 2e-6) for index in changes)

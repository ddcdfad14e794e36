"""Talrin waveform measurements"""

import math
import operator
from pathlib import Path
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    """A figure that cannot be measured from the data given."""


class SettledWindow(NamedTuple):
    frequency: float
    settle_time: float
    start: float
    stop: float


# Input checks

def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} must be finite, not {number}")
    return number


def _positive(value, name):
    number = _number(value, name)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, not {number:g}")
    return number


def _count(value, name):
    try:
        count = operator.index(value)
    except TypeError:
        raise MeasureError(f"{name} must be a whole number, not {value!r}") from None
    if count < 1:
        raise MeasureError(f"{name} must be at least 1, not {count}")
    return count


def _trace(time, value):
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"waveform is not numeric ({error})") from None
    if time.ndim != 1 or value.shape != time.shape:
        raise MeasureError(f"time and value must be 1-D of one length, got {time.shape} and {value.shape}")
    if time.size < 2:
        raise MeasureError(f"waveform has {time.size} samples, at least 2 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


# Waveform files

def read_wave(path) -> dict[str, np.ndarray]:
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)

    # read the text
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: waveform file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read waveform file ({error})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: waveform file is empty")

    # check the header
    header_line, names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path}: line {header_line} is not a header starting with 'time'")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: header repeats a name")

    # parse the rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a non-numeric value") from None
        if not all(math.isfinite(entry) for entry in row):
            raise MeasureError(f"{path}: line {number} holds a non-finite value")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 3 are needed")
    table = np.array(rows)

    # check the time axis
    step = np.diff(table[:, 0])
    backward = np.flatnonzero(step < 0)
    if backward.size:
        number = lines[1 + backward[0] + 1][0]
        raise MeasureError(f"{path}: time does not increase at line {number}")

    # drop repeated time points, which ngspice writes at the final breakpoint
    keep = np.concatenate([[True], step > 0])
    if keep.sum() < 3:
        raise MeasureError(f"{path}: {keep.sum()} distinct time points, at least 3 are needed")
    return {name: table[keep, column].copy() for column, name in enumerate(names)}


# Edges and frequency

def crossings(time, value, level, edge) -> np.ndarray:
    """Times where value crosses level on the given edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _trace(time, value)
    level = _number(level, "level")

    # find the straddling samples
    before, after = value[:-1], value[1:]
    if edge == "rise":
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before > level) & (after <= level))

    # interpolate inside each interval
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, periods) -> float:
    """Mean frequency in Hz over the last full periods between rising crossings."""
    periods = _count(periods, "periods")
    rising = crossings(time, value, level, "rise")
    if rising.size < periods + 1:
        raise MeasureError(
            f"{rising.size} rising crossings of {level:g} V, {periods + 1} are needed for {periods} periods"
        )
    return float(periods / (rising[-1] - rising[-1 - periods]))


def settled_window(time, value, level, window_periods, tolerance) -> SettledWindow:
    """First pair of successive windows whose frequencies agree, with the second window's bounds."""
    window_periods = _count(window_periods, "window_periods")
    tolerance = _positive(tolerance, "tolerance")

    # split the rising crossings into windows
    rising = crossings(time, value, level, "rise")
    bounds = rising[::window_periods]
    if bounds.size < 3:
        raise MeasureError(
            f"{rising.size} rising crossings of {level:g} V give fewer than two windows of {window_periods} periods"
        )
    frequencies = window_periods / np.diff(bounds)

    # find the first agreeing pair
    change = np.abs(np.diff(frequencies)) / frequencies[1:]
    agreeing = np.flatnonzero(change <= tolerance)
    if agreeing.size == 0:
        raise MeasureError(
            f"frequency has not settled within {tolerance:g} over {frequencies.size} windows, "
            f"last change {change[-1]:.3g}"
        )
    k = agreeing[0]
    return SettledWindow(float(frequencies[k + 1]), float(bounds[k]), float(bounds[k + 1]), float(bounds[k + 2]))


def settled_frequency(time, value, level, window_periods, tolerance) -> tuple[float, float]:
    """Frequency in Hz and settle time in s of the first agreeing pair of windows."""
    settled = settled_window(time, value, level, window_periods, tolerance)
    return settled.frequency, settled.settle_time


# Amplitude and averages

def swing_pct(time, value, vdd, start) -> float:
    """Peak-to-peak swing from start on, as a percentage of vdd."""
    time, value = _trace(time, value)
    vdd = _positive(vdd, "vdd")
    start = _number(start, "start")
    window = value[time >= start]
    if window.size < 2:
        raise MeasureError(f"fewer than 2 samples after {start:g} s")
    return float((window.max() - window.min()) / vdd * 100)


def average(time, value, start, stop) -> float:
    """Time average between start and stop by trapezoidal integration."""
    time, value = _trace(time, value)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if stop <= start:
        raise MeasureError(f"averaging window [{start:g}, {stop:g}] s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"averaging window [{start:g}, {stop:g}] s lies outside the record [{time[0]:g}, {time[-1]:g}] s"
        )

    # add the interpolated end points
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))

    # integrate the trapezoids
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(area / (stop - start))


def settle_time(time, value, final_band, stop) -> float:
    """Last time before stop at which value lies outside its value at stop plus or minus final_band."""
    time, value = _trace(time, value)
    final_band = _positive(final_band, "final_band")
    stop = _number(stop, "stop")
    if not time[0] < stop <= time[-1]:
        raise MeasureError(f"stop {stop:g} s lies outside the record ({time[0]:g}, {time[-1]:g}] s")
    final = np.interp(stop, time, value)

    # find the last sample outside the band
    outside = np.flatnonzero((np.abs(value - final) > final_band) & (time < stop))
    if outside.size == 0:
        return float(time[0])
    i = outside[-1]

    # interpolate the entry into the band
    # The next point is inside the band. It is the stop point itself when stop falls before the next sample.
    if time[i + 1] <= stop:
        next_time, next_value = time[i + 1], value[i + 1]
    else:
        next_time, next_value = stop, final
    edge = final + math.copysign(final_band, value[i] - final)
    fraction = (edge - value[i]) / (next_value - value[i])
    return float(time[i] + fraction * (next_time - time[i]))


def period_means(time, value, edges) -> tuple[np.ndarray, np.ndarray]:
    """Mean of value over each period between successive edges, at each period's middle."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges, at least 3 are needed for period means")
    middles = (edges[:-1] + edges[1:]) / 2
    means = np.array([average(time, value, start, stop) for start, stop in zip(edges[:-1], edges[1:])])
    return middles, means


# Code and supply sweeps

def steps(frequencies) -> tuple[float, float]:
    """Smallest and largest step between adjacent codes, in code order."""
    try:
        values = np.asarray(frequencies, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"frequencies are not numeric ({error})") from None
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"need at least two frequencies in a flat list, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("frequencies hold non-finite values")
    differences = np.diff(values)
    return float(differences.min()), float(differences.max())


def pushing_pct(frequency_by_supply, nominal_supply) -> float:
    """Frequency spread over the supplies as a percentage of the nominal frequency."""
    if len(frequency_by_supply) < 2:
        raise MeasureError(f"need at least two supplies, got {len(frequency_by_supply)}")
    nominal_supply = _number(nominal_supply, "nominal_supply")

    # look up the nominal point
    nominal = [
        supply for supply in frequency_by_supply
        if math.isclose(supply, nominal_supply, rel_tol=0, abs_tol=1e-9)
    ]
    if len(nominal) != 1:
        raise MeasureError(f"no single frequency at the nominal supply {nominal_supply:g} V")
    nominal_frequency = _positive(frequency_by_supply[nominal[0]], "nominal frequency")

    # take the spread over all supplies
    values = [_number(value, f"frequency at {supply:g} V") for supply, value in frequency_by_supply.items()]
    return (max(values) - min(values)) / nominal_frequency * 100


def gain(vlow, flow, vhigh, fhigh) -> float:
    """Frequency change per volt between two control points."""
    vlow = _number(vlow, "vlow")
    flow = _number(flow, "flow")
    vhigh = _number(vhigh, "vhigh")
    fhigh = _number(fhigh, "fhigh")
    if vhigh <= vlow:
        raise MeasureError(f"vhigh {vhigh:g} V must exceed vlow {vlow:g} V")
    return (fhigh - flow) / (vhigh - vlow)

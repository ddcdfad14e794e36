"""Talrin bench post-processing tests"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import signals
from talrin import measure, post

ROOT = Path(__file__).resolve().parents[1]
FIGURE_LINE = re.compile(r"([a-z0-9_]+) = (\S+)")
VDD = 1.2


# Synthetic bench outputs

def clock(time, hertz, vdd=VDD, swing=None):
    # use a clipped sine on the rails, or a small sine of the given swing
    angle = 2 * np.pi * hertz * time + 1.0
    if swing is None:
        return vdd / 2 + vdd / 2 * np.clip(1.5 * np.sin(angle), -1, 1)
    return vdd / 2 + swing / 2 * np.sin(angle)


def write_wave(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt=" %.8e", delimiter=" ", header=" ".join(names), comments=" ")


def write_params(path, **values):
    path.write_text("".join(f"{name} = {value!r}\n\n" for name, value in values.items()))


def run(bench, folder):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "talrin.post", bench],
        cwd=ROOT,
        env=env,
        capture_output=True,
        text=True,
        timeout=60,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        assert match, f"not a figure line: {line!r}"
        printed[match[1]] = float(match[2])
    return printed


def failed(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def same_figures(printed, expected, **tolerance):
    """The post-processor printed exactly these figures, in this order."""
    assert list(printed) == list(expected)
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, **tolerance), name


# Osc bench

RAMP_END = 20e-9
OSC_PERIODS = np.repeat([3.2e-9, 2.9e-9, 2.6e-9, 2.5e-9, 2.5e-9, 2.5e-9], 8)
OSC_EDGES = 1.0e-9 + np.concatenate(([0.0], np.cumsum(OSC_PERIODS)))


def bias(time, final, amplitude, tau):
    # ramp up with the supply, then decay onto the final value
    decay = final + amplitude * np.exp(-np.maximum(time - RAMP_END, 0) / tau)
    return np.where(time < RAMP_END, (final + amplitude) * time / RAMP_END, decay)


# switching ripple on the bias lines, larger than the 2 mV settling band
RIPPLE = 3e-3


def write_osc(folder, edges=OSC_EDGES, vbp_tau=4e-9):
    time = signals.uneven_time(edges[-1] + 2e-9, 20e-12)
    cycles = signals.phase(time, edges)

    # Give cycles 32 to 40, the second window of the settled pair, their own swing and supply current.
    # The changes fall half a period away from the window bounds.
    overshoot = np.where(cycles < 31.5, 1.05, 1.0)
    current = np.select([cycles < 31.5, cycles < 40.5], [130e-6, 100e-6], 150e-6)

    write_wave(folder / "osc.txt", {
        "time": time,
        "v(clk)": VDD / 2 + VDD / 2 * overshoot * np.clip(1.5 * np.sin(2 * np.pi * cycles), -1, 1),
        "v(xdut.xcore.vbn)": bias(time, 0.5, 0.1, 10e-9) + RIPPLE * np.sin(2 * np.pi * cycles),
        "v(xdut.xcore.vbp)": bias(time, 0.7, -0.05, vbp_tau) + RIPPLE * np.sin(2 * np.pi * cycles),
        "i(vdd)": -(current + 40e-6 * np.sin(2 * np.pi * cycles)),
    })
    write_params(folder / "osc.params", vdd=VDD, ramp_end=RAMP_END)
    return time


def test_osc_prints_settled_figures(tmp_path):
    time = write_osc(tmp_path)
    printed = figures(run("osc", tmp_path))

    # take the bias bands around the values at the record end
    vbn_residue = 0.1 * math.exp(-(time[-1] - RAMP_END) / 10e-9)
    vbp_residue = 0.05 * math.exp(-(time[-1] - RAMP_END) / 4e-9)
    vbn_ns = -10 * math.log((2e-3 + vbn_residue) / 0.1)
    vbp_ns = -4 * math.log((2e-3 + vbp_residue) / 0.05)

    assert list(printed) == ["freq_mhz", "settle_ns", "swing_pct", "vbn_settle_ns", "vbp_settle_ns", "power_uw"]
    assert printed["freq_mhz"] == pytest.approx(400.0, rel=1e-5)
    assert printed["settle_ns"] == pytest.approx(OSC_EDGES[24] * 1e9, abs=0.005)
    assert printed["swing_pct"] == pytest.approx(100.0, abs=1e-3)
    # period means resolve the settling to about one 2.5 ns period
    assert printed["vbn_settle_ns"] == pytest.approx(vbn_ns, abs=1.5)
    assert printed["vbp_settle_ns"] == pytest.approx(vbp_ns, abs=1.5)
    assert vbn_ns > 35 and 10 < vbp_ns < 15
    assert printed["power_uw"] == pytest.approx(120.0, rel=1e-4)


def test_osc_prints_zero_for_bias_settled_before_ramp_end(tmp_path):
    write_osc(tmp_path, vbp_tau=4e-9)
    write_params(tmp_path / "osc.params", vdd=VDD, ramp_end=80e-9)
    printed = figures(run("osc", tmp_path))
    assert printed["vbn_settle_ns"] == 0.0
    assert printed["vbp_settle_ns"] == 0.0


def test_osc_fails_on_drifting_ring(tmp_path):
    periods = 2.5e-9 * 1.0006 ** np.arange(60)
    write_osc(tmp_path, edges=1.0e-9 + np.concatenate(([0.0], np.cumsum(periods))))
    failed(run("osc", tmp_path), "not settled")


def test_osc_fails_on_missing_params(tmp_path):
    write_osc(tmp_path)
    (tmp_path / "osc.params").unlink()
    failed(run("osc", tmp_path), "osc.params")


@pytest.mark.parametrize(
    "text, message",
    [
        ("vdd = 1.2\nramp_end 2e-08\n", "line 2"),
        ("vdd = 1.2\nramp_end = 20ns\n", "non-numeric"),
        ("vdd = 1.2\n# ramp\nramp_end = 2e-08\n", "line 2"),
        ("vdd = 1.2\n", "missing ramp_end"),
        ("vdd = 1.2\nramp_end = 2e-08\nvdd = 1.3\n", "repeats vdd"),
    ],
)
def test_osc_fails_on_garbled_params(tmp_path, text, message):
    write_osc(tmp_path)
    (tmp_path / "osc.params").write_text(text)
    failed(run("osc", tmp_path), message)


def test_osc_fails_on_garbled_row(tmp_path):
    write_osc(tmp_path)
    path = tmp_path / "osc.txt"
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:4])
    path.write_text("\n".join(lines) + "\n")
    failed(run("osc", tmp_path), "line 101")


# Environment

def test_post_fails_without_signoff_dir():
    failed(run("osc", None), "SIGNOFF_DIR")


def test_post_fails_on_missing_folder(tmp_path):
    failed(run("osc", tmp_path / "absent"), "not a folder")


def test_post_fails_on_unknown_bench(tmp_path):
    result = run("noise", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


# Tune bench

def write_tune(folder, frequencies, stop=45e-9, skip=3e-9):
    time = signals.uneven_time(stop, 20e-12)
    for point, hertz in frequencies.items():
        write_wave(folder / f"tune_{point}.txt", {
            "time": time,
            "v(clk)": clock(time, hertz),
            "i(vdd)": -50e-6 * np.ones_like(time),
        })
    write_params(folder / "tune.params", vdd=VDD, skip=skip)


def test_tune_prints_gain_per_half(tmp_path):
    write_tune(tmp_path, {"0p80": 350e6, "0p85": 400e6, "0p90": 440e6})
    printed = figures(run("tune", tmp_path))
    expected = {
        "f_0p80_mhz": 350.0,
        "f_0p85_mhz": 400.0,
        "f_0p90_mhz": 440.0,
        "tuning_mhz": 90.0,
        "kvco_low_mhz_per_v": 1000.0,
        "kvco_high_mhz_per_v": 800.0,
    }
    same_figures(printed, expected, rel=1e-4)


def test_tune_ignores_crossings_before_skip(tmp_path):
    # 13 periods in the record but under 10 after skip
    write_tune(tmp_path, {"0p80": 350e6, "0p85": 400e6, "0p90": 440e6}, stop=38e-9, skip=10e-9)
    failed(run("tune", tmp_path), "rising crossings")


# Settled windows

def drifting_clock(stop, hertz, drift, settle_at=None):
    """Clock whose frequency rises by drift per second, held from settle_at on."""
    time = signals.uneven_time(stop, 20e-12)
    held = time if settle_at is None else np.minimum(time, settle_at)
    cycles = hertz * (time + drift * held ** 2 / 2)
    return time, VDD / 2 + VDD / 2 * np.clip(1.5 * np.sin(2 * np.pi * cycles + 0.4), -1, 1)


def test_tail_windows_reads_the_last_window():
    time, wave = drifting_clock(60e-9, 400e6, 0.0)
    settling = post.tail_windows(time, wave, VDD / 2)
    assert settling.frequency == pytest.approx(400e6, rel=1e-5)
    assert settling.change < 1e-5
    assert settling.stop - settling.start == pytest.approx(8 / 400e6, rel=1e-4)
    assert settling.stop > 60e-9 - 2.5e-9
    assert post.is_settled(settling)


def test_tail_windows_reports_a_drifting_end():
    # 1 % of 400 MHz per 10 ns: near 428 MHz, windows of 8 periods lie 18.7 ns apart
    time, wave = drifting_clock(80e-9, 400e6, 0.01 / 10e-9)
    settling = post.tail_windows(time, wave, VDD / 2)
    assert settling.change == pytest.approx(0.0187 / 1.07, rel=0.05)
    assert not post.is_settled(settling)


def test_tail_windows_ignores_an_early_agreeing_pair():
    # flat until 45 ns, then drifting: the first two windows agree, the last two do not
    time, wave = drifting_clock(90e-9, 400e6, 0.0)
    cycles = 400e6 * time + 400e6 * 0.01 / 10e-9 * np.maximum(time - 45e-9, 0) ** 2 / 2
    wave = VDD / 2 + VDD / 2 * np.clip(1.5 * np.sin(2 * np.pi * cycles + 0.4), -1, 1)
    assert measure.settled_window(time, wave, VDD / 2, 8, 0.002).start < 45e-9
    assert not post.is_settled(post.tail_windows(time, wave, VDD / 2))


def test_tail_windows_needs_two_whole_windows():
    time, wave = drifting_clock(41e-9, 400e6, 0.0)
    with pytest.raises(measure.MeasureError, match="17 are needed"):
        post.tail_windows(time, wave, VDD / 2)


# Code rows

def model_record():
    return [300.0 + 4.0 * code for code in range(64)]


def transistor_codes(**changes):
    measured = {code: 300.5 + 4.0 * code for code in post.TRANSISTOR_CODES}
    measured.update({int(code[1:]): value for code, value in changes.items()})
    return measured


def by_row(figures):
    return {figure.row: figure for figure in figures}


def test_codes_take_the_worse_end_from_each_side():
    figures = by_row(post.codes(model_record(), transistor_codes(c63=550.0)))
    assert [figure.name for figure in figures.values()] == ["f_min_mhz", "f_max_mhz", "min_step_mhz", "max_step_mhz"]

    # code 0 is higher on the transistors, code 63 lower on the transistors
    assert figures["range_low"].value == 300.5 and figures["range_low"].source == "transistors"
    assert figures["range_low"].model == 300.0
    assert figures["range_high"].value == 550.0 and figures["range_high"].source == "transistors"
    assert figures["range_high"].model == 552.0


def test_codes_take_the_steps_from_the_model_between_transistor_codes():
    record = model_record()
    record[40] -= 2.5
    figures = by_row(post.codes(record, transistor_codes()))
    assert figures["monotonic"].value == pytest.approx(1.5)
    assert figures["monotonic"].source == "model"
    assert figures["monotonic"].model_where == "codes 39 to 40"
    assert figures["step"].value == pytest.approx(6.5)
    assert figures["step"].source == "model"
    assert figures["step"].transistors == pytest.approx(4.0)


def test_codes_take_the_steps_from_the_transistors_at_their_carries():
    figures = by_row(post.codes(model_record(), transistor_codes(c32=300.5 + 4.0 * 31 - 0.7, c48=300.5 + 4.0 * 48 + 5.1)))
    assert figures["monotonic"].value == pytest.approx(-0.7)
    assert figures["monotonic"].source == "transistors"
    assert figures["monotonic"].transistors_where == "codes 31 to 32"
    assert figures["step"].value == pytest.approx(9.1)
    assert figures["step"].transistors_where == "codes 47 to 48"


def test_codes_steps_skip_codes_the_transistors_did_not_run():
    # 3 to 7 and 8 to 15 are not adjacent, so their gaps are no steps
    measured = {0: 300.0, 1: 304.0, 3: 312.0, 7: 340.0, 63: 560.0}
    figures = by_row(post.codes(model_record(), measured))
    assert figures["step"].transistors == pytest.approx(4.0)


def test_codes_label_a_tie():
    figures = by_row(post.codes(model_record(), {0: 300.0, 1: 304.0, 63: 552.0}))
    assert figures["range_low"].source == "model and transistors"


@pytest.mark.parametrize("record, measured, message", [
    (list(range(63)), {0: 1.0, 1: 2.0, 63: 3.0}, "63 codes"),
    ([300.0 + code for code in range(64)], {1: 2.0, 2: 3.0, 63: 3.0}, "lack code 0"),
    ([300.0 + code for code in range(64)], {0: 1.0, 1: 2.0}, "lack code 63"),
    ([300.0 + code for code in range(64)], {0: 1.0, 2: 2.0, 63: 3.0}, "no two adjacent"),
    ([300.0 + code for code in range(63)] + [float("nan")], {0: 1.0, 1: 2.0, 63: 3.0}, "not finite"),
    ([300.0 + code for code in range(64)], {0: 1.0, 1: 2.0, 63: 3.0, 64: 4.0}, "outside"),
])
def test_codes_refuse_a_broken_record(record, measured, message):
    with pytest.raises(measure.MeasureError, match=message):
        post.codes(record, measured)


def test_post_no_longer_runs_the_command_benches(tmp_path):
    for bench in ("codes", "supply"):
        result = run(bench, tmp_path)
        assert result.returncode != 0 and result.stdout == ""


# Supply pushing

SUPPLY_FREQUENCIES = {
    0: {1.08: 330.0, 1.20: 335.0, 1.32: 338.0},
    9: {1.08: 396.6, 1.20: 330.1, 1.32: 214.8},
    63: {1.08: 640.0, 1.20: 660.0, 1.32: 700.0},
}


def test_supply_prints_each_code_and_the_worst():
    printed = dict(post.supply(SUPPLY_FREQUENCIES, 9))
    assert printed["pushing_code0_pct"] == pytest.approx(8 / 335 * 100)
    assert printed["pushing_picked_pct"] == pytest.approx((396.6 - 214.8) / 330.1 * 100)
    assert printed["pushing_code63_pct"] == pytest.approx(60 / 660 * 100)
    assert printed["pushing_pct"] == printed["pushing_picked_pct"]
    assert printed["picked_code"] == 9
    assert printed["f_picked_1p32_mhz"] == 214.8
    assert list(printed)[-1] == "pushing_pct"


def test_supply_worst_can_come_from_an_end_code():
    frequencies = {code: dict(values) for code, values in SUPPLY_FREQUENCIES.items()}
    frequencies[9] = {1.08: 398.0, 1.20: 400.0, 1.32: 401.0}
    printed = dict(post.supply(frequencies, 9))
    assert printed["pushing_pct"] == pytest.approx(60 / 660 * 100)


def test_supply_at_a_picked_end_code():
    printed = dict(post.supply(SUPPLY_FREQUENCIES, 63))
    assert printed["pushing_picked_pct"] == printed["pushing_code63_pct"]


@pytest.mark.parametrize("frequencies, message", [
    ({0: SUPPLY_FREQUENCIES[0], 63: SUPPLY_FREQUENCIES[63]}, "no frequencies at code 9"),
    ({**SUPPLY_FREQUENCIES, 0: {1.08: 330.0, 1.20: 335.0}}, "0 frequencies at 1.32 V"),
])
def test_supply_refuses_a_missing_point(frequencies, message):
    with pytest.raises(measure.MeasureError, match=message):
        post.supply(frequencies, 9)


# Carries

CARRY_FREQUENCIES = {7: 380.0, 8: 384.0, 15: 388.0, 16: 397.0, 31: 399.0, 32: 402.0, 47: 420.0, 48: 425.0}
CARRY_CURRENTS = {code: 10e-6 + 0.25e-6 * code for code in CARRY_FREQUENCIES}


@pytest.mark.parametrize("falling_carry", [(7, 8), (47, 48)])
def test_carries_give_least_and_largest_step(falling_carry):
    low, high = falling_carry
    frequencies = dict(CARRY_FREQUENCIES)
    frequencies[high] = frequencies[low] - 1.5
    printed = dict(post.carries(frequencies.__getitem__, CARRY_CURRENTS))
    assert printed["carry_min_step_mhz"] == pytest.approx(-1.5)
    assert printed["carry_max_step_mhz"] == pytest.approx(9.0)
    assert printed[f"carry_{high:02d}_step_mhz"] == pytest.approx(-1.5)
    assert printed["carry_16_step_ua"] == pytest.approx(0.25)


def test_carries_refuse_a_missing_current():
    currents = dict(CARRY_CURRENTS)
    del currents[31]
    with pytest.raises(measure.MeasureError, match="code 31"):
        post.carries(CARRY_FREQUENCIES.__getitem__, currents)


def test_carries_refuse_a_step_that_is_not_finite():
    frequencies = {**CARRY_FREQUENCIES, 32: math.nan}
    with pytest.raises(measure.MeasureError, match="not finite"):
        post.carries(frequencies.__getitem__, CARRY_CURRENTS)

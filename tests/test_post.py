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


# Codes bench

def code_frequencies():
    # code 0 above code 1, a jump at code 40 and code 63 below code 62
    frequencies = 200e6 + 4e6 * np.arange(64)
    frequencies[0] = 205e6
    frequencies[40] = 365e6
    frequencies[63] = 446e6
    return frequencies


def write_codes(folder, frequencies):
    time = signals.uneven_time(55e-9, 50e-12)
    for code, hertz in enumerate(frequencies):
        write_wave(folder / f"code_{code:02d}.txt", {"time": time, "v(clk)": clock(time, hertz)})
    write_params(folder / "codes.params", vdd=VDD, skip=3e-9)


def test_codes_prints_ends_and_steps(tmp_path):
    write_codes(tmp_path, code_frequencies())
    printed = figures(run("codes", tmp_path))
    expected = {
        "f_min_mhz": 205.0,
        "f_max_mhz": 446.0,
        "min_step_mhz": -2.0,
        "max_step_mhz": 9.0,
        "f_code32_mhz": 328.0,
    }
    same_figures(printed, expected, abs=2e-3)


def test_codes_fails_on_missing_code(tmp_path):
    write_codes(tmp_path, code_frequencies())
    (tmp_path / "code_17.txt").unlink()
    failed(run("codes", tmp_path), "code_17.txt")


# Supply bench

def write_supply(folder, frequencies):
    time = signals.uneven_time(40e-9, 20e-12)
    for point, hertz in frequencies.items():
        supply = float(point.replace("p", "."))
        # A 0.1 V swing around each supply's own mid level misses every other supply's mid level.
        write_wave(folder / f"supply_{point}.txt", {"time": time, "v(clk)": clock(time, hertz, supply, 0.1)})
    write_params(folder / "supply.params", skip=3e-9)


@pytest.mark.parametrize(
    "frequencies",
    [
        {"1p08": 395e6, "1p20": 400e6, "1p32": 402e6},
        {"1p08": 402e6, "1p20": 400e6, "1p32": 395e6},
    ],
)
def test_supply_prints_pushing(tmp_path, frequencies):
    write_supply(tmp_path, frequencies)
    printed = figures(run("supply", tmp_path))
    assert list(printed) == ["f_1p08_mhz", "f_1p20_mhz", "f_1p32_mhz", "pushing_pct"]
    for point, hertz in frequencies.items():
        assert printed[f"f_{point}_mhz"] == pytest.approx(hertz / 1e6, rel=1e-5)
    assert printed["pushing_pct"] == pytest.approx(1.75, abs=1e-3)


def test_supply_fails_on_missing_params(tmp_path):
    write_supply(tmp_path, {"1p08": 395e6, "1p20": 400e6, "1p32": 402e6})
    (tmp_path / "supply.params").write_text("")
    failed(run("supply", tmp_path), "missing skip")


# Carries bench

def write_carries(folder, frequencies):
    time = signals.uneven_time(45e-9, 50e-12)
    for code, hertz in frequencies.items():
        write_wave(folder / f"carry_{code:02d}.txt", {"time": time, "v(clk)": clock(time, hertz)})
    write_params(folder / "carries.params", vdd=VDD, skip=3e-9)


@pytest.mark.parametrize("falling_carry", [(7, 8), (47, 48)])
def test_carries_prints_least_and_largest_step(tmp_path, falling_carry):
    low, high = falling_carry
    frequencies = {7: 380e6, 8: 384e6, 15: 388e6, 16: 397e6, 31: 399e6, 32: 402e6, 47: 420e6, 48: 425e6}
    frequencies[high] = frequencies[low] - 1.5e6
    write_carries(tmp_path, frequencies)
    printed = figures(run("carries", tmp_path))
    assert printed["carry_min_step_mhz"] == pytest.approx(-1.5, abs=2e-3)
    assert printed["carry_max_step_mhz"] == pytest.approx(9.0, abs=2e-3)
    assert printed[f"carry_{high:02d}_step_mhz"] == pytest.approx(-1.5, abs=2e-3)


def test_carries_fails_on_missing_code(tmp_path):
    write_carries(tmp_path, {7: 380e6, 8: 384e6, 15: 388e6, 16: 397e6, 31: 399e6, 32: 402e6, 47: 420e6, 48: 425e6})
    (tmp_path / "carry_31.txt").unlink()
    failed(run("carries", tmp_path), "carry_31.txt")

"""Count window on the transistors."""

import shutil
import subprocess
import sys
from pathlib import Path

from talrin import measure, spice

DECK = spice.ROOT / "benches" / "count.sp"
SOURCES = [spice.ROOT / "benches" / "count_top.sv", spice.ROOT / "rtl" / "talrin_counter.sv"]
BITS = [f"v(c{bit})" for bit in range(8, -1, -1)]

# reference edges after start: two synchroniser flops, the clear, one period for it to lift, then the window
OPENS_AT = 5
WINDOW = 16


def progress(text):
    print(f"count: {text}", file=sys.stderr, flush=True)


def body(text=None):
    """The deck's body: no title, no fixture include, no .end."""
    return spice.deck_body(DECK.read_text() if text is None else text)


def compile_counter(folder):
    if shutil.which("iverilog") is None:
        raise spice.SimulationError("iverilog is not installed")
    result = subprocess.run(["iverilog", "-g2012", "-s", "count_top", "-o", "counter.vvp", *map(str, SOURCES)],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"iverilog failed: {(result.stderr or result.stdout).strip()}")


def reading(wave, supply):
    """The counter's output at the end of the run, once done has risen."""
    final = {name: wave[name][-1] for name in ["v(done)", *BITS]}
    for name, value in final.items():
        if 0.1 * supply < value < 0.9 * supply:
            raise measure.MeasureError(f"{name} ends at {value:.3f} V, between the logic levels")
    if final["v(done)"] < 0.5 * supply:
        raise measure.MeasureError("done did not rise within the run")
    return sum(1 << (8 - index) for index, name in enumerate(BITS) if final[name] > 0.5 * supply)


def true_count(wave, supply):
    """Divided-clock periods in the window, from the VCO's edges between the window's reference edges."""
    time = wave["time"]
    starts = measure.crossings(time, wave["v(start)"], supply / 2, "rise")
    if starts.size != 1:
        raise measure.MeasureError(f"start rose {starts.size} times, once is needed")
    edges = measure.crossings(time, wave["v(ref_clk)"], supply / 2, "rise")
    edges = edges[edges > starts[0]]
    if edges.size < OPENS_AT + WINDOW:
        raise measure.MeasureError(f"{edges.size} reference edges after start, {OPENS_AT + WINDOW} are needed")
    opens, closes = edges[OPENS_AT - 1], edges[OPENS_AT - 1 + WINDOW]

    # mean VCO frequency over the window
    rising = measure.crossings(time, wave["v(clk)"], supply / 2, "rise")
    inside = rising[(rising >= opens) & (rising <= closes)]
    if inside.size < 3:
        raise measure.MeasureError(f"{inside.size} VCO edges in the window")
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    return frequency / 2 * (closes - opens), frequency


def main():
    environment = spice.signoff_environment("count")
    if environment is None:
        return 2
    folder, header, netlist, supply = environment

    try:
        progress("compiling the counter")
        compile_counter(folder)
        progress("running the transistors with the counter")
        spice.run(spice.deck(body(), header, netlist), folder, "count")
        wave = measure.read_wave(Path(folder) / "count.txt")
        count = reading(wave, supply)
        expected, frequency = true_count(wave, supply)
    except (spice.SimulationError, measure.MeasureError, KeyError) as error:
        print(f"count: {error}", file=sys.stderr)
        return 1

    print(f"count = {count}")
    print(f"true_count = {expected:.3f}")
    print(f"f_vco_mhz = {frequency / 1e6:.3f}")
    print(f"count_error = {abs(count - expected):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Count window on the transistors."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from talrin import measure, post, spice

DECK = spice.ROOT / "benches" / "count.sp"
SOURCES = [spice.ROOT / "benches" / "count_top.sv", spice.ROOT / "rtl" / "talrin_counter.sv"]
BITS = [f"v(c{bit})" for bit in range(8, -1, -1)]

# reference edges after start: two synchroniser flops, the clear, one period for it to lift, then the window
OPENS_AT = 5
WINDOW = 16
HOLD = 4

# Reference periods in ns: 25 MHz inside the window, 50 MHz before and after it. The fast edges leave the
# divided clock's two-flop release and window synchronisers a 20 ns period, over four periods of the
# slowest divided clock.
WINDOW_PERIOD = 40.0
FAST_PERIOD = 20.0
EDGE = 0.1
AFTER_DONE = 15.0

# One reference edge must come between reset and start. The counter's flops see no falling reset edge at
# time zero and start unknown, so start is caught only once a low start has been sampled ahead of it.
FIRST_EDGE = 4.0
START = 6.0

# Window openings in ns. The window must open on a settled ring, so a run whose last two windows of eight
# VCO periods before the opening differ by more than 0.2 % runs again with the next, later opening.
OPENINGS = (90.0, 140.0, 200.0)

# end 7 ps off the 20 ps step grid, as the codes bench does, so that the last step is not a sliver
STOP_OFFSET = 0.007

REFERENCE_LINE = re.compile(r"^VREFCLK ref_source 0 pwl\(.*\)$", re.MULTILINE)
STOP_LINE = re.compile(r"^\.param stop=\S+$", re.MULTILINE)


def progress(text):
    print(f"count: {text}", file=sys.stderr, flush=True)


def reference_edges(opens):
    """Rising reference edges in ns: the sequence before the window, the window and the hold."""
    before = [opens - FAST_PERIOD * index for index in range(OPENS_AT - 1, 0, -1)]
    window = [opens + WINDOW_PERIOD * index for index in range(WINDOW + 1)]
    hold = [window[-1] + FAST_PERIOD * index for index in range(1, HOLD + 1)]
    if before[0] <= START + 2 * EDGE:
        raise ValueError(f"the window cannot open at {opens:g} ns: its sequence would begin before start")
    return [FIRST_EDGE] + before + window + hold


def reference_source(edges):
    """PWL source of the reference: each edge rises over EDGE and falls halfway to the next."""
    points = [(0.0, "0")]
    for rise, following in zip(edges, edges[1:] + [edges[-1] + FAST_PERIOD]):
        fall = (rise + following) / 2
        points += [(rise, "0"), (rise + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, "0")]
    pairs = [f"{time:g}n {level}" for time, level in points]
    lines = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "VREFCLK ref_source 0 pwl(" + "\n+ ".join(lines) + ")"


def run_length(edges):
    return edges[-1] + AFTER_DONE + STOP_OFFSET


def body(opens=OPENINGS[0], text=None):
    """The deck's body for one opening: no title, no fixture include, no .end."""
    text = DECK.read_text() if text is None else text
    for pattern, what in ((REFERENCE_LINE, "'VREFCLK ref_source 0 pwl(...)'"), (STOP_LINE, "'.param stop=T'")):
        if len(pattern.findall(text)) != 1:
            raise spice.SimulationError(f"{DECK.name}: needs one {what} line")
    edges = reference_edges(opens)
    text = REFERENCE_LINE.sub(lambda match: reference_source(edges), text)
    text = STOP_LINE.sub(f".param stop={run_length(edges):g}n", text)
    return spice.deck_body(text)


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


def settled_before(wave, supply):
    """Last two windows of eight VCO periods before the window opens."""
    time = wave["time"]
    starts = measure.crossings(time, wave["v(start)"], supply / 2, "rise")
    edges = measure.crossings(time, wave["v(ref_clk)"], supply / 2, "rise")
    edges = edges[edges > starts[0]] if starts.size else edges
    if edges.size < OPENS_AT:
        raise measure.MeasureError(f"{edges.size} reference edges after start, {OPENS_AT} are needed")
    before = time <= edges[OPENS_AT - 1]
    return post.tail_windows(time[before], wave["v(clk)"][before], supply / 2)


def main():
    environment = spice.signoff_environment("count")
    if environment is None:
        return 2
    folder, header, netlist, supply = environment

    try:
        progress("compiling the counter")
        compile_counter(folder)
        for index, opens in enumerate(OPENINGS):
            progress(f"running the transistors with the counter, window opening at {opens:g} ns")
            name = f"count_{opens:g}ns"
            spice.run(spice.deck(body(opens), header, netlist), folder, name)
            record = Path(folder) / "count.txt"
            wave = measure.read_wave(record)
            record.rename(Path(folder) / f"{name}.txt")
            settling = settled_before(wave, supply)
            text = (f"last two windows of {post.SETTLE_PERIODS} VCO periods before the opening "
                    f"{settling.change * 100:.3f} % apart")
            if post.is_settled(settling):
                progress(text)
                break
            if index == len(OPENINGS) - 1:
                raise measure.MeasureError(f"{text} at the latest opening, {opens:g} ns, over "
                                           f"{post.SETTLE_TOLERANCE * 100:g} %")
            progress(f"{text}, over {post.SETTLE_TOLERANCE * 100:g} %, opening later")
        count = reading(wave, supply)
        expected, frequency = true_count(wave, supply)
    except (spice.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"count: {error}", file=sys.stderr)
        return 1

    print(f"count = {count}")
    print(f"true_count = {expected:.3f}")
    print(f"f_vco_mhz = {frequency / 1e6:.3f}")
    print(f"count_error = {abs(count - expected):.3f}")
    print(f"opens_ns = {opens:g}")
    print(f"settle_change_pct = {settling.change * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

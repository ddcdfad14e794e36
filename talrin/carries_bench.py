"""DAC carries under mismatch."""

import sys
from pathlib import Path

from talrin import codes_bench, measure, model, post, runtime, spice

# Fit the ring curve exactly through three codes that span the carries, so that no carry lies outside
# the fitted currents. They run on this sample's macro on the schematics of its blocks, the view in which
# the specification states the monotonic and step rows, so its ring and bias mismatch shape the curve.
# Three points cost a quarter less than four. On the extracted core, fits through codes 7, 20 and 48 or
# 7, 34 and 48 moved the steps of seed 1 at tt_1p20V_27C by at most 0.04 MHz from the fit through all four.
FIT_CODES = (7, 28, 48)

EXACT_PCT = 0.01


def progress(text):
    print(f"carries: {text}", file=sys.stderr, flush=True)


def main():
    environment = spice.signoff_environment("carries")
    if environment is None:
        return 2
    folder, header, netlist, supply = environment
    if codes_bench.view(netlist) != "schematic":
        print(f"carries: {netlist} holds the extracted core; list only the leaf blocks as the bench's cells",
              file=sys.stderr)
        return 1
    points = codes_bench.Points(*environment, report=progress)

    try:
        # block currents of this sample, and its ring curve from settled points
        fit_codes = sorted(FIT_CODES, reverse=True)
        dc_codes = sorted({code for carry in post.CARRIES for code in carry} | set(FIT_CODES))
        progress(f"DC runs of the input stage, DAC, divider and bias at codes {', '.join(map(str, dc_codes))}; "
                 f"transistors at codes {', '.join(map(str, fit_codes))} for the ring curve")
        currents = model.block_currents(folder, header, netlist, supply, dc_codes, (model.CENTRE,))
        measured = {code: points.frequency(code) for code in fit_codes}
        vco = model.Model(currents, model.fit_ring(currents, measured, least=len(FIT_CODES)))
        ring = vco.ring
        progress(f"ring curve: f_max {ring.f_max:.1f} MHz, offset {ring.offset * 1e6:.3f} uA, "
                 f"knee {ring.knee * 1e6:.3f} uA")
        residuals = vco.residuals(measured)
        for code, error in sorted(residuals.items()):
            progress(f"code {code:2d}: model {vco.frequency(code):.3f} MHz, transistors {measured[code]:.3f} MHz, "
                     f"{error:+.4f} %")
        worst = max(abs(error) for error in residuals.values())
        if worst > EXACT_PCT:
            raise model.ModelError(f"the curve misses a fitted point by {worst:.4f} %, over the {EXACT_PCT:g} % "
                                   "of an exact fit")
        codes_bench.write_record(Path(folder) / "carries_record.txt", vco, measured, dc_codes)

        # steps across the carries through the curve
        carried = {code: currents.total(code, model.CENTRE) for carry in post.CARRIES for code in carry}
        figures = post.carries(vco.frequency, carried)
    except (spice.SimulationError, measure.MeasureError, model.ModelError) as error:
        print(f"carries: {error}", file=sys.stderr)
        return 1

    for low, high in post.CARRIES:
        progress(f"carry {low} to {high}: {(carried[high] - carried[low]) * 1e6:+.4f} uA, "
                 f"{vco.frequency(high) - vco.frequency(low):+.3f} MHz")
    runtime.report_seconds(folder, progress)

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"fit_residual_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Supply pushing at code 0, the picked code and code 63."""

import sys

from talrin import codes_bench, measure, model, post, runtime, spice, trim


def progress(text):
    print(f"supply: {text}", file=sys.stderr, flush=True)


def main():
    environment = spice.signoff_environment("supply")
    if environment is None:
        return 2
    folder, header, netlist, supply = environment
    points = codes_bench.Points(*environment, report=progress)

    try:
        # model at the corner and the code that the procedure picks on it
        fit_codes = sorted(model.FIT_CODES, reverse=True)
        progress("DC runs of the input stage, DAC, divider and bias at every code; transistors at codes "
                 f"{', '.join(map(str, fit_codes))} and {supply:.2f} V for the ring curve")
        vco, fitted = model.build(folder, header, netlist, supply, points.frequency, fit_codes)
        residual = max(abs(error) for error in vco.residuals(fitted).values())
        picked = model.pick(vco).code
        progress(f"the procedure picks code {picked} on the model, {vco.frequency(picked):.2f} MHz "
                 f"(fit residual {residual:.3f} %)")

        # every code at every supply, the highest code first at each supply
        codes = sorted({0, picked, post.CODE_COUNT - 1}, reverse=True)
        frequencies = {code: {} for code in codes}
        for level in post.SUPPLIES:
            for code in codes:
                frequencies[code][level] = points.frequency(code, level)
        figures = post.supply(frequencies, picked)
    except (spice.SimulationError, measure.MeasureError, model.ModelError, trim.TrimError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1

    pushing = dict(figures)
    for label, code in (("code0", 0), ("picked", picked), ("code63", post.CODE_COUNT - 1)):
        progress(f"code {code}: {pushing[f'pushing_{label}_pct']:.2f} % over "
                 + ", ".join(f"{frequencies[code][level]:.2f}" for level in post.SUPPLIES)
                 + f" MHz at {', '.join(f'{level:.2f}' for level in post.SUPPLIES)} V")
    runtime.report_seconds(folder, progress)

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"fit_residual_pct = {residual:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Frequency of the schematic macro at code 32."""

import sys

from talrin import codes_bench, measure, model, runtime, spice

CODE = 32


def progress(text):
    print(f"schematic: {text}", file=sys.stderr, flush=True)


def main():
    environment = spice.signoff_environment("schematic")
    if environment is None:
        return 2
    folder, header, netlist, supply = environment

    # The row is stated on the schematic, so an extracted core in the netlist is refused.
    if codes_bench.view(netlist) != "schematic":
        print(f"schematic: {netlist} holds the extracted core; list only the leaf blocks as the bench's cells",
              file=sys.stderr)
        return 1

    try:
        points = codes_bench.Points(*environment, report=progress)
        frequency = points.frequency(CODE, control=model.CENTRE)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    runtime.report_seconds(folder, progress)

    print(f"freq_mhz = {frequency:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

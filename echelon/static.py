"""Static bench: the production trim search on the front end, then the eight DC levels with the code found,
on transistors and on the model.

The search runs at the tester's 1.2 V and 27 C with the corner's process, and
the levels at the corner's own supply and temperature, so the figure carries
the drift of the offset after a production trim. The model takes its
parameters from this corner's blocks and converts the same levels with the
same code, noiseless as the transistor transient is.
"""

import sys
from pathlib import Path

from echelon import bench, convert, frontend, measure, model, ngspice, noise


def main():
    run = bench.environment()
    folder = Path(run["SIGNOFF_DIR"])
    code, _ = frontend.production_search(run, folder)
    if code is None:
        return 1

    levels = convert.convert(run, folder, code, f"echelon-eye static levels, trim code {code}")
    convert.report(convert.level_codes(), levels)

    # the model on the same levels, with this corner's blocks and the same code,
    # and without comparator noise, because the transistor transient has none
    inputs = [(level + 0.5 - model.CODES // 2) * model.LSB_V for level in convert.level_codes()]
    model_codes = model.convert_levels(run, folder, code, inputs, noise=False)
    for k, value in enumerate(model_codes, 1):
        print(f"model_code{k} = {value}")
    difference = max(abs(value - converted) for value, (converted, _) in zip(model_codes, levels))
    print(f"model_code_diff_lsb = {difference:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, ngspice.SimulationError, model.ModelError, measure.MeasureError,
            noise.NoiseError) as error:
        print(f"static: {error}", file=sys.stderr)
        sys.exit(1)

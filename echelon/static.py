"""Static bench: the production trim search on the front end, then the eight DC levels with the code found,
on transistors and on the model.

The search runs at the tester's 1.2 V and 27 C with the corner's process, and
the levels at the corner's own supply and temperature, so the figure carries
the drift of the offset after a production trim. The model takes its
parameters from this corner's blocks and converts the same levels with the
same code, noiseless as the transistor transient is.
"""

import re
import sys
from pathlib import Path

from echelon import bench, frontend, measure, model, ngspice, noise

TEMPLATE = bench.ROOT / "bench" / "convert.sp"
LEVELS = 8


def level_codes(template=TEMPLATE):
    """The codes whose centres the template converts, from its .param c1=... line."""
    found = dict(re.findall(r"\bc(\d)=(\d+)\b", "\n".join(re.findall(r"(?m)^\.param .*$", template.read_text()))))
    codes = [int(found[str(k)]) for k in range(1, LEVELS + 1) if str(k) in found]
    if len(codes) != LEVELS:
        raise bench.BenchError(f"{template} names {len(codes)} of the {LEVELS} level codes")
    return codes


def main():
    run = bench.environment()
    folder = Path(run["SIGNOFF_DIR"])
    code, _ = frontend.production_search(run, folder)
    if code is None:
        return 1

    text = bench.deck(TEMPLATE, folder, run, f"echelon-eye static levels, trim code {code}",
                      params={"trim_code": code})
    wanted = [f"code{k}" for k in range(1, LEVELS + 1)] + [f"error{k}" for k in range(1, LEVELS + 1)]
    found = ngspice.run(text, folder, "levels", wanted=wanted + ["max_error_lsb", "late_levels"], minutes=90)
    for k in range(1, LEVELS + 1):
        print(f"code{k} = {found[f'code{k}']:.0f}")
        print(f"error{k} = {found[f'error{k}']:.0f}")
    print(f"max_error_lsb = {found['max_error_lsb']:.0f}")
    print(f"late_levels = {found['late_levels']:.0f}")

    # the model on the same levels, with this corner's blocks and the same code,
    # and without comparator noise, because the transistor transient has none
    inputs = [(level + 0.5 - model.CODES // 2) * model.LSB_V for level in level_codes()]
    model_codes = model.convert_levels(run, folder, code, inputs, noise=False)
    for k, value in enumerate(model_codes, 1):
        print(f"model_code{k} = {value}")
    difference = max(abs(value - found[f"code{k}"]) for k, value in enumerate(model_codes, 1))
    print(f"model_code_diff_lsb = {difference:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, ngspice.SimulationError, model.ModelError, measure.MeasureError,
            noise.NoiseError) as error:
        print(f"static: {error}", file=sys.stderr)
        sys.exit(1)

"""Static bench: the production trim search on the front end, then the eight DC levels with the code found.

The search runs at the tester's 1.2 V and 27 C with the corner's process, and
the levels at the corner's own supply and temperature, so the figure carries
the drift of the offset after a production trim.
"""

import sys
from pathlib import Path

from echelon import bench, frontend, ngspice

TEMPLATE = bench.ROOT / "bench" / "convert.sp"
LEVELS = 8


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
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, ngspice.SimulationError) as error:
        print(f"static: {error}", file=sys.stderr)
        sys.exit(1)

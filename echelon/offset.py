"""Offset bench: one mismatch sample, its offset before trim, the production trim search, and what is left after.

The offset adds to the input, so the decision flips where the input equals
minus the offset. Both figures come from the whole comparator's decisions on
the first trial, never from a node inside it. The search runs at the tester's
1.2 V and 27 C with the corner's process and this sample's mismatch; the flip
point with the code found is then located to within 0.1 mV at the corner's
own supply and temperature by bisection, and after_mv is the largest offset
it allows.
"""

import math
import sys
from pathlib import Path

from echelon import bench, frontend, ngspice
from echelon.trim import MIDPOINT

STEP_MV = 1.33
SPANS_MV = (0.8, 1.6, 8.0)
RESOLUTION_MV = 0.1


def flip_point(decide):
    """Bracket of the input at which the decision flips, by bisection to the resolution.

    decide takes one input in mV and returns its decision. The search starts
    from +-0.8 mV and widens to +-1.6 and then +-8 mV on the side that the
    flip lies beyond; a flip beyond the widest leaves the bracket open on its
    side. Every span is a power of two of the resolution, so each bisection
    lands on the same 0.1 mV grid.
    """
    span = SPANS_MV[0]
    low, high = -span, span
    at_low, at_high = decide(low), decide(high)
    if at_low and not at_high:
        raise ValueError(f"decisions do not rise with the input: 1 at {low} mV, 0 at {high} mV")
    for wider in SPANS_MV[1:]:
        if at_low:
            low, high = -wider, low
            at_low = decide(low)
        elif not at_high:
            low, high = high, wider
            at_high = decide(high)
    if at_low:
        return -math.inf, low
    if not at_high:
        return high, math.inf
    while high - low > RESOLUTION_MV * (1 + 1e-9):
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    return low, high


def main():
    run = bench.environment()
    folder = Path(run["SIGNOFF_DIR"])
    code, draws = frontend.production_search(run, folder)
    if code is None:
        return 1

    # before trim: what the code found cancels, with the nominal step
    print(f"before_mv = {-(code - MIDPOINT) * STEP_MV:.4f}")

    # after trim: where the whole comparator flips with the code found
    steps = []

    def decide(input_mv):
        name = f"after_{len(steps) + 1}"
        (one,), found = frontend.decide(run, folder, name, [input_mv * 1e-3], code, False)
        draws.check(found, f"check {name}")
        steps.append(name)
        return one

    low, high = flip_point(decide)
    for name, bound in (("after_low_mv", low), ("after_high_mv", high)):
        if math.isfinite(bound):
            print(f"{name} = {bound:.4f}")
    print(f"after_mv = {frontend.largest_magnitude((low, high)):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, ngspice.SimulationError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)

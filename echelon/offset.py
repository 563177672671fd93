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
SPAN_MV = 1.6
WIDEST_MV = 8.0
RESOLUTION_MV = 0.1


def flip_point(decide):
    """Bracket of the input at which the decision flips, by bisection to the resolution.

    decide takes one input in mV and returns its decision. The search starts
    from +-1.6 mV, which five halvings bring to 0.1 mV, and widens once to
    +-8 mV; a flip beyond that leaves the bracket open on its side.
    """
    low, high = -SPAN_MV, SPAN_MV
    at_low, at_high = decide(low), decide(high)
    if at_low and not at_high:
        raise ValueError(f"decisions do not rise with the input: 1 at {low} mV, 0 at {high} mV")
    while at_low:
        if low <= -WIDEST_MV:
            return -math.inf, low
        low, high = low * WIDEST_MV / SPAN_MV, low
        at_low = decide(low)
    while not at_high:
        if high >= WIDEST_MV:
            return high, math.inf
        low, high = high, high * WIDEST_MV / SPAN_MV
        at_high = decide(high)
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

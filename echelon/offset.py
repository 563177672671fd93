"""Offset bench: one mismatch sample, its offset before trim, the production trim search, and what is left after.

The offset adds to the input, so the decision flips where the input equals
minus the offset. Both figures come from the whole comparator's decisions on
the first trial, never from a node inside it. The search runs at the tester's
1.2 V and 27 C with the corner's process and this sample's mismatch; the flip
point with the code found is then located to within 0.1 mV at the corner's
own supply and temperature, and after_mv is the largest offset it allows.
"""

import math
import sys
from pathlib import Path

from echelon import bench, frontend, ngspice
from echelon.trim import MIDPOINT, TrimOutOfRange, search

STEP_MV = 1.33
COARSE_MV = (-1.75, -1.25, -0.75, -0.25, 0.25, 0.75, 1.25, 1.75)
WIDE_MV = (-7.0, -5.0, -3.5, -2.25, 2.25, 3.5, 5.0, 7.0)
RESOLUTION_MV = 0.1


def refine(low, high, points):
    """Inputs that split an interval into equal parts no wider than the resolution, as many as a deck takes."""
    parts = min(points + 1, max(2, math.ceil((high - low) / RESOLUTION_MV - 1e-9)))
    return [low + (high - low) * k / parts for k in range(1, parts)]


def closed(bracket):
    return all(math.isfinite(bound) for bound in bracket)


def flip_point(decide):
    """Bracket of the input at which the decision flips, no wider than the resolution where it is found.

    decide takes a list of inputs in mV and returns their decisions. A flip
    beyond the widest inputs leaves the bracket open on that side.
    """
    decisions = dict(zip(COARSE_MV, decide(list(COARSE_MV))))
    inputs = sorted(decisions)
    bracket = frontend.threshold_bracket(inputs, [decisions[value] for value in inputs])
    if not closed(bracket):
        decisions.update(zip(WIDE_MV, decide(list(WIDE_MV))))
        inputs = sorted(decisions)
        bracket = frontend.threshold_bracket(inputs, [decisions[value] for value in inputs])
        if not closed(bracket):
            return bracket
    while bracket[1] - bracket[0] > RESOLUTION_MV + 1e-9:
        inputs = refine(*bracket, frontend.CYCLES)
        inner = frontend.threshold_bracket(inputs, decide(inputs))
        bracket = (max(bracket[0], inner[0]), min(bracket[1], inner[1]))
    return bracket


def main():
    run = bench.environment()
    folder = Path(run["SIGNOFF_DIR"])
    tester = bench.production_run(run, folder)
    draws = frontend.Draws()

    try:
        code = search(lambda code: frontend.search_decision(tester, folder, code, draws)).code
    except TrimOutOfRange as error:
        print(f"trim search: {error}")
        return 1
    print(f"trim_code = {code}")
    print(f"search at {tester['SIGNOFF_VDD']} V and {tester['SIGNOFF_TEMP']} C, check at {run['SIGNOFF_VDD']} V "
          f"and {run['SIGNOFF_TEMP']} C")

    # before trim: what the code found cancels, with the nominal step
    print(f"before_mv = {-(code - MIDPOINT) * STEP_MV:.4f}")

    # after trim: where the whole comparator flips with the code found
    steps = []

    def decide(inputs_mv):
        name = f"after_{len(steps) + 1}"
        decisions, found = frontend.decide(run, folder, name, [value * 1e-3 for value in inputs_mv], code, False)
        draws.check(found, f"check {name}")
        steps.append(name)
        return decisions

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

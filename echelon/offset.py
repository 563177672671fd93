"""Offset bench: one mismatch sample, its offset before trim, the production trim search, and what is left after.

The offset adds to the input, so the decision flips where the input equals
minus the offset. The search runs on the whole comparator's first decisions
at the tester's 1.2 V and 27 C, with the corner's process and this sample's
mismatch. The flip point with the code found is then taken at the corner's
own supply and temperature from one deck of two cycles, at -0.7 and +0.7 mV,
in which the rings run past DONE until the loop counter raises FORCE. It is
where the lead of ring P over ring N at LOOP edge NMAX, the loop of a forced
decision, crosses zero, interpolated linearly between the two inputs. A flip
outside them takes a second deck 0.1 mV either side of the point
extrapolated from the first. after_mv is the flip point's magnitude.

The lead's zero is not exactly the decisions' flip. On the front end the
lead at LOOP edge NMAX grows faster within about 0.1 mV of its zero than
further out, so a line through two inputs either side of it is pulled
towards their midpoint, by up to 0.035 mV on the four samples whose zero was
also found from inputs within 0.2 mV of it. And a forced decision needs ring
P ahead at that edge, by 15 to 25 ps at typ and fast_hot and 50 to 60 ps at
slow_cold, before it decides 1, so the decisions flip 0.02 to 0.045 mV above
the lead's zero (one sample at each corner, swept in steps of 0.01 mV). The
nominal core's forced decision in the threshold bench's rig flips 0.025 mV
above its lead's zero.

With bisect = 1 (signoff sim ... offset --at bisect=1) the flip point is also
bisected on the decisions to 0.1 mV, one deck a decision, and both figures
are printed.
"""

import math
import os
import sys
from pathlib import Path

from echelon import bench, frontend, ngspice
from echelon.trim import MIDPOINT

STEP_MV = 1.33
INPUTS_MV = (-0.7, 0.7)
AROUND_MV = 0.1
SPANS_MV = (0.8, 1.6, 8.0)
RESOLUTION_MV = 0.1


def zero_crossing(points):
    """Input where the lead crosses zero, and whether two of the inputs straddle it.

    points holds (input_mv, lead_ns) of two inputs or more. The crossing is
    interpolated linearly between the two inputs next to it, or extrapolated
    from the two whose leads lie nearest zero. The lead must grow with the
    input; one that falls is a pair of rings or of inputs taken the wrong way
    round.
    """
    ordered = sorted(points)
    if len(ordered) < 2:
        raise ValueError(f"two inputs or more are needed, not {len(ordered)}")
    for (low, lead_low), (high, lead_high) in zip(ordered, ordered[1:]):
        if not high > low:
            raise ValueError(f"the inputs must differ, not {low} and {high} mV")
        if not lead_high > lead_low:
            raise ValueError(f"the lead of ring P does not grow with the input: {lead_low:.4f} ns at {low:.4f} mV, "
                             f"{lead_high:.4f} ns at {high:.4f} mV")
    pairs = list(zip(ordered, ordered[1:]))
    straddling = [pair for pair in pairs if pair[0][1] <= 0 <= pair[1][1]]
    (low, lead_low), (high, lead_high) = straddling[0] if straddling else pairs[0] if ordered[0][1] > 0 else pairs[-1]
    return low - lead_low * (high - low) / (lead_high - lead_low), bool(straddling)


def lead_flip(run, folder, code, draws):
    """Flip point in mV from the lead at the forced loop, with a second deck where the first does not straddle it."""
    inputs_mv = INPUTS_MV
    points = []
    for deck in (1, 2):
        name = f"lead_{deck}"
        shifted, leads_ns, found = frontend.leads(run, folder, name, [value * 1e-3 for value in inputs_mv], code)
        draws.check(found, name)
        for value, lead in zip(shifted, leads_ns):
            print(f"{name}: lead of ring P at LOOP edge {frontend.NMAX} {lead * 1e3:+.2f} ps at {value * 1e3:+.4f} mV")
            points.append((value * 1e3, lead))
        flip, inside = zero_crossing(points)
        if inside:
            return flip
        print(f"{name}: the lead crosses zero outside its inputs, near {flip:+.4f} mV")
        inputs_mv = (flip - AROUND_MV, flip + AROUND_MV)
    raise ValueError(f"the lead crosses zero outside the inputs of both decks, near {flip:+.4f} mV")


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


def bisect_flip(run, folder, code, draws):
    """The bisected bracket of the flip point in mV, one deck a decision."""
    steps = []

    def decide(input_mv):
        name = f"bisect_{len(steps) + 1}"
        (one,), found = frontend.decide(run, folder, name, [input_mv * 1e-3], code, False)
        draws.check(found, name)
        steps.append(name)
        return one

    return flip_point(decide)


def bisect_requested(environ=None):
    """Whether the run asks for the bisection beside the lead (signoff sim ... --at bisect=1)."""
    environ = os.environ if environ is None else environ
    given = environ.get("SIGNOFF_BISECT")
    if given is None:
        return False
    try:
        value = float(given)
    except ValueError:
        value = -1.0
    if value not in (0.0, 1.0):
        raise bench.BenchError(f"bisect = {given!r} is neither 0 nor 1")
    return value == 1.0


def main():
    run = bench.environment()
    folder = Path(run["SIGNOFF_DIR"])
    bisect = bisect_requested()
    code, draws = frontend.production_search(run, folder)
    if code is None:
        return 1

    # before trim: what the code found cancels, with the nominal step
    print(f"before_mv = {-(code - MIDPOINT) * STEP_MV:.4f}")

    # after trim: where the lead at the forced loop crosses zero with the code found
    flip = lead_flip(run, folder, code, draws)
    print(f"flip_mv = {flip:.4f}")
    print(f"after_mv = {abs(flip):.4f}")

    if bisect:
        low, high = bisect_flip(run, folder, code, draws)
        for name, bound in (("after_low_mv", low), ("after_high_mv", high)):
            if math.isfinite(bound):
                print(f"{name} = {bound:.4f}")
        print(f"bisect_after_mv = {frontend.largest_magnitude((low, high)):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, ngspice.SimulationError, frontend.LeadError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)

"""Threshold bench: the input at which the nominal comparator's forced decision flips, and how the lead
grows per loop on either side of it against the gain of the free rings at +-2 mV.

The forced runs take FORCE from the loop counter itself (build/cosim/counter_cosim.vvp in d_cosim), as
bench/comparator.sp does, so that FORCE follows LOOP edge NMAX exactly as in the converter.
"""

import re
import sys
from pathlib import Path

import numpy as np

from echelon import bench, model, ngspice

COUNTER = bench.ROOT / "bench" / "threshold" / "loop_counter.sp"
NMAX = model.NMAX
BRACKET_MV = 1.0
RESOLUTION_MV = 0.02
NEAR_MV = 0.1
FREE_MV = model.FREE_MV
BRACKET_STOP_NS = 1.5 * model.FREE_STOP_NS
# DONE follows FORCE by about 0.3 ns at typ, even at the threshold
SETTLE_NS = 4.0
FORCED_SAVED = ["v(loop)", "v(force)", "v(done)", "v(dec)"]
FREE_SAVED = ["v(pt)", "v(nt)", "v(loop)", "v(done)"]


class ThresholdError(Exception):
    pass


# decks

def forced_deck(run, folder, title, name, vin_mv, stop_ns):
    """The comparator rig at one input, FORCE from the loop counter.

    A deck holds one transient, because the counter's Icarus process keeps its
    state and time from one tran to the next and raised no FORCE in the second.
    """
    body = re.sub(r"(?m)^\.end\s*$", "", bench.inlined(model.RIG, folder).split("\n", 1)[1]).rstrip()
    body = bench.substitute(body, r"^vforce\s.*$", "", "the FORCE source")
    body = bench.substitute(body, r"^(\.param .*\bvin=)\S+", rf"\g<1>{vin_mv * 1e-3:.9g}", "param vin")
    body = bench.substitute(body, r"^(\.param .*\bfree=)\S+", r"\g<1>0", "param free")
    counter = bench.inlined(COUNTER, folder)
    control = [".save " + " ".join(FORCED_SAVED), ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               f"tran 20p {stop_ns:.6g}n", f"wrdata {name}.txt {' '.join(FORCED_SAVED)}", ".endc"]
    return bench.assemble(run, title, "\n".join([body, counter, *control]))


def free_deck(run, folder, title, runs):
    """The rig with free rings, at the project's reltol.

    rig_deck eases reltol to 1e-3, which moved the balance by 0.13 mV on one
    sample, more than the 0.1 mV around the threshold that these runs probe.
    """
    text = model.rig_deck(run, folder, title, runs, FREE_SAVED)
    return bench.substitute(text, r"^option numdgt=9 reltol=1e-3$", "option numdgt=9", "the rig's reltol")


# measurements

def forced_decision(waves, level, name):
    """DEC after DONE, whether FORCE came first, and FORCE's time in ns (None without one)."""
    force = model.rising_edges(waves, "v(force)", level)
    done = model.rising_edges(waves, "v(done)", level)
    end_ns = waves["time"][-1] * 1e9
    if done.size == 0:
        raise ThresholdError(f"{name}: no DONE by {end_ns:.1f} ns")
    if done[0] > end_ns - 0.5:
        raise ThresholdError(f"{name}: DONE at {done[0]:.2f} ns leaves DEC no time to settle before {end_ns:.1f} ns")
    forced = bool(force.size and force[0] < done[0])
    return bool(waves["v(dec)"][-1] > level), forced, float(force[0]) if force.size else None


def bisect(decide, low, high, low_decision, high_decision, resolution):
    """Midpoint of the final bracket around the input where decide flips, bracket width at most resolution."""
    if low_decision == high_decision:
        raise ThresholdError(f"no flip: {low:+.4g} mV and {high:+.4g} mV both decide {int(high_decision)}")
    if not high_decision:
        raise ThresholdError(f"the decision is inverted: {high:+.4g} mV decides 0 and {low:+.4g} mV decides 1")
    while high - low > resolution:
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2, low, high


def loop_gain(edges):
    """Lead of ring P (NT edge minus PT edge, ns) gained per loop from loop 1 to loop NMAX."""
    count = min(edges["pt"].size, edges["nt"].size)
    if count < NMAX:
        raise ThresholdError(f"the free rings gave {count} edges, fewer than {NMAX}")
    lead = edges["nt"][:NMAX] - edges["pt"][:NMAX]
    return float(lead[NMAX - 1] - lead[0]) / (NMAX - 1)


def growth_ratios(gain_above, gain_below, slope_ns_per_mv, step_mv):
    """Gain per loop step_mv above and below the threshold over the free rings' gain at step_mv.

    Each ratio counts a lead growing towards the side of its input as positive,
    so the one below the threshold changes sign. Returns both and the smaller.
    """
    expected = slope_ns_per_mv * step_mv
    if not expected > 0:
        raise ThresholdError(f"the free rings' gain at {step_mv} mV is {expected:.4g} ns, not positive")
    above = gain_above / expected
    below = -gain_below / expected
    return above, below, min(above, below)


# the bench

def forced_threshold(run, folder, level):
    """Input in mV where the forced decision flips, and FORCE's time and the loop period in ns near it."""
    seen = {}
    names = []

    def trial(name, vin_mv, stop_ns):
        ngspice.run(forced_deck(run, folder, f"echelon-eye threshold, {vin_mv:+.5f} mV", name, vin_mv, stop_ns),
                    folder, name)
        seen[vin_mv] = forced_decision(model.read_waves(folder / f"{name}.txt"), level, name)
        names.append(name)
        return seen[vin_mv][0]

    for name, vin_mv in (("bracket_low", -BRACKET_MV), ("bracket_high", BRACKET_MV)):
        trial(name, vin_mv, BRACKET_STOP_NS)

    def decide(vin_mv):
        forces = [force for _, _, force in seen.values() if force is not None]
        stop = max(forces) + SETTLE_NS if forces else BRACKET_STOP_NS
        return trial(f"step{len(names) - 1}", vin_mv, stop)

    threshold, low, high = bisect(decide, -BRACKET_MV, BRACKET_MV, seen[-BRACKET_MV][0], seen[BRACKET_MV][0],
                                  RESOLUTION_MV)
    for end in (low, high):
        if not seen[end][1]:
            raise ThresholdError(f"the decision at {end:+.4f} mV was not forced, so no forced threshold")
    waves = model.read_waves(folder / f"{names[-1]}.txt")
    loops = model.rising_edges(waves, "v(loop)", level)
    if loops.size < 2:
        raise ThresholdError("the last forced run gave fewer than two LOOP edges")
    return threshold, max(seen[low][2], seen[high][2]), float(np.mean(np.diff(loops)))


def main():
    run = bench.environment()
    if bench.has_mismatch(run):
        raise bench.BenchError("the threshold bench runs on the nominal core, but this run draws mismatch")
    folder = Path(run["SIGNOFF_DIR"])
    level = float(run["SIGNOFF_VDD"]) / 2

    threshold, force_ns, loop_ns = forced_threshold(run, folder, level)
    print(f"forced_threshold_mv = {threshold:.4f}")
    print(f"force_ns = {force_ns - model.ENABLE_NS:.3f}")

    stop = force_ns + 2 * loop_ns + 2
    runs = [(name, vin_mv * 1e-3, True, None, stop) for name, vin_mv in
            (("free_plus", FREE_MV), ("free_minus", -FREE_MV), ("near_plus", threshold + NEAR_MV),
             ("near_minus", threshold - NEAR_MV))]
    ngspice.run(free_deck(run, folder, "echelon-eye threshold, free rings", runs), folder, "free")
    free = {name: model.free_rings(model.read_waves(folder / f"{name}.txt"), level) for name, *_ in runs}
    gains = {name: loop_gain(rings["edges"]) for name, rings in free.items()}

    slope, offset_mv = model.linear_fit(gains["free_plus"], gains["free_minus"], FREE_MV, "a loop")
    above, below, worst = growth_ratios(gains["near_plus"], gains["near_minus"], slope, NEAR_MV)
    period = (free["free_plus"]["period"] + free["free_minus"]["period"]) / 2
    print(f"loop_balance_mv = {-offset_mv:.4f}")
    print(f"lead_growth_plus = {above:.4f}")
    print(f"lead_growth_minus = {below:.4f}")
    print(f"lead_growth = {worst:.4f}")
    print(f"loop_ns = {period:.4f}")
    print(f"lead_ps_per_mv = {slope * 1e3:.4f}")
    print(f"pct_per_mv = {100 * slope / period:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, ngspice.SimulationError, model.ModelError, ThresholdError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        sys.exit(1)

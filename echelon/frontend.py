"""Front-end runs for the trim search and the offset: one deck a step, each cycle 300 ns."""

import functools
import math
import re
from pathlib import Path

import numpy as np

from echelon import bench, model, ngspice
from echelon.model import NMAX
from echelon.trim import TrimOutOfRange, search

RIG = bench.ROOT / "bench" / "include" / "frontend.sp"
CYCLE_NS = 300
SAMPLE_AT_NS = 295
CYCLES = 8
# the run ends just after the last cycle is read, before its EN falls at 295.75 ns
END_AFTER_READ_NS = 0.5


def cycle_measures(cycle):
    at = f"{(cycle - 1) * CYCLE_NS + SAMPLE_AT_NS}n"
    return [f".meas tran dec{cycle} find v(dec) at={at}",
            f".meas tran done{cycle} find v(done) at={at}"]


def stop_ns(cycles):
    return (cycles - 1) * CYCLE_NS + SAMPLE_AT_NS + END_AFTER_READ_NS


def decision(cycle):
    """A trial without DONE is taken as 0, as the sequencer does."""
    return cycle["done"] and cycle["dec"]


def pair_devices(netlist):
    """ngspice paths of the input pair's transistors in the rig, from the netlist that the run simulates."""
    block = re.search(r"(?ims)^\.subckt\s+vco_core\s.*?^\.ends", netlist)
    if not block:
        raise bench.BenchError("the netlist has no vco_core")
    paths = {}
    for line in block[0].splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and fields[5].lower() == "sg13_lv_nmos" \
                and fields[2].upper() in ("INP", "INN"):
            paths.setdefault(fields[2].upper(), []).append(f"n.xcmp.xcore.{fields[0].lower()}.nsg13_lv_nmos")
    if sorted(paths) != ["INN", "INP"]:
        raise bench.BenchError("no input pair found in vco_core")
    return paths["INP"] + paths["INN"]


@functools.lru_cache
def netlist_pair_devices(path):
    return pair_devices(Path(path).read_text())


DRAW = re.compile(r"^@(\S+)\[delvto\]\s*=\s*(" + ngspice.NUMBER + r")\s*$", re.M)


def draws_control(devices):
    """A control block that prints the threshold draw of each device; in batch mode the analysis follows it."""
    return "\n".join([".control", *(f"print @{device}[delvto]" for device in devices), ".endc"])


def read_draws(log, devices):
    """The printed threshold draws in mV, in the order of the devices; any missing one raises."""
    found = {name.lower(): float(value) * 1e3 for name, value in DRAW.findall(log)}
    missing = [device for device in devices if device.lower() not in found]
    if missing:
        raise ngspice.SimulationError(f"no threshold draw printed for {', '.join(missing)}")
    return tuple(found[device.lower()] for device in devices)


def input_params(inputs_v):
    """The rig's vin1 to vin8, the last input repeated over the cycles that the run does not reach."""
    if not 1 <= len(inputs_v) <= CYCLES:
        raise ValueError(f"between 1 and {CYCLES} cycles, not {len(inputs_v)}")
    padded = list(inputs_v) + [inputs_v[-1]] * (CYCLES - len(inputs_v))
    return " ".join(f"vin{index}={value:.6g}" for index, value in enumerate(padded, 1))


def decide_once(run, folder, name, inputs_v, trim_code, trim_search):
    """One transient with a cycle for each input, first trial code.

    Returns the decision of every cycle and, where the models draw mismatch,
    the input pair's threshold draws in mV, else None.
    """
    measures = [line for cycle in range(1, len(inputs_v) + 1) for line in cycle_measures(cycle)]
    devices = netlist_pair_devices(run["SIGNOFF_NETLIST"]) if bench.has_mismatch(run) else []
    body = "\n".join([f".param {input_params(inputs_v)} trim_code={trim_code} trim_search={int(trim_search)}",
                      bench.inlined(RIG, folder), f".tran 0.1n {stop_ns(len(inputs_v)):g}n 0 2n", *measures,
                      *([draws_control(devices)] if devices else [])])
    text = bench.assemble(run, f"echelon-eye front end, {name}", body)
    found = ngspice.run(text, folder, name, wanted=[line.split()[2] for line in measures])
    draws = read_draws((folder / f"{name}.log").read_text(), devices) if devices else None
    half = 0.5 * float(run["SIGNOFF_VDD"])
    decisions = [decision({"dec": found[f"dec{k}"] > half, "done": found[f"done{k}"] > half})
                 for k in range(1, len(inputs_v) + 1)]
    return decisions, draws


NUDGES_V = (1e-6, -1e-6, 2e-6)


def nudged(run_once, name, inputs_v):
    """run_once(label, inputs_v), run again a few microvolts off where a run stops at a timestep too small.

    Near balance both rings switch in lockstep and Newton can fail at a single
    timepoint; any small change of the input moves the edges off it. A stop
    on every nudge fails the bench. Returns the inputs of the run that ended
    with run_once's result.
    """
    for attempt, nudge in enumerate((0.0, *NUDGES_V)):
        label = f"{name}_nudged{attempt}" if attempt else name
        shifted = [value + nudge for value in inputs_v]
        try:
            return shifted, run_once(label, shifted)
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(NUDGES_V):
                raise
            print(f"{label} stopped with a timestep too small; run again {NUDGES_V[attempt] * 1e6:+g} uV off")


def decide(run, folder, name, inputs_v, trim_code, trim_search):
    """decide_once, nudged off a lockstep stop."""
    _, found = nudged(lambda label, shifted: decide_once(run, folder, label, shifted, trim_code, trim_search),
                      name, inputs_v)
    return found


# free rings

WAVES = ["v(en)", "v(loop)", "v(force)", "v(pt)", "v(nt)"]


def free_comparator(deck):
    """vco_comparator of the deck as vco_comparator_free, with the rings' RUN and the taps and ENB brought out.

    The decision logic keeps its own RUN inside, so the instances and their
    order, and with them the mismatch draws, stay those of vco_comparator.
    """
    block = re.search(r"(?ims)^\.subckt\s+vco_comparator\s.*?^\.ends\b", deck)
    if not block:
        raise bench.BenchError("the deck has no vco_comparator")
    text = bench.substitute(block[0], r"^(\.subckt\s+vco_comparator)(\s.*?)\s*$",
                            r"\g<1>_free\g<2> free_run pt nt enb", "the comparator's ports")
    return bench.substitute(text, r"^(xcore(?:\s+\S+){5})\s+run(\s)", r"\g<1> free_run\g<2>", "the core's RUN")


def free_deck(folder, name, inputs_v, trim_code, stop_ns, devices):
    """The front end with the rings running past DONE until FORCE, a cycle for each input.

    The loop counter's DONE input is held low, so that FORCE follows LOOP edge
    NMAX whether or not the detector has fired, and a copy of the RUN gate
    that takes FORCE in place of DONE runs the rings. The new devices come
    last, so they draw their mismatch after every device of the front end.
    """
    body = bench.inlined(RIG, folder)
    body = bench.substitute(body, r"^(xcmp\s.*\sloop)\s+vco_comparator\s*$",
                            r"\g<1> free_run pt nt enb vco_comparator_free", "the comparator instance")
    body = bench.substitute(body, r"^(acounter_in\s+\[\s*\S+\s+\S+\s+)done_load(\s*\])", r"\g<1>free_done\g<2>",
                            "the counter's DONE input")
    # the draws print with the start-up file's digits, as in the decision decks, so that they compare exactly
    control = [".control", "set wr_singlescale", "set wr_vecnames", *(f"print @{device}[delvto]" for device in devices),
               f"tran 0.1n {stop_ns:g}n 0 2n", "rusage time", f"wrdata {name}.txt {' '.join(WAVES)}", ".endc"]
    return "\n".join([f".param {input_params(inputs_v)} trim_code={trim_code} trim_search=0", body,
                      free_comparator(body),
                      "vfree_done free_done 0 0", "xfree_run free_run enb force vdd vss sg13g2_nor2_1",
                      ".save " + " ".join(WAVES), *control])


class LeadError(Exception):
    pass


def forced_lead(edges, start_ns, end_ns):
    """Lead of ring P over ring N (NT edge less PT edge, ns) in the loop that raised FORCE, within one cycle.

    edges holds the rising edges in ns of pt, nt, loop and force. The loop
    counter counts LOOP edges from EN, so the last LOOP edge before FORCE
    must be edge NMAX, and each tap must have risen once since the LOOP edge
    before it.
    """
    inside = {}
    for name in ("pt", "nt", "loop", "force"):
        if name not in edges:
            raise LeadError(f"no {name} edges")
        times = np.asarray(edges[name], dtype=float)
        inside[name] = times[(times > start_ns) & (times < end_ns)]
    if inside["force"].size == 0:
        raise LeadError(f"no FORCE between {start_ns:.2f} and {end_ns:.2f} ns")
    force = inside["force"][0]
    loops = inside["loop"][inside["loop"] < force]
    if loops.size != NMAX:
        raise LeadError(f"FORCE at {force:.2f} ns follows LOOP edge {loops.size}, not edge {NMAX}")
    since = loops[-2] if NMAX > 1 else start_ns
    taps = {}
    for tap in ("pt", "nt"):
        found = inside[tap][(inside[tap] > since) & (inside[tap] <= loops[-1])]
        if found.size != 1:
            raise LeadError(f"{tap.upper()} rose {found.size} times between LOOP edges {NMAX - 1} and {NMAX} "
                            f"({since:.2f} and {loops[-1]:.2f} ns)")
        taps[tap] = found[0]
    return float(taps["nt"] - taps["pt"])


def cycle_leads(waves, level, cycles):
    """forced_lead of every cycle of a free-ring run, each cycle from its EN rise to its EN fall or the end."""
    missing = [name for name in ["time", *WAVES] if name not in waves]
    if missing:
        raise LeadError(f"no {', '.join(missing)} in the waveforms")
    time_ns = np.asarray(waves["time"], dtype=float) * 1e9
    edges = {name: model.crossings(time_ns, waves[f"v({name})"], level) for name in ("pt", "nt", "loop", "force")}
    starts = model.crossings(time_ns, waves["v(en)"], level)
    falls = model.crossings(time_ns, waves["v(en)"], level, rising=False)
    if starts.size != cycles:
        raise LeadError(f"EN rose {starts.size} times, not {cycles}")
    leads_ns = []
    for start in starts:
        after = falls[falls > start]
        leads_ns.append(forced_lead(edges, start, after[0] if after.size else time_ns[-1]))
    return leads_ns


def leads_once(run, folder, name, inputs_v, trim_code):
    """Lead of ring P over ring N in ns at the forced loop of every cycle, and the pair's draws (None without mismatch)."""
    devices = netlist_pair_devices(run["SIGNOFF_NETLIST"]) if bench.has_mismatch(run) else []
    body = free_deck(folder, name, inputs_v, trim_code, stop_ns(len(inputs_v)), devices)
    ngspice.run(bench.assemble(run, f"echelon-eye front end, free rings, {name}", body), folder, name)
    draws = read_draws((folder / f"{name}.log").read_text(), devices) if devices else None
    return cycle_leads(model.read_waves(folder / f"{name}.txt"), 0.5 * float(run["SIGNOFF_VDD"]), len(inputs_v)), draws


def leads(run, folder, name, inputs_v, trim_code):
    """leads_once, nudged off a lockstep stop; returns the inputs run, the leads and the draws."""
    shifted, (found, draws) = nudged(lambda label, values: leads_once(run, folder, label, values, trim_code),
                                     name, inputs_v)
    return shifted, found, draws


class Draws:
    """The mismatch draws of every deck of one sample, which must all be the same."""

    def __init__(self):
        self.first = None

    def check(self, draws, where):
        if draws is None:
            return
        if self.first is None:
            self.first = (draws, where)
            print(f"input pair threshold draws in {where}: " + " ".join(f"{value:+.4f} mV" for value in draws))
        elif draws != self.first[0]:
            raise ngspice.SimulationError(f"the mismatch draws of {where} differ from those of {self.first[1]}: "
                                          f"{draws} against {self.first[0]}")


def search_decision(run, folder, code, draws):
    """One trim search step: the first decision with shorted inputs and TRIM_SEARCH high."""
    (one,), found = decide(run, folder, f"search_{code}", [0.0], code, True)
    draws.check(found, f"search step at code {code}")
    return one


def production_search(run, folder):
    """The tester's trim search at 1.2 V and 27 C with the run's process and mismatch.

    Prints where it ran and the code found, and returns the code with the
    sample's draws, against which every later deck is checked; a search that
    runs off the trim range prints why and returns None.
    """
    tester = bench.production_run(run, folder)
    draws = Draws()
    try:
        code = search(lambda step: search_decision(tester, folder, step, draws)).code
    except TrimOutOfRange as error:
        print(f"trim search: {error}")
        return None, draws
    print(f"trim_code = {code}")
    print(f"search at {tester['SIGNOFF_VDD']} V and {tester['SIGNOFF_TEMP']} C, "
          f"check at {run['SIGNOFF_VDD']} V and {run['SIGNOFF_TEMP']} C")
    return code, draws


def largest_magnitude(bracket):
    """The worst offset that a bracket allows; an open bracket gives its closed bound, which it exceeds."""
    low, high = bracket
    bounds = [abs(value) for value in (low, high) if math.isfinite(value)]
    if not bounds:
        raise ValueError("a bracket needs a finite bound")
    return max(bounds)

"""Front-end runs for the trim search and the offset: one deck a step, each cycle 300 ns."""

import functools
import math
import re
from pathlib import Path

from echelon import bench, ngspice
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


def decide_once(run, folder, name, inputs_v, trim_code, trim_search):
    """One transient with a cycle for each input, first trial code.

    Returns the decision of every cycle and, where the models draw mismatch,
    the input pair's threshold draws in mV, else None.
    """
    if not 1 <= len(inputs_v) <= CYCLES:
        raise ValueError(f"between 1 and {CYCLES} cycles, not {len(inputs_v)}")
    padded = list(inputs_v) + [inputs_v[-1]] * (CYCLES - len(inputs_v))
    params = " ".join(f"vin{index}={value:.6g}" for index, value in enumerate(padded, 1))
    measures = [line for cycle in range(1, len(inputs_v) + 1) for line in cycle_measures(cycle)]
    devices = netlist_pair_devices(run["SIGNOFF_NETLIST"]) if bench.has_mismatch(run) else []
    body = "\n".join([f".param {params} trim_code={trim_code} trim_search={int(trim_search)}",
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


def decide(run, folder, name, inputs_v, trim_code, trim_search):
    """decide_once, run again a few microvolts off where a run stops at a timestep too small.

    Near balance both rings switch in lockstep and Newton can fail at a single
    timepoint; any small change of the input moves the edges off it. A stop
    on every nudge fails the bench.
    """
    for attempt, nudge in enumerate((0.0, *NUDGES_V)):
        label = f"{name}_nudged{attempt}" if attempt else name
        try:
            return decide_once(run, folder, label, [value + nudge for value in inputs_v], trim_code, trim_search)
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(NUDGES_V):
                raise
            print(f"{label} stopped with a timestep too small; run again {NUDGES_V[attempt] * 1e6:+g} uV off")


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

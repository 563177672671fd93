"""Model bench: the blocks characterised on transistors for one corner and mismatch sample, then the
real-number model of the converter run in Icarus on them, with the trim search, a sine and a ramp.

The comparator's offsets are those of a comparator of this bench's own decks
under the sample's seed, one for the lead of the first ring edge and one for
the gain of every later loop. The top-plate switches and the trim DAC are
left out, so they approximate the converter's offset. The noise is the
estimate from .noise, since ngspice transient is noiseless.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from echelon import bench, measure, ngspice, noise, tester, trim

RIG = bench.ROOT / "bench" / "model" / "comparator_rig.sp"
TOP_PLATE = bench.ROOT / "bench" / "model" / "top_plate.sp"
DEAD_ZONE = bench.ROOT / "bench" / "model" / "dead_zone.sp"
SAMPLER = bench.ROOT / "bench" / "model" / "sampler_tau.sp"
CDAC = bench.ROOT / "bench" / "cdac_char.sp"
TRIM_STEP = bench.ROOT / "bench" / "trim_step.sp"
MODEL_SOURCES = ["rtl/model/model_params.sv", "rtl/model/sampler_model.sv", "rtl/model/cdac_model.sv",
                 "rtl/model/vco_comparator_model.sv", "rtl/model/echelon_eye_model.sv",
                 "rtl/model/echelon_eye_model_tb.sv", "rtl/sar_logic.sv", "rtl/loop_counter.sv",
                 "rtl/echelon_eye_logic.sv"]
PARAMS_NAME = "model.params"
MODEL_MINUTES = 5

BITS = 10
CODES = 1 << BITS
FULL_SCALE_V = 1.6
LSB_V = FULL_SCALE_V / CODES
SINE_CYCLES = 251
SINE_SAMPLES = 4096
SINE_DBFS = -0.5
RAMP_POINTS_PER_LSB = 16
RAMP_BEYOND_LSB = 4
# the tester's procedure sizes its vote count for the noise bench's largest
# NMAX estimate, 0.0775 mV at fast_hot, rounded up
TRIM_NOISE_MV = 0.08

# The SG13G2 Process Specification (section 2.12, MIM Capacitor) names the
# matching coefficient KCMIM but gives no value. The kit's ngspice mismatch
# model of cap_cmim draws each capacitor's area term with a sigma of 1 % at
# 1 um2, falling as the square root of the area, and that figure is used.
CMIM_MATCHING_PCT_UM = 1.0
UNIT_SIDE_UM = 1.35

ENABLE_NS = 5.0
FREE_MV = 2.0
# The starve bias settles over the first few loops, and those loops gain
# about half as much again as later ones. A decision uses at most NMAX loops,
# so the gain and period are taken from the first edge to edge NMAX + 1, and
# the stage delays for the noise from the fifth edge on.
NMAX = 8
STEADY_FROM = 4
# edge NMAX + 1 of the free rings comes about 65 ns after EN at slow_cold
FREE_STOP_NS = 75.0
DECIDE_MV = 20.0
FORCE_AFTER_NS = 1.0
# each detector flop is held in reset until its ring's first falling tap
# edge, so the first edge that can decide is the second rising one
ARMED_EDGE = 1
# dead-zone trials: an arming pulse on both taps, then the edge pair
TRIAL_NS = 12.0
ARM_AT_NS = 2.0
EDGE_AT_NS = 5.0
LEAD_STEP_NS = 0.02
LEAD_STEPS = 15
METASTABLE_BAND_NS = 0.06


class ModelError(Exception):
    pass


def unit_sigma():
    """Relative sigma of one 1.35 um DAC unit at the kit's cap_cmim matching."""
    return CMIM_MATCHING_PCT_UM / 100 / UNIT_SIDE_UM


# parameter file

def write_params(path, values, comment):
    """One 'name value' line each, after a comment line; every value must be finite."""
    lines = [f"# {line}" for line in comment.splitlines()]
    for name, value in values.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise ModelError(f"parameter name {name!r} is not a lower-case word")
        if not math.isfinite(float(value)):
            raise ModelError(f"parameter {name} is {value}, not a finite number")
        lines.append(f"{name} {float(value):.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The values of a parameter file; a line that is not a comment or 'name number' raises, naming it."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: not a name and a number: {text!r}")
        name, value = fields
        try:
            values[name] = float(value)
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {value!r} is not a number") from error
        if not math.isfinite(values[name]):
            raise ModelError(f"{path}:{number}: {name} is not finite")
    if not values:
        raise ModelError(f"{path}: no parameters")
    return values


# waveforms

def read_waves(path):
    """Columns of an ngspice wrdata file written with one time scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ngspice.SimulationError(f"{path}: too few lines for a waveform")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ngspice.SimulationError(f"{path}: a line is not all numbers") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ngspice.SimulationError(f"{path}: {len(names)} names but rows of another length")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, values, level, rising=True):
    """Times at which values cross level upwards (or downwards), interpolated linearly."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if not rising:
        values = -values
    index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    fraction = -values[index] / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# comparator

def rig_deck(run, folder, title, runs, saved):
    """The comparator rig with one transient for each (name, vin_v, free, force_ns, stop_ns) in runs.

    reltol is eased to 1e-3 in these transients. On one mismatch sample at typ
    that moved the lead per loop by 0.2 % and the balance by 0.13 mV against
    1e-4, and it takes about a third less time.
    """
    vdd = float(run["SIGNOFF_VDD"])
    body = re.sub(r"(?m)^\.end\s*$", "", bench.inlined(RIG, folder).split("\n", 1)[1]).rstrip()
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9 reltol=1e-3"]
    for name, vin_v, free, force_ns, stop_ns in runs:
        force = force_ns if force_ns is not None else 1000.0
        control += [f"alter vstep_p dc = {vin_v / 2:.9g}",
                    f"alter vstep_n dc = {-vin_v / 2:.9g}",
                    f"alter vfree dc = {vdd if free else 0.0:.6g}",
                    f"alter @vforce[pulse] = [ 0 {vdd:.6g} {force:.6g}n 50p 50p 1u 2u ]",
                    f"tran 20p {stop_ns:.6g}n",
                    f"wrdata {name}.txt {' '.join(saved)}",
                    "destroy all"]
    control.append(".endc")
    return bench.assemble(run, title, body + "\n.save " + " ".join(saved) + "\n" + "\n".join(control))


def linear_fit(plus, minus, test_mv, where):
    """Slope per mV and offset in mV of a lead that is linear in the input, from +-test_mv.

    The offset adds to the input, so the lead vanishes at minus the offset.
    """
    slope = (plus - minus) / (2 * test_mv)
    if not slope > 0:
        raise ModelError(f"ring P does not gain on ring N with a positive input: {slope:.4g} ns/mV {where}")
    return slope, (plus + minus) / (2 * slope)


def rising_edges(waves, node, level, after_ns=ENABLE_NS):
    times = crossings(waves["time"], waves[node], level) * 1e9
    return times[times > after_ns]


def edge_count(waves, level):
    return min(rising_edges(waves, f"v({tap})", level).size for tap in ("pt", "nt"))


def free_rings(waves, level):
    """Edges, lead at the armed edge, gain a loop and period of free-running rings."""
    edges = {tap: rising_edges(waves, f"v({tap})", level) for tap in ("pt", "nt", "loop", "done")}
    count = min(edges["pt"].size, edges["nt"].size)
    if count < NMAX + 1:
        raise ModelError(f"the free rings gave {count} edges, fewer than {NMAX + 1}")
    lead = edges["nt"][:count] - edges["pt"][:count]
    gain = float(lead[NMAX] - lead[0]) / NMAX
    period = float(np.mean([edges[tap][NMAX] - edges[tap][0] for tap in ("pt", "nt")])) / NMAX
    return {"first": float(lead[ARMED_EDGE]), "gain": gain, "period": period, "edges": edges}


def gate_delays(edges):
    """Delay from the later tap edge to each LOOP edge."""
    delays = []
    for at in edges["loop"]:
        before = [taps[taps <= at] for taps in (edges["pt"], edges["nt"])]
        if all(taps.size for taps in before):
            delays.append(at - max(taps[-1] for taps in before))
    return np.array(delays)


def edge_pair(leads_ns, vdd):
    """Sources for the nodes behind the taps: an arming pulse on both, then one rising edge
    a trial, ring N later by each lead."""
    lines = []
    for node, late in (("pr4", False), ("nr4", True)):
        points = ["0 0"]
        for k, lead in enumerate(leads_ns):
            # ring N arms a little later, so that the mutex never sees both taps at once
            arm = k * TRIAL_NS + ARM_AT_NS + (0.3 if late else 0.0)
            start = k * TRIAL_NS + EDGE_AT_NS + (max(lead, 0) if late else max(-lead, 0))
            points += [f"{arm:.4f}n 0", f"{arm + 0.06:.4f}n {vdd:.4g}", f"{arm + 1:.4f}n {vdd:.4g}",
                       f"{arm + 1.06:.4f}n 0",
                       f"{start:.4f}n 0", f"{start + 0.06:.4f}n {vdd:.4g}", f"{k * TRIAL_NS + 10:.4f}n {vdd:.4g}",
                       f"{k * TRIAL_NS + 10.06:.4f}n 0"]
        lines.append(f"v{node} {node} 0 pwl(" + " ".join(points) + ")")
    return lines


def dead_zone(run, folder):
    """Smallest lead of ring P, and of ring N, at which the detector decides on one edge pair.

    Each is located to within LEAD_STEP_NS; the dead zone is their mean, and
    the half difference is printed for a look at its asymmetry.
    """
    vdd = float(run["SIGNOFF_VDD"])
    leads = [step * LEAD_STEP_NS for step in range(1, LEAD_STEPS + 1)]
    leads += [-lead for lead in leads]
    body = re.sub(r"(?m)^\.end\s*$", "", bench.inlined(DEAD_ZONE, folder).split("\n", 1)[1]).rstrip()
    control = [".save v(done) v(dec)", ".control", "set wr_singlescale", "set wr_vecnames",
               "option reltol=1e-3", f"tran 250p {len(leads) * TRIAL_NS:.6g}n", "wrdata dead_zone.txt v(done) v(dec)",
               ".endc"]
    text = bench.assemble(run, "echelon-eye model, dead zone", "\n".join([body, *edge_pair(leads, vdd), *control]))
    ngspice.run(text, folder, "dead_zone", minutes=10)
    waves = read_waves(Path(folder) / "dead_zone.txt")
    time_ns = waves["time"] * 1e9
    fired = {}
    for k, lead in enumerate(leads):
        end = k * TRIAL_NS + 9.5
        done = float(np.interp(end, time_ns, waves["v(done)"])) > vdd / 2
        dec = float(np.interp(end, time_ns, waves["v(dec)"])) > vdd / 2
        if done and dec != (lead > 0):
            raise ModelError(f"the detector decided {int(dec)} with ring {'P' if lead > 0 else 'N'} ahead by "
                             f"{abs(lead):.3f} ns")
        fired[lead] = done
    return dead_zone_threshold(fired, 1), dead_zone_threshold(fired, -1)


def dead_zone_threshold(fired, sign):
    """Midpoint between the largest lead of one sign that did not fire and the smallest that did.

    Near the edge the detector flop samples inside its own setup window and
    can resolve either way, so a few leads of mixed decisions are taken as
    that metastable band, and the midpoint is taken across it. A wider band
    is a detector that does not follow the lead.
    """
    leads = sorted(abs(lead) for lead in fired if lead * sign > 0)
    states = [fired[sign * lead] for lead in leads]
    if not any(states) or all(states):
        raise ModelError(f"no dead-zone edge between {leads[0]:.3f} and {leads[-1]:.3f} ns")
    first_fired = leads[states.index(True)]
    last_quiet = max(lead for lead, state in zip(leads, states) if not state)
    if last_quiet - first_fired > METASTABLE_BAND_NS * (1 + 1e-9):
        raise ModelError(f"the detector fires at some leads and not at larger ones: {list(zip(leads, states))}")
    if last_quiet > first_fired:
        print(f"dead zone of ring {'P' if sign > 0 else 'N'}: mixed decisions from {first_fired:.3f} "
              f"to {last_quiet:.3f} ns, taken as the flop's metastable band")
    return (first_fired + last_quiet) / 2


def stage_delays(waves, nodes, level, after_ns):
    """Rising and falling delay in s of one stage of each ring, in the first loop after after_ns."""
    delays = {}
    for ring, (stage_in, stage_out) in nodes.items():
        falls = crossings(waves["time"], waves[stage_in], level, rising=False) * 1e9
        rises = crossings(waves["time"], waves[stage_in], level) * 1e9
        out_rises = crossings(waves["time"], waves[stage_out], level) * 1e9
        out_falls = crossings(waves["time"], waves[stage_out], level, rising=False) * 1e9
        try:
            fall_in = falls[falls > after_ns][0]
            rise_out = out_rises[out_rises > fall_in][0]
            rise_in = rises[rises > rise_out][0]
            fall_out = out_falls[out_falls > rise_in][0]
        except IndexError as error:
            raise ModelError(f"ring {ring.upper()}: no full stage cycle after {after_ns:.2f} ns") from error
        delays[ring] = ((rise_out - fall_in) * 1e-9, (fall_out - rise_in) * 1e-9)
    return delays


def comparator(run, folder, dead_zone_ns):
    """Offsets, leads, loop period and decision times of this sample's comparator.

    One deck lets the rings run free, their RUN held high past DONE, at +-2 mV,
    which gives the lead of the armed edge (the first one the detector sees)
    and the gain of every loop, each linear in the input with an offset of its
    own. The decision logic still sees the rings, so an armed edge that passes
    the dead zone also gives the time to a first-edge decision. A third run
    takes FORCE soon after EN.
    """
    folder = Path(folder)
    vdd = float(run["SIGNOFF_VDD"])
    level = vdd / 2
    _, _, stages = core_stages(run)
    nodes = {ring: (f"v(xcore.{stage.input})", f"v(xcore.{stage.output})") for ring, stage in stages.items()}
    saved = ["v(pt)", "v(nt)", "v(loop)", "v(done)", "v(dec)", "v(force)"]
    saved += [node for pair in nodes.values() for node in pair]

    # The run at +2 mV lasts long enough for the slowest corner, and once more
    # half as long again for a slow sample. The run at -2 mV then stops a
    # quarter past that run's edge NMAX + 1, which halves it at typ.
    for stop in (FREE_STOP_NS, 1.5 * FREE_STOP_NS):
        runs = [("free_plus", FREE_MV * 1e-3, True, None, stop)]
        ngspice.run(rig_deck(run, folder, "echelon-eye model, free rings", runs, saved), folder, "free_plus", minutes=20)
        plus_waves = read_waves(folder / "free_plus.txt")
        if edge_count(plus_waves, level) > NMAX:
            break
        print(f"free rings: fewer than {NMAX + 1} edges in {stop:.0f} ns; run again for {1.5 * stop:.0f} ns")
    last = max(rising_edges(plus_waves, f"v({tap})", level)[NMAX] for tap in ("pt", "nt"))
    runs = [("free_minus", -FREE_MV * 1e-3, True, None, ENABLE_NS + 1.25 * (last - ENABLE_NS) + 2),
            ("forced", 0.0, False, ENABLE_NS + FORCE_AFTER_NS, ENABLE_NS + FORCE_AFTER_NS + 4)]
    ngspice.run(rig_deck(run, folder, "echelon-eye model, comparator", runs, saved), folder, "comparator", minutes=20)
    waves = [plus_waves, read_waves(folder / "free_minus.txt")]
    plus, minus = (free_rings(wave, level) for wave in waves)
    delays = stage_delays(plus_waves, nodes, level, plus["edges"]["pt"][STEADY_FROM])

    lead, offset_mv = linear_fit(plus["gain"], minus["gain"], FREE_MV, "a loop")
    first_lead, first_offset_mv = linear_fit(plus["first"], minus["first"], FREE_MV, "at the armed edge")
    loop_ns = (plus["period"] + minus["period"]) / 2

    # LOOP follows the later of the two tap edges through a gate, and at
    # balance both edges meet halfway; a lead near half a loop leaves no
    # overlap and so no LOOP edge for a while
    gate = np.concatenate([gate_delays(free["edges"]) for free in (plus, minus)])
    gate = gate[(gate > 0) & (gate < loop_ns / 4)]
    if gate.size == 0:
        raise ModelError("no LOOP edge follows a ring edge in the free runs")
    loop1 = [(free["edges"]["pt"][0] + free["edges"]["nt"][0]) / 2 + float(np.median(gate)) - ENABLE_NS
             for free in (plus, minus)]

    # A DONE before either ring's edge after the armed one is a first-edge decision. A
    # lead just past the dead zone leaves the detector flop slow to resolve,
    # so only a lead of twice the dead zone or more is taken.
    decide = [free["edges"]["done"][0] - ENABLE_NS for free in (plus, minus) if free["edges"]["done"].size
              and abs(free["first"]) > 2 * dead_zone_ns and free["edges"]["done"][0] < free["edges"]["pt"][ARMED_EDGE + 1]]
    if not decide:
        runs = [(f"decide_{sign}", (-first_offset_mv + step * DECIDE_MV) * 1e-3, True, None, ENABLE_NS + 30)
                for sign, step in (("plus", 1), ("minus", -1))]
        ngspice.run(rig_deck(run, folder, "echelon-eye model, first-edge decisions", runs, saved), folder,
                    "first_edge", minutes=20)
        for name, _, _, _, _ in runs:
            done = rising_edges(read_waves(folder / f"{name}.txt"), "v(done)", level)
            if done.size == 0:
                raise ModelError(f"{name}: no decision {DECIDE_MV} mV from the armed edge's balance")
            decide.append(done[0] - ENABLE_NS)

    waves = read_waves(folder / "forced.txt")
    force = rising_edges(waves, "v(force)", level)
    done = rising_edges(waves, "v(done)", level)
    if force.size == 0 or done.size == 0 or done[0] < force[0]:
        raise ModelError("the forced run gave no FORCE, or no DONE after it")
    return {"offset_mv": offset_mv, "first_offset_mv": first_offset_mv, "lead_ns_per_mv": lead,
            "first_lead_ns_per_mv": first_lead, "loop_ns": loop_ns, "loop1_ns": float(np.mean(loop1)),
            "decide_ns": float(np.mean(decide)),
            "force_ns": float(done[0] - force[0])}, delays


# the other blocks

def nominal_capacitors(run, folder):
    """The run with the kit's cap_cmim mismatch left out, because the model draws its own units."""
    header = Path(run["SIGNOFF_HEADER"]).read_text()
    header = bench.substitute(header, r"^(\.lib\s+\S*cornerCAP\.lib\s+cap_\w+?)_mismatch\s*$", r"\g<1>",
                              "the capacitor models") if "_mismatch" in header else header
    path = Path(folder) / "nominal_capacitors_header.spice"
    path.write_text(header)
    return run | {"SIGNOFF_HEADER": str(path)}


def arrays(run, folder):
    """Nominal bit and dummy capacitance, and the rest of one top plate's capacitance, in fF."""
    nominal = nominal_capacitors(run, folder)
    names = [f"c_bit{k}" for k in range(BITS)] + ["c_dummy"]
    found = ngspice.run(bench.deck(CDAC, folder, nominal, "echelon-eye model, array bits", {}), folder, "bits",
                        wanted=names)
    total = ngspice.run(bench.deck(TOP_PLATE, folder, nominal, "echelon-eye model, top plate", {}), folder,
                        "top_plate", wanted=["c_total_ff"])["c_total_ff"]
    values = {f"{name}_ff": found[name] for name in names}
    values["c_top_ff"] = total - sum(found[name] for name in names)
    if not values["c_top_ff"] > 0:
        raise ModelError(f"the top plate's {total:.4g} fF is no more than its array's")
    return values


def sampler(run, folder):
    """Tracking time constant of each side at 17 input levels."""
    count = 17
    wanted = [f"{name}{k}" for k in range(count) for name in ("level", "mirror", "tau_p", "tau_n")]
    found = ngspice.run(bench.deck(SAMPLER, folder, run, "echelon-eye model, tracking", {}), folder, "tracking",
                        wanted=wanted)
    values = {"tau_points": count}
    # the negative side's table is read at its own, mirrored levels
    negative = sorted((found[f"mirror{k}"], found[f"tau_n{k}"]) for k in range(count))
    for k in range(count):
        if abs(negative[k][0] - found[f"level{k}"]) > 1e-6:
            raise ModelError("the mirrored levels of the negative side do not match the positive side's")
        values[f"tau_level{k}_v"] = found[f"level{k}"]
        values[f"tau_p{k}_ns"] = found[f"tau_p{k}"]
        values[f"tau_n{k}_ns"] = negative[k][1]
    return values


def trim_step(run, folder):
    found = ngspice.run(bench.deck(TRIM_STEP, folder, run, "echelon-eye model, trim step", {}), folder, "trim_step",
                        wanted=["s_mv"])
    if not found["s_mv"] > 0:
        raise ModelError(f"the trim step is {found['s_mv']} mV")
    return {"trim_step_mv": found["s_mv"]}


def core_stages(run):
    """The input pair, its drain rails and one stage of each ring, found as the noise bench finds them."""
    return noise.core_stages(Path(run["SIGNOFF_NETLIST"]).read_text())


def comparator_noise(run, folder, loop_ns, lead_ns_per_mv, delays):
    """Input-referred noise of one loop, the noise bench's estimate from .noise with the free rings' stage delays."""
    pair, _, stages = core_stages(run)
    estimate = noise.loop_estimate(run, folder, pair, stages, delays, loop_ns * 1e-9, lead_ns_per_mv * 1e-9,
                                   float(run["SIGNOFF_VDD"]) / 2)
    return {"noise_mv": estimate["one_loop_mv"], "pair_noise_mv": estimate["pair_one_loop_mv"],
            "jitter_noise_mv": estimate["jitter_one_loop_mv"]}


# the whole characterisation

def run_value(name):
    """A value that signoff hands the bench, such as SIGNOFF_VREFP; a missing one fails."""
    text = os.environ.get(f"SIGNOFF_{name}")
    if text is None:
        raise bench.BenchError(f"not run by signoff: SIGNOFF_{name} unset")
    try:
        return float(text)
    except ValueError as error:
        raise bench.BenchError(f"SIGNOFF_{name} is not a number: {text!r}") from error


def run_seed(run):
    """The sample's seed; a run without mismatch has none from signoff, and takes its header's."""
    text = os.environ.get("SIGNOFF_SEED", "")
    if text.strip():
        return int(run_value("SEED"))
    found = re.findall(r"(?im)^\.options?\b.*\bseed\s*=\s*(\d+)", Path(run["SIGNOFF_HEADER"]).read_text())
    if len(found) != 1:
        raise bench.BenchError("no SIGNOFF_SEED and no single seed option in the header")
    return int(found[0])


def characterise(run, folder):
    """Every model parameter of this corner and sample, from the blocks on transistors."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = {"seed": run_seed(run), "vrefp_v": run_value("VREFP"), "vrefn_v": run_value("VREFN"),
              "unit_sigma": unit_sigma() if bench.has_mismatch(run) else 0.0}
    values |= arrays(run, folder)
    values |= sampler(run, folder)
    values |= trim_step(run, folder)
    plus, minus = dead_zone(run, folder)
    values["dead_zone_ns"] = (plus + minus) / 2
    found, delays = comparator(run, folder, values["dead_zone_ns"])
    estimate = comparator_noise(run, folder, found["loop_ns"], found["lead_ns_per_mv"], delays)
    values |= found
    values["noise_mv"] = estimate["noise_mv"]
    return values, estimate | {"dead_zone_p_ns": plus, "dead_zone_n_ns": minus}


def params_comment(run):
    mismatch = "with mismatch" if bench.has_mismatch(run) else "without mismatch"
    return (f"echelon-eye model parameters, characterised at corner {run['SIGNOFF_CORNER']} {mismatch}, "
            f"seed {run_seed(run)}\n"
            "noise_mv is an estimate from .noise; capacitances in fF, times in ns, offsets in mV at the comparator")


# the model in Icarus

def tool(command, folder):
    try:
        return subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=MODEL_MINUTES * 60)
    except FileNotFoundError as error:
        raise ModelError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{command[0]} gave no result after {MODEL_MINUTES} minutes") from error


def compile_model(folder):
    """The testbench and model compiled into the run folder, so that runs side by side share nothing."""
    missing = [source for source in MODEL_SOURCES if not (bench.ROOT / source).is_file()]
    if missing:
        raise ModelError(f"model sources missing: {', '.join(missing)}")
    compiled = Path(folder) / "echelon_eye_model.vvp"
    done = tool(["iverilog", "-g2012", "-s", "echelon_eye_model_tb", "-o", str(compiled),
                 *[str(bench.ROOT / source) for source in MODEL_SOURCES]], folder)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    return compiled


def simulate(params, folder, name, trim_code, search, compiled, levels_v=None, sine=None):
    """One model run, on DC levels (one conversion each) or on a sine (cycles, conversions, amplitude in V).

    Returns the codes, loop sums and LATE flags, one of each a conversion.
    """
    folder = Path(folder)
    values = read_params(params)
    vcm = (values["vrefp_v"] + values["vrefn_v"]) / 2
    out = folder / f"{name}.codes"
    arguments = [f"+params={params}", f"+out={out}", f"+trim={int(trim_code)}", f"+search={int(bool(search))}",
                 f"+vcm={vcm:.9g}"]
    if sine is not None:
        cycles, conversions, amplitude = sine
        arguments += [f"+sine_cycles={cycles}", f"+conversions={conversions}", f"+sine_amplitude={amplitude:.9g}"]
    else:
        if levels_v is None or not len(levels_v):
            raise ModelError("no levels to convert")
        path = folder / f"{name}.levels"
        path.write_text("".join(f"{value:.9g}\n" for value in levels_v))
        arguments.append(f"+levels={path}")
    if out.exists():
        out.unlink()
    done = tool(["vvp", "-n", str(compiled), *arguments], folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"the model stopped on {name}: {(done.stdout + done.stderr).strip()[-400:]}")
    codes, loops, late = measure.read_conversions(out)
    expected = sine[1] if sine is not None else len(levels_v)
    if codes.size != expected:
        raise ModelError(f"{name}: {codes.size} conversions written, {expected} expected")
    return codes, loops, late


def trim_search(params, folder, compiled):
    """The tester's search on the model: shorted inputs, TRIM_SEARCH high, a majority of DOUT[9] a step."""
    values = read_params(params)
    votes = tester.vote_count(TRIM_NOISE_MV, values["trim_step_mv"]).votes

    def decide(code):
        codes, _, _ = simulate(params, folder, f"model_search_{code}", code, True, compiled, levels_v=[0.0] * votes)
        return 2 * int(np.count_nonzero(codes >= CODES // 2)) > votes

    return trim.search(decide), votes


def ramp_levels():
    """A ramp of RAMP_POINTS_PER_LSB points per LSB, RAMP_BEYOND_LSB beyond each end of the range."""
    half = (CODES // 2 + RAMP_BEYOND_LSB) * RAMP_POINTS_PER_LSB
    return (np.arange(-half, half) + 0.5) / RAMP_POINTS_PER_LSB * LSB_V


NOMINAL_ZEROED = ("unit_sigma", "offset_mv", "first_offset_mv", "noise_mv")


def nominal_params(source, target, origin):
    """A nominal parameter file for logic testbenches: a run's parameters with no mismatch, offset or noise."""
    values = read_params(source)
    values |= {name: 0.0 for name in NOMINAL_ZEROED}
    write_params(target, values, f"nominal parameters, no mismatch: {origin}, written by echelon.model.nominal_params\n"
                                 f"with {', '.join(NOMINAL_ZEROED)} set to 0, so that decisions repeat exactly")


def ensure_params(run, folder):
    """The parameter file of this run folder, characterised here when there is none yet."""
    path = Path(folder) / PARAMS_NAME
    if not path.is_file():
        values, _ = characterise(run, folder)
        write_params(path, values, params_comment(run))
    read_params(path)
    return path


def convert_levels(run, folder, trim_code, levels_v, noise=True):
    """Codes of the model for differential DC inputs in volts at a trim code, TRIM_SEARCH low.

    The parameter file already in the folder is used; without one, this run's
    blocks are characterised first. With noise False the comparator's noise
    is set to 0, to match a noiseless transistor transient.
    """
    params = ensure_params(run, folder)
    if not noise:
        values = read_params(params) | {"noise_mv": 0.0}
        params = Path(folder) / "model_noiseless.params"
        write_params(params, values, "this run's parameters with the comparator noise set to 0")
    compiled = compile_model(folder)
    codes, _, _ = simulate(params, folder, "model_levels", trim_code, False, compiled, levels_v=list(levels_v))
    return [int(code) for code in codes]


def main():
    run = bench.environment()
    folder = Path(run["SIGNOFF_DIR"])
    params = folder / PARAMS_NAME
    if params.exists():
        params.unlink()
    compiled = compile_model(folder)
    values, estimate = characterise(run, folder)
    write_params(params, values, params_comment(run))
    for name in ("c_bit0_ff", "c_bit9_ff", "c_top_ff", "trim_step_mv", "offset_mv", "first_offset_mv",
                 "lead_ns_per_mv", "first_lead_ns_per_mv", "loop_ns", "loop1_ns", "dead_zone_ns", "decide_ns",
                 "force_ns", "noise_mv", "unit_sigma"):
        print(f"{name} = {values[name]:.6g}")
    # the first ring edge and the loops must see the same offset, or a trial
    # near its threshold is decided by the dead zone's edge and not by the loops
    print(f"ring_offset_mv = {abs(values['offset_mv'] - values['first_offset_mv']):.4g}")
    print(f"tau_max_ns = {max(values[f'tau_{side}{k}_ns'] for side in 'pn' for k in range(values['tau_points'])):.4g}")
    print(f"dead_zone_p_ns = {estimate['dead_zone_p_ns']:.4g}")
    print(f"dead_zone_n_ns = {estimate['dead_zone_n_ns']:.4g}")
    print(f"pair_noise_mv = {estimate['pair_noise_mv']:.4g}")
    print(f"jitter_noise_mv = {estimate['jitter_noise_mv']:.4g}")

    try:
        result, votes = trim_search(params, folder, compiled)
    except trim.TrimOutOfRange as error:
        print(f"model trim search: {error}")
        return 1
    print(f"trim_code = {result.code}")
    print(f"trim_votes = {votes}")

    amplitude = FULL_SCALE_V / 2 * 10 ** (SINE_DBFS / 20)
    codes, loops, late = simulate(params, folder, "sine", result.code, False, compiled,
                                  sine=(SINE_CYCLES, SINE_SAMPLES, amplitude))
    print(f"sndr_db = {measure.sndr_db(codes, SINE_CYCLES):.3f}")
    print(f"mean_loops = {measure.mean_loops(loops):.3f}")
    print(f"sine_late = {int(np.count_nonzero(late))}")

    codes, _, late = simulate(params, folder, "ramp", result.code, False, compiled, levels_v=ramp_levels())
    inl, dnl = measure.ramp_inl_dnl(codes, RAMP_POINTS_PER_LSB)
    print(f"inl_lsb = {float(np.max(np.abs(inl))):.4f}")
    print(f"dnl_lsb = {float(np.max(np.abs(dnl))):.4f}")
    print(f"ramp_late = {int(np.count_nonzero(late))}")
    return 0


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--nominal"]:
            if len(sys.argv) != 5:
                raise ModelError("usage: python3 -m echelon.model --nominal SOURCE TARGET ORIGIN")
            nominal_params(*sys.argv[2:5])
            sys.exit(0)
        sys.exit(main())
    except (bench.BenchError, ngspice.SimulationError, noise.NoiseError, measure.MeasureError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

"""Comparator noise bench, an estimate from .noise, since ngspice transient is noiseless.

Each ring edge is a current I charging a node. The edge's pull-up path or
pull-down, copied from the simulated netlist and biased at the switching
point, gives I and its noise density S, and over the edge's delay t the charge
error has variance S t / 2, so the time error is sqrt(S t / 2) / I.
"""

import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from echelon import bench, ngspice

PAIR = bench.ROOT / "bench" / "noise" / "pair.sp"
RINGS = bench.ROOT / "bench" / "noise" / "rings.sp"
NMAX = 8
# near balance, where the loops carry the decision; the rig's rings run on
# past DONE, so the lead may pass the dead zone before the last edge
TEST_INPUT_MV = 0.05
ENABLE_NS = 10
STOP_NS = 140
# pair noise is counted from 100 Hz, a record of 5,000 conversions, and
# anything slower is left to the offset's drift
LOW_HZ = 100.0
HIGH_HZ = 1e11
BOLTZMANN = 1.380649e-23
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


class NoiseError(Exception):
    pass


# noise arithmetic

def band_power(frequency, density, low, high):
    """Power of a noise density (unit/sqrt(Hz), one-sided) from low to high, in unit squared.

    The density is interpolated on log scales and the power integrated over
    ln f, which is exact for a white density and close for a flicker one.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("a spectrum needs one density for each of two or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("the spectrum holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the frequencies must be positive and rising")
    if np.any(density <= 0):
        raise NoiseError("the density is not positive everywhere, so a device makes no noise")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise NoiseError(f"band {low:.4g} Hz to {high:.4g} Hz lies outside the spectrum, "
                         f"{frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz")
    grid = np.linspace(math.log(low), math.log(high), 4001)
    psd = np.exp(np.interp(grid, np.log(frequency), 2 * np.log(density)))
    return float(trapezoid(psd * np.exp(grid), grid))


def mean_density_squared(frequency, density, low, high):
    """The average power density over a band, unit squared per Hz."""
    return band_power(frequency, density, low, high) / (high - low)


def edge_jitter_s(psd, current, delay):
    """rms time error of one edge: noise current of one-sided density psd (A^2/Hz) over the delay."""
    if current <= 0 or delay <= 0 or psd < 0:
        raise NoiseError(f"an edge needs a positive current and delay, not {current} A and {delay} s")
    return math.sqrt(psd * delay / 2) / current


def loop_jitter_s(loop, rise, fall, up, down):
    """rms time error of one ring over one loop.

    Every stage rises and falls once a loop, so the loop splits into rising
    and falling time in the ratio of one stage's delays. up and down are
    (psd, current) of the pull-up path and the pull-down.
    """
    if rise <= 0 or fall <= 0 or loop <= 0:
        raise NoiseError(f"delays must be positive: loop {loop}, rise {rise}, fall {fall}")
    rising = loop * rise / (rise + fall)
    return math.hypot(edge_jitter_s(up[0], up[1], rising), edge_jitter_s(down[0], down[1], loop - rising))


def edge_psd(spectrum, gm, loop, delay, thermal, what):
    """Mean current noise density of an edge (A^2/Hz) from 1/(2 loop) to 1/(2 delay).

    thermal is 4kT. The edge's noise is its starve transistor's, which the
    switch in series passes on as a cascode would. A channel noise factor of
    1/2 lies below any transistor's, so a density under that floor of the
    starve's gm means .noise left the device silent.
    """
    psd = mean_density_squared(*spectrum, 1 / (2 * loop), 1 / (2 * delay))
    floor = thermal / 2 * gm
    if not psd >= floor:
        raise NoiseError(f"the {what} makes too little noise in .noise: {psd:.3g} A^2/Hz against {floor:.3g} "
                         f"from its starve transistor's gm")
    return psd


def input_referred_mv(jitter, lead_per_mv):
    """A time error referred to the input through the lead that one millivolt gives."""
    if not lead_per_mv > 0:
        raise NoiseError(f"the lead per millivolt must be positive, not {lead_per_mv}")
    return jitter / lead_per_mv


def combined(*parts):
    return math.sqrt(sum(part * part for part in parts))


# ngspice output

def read_spectrum(path):
    """Frequencies and densities from an ngspice wrdata file of one vector."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"no spectrum {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 2:
            raise ngspice.SimulationError(f"{path}:{number}: not a frequency and a density: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise ngspice.SimulationError(f"{path}: {len(rows)} points, too few for a spectrum")
    frequency, density = np.array(rows).T
    return frequency, density


def edge_times(found, prefix, count):
    """Times of the first count edges measured as PREFIX_1 to PREFIX_count."""
    names = [f"{prefix}_{k}" for k in range(1, count + 1)]
    missing = [name for name in names if name not in found]
    if missing:
        raise ngspice.SimulationError(f"no edge time {', '.join(missing)}")
    times = np.array([found[name] for name in names])
    if np.any(np.diff(times) <= 0):
        raise ngspice.SimulationError(f"edges {prefix} do not follow each other: {times}")
    return times


def lead_per_loop(plus, minus, test_mv):
    """Loop time and the lead of ring P over ring N gained per loop and per millivolt.

    plus and minus hold the edge times of the taps (pt, nt) at +test_mv and
    -test_mv. The first edge, which carries the start-up, is left out, and a
    straight line through the others gives both figures. The two signs cancel
    any lead that does not come from the input.
    """
    def slope(times):
        loops = np.arange(times.size)
        return float(np.polyfit(loops, times, 1)[0])

    steady = {name: {tap: times[1:] for tap, times in edges.items()} for name, edges in
              (("plus", plus), ("minus", minus))}
    if any(times.size < 3 for edges in steady.values() for times in edges.values()):
        raise NoiseError("three or more steady loops are needed")
    loop = float(np.mean([slope(times) for edges in steady.values() for times in edges.values()]))
    gain = {name: slope(edges["nt"] - edges["pt"]) for name, edges in steady.items()}
    lead = (gain["plus"] - gain["minus"]) / (2 * test_mv)
    if not lead > 0:
        raise NoiseError(f"ring P does not gain on ring N with a positive input: {lead:.4g} s/mV a loop")
    return loop, lead


# the core's devices

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: str

    def line(self, name, drain, gate, source, bulk):
        return f"{name} {drain} {gate} {source} {bulk} {self.model} {self.parameters}"

    def path(self, instance):
        """The ngspice name of the transistor inside the model's wrapper, for the instance given."""
        return f"n.{instance}.n{self.model}"


@dataclass(frozen=True)
class Stage:
    starve: Device
    switch: Device
    pull_down: Device
    down_starve: Device

    @property
    def input(self):
        return self.switch.gate

    @property
    def output(self):
        return self.switch.drain

    @property
    def down_rail(self):
        return self.down_starve.gate


def core_devices(netlist):
    """The MOS devices of vco_core in the netlist that the run simulates, nodes in lower case."""
    block = re.search(r"(?ims)^\.subckt\s+vco_core\s.*?^\.ends", netlist)
    if not block:
        raise bench.BenchError("the netlist has no vco_core")
    lines = re.sub(r"\n\+", " ", block[0]).splitlines()
    ports = [port.lower() for port in lines[0].split()[2:]]
    if not {"vdd", "vss", "inp", "inn"} <= set(ports):
        raise bench.BenchError(f"vco_core has no VDD, VSS, INP or INN among its ports {ports}")
    devices = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and fields[5].lower() in (NMOS, PMOS):
            devices.append(Device(fields[0], *(field.lower() for field in fields[1:6]), " ".join(fields[6:])))
    return oriented(devices)


def oriented(devices):
    """Each transistor with its source on the side nearer its rail.

    An extraction writes drain and source in either order. Counting channels
    from VSS through NMOS devices, and from VDD through PMOS devices, the
    source is the terminal fewer channels away; a tie keeps the order written.
    """
    distance = {}
    for model, rail in ((NMOS, "vss"), (PMOS, "vdd")):
        steps = {rail: 0}
        frontier = [rail]
        while frontier:
            reached = []
            for node in frontier:
                for device in devices:
                    if device.model != model or node not in (device.drain, device.source):
                        continue
                    other = device.source if device.drain == node else device.drain
                    if other not in steps:
                        steps[other] = steps[node] + 1
                        reached.append(other)
            frontier = reached
        distance[model] = steps
    far = len(devices) + 1
    result = []
    for device in devices:
        steps = distance[device.model]
        if steps.get(device.drain, far) < steps.get(device.source, far):
            device = replace(device, drain=device.source, source=device.drain)
        result.append(device)
    return result


def pair_devices(devices):
    """The input transistors on INP and on INN, each side as one or more fingers on one drain."""
    pair = []
    for side in ("inp", "inn"):
        found = [device for device in devices if device.model == NMOS and device.gate == side]
        if not found:
            raise bench.BenchError(f"no input transistor on {side.upper()}")
        if len({(device.drain, device.source) for device in found}) != 1:
            raise bench.BenchError(f"the input fingers on {side.upper()} do not share a drain and a source")
        pair.append(found)
    return tuple(pair)


def alike(devices, what):
    """One of a ring's starve transistors stands for all, so they must match."""
    if len({device.parameters for device in devices}) != 1:
        raise bench.BenchError(f"the {what} differ: {[device.name for device in devices]}")


def ring_stage(devices, rail):
    """A stage of the ring starved from rail: the pull-up starve transistor and
    switch, and the pull-down switch above its own starve transistor to VSS.

    The mirror copy on rail also has its source at VDD, but no switch hangs
    from its drain, so it is not taken for a starve transistor.
    """
    def pmos_switches(node):
        return [device for device in devices if device.model == PMOS and device.source == node]

    starves = [device for device in devices if device.model == PMOS and device.gate == rail
               and device.source == "vdd" and pmos_switches(device.drain)]
    if not starves:
        raise bench.BenchError(f"no starve transistor on {rail}")
    alike(starves, f"starve transistors on {rail}")
    for starve in starves:
        for switch in pmos_switches(starve.drain):
            for pull_down in devices:
                if pull_down.model != NMOS or pull_down.drain != switch.drain or pull_down.gate != switch.gate:
                    continue
                below = [device for device in devices if device.model == NMOS and device.drain == pull_down.source
                         and device.source == "vss"]
                if len(below) != 1:
                    continue
                down_rail = below[0].gate
                alike([device for device in devices if device.model == NMOS and device.gate == down_rail
                       and device.source == "vss" and device.drain != down_rail],
                      f"pull-down starve transistors on {down_rail}")
                return Stage(starve, switch, pull_down, below[0])
    raise bench.BenchError(f"no ring stage on {rail} with a pull-down through a starve transistor to VSS")


# decks

def template_body(path, folder, params=None):
    """A committed deck without its title line and .end, with the given params."""
    body = re.sub(r"(?m)^\.end\s*$", "", bench.inlined(path, folder).split("\n", 1)[1])
    for name, value in (params or {}).items():
        body = bench.substitute(body, rf"^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", f"param {name}")
    return body.rstrip()


def pair_noise(run, folder, pair, stages):
    """Input-referred density of the pair with its loads, tail and bias, and its
    operating point, with the bias of each ring's pull-down starve transistors.
    """
    inp, inn = pair

    def gm(fingers):
        return " + ".join(f"@{finger.path('xcore.' + finger.name.lower())}[gm]" for finger in fingers)

    body = "\n".join([
        template_body(PAIR, folder),
        ".control",
        "op",
        f"let dp_op_v = v(xcore.{inp[0].drain})",
        f"let dn_op_v = v(xcore.{inn[0].drain})",
        f"let mp_op_v = v(xcore.{stages['p'].down_rail})",
        f"let mn_op_v = v(xcore.{stages['n'].down_rail})",
        f"let inp_gm = {gm(inp)}",
        f"let inn_gm = {gm(inn)}",
        "print dp_op_v dn_op_v mp_op_v mn_op_v inp_gm inn_gm",
        f"noise v(xcore.{inp[0].drain},xcore.{inn[0].drain}) vdiff dec 20 {LOW_HZ:g} {HIGH_HZ:g}",
        "setplot noise1",
        "wrdata pair_input.txt inoise_spectrum",
        ".endc"])
    text = bench.assemble(run, "echelon-eye comparator noise, input pair", body)
    found = ngspice.run(text, folder, "pair", wanted=["dp_op_v", "dn_op_v", "mp_op_v", "mn_op_v", "inp_gm", "inn_gm"])
    return found, read_spectrum(Path(folder) / "pair_input.txt")


def edge_deck(name, stage, up_gate_v, down_gate_v, switch_v):
    """The body of a deck that biases a stage's pull-up path and pull-down at the
    switching point, each switch fully on and each starve transistor at its own bias.
    """
    return "\n".join([
        "vsupply vdd 0 {vdd}",
        f"vup_gate up_gate 0 dc {up_gate_v:.6g} ac 1",
        f"vdown_gate down_gate 0 dc {down_gate_v:.6g} ac 1",
        "* pull-up path",
        stage.starve.line("xup_starve", "up_middle", "up_gate", "vdd", "vdd"),
        stage.switch.line("xup_switch", "up_out", "0", "up_middle", "vdd"),
        f"vup up_out 0 {switch_v:.6g}",
        "* pull-down",
        stage.pull_down.line("xdown_switch", "down_out", "vdd", "down_middle", "0"),
        stage.down_starve.line("xdown_starve", "down_middle", "down_gate", "0", "0"),
        f"vdown down_out 0 {switch_v:.6g}",
        "* noiseless readings of the two currents",
        "hup up_noise 0 vup 1",
        "hdown down_noise 0 vdown 1",
        ".control",
        "op",
        "let up_current = i(vup)",
        "let down_current = -i(vdown)",
        f"let up_gm = @{stage.starve.path('xup_starve')}[gm]",
        f"let down_gm = @{stage.down_starve.path('xdown_starve')}[gm]",
        "print up_current down_current up_gm down_gm",
        f"noise v(up_noise) vup_gate dec 20 {LOW_HZ:g} {HIGH_HZ:g}",
        "setplot noise1",
        f"wrdata {name}_up.txt onoise_spectrum",
        f"noise v(down_noise) vdown_gate dec 20 {LOW_HZ:g} {HIGH_HZ:g}",
        "setplot noise3",
        f"wrdata {name}_down.txt onoise_spectrum",
        ".endc"])


def edge_noise(run, folder, name, stage, up_gate_v, down_gate_v, switch_v):
    """Current, starve gm and noise spectrum of a stage's pull-up path and pull-down."""
    text = bench.assemble(run, f"echelon-eye comparator noise, ring {name} edges",
                          edge_deck(name, stage, up_gate_v, down_gate_v, switch_v))
    found = ngspice.run(text, folder, f"edges_{name}", wanted=["up_current", "down_current", "up_gm", "down_gm"])
    return found, read_spectrum(Path(folder) / f"{name}_up.txt"), read_spectrum(Path(folder) / f"{name}_down.txt")


def stage_measures(dut, ring, stage, switch_v, after):
    """Rising and falling delay of one stage, in the loop after the edge named after."""
    node = f"v({dut}.xcore.{{}})"
    first = f"{ring}_input_fall"
    return [f"meas tran {first} when {node.format(stage.input)}={switch_v:.6g} fall=1 td=$&{after}",
            f"meas tran {ring}_output_rise when {node.format(stage.output)}={switch_v:.6g} rise=1 td=$&{first}",
            f"meas tran {ring}_input_rise when {node.format(stage.input)}={switch_v:.6g} rise=1 td=$&{ring}_output_rise",
            f"meas tran {ring}_output_fall when {node.format(stage.output)}={switch_v:.6g} fall=1 td=$&{ring}_input_rise"]


def ring_transient(run, folder, stages, rails, switch_v):
    """Tap edges of both comparators, one stage's delays in each ring, and ring P's running starve biases."""
    count = NMAX + 2
    edges = [f"meas tran {dut}_{tap}_{k} when v(x{dut}.{tap})={switch_v:.6g} rise={k} td={ENABLE_NS}n"
             for dut in ("plus", "minus") for tap in ("pt", "nt") for k in range(1, count + 1)]
    delays = stage_measures("xplus", "p", stages["p"], switch_v, "plus_pt_3") + \
        stage_measures("xplus", "n", stages["n"], switch_v, "plus_nt_3")
    saved = [f"v(x{dut}.{tap})" for dut in ("plus", "minus") for tap in ("pt", "nt")] + \
        [f"v(xplus.xcore.{node})" for stage in stages.values() for node in (stage.input, stage.output)] + \
        [f"v(xplus.xcore.{rail})" for rail in (*rails, stages["p"].down_rail)]
    body = "\n".join([
        template_body(RINGS, folder, {"vtest": f"{TEST_INPUT_MV}m"}),
        ".save " + " ".join(saved),
        f".tran 10p {STOP_NS}n",
        ".control",
        "run",
        *edges,
        *delays,
        f"meas tran dp_running_v avg v(xplus.xcore.{rails[0]}) from=$&plus_pt_3 to=$&plus_pt_{count}",
        f"meas tran mp_running_v avg v(xplus.xcore.{stages['p'].down_rail}) from=$&plus_pt_3 to=$&plus_pt_{count}",
        ".endc"])
    text = bench.assemble(run, "echelon-eye comparator noise, ring lead", body)
    found = ngspice.run(text, folder, "rings", minutes=30)
    times = {dut: {tap: edge_times(found, f"{dut}_{tap}", count) for tap in ("pt", "nt")} for dut in ("plus", "minus")}
    delays = {}
    for ring in ("p", "n"):
        names = [f"{ring}_{name}" for name in ("input_fall", "output_rise", "input_rise", "output_fall")]
        missing = [name for name in names if name not in found]
        if missing:
            raise ngspice.SimulationError(f"no stage delay {', '.join(missing)}")
        fall_in, rise_out, rise_in, fall_out = (found[name] for name in names)
        delays[ring] = (rise_out - fall_in, fall_out - rise_in)
    running = {}
    for name in ("dp_running_v", "mp_running_v"):
        if name not in found:
            raise ngspice.SimulationError(f"no running starve bias {name}")
        running[name] = found[name]
    return times, delays, running


def core_stages(netlist):
    """The input pair, its two drain rails and one stage of each ring, from the core's netlist."""
    devices = core_devices(netlist)
    pair = pair_devices(devices)
    rails = (pair[0][0].drain, pair[1][0].drain)
    return pair, rails, {"p": ring_stage(devices, rails[0]), "n": ring_stage(devices, rails[1])}


def loop_estimate(run, folder, pair, stages, delays, loop, lead, switch_v):
    """The pair's noise and each ring's jitter over one loop and over NMAX loops, referred to the input.

    loop and lead are in s and s/mV, delays the rise and fall delay of each
    ring's stage in s. A device that makes less noise in .noise than its gm
    allows raises, since .noise would then read low.
    """
    thermal = 4 * BOLTZMANN * (float(run["SIGNOFF_TEMP"]) + 273.15)

    # the pair over one loop and over NMAX loops
    found, (frequency, density) = pair_noise(run, folder, pair, stages)
    one_loop_hz = 1 / (2 * loop)
    # a channel noise factor of 1/2 lies below any transistor's, so a density
    # under that floor means the devices are silent in .noise
    floor = thermal / 2 * (1 / found["inp_gm"] + 1 / found["inn_gm"])
    white = float(np.interp(math.log(one_loop_hz), np.log(frequency), density)) ** 2
    if not white >= floor:
        raise NoiseError(f"the input pair makes too little noise in .noise: {math.sqrt(white) * 1e9:.3g} nV/rtHz "
                         f"at {one_loop_hz:.3g} Hz, below the {math.sqrt(floor) * 1e9:.3g} nV/rtHz of its gm")
    pair_one = math.sqrt(band_power(frequency, density, LOW_HZ, one_loop_hz)) * 1e3
    pair_nmax = math.sqrt(band_power(frequency, density, LOW_HZ, one_loop_hz / NMAX)) * 1e3

    # each ring's jitter over a loop
    ring_jitter = {}
    for ring, up_gate_v, down_gate_v in (("p", found["dp_op_v"], found["mp_op_v"]),
                                         ("n", found["dn_op_v"], found["mn_op_v"])):
        edge, up, down = edge_noise(run, folder, ring, stages[ring], up_gate_v, down_gate_v, switch_v)
        rise, fall = delays[ring]
        up_psd = edge_psd(up, edge["up_gm"], loop, rise, thermal, f"pull-up of ring {ring.upper()}")
        down_psd = edge_psd(down, edge["down_gm"], loop, fall, thermal, f"pull-down of ring {ring.upper()}")
        ring_jitter[ring] = loop_jitter_s(loop, rise, fall, (up_psd, edge["up_current"]),
                                          (down_psd, edge["down_current"]))

    jitter_one = input_referred_mv(combined(*ring_jitter.values()), lead)
    jitter_nmax = jitter_one / math.sqrt(NMAX)
    return {"found": found, "pair_density_nv": math.sqrt(white) * 1e9, "ring_jitter": ring_jitter,
            "pair_one_loop_mv": pair_one, "pair_nmax_mv": pair_nmax,
            "jitter_one_loop_mv": jitter_one, "jitter_nmax_mv": jitter_nmax,
            "one_loop_mv": combined(pair_one, jitter_one), "nmax_mv": combined(pair_nmax, jitter_nmax)}


def main():
    run = bench.environment()
    folder = Path(run["SIGNOFF_DIR"])
    vdd = float(run["SIGNOFF_VDD"])
    switch_v = vdd / 2
    pair, rails, stages = core_stages(Path(run["SIGNOFF_NETLIST"]).read_text())

    # loop time, lead and stage delays from the transient
    times, delays, running = ring_transient(run, folder, stages, rails, switch_v)
    loop, lead = lead_per_loop(times["plus"], times["minus"], TEST_INPUT_MV)
    print(f"loop_ns = {loop * 1e9:.4f}")
    print(f"lead_ns_per_mv = {lead * 1e9:.5f}")
    first = (times["plus"]["nt"][0] - times["plus"]["pt"][0]) - (times["minus"]["nt"][0] - times["minus"]["pt"][0])
    print(f"first_lead_ns_per_mv = {first / (2 * TEST_INPUT_MV) * 1e9:.5f}")

    estimate = loop_estimate(run, folder, pair, stages, delays, loop, lead, switch_v)
    for name in ("dp_op_v", "dn_op_v", "mp_op_v", "mn_op_v"):
        print(f"{name} = {estimate['found'][name]:.4f}")
    for name, value in running.items():
        print(f"{name} = {value:.4f}")
    print(f"pair_density_nv = {estimate['pair_density_nv']:.3f}")
    for ring, jitter in estimate["ring_jitter"].items():
        rise, fall = delays[ring]
        print(f"ring_{ring}_rise_ns = {rise * 1e9:.4f}")
        print(f"ring_{ring}_fall_ns = {fall * 1e9:.4f}")
        print(f"ring_{ring}_jitter_ps = {jitter * 1e12:.4f}")
    for name in ("pair_one_loop_mv", "pair_nmax_mv", "jitter_one_loop_mv", "jitter_nmax_mv", "one_loop_mv",
                 "nmax_mv"):
        print(f"{name} = {estimate[name]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, ngspice.SimulationError, NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)

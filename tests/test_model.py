import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from echelon import model, trim

CASES = Path(__file__).parent / "cases" / "model"
NOMINAL = model.bench.ROOT / "rtl" / "model" / "nominal.params"
LSB_V = 1.6 / 1024



@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is needed to run the model")
    return model.compile_model(tmp_path_factory.mktemp("model"))


# parameter file

def test_params_round_trip(tmp_path):
    path = tmp_path / "a.params"
    model.write_params(path, {"seed": 3, "c_top_ff": 215.125, "offset_mv": -8.5}, "a test\nof two lines")
    text = path.read_text()
    assert text.startswith("# a test\n# of two lines\n")
    assert model.read_params(path) == {"seed": 3.0, "c_top_ff": 215.125, "offset_mv": -8.5}


@pytest.mark.parametrize("values", [{"c_top_ff": math.nan}, {"Bad-Name": 1.0}, {"loop_ns": math.inf}])
def test_params_writer_refuses(tmp_path, values):
    with pytest.raises(model.ModelError):
        model.write_params(tmp_path / "a.params", values, "refused")


def test_params_reader_names_the_line(tmp_path):
    with pytest.raises(model.ModelError, match=r"garbled.params:3: 'two_hundred' is not a number"):
        model.read_params(CASES / "garbled.params")
    path = tmp_path / "short.params"
    path.write_text("seed 1\nc_top_ff\n")
    with pytest.raises(model.ModelError, match=r"short.params:2: not a name and a number"):
        model.read_params(path)
    with pytest.raises(model.ModelError, match="no parameter file"):
        model.read_params(tmp_path / "missing.params")
    (tmp_path / "empty.params").write_text("# nothing\n")
    with pytest.raises(model.ModelError, match="no parameters"):
        model.read_params(tmp_path / "empty.params")


def test_nominal_params_are_nominal():
    values = model.read_params(NOMINAL)
    assert "nominal" in NOMINAL.read_text().splitlines()[0]
    assert values["unit_sigma"] == 0 and values["offset_mv"] == 0 and values["first_offset_mv"] == 0


def test_unit_sigma_at_kit_matching():
    # 1 % at 1 um2, and a unit of 1.35 um by 1.35 um
    assert model.unit_sigma() == pytest.approx(0.01 / 1.35, rel=1e-9)


# waveform measurements

def square(times, edges, high_ns, rise_ns=0.05):
    """A 0 to 1 wave rising at each edge and falling high_ns later, with linear ramps."""
    values = np.zeros_like(times)
    for edge in edges:
        values = np.maximum(values, np.clip((times - edge) / rise_ns, 0, 1) * np.clip((edge + high_ns - times) / rise_ns, 0, 1))
    return values


def test_crossings_known_edges():
    times = np.linspace(0, 20, 20001)
    values = square(times, [3.0, 11.0], 4.0)
    assert np.allclose(model.crossings(times, values, 0.5), [3.025, 11.025], atol=1e-6)
    assert np.allclose(model.crossings(times, values, 0.5, rising=False), [6.975, 14.975], atol=1e-6)


def free_waves(first_lead, gain, period=3.0, count=12):
    times = np.linspace(0, 60, 120001)
    pt = 10 + period * np.arange(count)
    nt = pt + first_lead + gain * np.arange(count)
    return {"time": times * 1e-9, "v(pt)": square(times, pt, period / 2), "v(nt)": square(times, nt, period / 2),
            "v(loop)": square(times, np.maximum(pt, nt) + 0.1, 0.5), "v(done)": square(times, [pt[0] + 0.4], 40)}


@pytest.mark.parametrize("sign", [1, -1])
def test_free_rings_lead_and_gain(sign):
    found = model.free_rings(free_waves(sign * 0.5, sign * 0.02), 0.5)
    # the first edge that can decide is the second rising one, a loop's gain on
    assert found["first"] == pytest.approx(sign * 0.52, abs=1e-6)
    assert found["gain"] == pytest.approx(sign * 0.02, abs=1e-6)
    # ring N's loop is longer by the gain, and the period is the mean of both rings
    assert found["period"] == pytest.approx(3.0 + sign * 0.01, abs=1e-6)


def test_free_rings_gain_over_the_first_loops():
    # a lead that gains 0.03 ns in each of the first four loops and 0.02 ns after
    waves = free_waves(0.5, 0.0)
    times = waves["time"] * 1e9
    pt = 10 + 3.0 * np.arange(12)
    lead = 0.5 + np.concatenate([[0], np.cumsum([0.03] * 4 + [0.02] * 7)])
    waves["v(nt)"] = square(times, pt + lead, 1.5)
    assert model.free_rings(waves, 0.5)["gain"] == pytest.approx((0.03 * 4 + 0.02 * 4) / 8, abs=1e-6)


def test_free_rings_too_few_edges():
    with pytest.raises(model.ModelError, match="fewer than"):
        model.free_rings(free_waves(0.5, 0.02, count=8), 0.5)


def test_linear_fit_offset_sign():
    # lead = 0.02 ns/mV x (vin + 3 mV), seen at +-2 mV
    slope, offset = model.linear_fit(0.02 * 5, 0.02 * 1, 2.0, "a loop")
    assert slope == pytest.approx(0.02) and offset == pytest.approx(3.0)
    slope, offset = model.linear_fit(0.02 * -1, 0.02 * -5, 2.0, "a loop")
    assert slope == pytest.approx(0.02) and offset == pytest.approx(-3.0)
    with pytest.raises(model.ModelError, match="does not gain"):
        model.linear_fit(0.02, 0.1, 2.0, "a loop")


def test_read_waves_garbled(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(pt)\n 0 1\n 1 x\n")
    with pytest.raises(model.ngspice.SimulationError, match="not all numbers"):
        model.read_waves(path)
    with pytest.raises(model.ngspice.SimulationError, match="no waveform"):
        model.read_waves(tmp_path / "none.txt")


def test_ramp_spans_the_range():
    levels = model.ramp_levels()
    assert len(levels) == (1024 + 8) * 16
    assert levels[0] < -0.8 - 3 * LSB_V and levels[-1] > 0.8 + 3 * LSB_V
    assert np.allclose(np.diff(levels), LSB_V / 16)


# the model in Icarus

CENTRES = [4, 150, 300, 450, 575, 700, 870, 1019]


def test_model_converts_levels(compiled, tmp_path):
    levels = [(code + 0.5 - 512) * LSB_V for code in CENTRES]
    codes, loops, late = model.simulate(NOMINAL, tmp_path, "levels", 32, False, compiled, levels_v=levels)
    assert np.all(np.abs(codes - np.array(CENTRES)) <= 1), codes
    assert not late.any()
    assert np.all(loops <= 80)


def run_model(compiled, params, folder):
    """The compiled model on one level, by hand, so that only the model reads the parameter file."""
    (folder / "one.levels").write_text("0.0\n")
    arguments = [f"+out={folder / 'one.codes'}", "+trim=32", "+search=0", "+vcm=0.6", f"+levels={folder / 'one.levels'}"]
    if params is not None:
        arguments.insert(0, f"+params={params}")
    done = subprocess.run(["vvp", "-n", str(compiled), *arguments], capture_output=True, text=True, cwd=folder)
    return done.returncode, done.stdout + done.stderr


def test_model_stops_on_a_bad_file(compiled, tmp_path):
    missing = dict(model.read_params(NOMINAL))
    del missing["dead_zone_ns"]
    model.write_params(tmp_path / "missing.params", missing, "dead zone left out")
    (tmp_path / "twice.params").write_text(NOMINAL.read_text() + "loop_ns 3.1\n")
    for params, message in ((tmp_path / "twice.params", r"twice.params:\d+: loop_ns given twice"),
                            (CASES / "garbled.params", "garbled.params:3: not a name and a number"),
                            (CASES / "unknown.params", "unknown parameter c_top_fF"),
                            (tmp_path / "missing.params", "no dead_zone_ns in the parameter file"),
                            (tmp_path / "none.params", "cannot open the parameter file"),
                            (None, "no parameter file; give \\+params=FILE")):
        status, log = run_model(compiled, params, tmp_path)
        assert status != 0
        assert re.search(message, log), log
    assert not (tmp_path / "one.codes").exists() or "0 " not in (tmp_path / "one.codes").read_text()


def test_simulate_refuses_a_garbled_file(compiled, tmp_path):
    with pytest.raises(model.ModelError, match="garbled.params:3"):
        model.simulate(CASES / "garbled.params", tmp_path, "bad", 32, False, compiled, levels_v=[0.0])


def expected_code(values, offset_mv):
    """Lowest code whose shift with TRIM_SEARCH, at the top plates, makes the comparator input positive."""
    bits = sum(values[f"c_bit{k}_ff"] for k in range(10)) + values["c_dummy_ff"]
    gain = bits / (bits + values["c_top_ff"])
    for code in range(64):
        if offset_mv + gain * (code - 31.5 + 0.5) * values["trim_step_mv"] > 0:
            return code
    raise AssertionError("no code")


@pytest.mark.parametrize("offset_mv", [-10.3, 7.1])
def test_model_trim_search_finds_the_offset(compiled, tmp_path, offset_mv):
    values = dict(model.read_params(NOMINAL))
    values["offset_mv"] = values["first_offset_mv"] = offset_mv
    params = tmp_path / "offset.params"
    model.write_params(params, values, "nominal with a known offset")
    result, votes = model.trim_search(params, tmp_path, compiled)
    assert result.code == expected_code(values, offset_mv)
    assert votes % 2 == 1


def test_model_trim_search_out_of_range(compiled, tmp_path):
    values = dict(model.read_params(NOMINAL))
    values["offset_mv"] = values["first_offset_mv"] = 60.0
    params = tmp_path / "far.params"
    model.write_params(params, values, "nominal with an offset beyond the trim")
    with pytest.raises(trim.TrimOutOfRange):
        model.trim_search(params, tmp_path, compiled)


def test_nominal_params_zero_the_draws(tmp_path):
    source = tmp_path / "run.params"
    model.write_params(source, {"seed": 4, "unit_sigma": 0.0074, "offset_mv": -8.4, "first_offset_mv": 3.0,
                                "noise_mv": 0.52, "loop_ns": 3.06}, "a run")
    target = tmp_path / "nominal.params"
    model.nominal_params(source, target, "a test run")
    assert model.read_params(target) == {"seed": 4, "unit_sigma": 0, "offset_mv": 0, "first_offset_mv": 0,
                                         "noise_mv": 0, "loop_ns": 3.06}
    assert target.read_text().startswith("# nominal parameters, no mismatch: a test run")


def test_gate_delays_from_the_later_tap():
    edges = {"pt": np.array([10.0, 13.0, 16.0]), "nt": np.array([10.4, 13.5, 16.6]), "loop": np.array([10.5, 13.6, 16.7])}
    assert np.allclose(model.gate_delays(edges), [0.1, 0.1, 0.1])
    edges["pt"], edges["nt"] = edges["nt"], edges["pt"]
    assert np.allclose(model.gate_delays(edges), [0.1, 0.1, 0.1])


def test_convert_levels_takes_the_folder_params(tmp_path):
    shutil.copy(NOMINAL, tmp_path / model.PARAMS_NAME)
    levels = [(code + 0.5 - 512) * LSB_V for code in CENTRES[:3]]
    codes = model.convert_levels({}, tmp_path, 32, levels)
    assert all(abs(code - expected) <= 1 for code, expected in zip(codes, CENTRES))
    assert (tmp_path / "model_levels.codes").is_file()


def test_dead_zone_threshold_each_side():
    fired = {0.02: False, 0.04: False, 0.06: True, 0.08: True, -0.02: False, -0.04: True, -0.06: True, -0.08: True}
    assert model.dead_zone_threshold(fired, 1) == pytest.approx(0.05)
    assert model.dead_zone_threshold(fired, -1) == pytest.approx(0.03)
    with pytest.raises(model.ModelError, match="not at larger ones"):
        model.dead_zone_threshold(fired | {0.08: True, 0.10: True, 0.12: True, 0.14: False}, 1)
    with pytest.raises(model.ModelError, match="not at larger ones"):
        model.dead_zone_threshold(fired | {-0.10: True, -0.12: False}, -1)


def test_dead_zone_threshold_across_a_metastable_band():
    # ring P fires at 0.06 ns, not at 0.08 and again from 0.10; ring N the other way round
    fired = {0.04: False, 0.06: True, 0.08: False, 0.10: True, 0.12: True,
             -0.04: False, -0.06: False, -0.08: True, -0.10: False, -0.12: True}
    assert model.dead_zone_threshold(fired, 1) == pytest.approx(0.07)
    assert model.dead_zone_threshold(fired, -1) == pytest.approx(0.09)
    with pytest.raises(model.ModelError, match="no dead-zone edge"):
        model.dead_zone_threshold({0.02: True, 0.04: True}, 1)


def test_edge_pair_lags_the_right_ring():
    lines = model.edge_pair([0.1, -0.2], 1.2)
    pr4, nr4 = lines
    assert pr4.startswith("vpr4 pr4 0 pwl(") and nr4.startswith("vnr4 nr4 0 pwl(")
    # trial 0: N late by 0.1 ns; trial 1: P late by 0.2 ns
    assert "5.0000n 0" in pr4 and "5.1000n 0" in nr4
    assert "17.2000n 0" in pr4 and "17.0000n 0" in nr4
    # both taps get an arming pulse before the edge pair, ring N's a little later
    assert "2.0000n 0" in pr4 and "3.0000n 1.2" in pr4 and "2.3000n 0" in nr4
    assert pr4.index("2.0000n 0") < pr4.index("5.0000n 0")


def test_simulate_needs_levels_or_a_sine(compiled, tmp_path):
    with pytest.raises(model.ModelError, match="no levels"):
        model.simulate(NOMINAL, tmp_path, "none", 32, False, compiled)


def test_stage_delays_rise_and_fall():
    # input falls at 10 ns and rises at 11.5 ns; output rises 0.3 ns and falls 0.2 ns after
    times = np.linspace(0, 20, 20001)
    stage_in = 1 - square(times, [10.0 - 0.025], 1.5)
    stage_out = square(times, [10.3 - 0.025], 1.4)
    waves = {"time": times * 1e-9, "in": stage_in, "out": stage_out}
    delays = model.stage_delays(waves, {"p": ("in", "out")}, 0.5, 5.0)
    assert delays["p"][0] == pytest.approx(0.3e-9, abs=1e-13)
    assert delays["p"][1] == pytest.approx(0.2e-9, abs=1e-13)
    with pytest.raises(model.ModelError, match="no full stage cycle"):
        model.stage_delays(waves, {"p": ("in", "out")}, 0.5, 12.0)


SAMPLER_BENCH = """`timescale 1ns / 1ps
module sampler_bench;
  real  vin = 0.0;
  logic toprst = 1'b1;
  real  held;
  real  level;
  int   levels;
  sampler_model #(.SIDE("p")) dut (.vin(vin), .toprst(toprst), .held(held));
  initial begin
    levels = $fopen("levels.txt", "r");
    #1;
    while ($fscanf(levels, "%f", level) == 1) begin
      $display("tau %.17g %.17g", level, dut.tau_at(level));
    end
    $finish;
  end
endmodule
"""


def test_sampler_table_lookup_in_any_order(tmp_path):
    # the lookup starts from the last segment, so levels come up, down and past both ends
    table = [(0.2, 3.1), (0.45, 3.4), (0.6, 3.9), (0.8, 3.5), (1.0, 3.3)]
    lines = [f"tau_points {len(table)}"]
    for k, (level, tau) in enumerate(table):
        lines += [f"tau_level{k}_v {level}", f"tau_p{k}_ns {tau}", f"tau_n{k}_ns {tau}"]
    (tmp_path / "table.params").write_text("\n".join(lines) + "\n")
    levels = [0.5, 0.95, 0.21, 0.2, 0.1, 0.8, 0.79, 0.45, 1.0, 1.2, 0.6, 0.3, 0.61]
    (tmp_path / "levels.txt").write_text("".join(f"{level}\n" for level in levels))
    (tmp_path / "sampler_bench.sv").write_text(SAMPLER_BENCH)
    sources = [str(model.bench.ROOT / "rtl" / "model" / name) for name in ("model_params.sv", "sampler_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "sampler_bench", "-o", "bench.vvp", *sources, "sampler_bench.sv"],
                   cwd=tmp_path, check=True)
    done = subprocess.run(["vvp", "-n", "bench.vvp", f"+params={tmp_path / 'table.params'}"], cwd=tmp_path,
                          capture_output=True, text=True, check=True)
    found = [tuple(map(float, line.split()[1:])) for line in done.stdout.splitlines() if line.startswith("tau ")]
    assert [level for level, _ in found] == levels

    # the table's own linear search and interpolation, in the same order of operations
    def expected(level):
        if level <= table[0][0]:
            return table[0][1]
        for (low_v, low_tau), (high_v, high_tau) in zip(table, table[1:]):
            if level <= high_v:
                return low_tau + (high_tau - low_tau) * (level - low_v) / (high_v - low_v)
        return table[-1][1]

    assert [tau for _, tau in found] == [expected(level) for level in levels]

import math

import pytest

from echelon import bench, convert, frontend, ngspice, offset

HEADER = """* run at ss, 1.08 V, -40 C
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.option seed=3
.temp -40
.param vdd=1.08
.param vrefp=1.0
"""

NETLIST = """.subckt other A B
XMINP d INP s VSS sg13_lv_nmos w=1u l=1u
.ends
.subckt vco_core VDD VSS VREFP INP INN RUN PT PTB NT NTB
XMTAIL1 tail nbias VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMINP dp INP tail VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XMINN dn INN tail VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XMLOADP dp dp VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends
"""


def test_production_header_keeps_process_seed_and_draws(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    run = {"SIGNOFF_HEADER": str(header), "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40"}
    tester = bench.production_run(run, tmp_path)
    text = open(tester["SIGNOFF_HEADER"]).read()
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp -40" not in text and "vdd=1.08" not in text
    assert "mos_ss_mismatch" in text and ".option seed=3" in text and ".param vrefp=1.0" in text
    assert tester["SIGNOFF_VDD"] == "1.2" and tester["SIGNOFF_TEMP"] == "27"
    assert run["SIGNOFF_VDD"] == "1.08"
    assert bench.has_mismatch(tester)


def test_production_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".temp -40\n", ""))
    with pytest.raises(bench.BenchError, match="temperature"):
        bench.production_run({"SIGNOFF_HEADER": str(header)}, tmp_path)


def test_input_pair_found_in_the_core_only():
    assert frontend.pair_devices(NETLIST) == ["n.xcmp.xcore.xminp.nsg13_lv_nmos", "n.xcmp.xcore.xminn.nsg13_lv_nmos"]
    with pytest.raises(bench.BenchError):
        frontend.pair_devices(NETLIST.replace("vco_core", "vco_other"))
    with pytest.raises(bench.BenchError):
        frontend.pair_devices(NETLIST.replace("XMINN dn INN", "XMINN dn INX"))


def test_draws_read_in_device_order_and_in_mv():
    devices = ["n.a.nsg13_lv_nmos", "n.b.nsg13_lv_nmos"]
    log = "@n.b.nsg13_lv_nmos[delvto] = 2.0e-03\nnoise\n@n.a.nsg13_lv_nmos[delvto] = -5e-04\n"
    assert frontend.read_draws(log, devices) == pytest.approx((-0.5, 2.0))
    with pytest.raises(ngspice.SimulationError):
        frontend.read_draws(log.split("noise")[0], devices)
    assert frontend.draws_control(devices).splitlines() == [
        ".control", "print @n.a.nsg13_lv_nmos[delvto]", "print @n.b.nsg13_lv_nmos[delvto]", ".endc"]


def test_different_draws_between_decks_fail(capsys):
    draws = frontend.Draws()
    draws.check((0.5, -1.0), "search")
    draws.check((0.5, -1.0), "check")
    assert "+0.5000 mV -1.0000 mV" in capsys.readouterr().out
    with pytest.raises(ngspice.SimulationError, match="differ"):
        draws.check((-1.0, 0.5), "check 2")
    frontend.Draws().check(None, "no mismatch")


def comparator(threshold_mv, calls=None):
    def decide(input_mv):
        if calls is not None:
            calls.append(input_mv)
        return input_mv > threshold_mv
    return decide


@pytest.mark.parametrize("threshold", [-1.55, -0.31, 0.0, 0.07, 0.58, 1.52])
def test_flip_point_within_a_tenth_of_a_millivolt(threshold):
    calls = []
    low, high = offset.flip_point(comparator(threshold, calls))
    assert low <= threshold < high
    assert high - low == pytest.approx(offset.RESOLUTION_MV)
    assert len(calls) == 6
    assert round(low / offset.RESOLUTION_MV, 6).is_integer()


@pytest.mark.parametrize("threshold", [-1.63, 1.72, -4.2, 3.3])
def test_flip_point_beyond_the_first_span(threshold):
    calls = []
    low, high = offset.flip_point(comparator(threshold, calls))
    assert low <= threshold < high and high - low == pytest.approx(offset.RESOLUTION_MV)
    assert max(abs(value) for value in calls) == offset.SPANS_MV[-1]
    assert round(low / offset.RESOLUTION_MV, 6).is_integer()


def test_flip_point_out_of_reach_stays_open():
    assert offset.flip_point(comparator(9.0)) == (8.0, math.inf)
    assert offset.flip_point(comparator(-9.0)) == (-math.inf, -8.0)


def test_falling_decisions_fail():
    with pytest.raises(ValueError, match="do not rise"):
        offset.flip_point(lambda value: value < 0)


def test_a_lockstep_stop_is_run_again_once_nudged(monkeypatch, capsys):
    calls = []

    def stops_first(run, folder, name, inputs_v, trim_code, trim_search, reltol=None):
        calls.append((name, list(inputs_v)))
        if len(calls) == 1:
            raise ngspice.SimulationError(f"{name}.sp: doAnalyses: TRAN:  Timestep too small; time = 2.3e-07")
        return [inputs_v[0] > 0], None

    monkeypatch.setattr(frontend, "decide_once", stops_first)
    assert frontend.decide({}, "folder", "after_8", [0.0], 29, False) == ([True], None)
    assert calls == [("after_8", [0.0]), ("after_8_nudged1", [frontend.NUDGES_V[0]])]
    assert "after_8 stopped" in capsys.readouterr().out


def test_a_stop_on_every_nudge_or_another_error_fails(monkeypatch):
    names = []

    def always(run, folder, name, inputs_v, trim_code, trim_search, reltol=None):
        names.append(name)
        raise ngspice.SimulationError("Timestep too small")

    monkeypatch.setattr(frontend, "decide_once", always)
    with pytest.raises(ngspice.SimulationError):
        frontend.decide({}, "folder", "after_1", [0.0], 29, False)
    assert names == ["after_1"] + [f"after_1_nudged{k}" for k in range(1, len(frontend.NUDGES_V) + 1)]

    def other(run, folder, name, inputs_v, trim_code, trim_search, reltol=None):
        raise ngspice.SimulationError("measure dec1 failed")

    monkeypatch.setattr(frontend, "decide_once", other)
    with pytest.raises(ngspice.SimulationError, match="measure"):
        frontend.decide({}, "folder", "after_1", [0.0], 29, False)


def test_run_params_reach_the_template_defaults():
    body = ".param trim_code=32 trim_search=0 level_scale=1\n.param duty=0.5\nvclk c 0 pulse(0 1 10n 200p 200p {duty*62.5n-0.2n} 62.5n)\n"
    environ = {"SIGNOFF_DUTY": "0.45", "SIGNOFF_VDD": "1.08", "SIGNOFF_TRIM_CODE": "7"}
    assert bench.run_params(body, environ) == {"duty": "0.45", "trim_code": "7"}
    assert bench.run_params(body, {}) == {}


def test_deck_takes_the_run_duty_and_keeps_explicit_params(tmp_path, monkeypatch):
    template = tmp_path / "rig.sp"
    template.write_text("title\n.param trim_code=32 trim_search=0\n.param duty=0.5\n.tran 1n 2u\n.end\n")
    run = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    monkeypatch.setenv("SIGNOFF_DUTY", "0.55")
    monkeypatch.setenv("SIGNOFF_TRIM_CODE", "3")
    text = bench.deck(template, tmp_path, run, "t", params={"trim_code": 40})
    assert ".param duty=0.55" in text and "trim_code=40 " in text and "duty=0.5\n" not in text


def test_static_levels_come_from_the_convert_deck(tmp_path):
    assert convert.level_codes() == [4, 150, 300, 450, 575, 700, 870, 1019]
    deck = tmp_path / "convert.sp"
    deck.write_text("title\n.param c1=4 c2=150 c3=300 c4=450 c5=575 c6=700 c7=870\n")
    with pytest.raises(bench.BenchError):
        convert.level_codes(deck)

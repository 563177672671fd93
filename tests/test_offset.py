import importlib.util
import shutil

import numpy as np
import pytest

from echelon import bench, frontend, model, ngspice, offset

CASES = bench.ROOT / "tests" / "cases" / "offset"
NMAX = frontend.NMAX
VDD = 1.2
RAMP_NS = 0.05


# synthetic rings: ring P's tap rises every period from the start, ring N's
# later by a lead that grows by gain x (input + offset) every loop

def edge_trains(input_mv, offset_mv, gain_ns_per_mv=0.08, period_ns=4.7, start_ns=10.0, loops=12, gate_ns=0.1):
    pt = start_ns + period_ns * np.arange(1, loops + 1)
    nt = pt + gain_ns_per_mv * (input_mv + offset_mv) * np.arange(1, loops + 1)
    loop = np.maximum(pt, nt) + gate_ns
    return {"pt": pt, "nt": nt, "loop": loop, "force": loop[NMAX - 1:NMAX] + 0.3}


def forced_lead_ns(input_mv, offset_mv, gain_ns_per_mv=0.08):
    return NMAX * gain_ns_per_mv * (input_mv + offset_mv)


def test_lead_at_loop_edge_nmax():
    for input_mv in (0.6, -0.6, 0.0):
        lead = frontend.forced_lead(edge_trains(input_mv, 0.23), 5.0, 100.0)
        assert lead == pytest.approx(forced_lead_ns(input_mv, 0.23))
    assert frontend.forced_lead(edge_trains(0.5, 0.0), 5.0, 100.0) == pytest.approx(NMAX * 0.04)


def points(inputs_mv, offset_mv):
    return [(value, frontend.forced_lead(edge_trains(value, offset_mv), 5.0, 100.0)) for value in inputs_mv]


def test_flip_point_of_a_known_offset():
    for offset_mv in (0.23, -0.41, 0.0):
        flip, inside = offset.zero_crossing(points([-0.5, 0.5], offset_mv))
        assert flip == pytest.approx(-offset_mv, abs=1e-9)
        assert inside


def test_flip_point_beyond_the_inputs_is_extrapolated_and_flagged():
    for offset_mv in (-0.9, 0.9):
        flip, inside = offset.zero_crossing(points([-0.5, 0.5], offset_mv))
        assert flip == pytest.approx(-offset_mv)
        assert not inside


def test_the_inputs_next_to_the_flip_are_taken():
    # a lead that is steeper near its zero, so that only the nearest pair gives the crossing
    found = [(-0.5, -0.3), (-0.1, -0.02), (0.1, 0.06), (0.5, 0.4)]
    flip, inside = offset.zero_crossing(found)
    assert flip == pytest.approx(-0.1 + 0.2 * 0.02 / 0.08)
    assert inside
    assert offset.zero_crossing(found[::-1]) == (flip, True)
    assert offset.zero_crossing([(0.8, 0.05), (0.5, 0.02), (0.6, 0.03)])[0] == pytest.approx(0.3)
    assert offset.zero_crossing([(-0.8, -0.05), (-0.5, -0.02), (-0.6, -0.03)])[0] == pytest.approx(-0.3)


def test_the_lead_of_ring_p_must_grow_with_the_input():
    found = points([-0.5, 0.5], 0.23)
    assert offset.zero_crossing(found[::-1])[0] == pytest.approx(-0.23)
    # the leads of the two cycles taken for each other's inputs
    with pytest.raises(ValueError, match="does not grow"):
        offset.zero_crossing([(found[0][0], found[1][1]), (found[1][0], found[0][1])])
    swapped = []
    for value in (-0.5, 0.5):
        trains = edge_trains(value, 0.23)
        trains["pt"], trains["nt"] = trains["nt"], trains["pt"]
        swapped.append((value, frontend.forced_lead(trains, 5.0, 100.0)))
    with pytest.raises(ValueError, match="does not grow"):
        offset.zero_crossing(swapped)
    with pytest.raises(ValueError, match="does not grow"):
        offset.zero_crossing(found + [(0.1, 2.0)])
    with pytest.raises(ValueError, match="must differ"):
        offset.zero_crossing([(0.5, 0.1), (0.5, 0.2)])
    with pytest.raises(ValueError, match="two inputs or more"):
        offset.zero_crossing([(0.5, 0.1)])


def test_missing_edges_fail():
    trains = edge_trains(0.6, 0.0)
    for name, edges in (("loop", trains["loop"][1:]), ("pt", np.delete(trains["pt"], NMAX - 1)),
                        ("force", trains["force"][:0])):
        with pytest.raises(frontend.LeadError):
            frontend.forced_lead(trains | {name: edges}, 5.0, 100.0)
    with pytest.raises(frontend.LeadError, match="no nt"):
        frontend.forced_lead({name: edges for name, edges in trains.items() if name != "nt"}, 5.0, 100.0)
    # FORCE one LOOP edge late, as a counter counting an extra edge would raise it
    with pytest.raises(frontend.LeadError, match=f"LOOP edge {NMAX + 1}"):
        frontend.forced_lead(trains | {"force": trains["loop"][NMAX:NMAX + 1] + 0.3}, 5.0, 100.0)
    # a window that ends before FORCE
    with pytest.raises(frontend.LeadError, match="no FORCE"):
        frontend.forced_lead(trains, 5.0, float(trains["force"][0]) - 1.0)


def test_a_tap_rising_twice_in_the_forced_loop_fails():
    trains = edge_trains(0.6, 0.0)
    trains["nt"] = np.sort(np.append(trains["nt"], trains["loop"][NMAX - 1] - 0.05))
    with pytest.raises(frontend.LeadError, match="NT rose 2 times"):
        frontend.forced_lead(trains, 5.0, 100.0)


# waveforms of a two-cycle run

def wave(edges_ns, high_ns, time_ns):
    """A pulse of high_ns from every edge, with linear ramps of RAMP_NS."""
    corners = [(0.0, 0.0)]
    for edge in np.sort(edges_ns):
        corners += [(edge, 0.0), (edge + RAMP_NS, VDD), (edge + high_ns, VDD), (edge + high_ns + RAMP_NS, 0.0)]
    times, values = zip(*corners)
    return np.interp(time_ns, times, values)


def run_waves(inputs_mv, offset_mv, cycle_ns=300.0, enable_ns=202.0, enable_high_ns=93.55, end_ns=None):
    trains = [edge_trains(value, offset_mv, start_ns=k * cycle_ns + enable_ns) for k, value in enumerate(inputs_mv)]
    end_ns = end_ns if end_ns is not None else (len(inputs_mv) - 1) * cycle_ns + 295.5
    time_ns = np.arange(0.0, end_ns, 0.01)
    waves = {"time": time_ns * 1e-9,
             "v(en)": wave([k * cycle_ns + enable_ns for k in range(len(inputs_mv))], enable_high_ns, time_ns)}
    for name in ("pt", "nt", "loop", "force"):
        high = 2.0 if name != "force" else 20.0
        waves[f"v({name})"] = wave(np.concatenate([train[name] for train in trains]), high, time_ns)
    return waves


def test_leads_of_every_cycle_from_the_waveforms():
    waves = run_waves([-0.6, 0.6], 0.23)
    leads = frontend.cycle_leads(waves, VDD / 2, 2)
    assert leads == pytest.approx([forced_lead_ns(-0.6, 0.23), forced_lead_ns(0.6, 0.23)], abs=1e-6)
    assert offset.zero_crossing(list(zip([-0.6, 0.6], leads)))[0] == pytest.approx(-0.23, abs=1e-5)


def test_waveforms_with_a_cycle_or_a_vector_missing_fail():
    waves = run_waves([-0.6, 0.6], 0.23)
    with pytest.raises(frontend.LeadError, match="EN rose 2 times, not 3"):
        frontend.cycle_leads(waves, VDD / 2, 3)
    with pytest.raises(frontend.LeadError, match="v\\(force\\)"):
        frontend.cycle_leads({name: values for name, values in waves.items() if name != "v(force)"}, VDD / 2, 2)
    # a run that ends before the second cycle's FORCE
    short = run_waves([-0.6, 0.6], 0.23, end_ns=520.0)
    with pytest.raises(frontend.LeadError, match="no FORCE"):
        frontend.cycle_leads(short, VDD / 2, 2)


def test_a_garbled_waveform_file_fails():
    with pytest.raises(ngspice.SimulationError, match="not all numbers"):
        model.read_waves(CASES / "garbled.txt")


# the free-ring deck

def test_free_comparator_brings_out_the_rings_run_and_keeps_the_instances():
    text = (bench.ROOT / "spice" / "vco_comparator.spice").read_text()
    free = frontend.free_comparator(text).splitlines()
    original = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert free[0] == original[0].replace("vco_comparator", "vco_comparator_free") + " free_run pt nt enb"
    assert free[1] == original[1].replace(" run ", " free_run ")
    assert free[2:] == original[2:]
    assert [line.split()[0] for line in free[1:-1]] == ["xcore", "xdecide"]
    with pytest.raises(bench.BenchError):
        frontend.free_comparator(text.replace("vco_comparator", "vco_other"))


def test_free_deck_adds_its_devices_after_the_front_end(tmp_path):
    devices = ["n.xcmp.xcore.x6.nsg13_lv_nmos"]
    text = frontend.free_deck(tmp_path, "lead_1", [-0.6e-3, 0.6e-3], 29, 595.5, devices)
    lines = text.splitlines()
    assert lines[0].startswith(".param vin1=-0.0006 vin2=0.0006 vin3=0.0006")
    assert lines[0].endswith("trim_code=29 trim_search=0")
    instance = [line for line in lines if line.startswith("xcmp ")]
    assert instance == ["xcmp vdd vss vrefp topn topp en force done dec loop free_run pt nt enb vco_comparator_free"]
    assert [line for line in lines if line.startswith("acounter_in ")] == [
        "acounter_in [loop_load en free_done] [loop_d en_d done_d] to_digital"]
    devices_at = [index for index, line in enumerate(lines) if line[:1].lower() in "xv" and not line.startswith(".")]
    assert lines[devices_at[-1]] == "xfree_run free_run enb force vdd vss sg13g2_nor2_1"
    assert "print @n.xcmp.xcore.x6.nsg13_lv_nmos[delvto]" in lines
    assert "tran 0.1n 595.5n 0 2n" in lines
    assert lines.index("print @n.xcmp.xcore.x6.nsg13_lv_nmos[delvto]") < lines.index("tran 0.1n 595.5n 0 2n")
    assert "wrdata lead_1.txt v(en) v(loop) v(force) v(pt) v(nt)" in lines
    assert lines.index("rusage time") == lines.index("tran 0.1n 595.5n 0 2n") + 1
    assert not [line for line in lines if "numdgt" in line]


# the bench

def test_a_second_deck_is_run_around_a_flip_outside_the_first(monkeypatch, capsys):
    calls = []

    def leads(run, folder, name, inputs_v, trim_code):
        calls.append((name, [value * 1e3 for value in inputs_v]))
        return inputs_v, [forced_lead_ns(value * 1e3, -0.9) for value in inputs_v], None

    monkeypatch.setattr(frontend, "leads", leads)
    assert offset.lead_flip({}, "folder", 30, frontend.Draws()) == pytest.approx(0.9)
    assert [name for name, _ in calls] == ["lead_1", "lead_2"]
    assert calls[0][1] == pytest.approx(list(offset.INPUTS_MV))
    assert calls[1][1] == pytest.approx([0.9 - offset.AROUND_MV, 0.9 + offset.AROUND_MV])
    assert "outside its inputs" in capsys.readouterr().out


def test_a_flip_between_the_decks_takes_an_input_of_each(monkeypatch):
    # the second deck lands both inputs beyond the flip, the nearer first-deck input is below it
    near = offset.INPUTS_MV[1]

    def first(value):
        return 0.1 * (value - near - 0.08) - 0.01

    def second(value):
        return 0.5 * (value - near - 0.05)

    def leads(run, folder, name, inputs_v, trim_code):
        return inputs_v, [(first if name == "lead_1" else second)(value * 1e3) for value in inputs_v], None

    monkeypatch.setattr(frontend, "leads", leads)
    flip = offset.lead_flip({}, "folder", 30, frontend.Draws())
    high = near + 0.18 - offset.AROUND_MV
    assert first(near) < 0 < second(high)
    assert flip == pytest.approx(near - first(near) * (high - near) / (second(high) - first(near)))


def test_one_deck_where_the_flip_lies_between_its_inputs(monkeypatch):
    calls = []

    def leads(run, folder, name, inputs_v, trim_code):
        calls.append(name)
        shifted = [value + 1e-6 for value in inputs_v]
        return shifted, [forced_lead_ns(value * 1e3, 0.31) for value in shifted], None

    monkeypatch.setattr(frontend, "leads", leads)
    assert offset.lead_flip({}, "folder", 30, frontend.Draws()) == pytest.approx(-0.31)
    assert calls == ["lead_1"]


def test_a_flip_outside_both_decks_fails(monkeypatch):
    # a lead that grows with the input but stays positive
    def leads(run, folder, name, inputs_v, trim_code):
        return inputs_v, [0.01 * np.exp(value * 1e3) for value in inputs_v], None

    monkeypatch.setattr(frontend, "leads", leads)
    with pytest.raises(ValueError, match="outside the inputs of both decks"):
        offset.lead_flip({}, "folder", 30, frontend.Draws())


def test_bisection_only_when_asked():
    assert not offset.bisect_requested({})
    assert not offset.bisect_requested({"SIGNOFF_BISECT": "0"})
    assert offset.bisect_requested({"SIGNOFF_BISECT": "1.0"})
    for given in ("2", "yes", "0.5"):
        with pytest.raises(bench.BenchError, match="neither 0 nor 1"):
            offset.bisect_requested({"SIGNOFF_BISECT": given})


# the table of both methods

def offset_table():
    spec = importlib.util.spec_from_file_location("offset_table", bench.ROOT / "scripts" / "offset_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_table_rows_and_analysis_seconds_per_method():
    table = offset_table()
    rows = {row["corner"]: row for row in map(table.sample_row, sorted((CASES / "runs").iterdir()))}
    assert rows["typ"]["sample"] == 2 and rows["typ"]["trim_code"] == 31
    assert rows["typ"]["search"] == (30.0, 2) and rows["typ"]["lead"] == (80.25, 1) and rows["typ"]["bisect"] == (70.0, 2)
    assert table.inside(rows["typ"]) and not table.inside(rows["slow_cold"])
    text = table.table(list(rows.values())).splitlines()
    assert text[2].startswith("| typ | 2 | 31 | -0.3 to -0.2 | 0.3 | -0.2619 | 0.2619 | yes |")
    assert text[3].startswith("| slow_cold | 1 | 33 |") and "| no |" in text[3]
    assert text[-1].startswith("| all | 2 |") and text[-1].endswith("| 50 | 170 | 70 |")


def test_table_fails_on_a_missing_figure_or_time(tmp_path):
    table = offset_table()
    source = CASES / "runs" / "typ_bisect_1.0_sample_2"
    for name in ("no_figure", "no_time"):
        folder = tmp_path / name
        shutil.copytree(source, folder)
        if name == "no_figure":
            text = (folder / "command.log").read_text()
            (folder / "command.log").write_text(text.replace("flip_mv = -0.2619\n", ""))
        else:
            (folder / "bisect_2.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
        with pytest.raises(SystemExit):
            table.sample_row(folder)

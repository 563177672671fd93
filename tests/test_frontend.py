import math

import pytest

from echelon import bench, frontend


def test_open_bracket_keeps_its_closed_bound():
    assert frontend.largest_magnitude((1.0, math.inf)) == 1.0
    assert frontend.largest_magnitude((-math.inf, -1.0)) == 1.0


def test_largest_magnitude_takes_the_worse_side():
    assert frontend.largest_magnitude((-0.33, 1.0)) == 1.0
    assert frontend.largest_magnitude((-1.0, 0.33)) == 1.0
    with pytest.raises(ValueError):
        frontend.largest_magnitude((-math.inf, math.inf))


def test_a_trial_without_done_is_zero():
    assert frontend.decision({"dec": True, "done": True})
    assert not frontend.decision({"dec": True, "done": False})
    assert not frontend.decision({"dec": False, "done": True})


def test_cycle_measures_sample_each_enable_before_it_falls():
    lines = frontend.cycle_measures(3)
    assert all("at=895n" in line for line in lines)
    assert [line.split()[2] for line in lines] == ["dec3", "done3"]


def test_substitute_needs_exactly_one_line():
    text = ".param trim_code=32 trim_search=0\n.tran 1n 2u\n"
    assert "trim_code=7" in bench.substitute(text, r"^(\.param .*\btrim_code=)\S+", r"\g<1>7", "trim_code")
    with pytest.raises(bench.BenchError):
        bench.substitute(text, r"^(\.param .*\blevel_scale=)\S+", r"\g<1>0", "level_scale")
    with pytest.raises(bench.BenchError):
        bench.substitute(text + text, r"^\.tran (\S+) \S+", r".tran \g<1> 1u", ".tran")


def test_environment_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="not run by signoff"):
        bench.environment()


def test_missing_compiled_logic_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text('title\n.model x d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/none.vvp"]\n')
    with pytest.raises(bench.BenchError, match="no compiled logic"):
        bench.inlined(deck, tmp_path)


def test_compiled_logic_is_linked_beside_the_deck(tmp_path):
    target = tmp_path / "Logic_Cosim.vvp"
    target.write_text("")
    deck = tmp_path / "deck.sp"
    deck.write_text(f'title\n.model x d_cosim simulation="ivlng" sim_args=["{target}"]\n')
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    text = bench.inlined(deck, run_folder)
    assert 'sim_args=["logic_cosim.vvp"]' in text
    assert (run_folder / "logic_cosim.vvp").resolve() == target


def test_project_includes_are_read_in_with_their_logic_linked(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    (tmp_path / "logic.vvp").write_text("")
    (tmp_path / "rig.sp").write_text('.model x d_cosim simulation="ivlng" sim_args=["$ROOT/logic.vvp"]\n')
    (tmp_path / "deck.sp").write_text("title\n.include $ROOT/rig.sp\n.include /elsewhere/models.lib\n")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    text = bench.inlined(tmp_path / "deck.sp", run_folder)
    assert 'sim_args=["logic.vvp"]' in text
    assert ".include /elsewhere/models.lib" in text
    assert "$ROOT" not in text


def test_template_deck_takes_the_code_and_the_run_header(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    template = tmp_path / "convert.sp"
    template.write_text("converter\n.param trim_code=32 trim_search=0\n.tran 1n 2u\n.end\n")
    run = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    text = bench.deck(template, tmp_path, run, "static levels", {"trim_code": 23})
    lines = text.splitlines()
    assert lines[0] == "static levels"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param trim_code=23 trim_search=0" in lines
    assert lines.count(".end") == 1 and lines[-1] == ".end"


def test_the_run_ends_after_the_last_read_and_before_en_falls():
    assert frontend.stop_ns(1) == 295.5
    assert frontend.stop_ns(3) == 895.5
    assert all(float(line.split("at=")[1].rstrip("n")) < frontend.stop_ns(3) for line in frontend.cycle_measures(3))

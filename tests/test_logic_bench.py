import shutil
from pathlib import Path

import pytest

from echelon import logic

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def case(name):
    return (CASES / name).read_text()


# output counting

def test_model_checks_of_a_clean_run():
    assert logic.model_checks(case("model_pass.log")) == (82, 0)


def test_model_checks_count_failures():
    assert logic.model_checks(case("model_two_failed.log")) == (82, 2)


@pytest.mark.parametrize("name", ["model_unfinished.log", "model_miscounted.log", "model_twice.log",
                                  "model_no_checks.log", "reset_pass.log"])
def test_model_checks_reject_unfinished_or_garbled_output(name):
    with pytest.raises(logic.LogicError):
        logic.model_checks(case(name))


def test_reset_figures_of_a_clean_run():
    assert logic.reset_figures(case("reset_pass.log")) == (0, 0)


def test_reset_figures_count_unknown_bits_and_failures():
    assert logic.reset_figures(case("reset_three_unknown.log")) == (3, 2)


@pytest.mark.parametrize("name", ["reset_no_count.log", "reset_garbled.log", "model_pass.log", ""])
def test_reset_figures_reject_missing_or_garbled_output(name):
    with pytest.raises(logic.LogicError):
        logic.reset_figures(case(name) if name else "")


# starved parameters

def test_starved_params_lengthen_both_loops_only():
    text = logic.starved_params(case("loops.params"))
    lines = text.splitlines()
    assert f"loop_ns {logic.STARVED_LOOP_NS}" in lines
    assert f"loop1_ns {logic.STARVED_LOOP_NS}" in lines
    assert "lead_ns_per_mv 0.0213" in lines
    assert "force_ns 0.4" in lines
    assert len(lines) == len(case("loops.params").splitlines())


@pytest.mark.parametrize("name", ["loops_no_first.params", "loops_twice.params"])
def test_starved_params_need_one_line_each(name):
    with pytest.raises(logic.LogicError):
        logic.starved_params(case(name))


# benches on copies of the logic

def patched_rtl(tmp_path, original, replacement):
    copy = tmp_path / "rtl"
    copy.mkdir()
    for source in logic.sources(logic.RTL):
        shutil.copy(source, copy)
    text = (copy / "sar_logic.sv").read_text()
    assert text.count(original) == 1, "the deliberate bug no longer applies"
    (copy / "sar_logic.sv").write_text("// deliberate test bug\n" + text.replace(original, replacement))
    return copy


def reset_unknown(rtl, folder):
    files = [*logic.sources(rtl), logic.BENCHES / "tb_logic_reset.sv"]
    binary = logic.compile_bench("tb_logic_reset", files, folder)
    return logic.reset_figures(logic.simulate(binary, [], folder, "reset"))


def test_reset_counts_every_unknown_bit(tmp_path):
    # dout left out of the reset stays unknown until the first result, ten bits
    rtl = patched_rtl(tmp_path, "dout      <= '0;", "")
    unknown, failed = reset_unknown(rtl, tmp_path)
    assert unknown == 10
    assert failed > 0


def test_reset_counts_a_single_unknown_bit(tmp_path):
    rtl = patched_rtl(tmp_path, "late      <= 1'b0;", "")
    assert reset_unknown(rtl, tmp_path)[0] == 1


def run_bench(monkeypatch, tmp_path, rtl):
    monkeypatch.setattr(logic, "RTL", rtl)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return logic.main()


def test_bench_passes_the_logic(monkeypatch, tmp_path, capsys):
    assert run_bench(monkeypatch, tmp_path, logic.RTL) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "failures = 0" in printed
    assert "reset_unknown_outputs = 0" in printed


def test_bench_counts_a_wrong_decision(monkeypatch, tmp_path, capsys):
    rtl = patched_rtl(tmp_path, "assign decision  = done && dec;", "assign decision  = done && !dec;")
    assert run_bench(monkeypatch, tmp_path, rtl) == 0
    failures = [line for line in capsys.readouterr().out.splitlines() if line.startswith("failures = ")]
    assert len(failures) == 1 and int(failures[0].split("=")[1]) > 0

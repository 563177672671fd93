import pytest

from echelon import model_check


def runs(tmp_path, logs):
    for name, text in logs.items():
        folder = tmp_path / "spec" / "model" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path


def test_limits_are_the_specification_rows():
    assert model_check.limits() == (56, 1)


def test_clean_runs_pass(tmp_path, capsys):
    run = runs(tmp_path, {"typ_sample_1": "trim_code = 29\nsndr_db = 59.7\ninl_lsb = 0.35\n",
                          "typ_sample_2": "sndr_db = 58.1\ninl_lsb = 0.62\n"})
    assert model_check.main([str(run)]) == 0
    assert "model check:" not in capsys.readouterr().out


@pytest.mark.parametrize("first, second", [("0.4", "1.6"), ("1.6", "0.4")])
def test_inl_over_its_limit_fails_in_either_sample(tmp_path, capsys, first, second):
    run = runs(tmp_path, {"typ_sample_1": f"sndr_db = 59\ninl_lsb = {first}\n",
                          "typ_sample_2": f"sndr_db = 59\ninl_lsb = {second}\n"})
    assert model_check.main([str(run)]) == 1
    assert "inl 1.600 LSB over 1 LSB" in capsys.readouterr().out


def test_sndr_under_its_limit_fails(tmp_path, capsys):
    run = runs(tmp_path, {"typ_sample_1": "sndr_db = 41.2\ninl_lsb = 0.5\n"})
    assert model_check.main([str(run)]) == 1
    assert "sndr 41.20 dB under 56 dB" in capsys.readouterr().out


def test_limit_itself_passes():
    assert model_check.misses({"typ_sample_1": (56.0, 1.0)}, 56, 1) == []


@pytest.mark.parametrize("text", ["", "sndr_db = 59\n", "inl_lsb = 0.4\n", "sndr_db = fast\ninl_lsb = 0.4\n"])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    with pytest.raises(model_check.CheckError):
        model_check.figures(runs(tmp_path, {"typ_sample_1": text}))


def test_no_model_run_fails(tmp_path):
    with pytest.raises(model_check.CheckError):
        model_check.figures(tmp_path)

import re

import pytest

from echelon import bench, convert


def measured(code, late, conversion=1, vdd=1.2):
    found = {f"bit{bit}_{conversion}": vdd * ((code >> bit) & 1) for bit in range(convert.BITS)}
    return found | {f"late_{conversion}": vdd if late else 0.0}


def test_code_is_read_from_the_output_bits():
    assert convert.read_level(measured(700, False), 1, 1.2) == (700, False)
    assert convert.read_level(measured(4, True, 3), 3, 1.2) == (4, True)
    assert convert.read_level(measured(1019, False, 2, vdd=1.08), 2, 1.08) == (1019, False)


def test_bits_are_read_against_half_the_supply():
    found = measured(512, False) | {"bit9_1": 0.55, "bit0_1": 0.65}
    assert convert.read_level(found, 1, 1.2) == (1, False)


def test_missing_bit_fails():
    found = measured(700, False)
    del found["bit3_1"]
    with pytest.raises(bench.BenchError, match="bit3_1"):
        convert.read_level(found, 1, 1.2)


def test_report_gives_the_worst_error_of_either_sign(capsys):
    convert.report([100, 200, 300], [(101, False), (197, True), (300, False)])
    printed = capsys.readouterr().out
    assert "error1 = 1\n" in printed and "error2 = -3\n" in printed
    assert "max_error_lsb = 3\n" in printed and "late_levels = 1\n" in printed
    convert.report([100, 200], [(97, False), (201, False)])
    assert "max_error_lsb = 3\n" in capsys.readouterr().out


def test_deck_converts_its_own_levels_and_ends_after_them(tmp_path):
    run = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.2"}
    text = convert.level_deck(run, tmp_path, "levels 5 to 8", [575, 700, 870, 1019], 23)
    assert re.search(r"(?m)^\.param c1=575 c2=700 c3=870 c4=1019 ", text)
    assert "trim_code=23 " in text
    assert re.search(r"(?m)^\.tran 1n 8\.4u 0 5n$", text)
    assert ".meas tran bit9_4 find v(dout9) when v(ready)={0.5*vdd} fall=4" in text
    assert not re.search(r"(?m)fall=5$", text) and text.count(".meas tran ") == 4 * 11
    assert text.endswith("\n.end\n") and text.count("\n.end\n") == 1


def test_levels_come_back_in_order_from_decks_of_two(tmp_path, monkeypatch, capsys):
    run = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.2"}
    codes = convert.level_codes()
    decks = {}

    def simulate(text, folder, name, wanted=(), minutes=20):
        decks[name] = (text, minutes)
        first = int(name.split("_")[1]) - 1
        found = {}
        for k, code in enumerate(codes[first:first + convert.PER_DECK], 1):
            found |= measured(code - first, k == 2, k)
        return found

    monkeypatch.setattr(convert.ngspice, "run", simulate)
    levels = convert.convert(run, tmp_path, 31)
    assert sorted(decks) == ["levels_1_to_2", "levels_3_to_4", "levels_5_to_6", "levels_7_to_8"]
    assert [code for code, _ in levels] == [code - 2 * (k // 2) for k, code in enumerate(codes)]
    assert [late for _, late in levels] == [False, True] * 4
    assert all("trim_code=31 " in text and minutes == 2 * convert.DECK_MINUTES_A_LEVEL
               for text, minutes in decks.values())
    printed = capsys.readouterr().out
    assert f"level 3 code {codes[2] - 2} error -2, level 4 code {codes[3] - 2} error -2 LATE\n" in printed
    assert printed.count("min: level ") == 4


def test_a_deck_without_its_levels_fails(tmp_path, monkeypatch):
    run = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.2"}
    monkeypatch.setattr(convert.ngspice, "run", lambda text, folder, name, wanted=(), minutes=20: measured(4, False))
    with pytest.raises(bench.BenchError, match="bit0_2"):
        convert.convert(run, tmp_path, 32)


def test_all_levels_in_one_deck_from_reset(tmp_path, monkeypatch):
    run = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.2"}
    codes = convert.level_codes()
    decks = {}

    def simulate(text, folder, name, wanted=(), minutes=20):
        decks[name] = (text, minutes)
        found = {}
        for k, code in enumerate(codes, 1):
            found |= measured(code, False, k)
        return found

    monkeypatch.setattr(convert.ngspice, "run", simulate)
    assert convert.convert(run, tmp_path, 32, per_deck=convert.LEVELS) == [(code, False) for code in codes]
    (text, minutes), = decks.values()
    assert list(decks) == ["levels_1_to_8"] and re.search(r"(?m)^\.tran 1n 16\.4u 0 5n$", text)
    assert minutes == 8 * convert.DECK_MINUTES_A_LEVEL


def test_levels_given_to_the_run_replace_the_template_codes():
    codes = convert.level_codes(environ={"SIGNOFF_C2": "37.0", "SIGNOFF_C8": "1023"})
    assert codes == [4, 37, 300, 450, 575, 700, 870, 1023]
    assert convert.level_codes(environ={}) == [4, 150, 300, 450, 575, 700, 870, 1019]


@pytest.mark.parametrize("given", ["1024", "-3", "12.5", "x", "", "nan", "inf"])
def test_a_level_that_is_no_code_fails(given):
    with pytest.raises(bench.BenchError):
        convert.level_codes(environ={"SIGNOFF_C3": given})

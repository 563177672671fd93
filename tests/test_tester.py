import math
from pathlib import Path

import numpy as np
import pytest

from echelon.tester import (TrimLogError, main, parse_log, replay, session, trim_code, vote_count,
                            write_log)
from echelon.trim import MIDPOINT, TrimOutOfRange, ideal_comparator

CASES = Path(__file__).parent / "cases" / "tester"
STEP_MV = 1.33


# hand-written logs

@pytest.mark.parametrize("name, code", [("split_votes.log", 23), ("code_1.log", 1), ("code_63.log", 63)])
def test_hand_written_log_gives_its_code(name, code):
    # split_votes.log has its minority first, in the middle and last, at trims 16, 20 and 23
    assert trim_code(CASES / name) == code


@pytest.mark.parametrize("name, match", [("beyond_high.log", "already 1 at code 0"),
                                         ("beyond_low.log", "no decision flip up to code 63")])
def test_log_of_a_part_beyond_the_range_raises(name, match):
    with pytest.raises(TrimOutOfRange, match=match):
        trim_code(CASES / name)


GARBLED = [
    ("empty.log", "empty file"),
    ("wrong_header.log", "line 1: not an echelon-eye trim log"),
    ("wrong_version.log", "line 1: log version 2"),
    ("utf16.log", "not a plain text log"),
    ("header_only.log", "no records after the header"),
    ("truncated_record.log", "line 7: 4 fields where a record has 6"),
    ("non_numeric.log", "line 4: decision is not a whole number: 'H'"),
    ("decision_out_of_range.log", "line 3: decision is 2"),
    ("trim_out_of_range.log", "line 7: trim 64 is beyond code 63"),
    ("missing_step.log", "line 4: step 3 follows step 1, step 2 is missing"),
    ("even_votes.log", "line 8: step 2 has 2 records, a majority needs an odd count"),
    ("repeated_vote.log", "line 4: vote 0 of step 1 where vote 1 is due"),
    ("code_changes.log", "line 5: trim 17 in step 1, which runs at trim 16"),
    ("wrong_code.log", "line 5: step 3 runs at trim 21, the decisions before it ask for trim 20"),
    ("ended_early.log", "ends after step 3, the search asks for step 4 at trim 22"),
    ("extra_step.log", "line 8: step 6 follows the end of the search"),
    ("search_mode_off.log", "line 6: TRIM_SEARCH is 0"),
    ("late.log", "line 5: LATE is set"),
]


@pytest.mark.parametrize("name, match", GARBLED)
def test_garbled_log_fails_with_its_reason(name, match):
    with pytest.raises(TrimLogError, match=match):
        trim_code(CASES / name)


def test_every_case_file_is_tested():
    tested = {name for name, _ in GARBLED} | {"split_votes.log", "code_1.log", "code_63.log",
                                              "beyond_high.log", "beyond_low.log"}
    assert {path.name for path in CASES.glob("*.log")} == tested


# simulated sessions

def test_session_log_layout():
    assert session(ideal_comparator(11.2, STEP_MV)) == (
        "echelon-eye trim log 1\n"
        "0 0 32 1 1 0\n"
        "1 0 16 1 0 0\n"
        "2 0 24 1 1 0\n"
        "3 0 20 1 0 0\n"
        "4 0 22 1 0 0\n"
        "5 0 23 1 1 0\n")


@pytest.mark.parametrize("votes", [1, 5])
@pytest.mark.parametrize("offset, code", [(11.2, 23), (-11.2, 40), (40.5, 1), (-42.0, 63)])
def test_session_on_a_known_offset(tmp_path, offset, code, votes):
    path = tmp_path / "part.log"
    write_log(path, ideal_comparator(offset, STEP_MV), votes)
    assert trim_code(path) == code
    assert len(path.read_text().splitlines()) == 1 + votes * (7 if code == 1 else 6)


@pytest.mark.parametrize("offset, match", [(42.0, "too positive"), (-43.0, "too negative"),
                                           (100.0, "too positive"), (-100.0, "too negative")])
def test_session_beyond_the_range_leaves_a_log_that_raises(tmp_path, offset, match):
    path = tmp_path / "part.log"
    write_log(path, ideal_comparator(offset, STEP_MV), 3)
    with pytest.raises(TrimOutOfRange, match=match):
        trim_code(path)


def test_session_code_over_the_range():
    for offset in np.linspace(-42.5, 41.2, 347):
        expected = math.floor(31 - offset / STEP_MV) + 1
        result = replay(parse_log(session(ideal_comparator(offset, STEP_MV))))
        assert result.code == expected
        assert abs(result.residual_mv(offset, STEP_MV)) <= STEP_MV / 2 + 1e-9


def test_out_of_range_is_not_a_log_error():
    assert not issubclass(TrimOutOfRange, TrimLogError)


# vote count

def majority_wrong_by_sum(noise_mv, margin_mv, votes):
    single = 0.5 * math.erfc(margin_mv / (noise_mv * math.sqrt(2)))
    return sum(math.comb(votes, wrong) * single ** wrong * (1 - single) ** (votes - wrong)
               for wrong in range((votes + 1) // 2, votes + 1))


@pytest.mark.parametrize("noise_mv, votes", [(0.2, 43), (0.35, 127), (0.5, 259)])
def test_vote_count_for_the_noise(noise_mv, votes):
    count = vote_count(noise_mv, STEP_MV)
    assert count.votes == votes
    assert count.margin_mv == pytest.approx(STEP_MV / 8)
    assert majority_wrong_by_sum(noise_mv, count.margin_mv, votes) <= 1e-5
    assert majority_wrong_by_sum(noise_mv, count.margin_mv, votes - 2) > 1e-5
    assert count.step_wrong == pytest.approx(majority_wrong_by_sum(noise_mv, count.margin_mv, votes), rel=1e-6)


def test_search_error_fits_the_after_trim_budget():
    count = vote_count(0.35, STEP_MV)
    assert count.search_error_mv == pytest.approx(0.83125)
    assert vote_count(0.35, 1.55).search_error_mv < 1.0


def test_vote_count_grows_with_a_narrower_margin_and_a_lower_chance():
    assert vote_count(0.35, STEP_MV, margin=0.25).votes < vote_count(0.35, STEP_MV).votes
    assert vote_count(0.35, STEP_MV, step_wrong=1e-3).votes < vote_count(0.35, STEP_MV).votes


def test_noiseless_comparator_needs_one_vote():
    assert vote_count(0.0, STEP_MV).votes == 1


@pytest.mark.parametrize("arguments", [(-0.1, STEP_MV), (0.35, 0.0), (0.35, STEP_MV, 0.5), (0.35, STEP_MV, 0.0),
                                       (0.35, STEP_MV, 1e-5, 0.0)])
def test_vote_count_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        vote_count(*arguments)


def test_vote_count_beyond_its_limit_raises():
    with pytest.raises(ValueError, match="more than 1001 votes"):
        vote_count(5.0, STEP_MV)


def test_noisy_search_stays_within_the_search_error():
    generator = np.random.default_rng(11)
    noise_mv = 0.5
    count = vote_count(noise_mv, STEP_MV)
    offsets = generator.uniform(-40.0, 40.0, 60)

    def worst(votes):
        errors = []
        for offset in offsets:
            part = ideal_comparator(offset, STEP_MV, noise=lambda: generator.normal(0.0, noise_mv))
            errors.append(abs(replay(parse_log(session(part, votes))).residual_mv(offset, STEP_MV)))
        return max(errors)

    assert worst(count.votes) <= count.search_error_mv
    assert worst(1) > count.search_error_mv


# command line

def test_command_line(capsys):
    assert main([str(CASES / "split_votes.log")]) == 0
    assert capsys.readouterr().out == "trim_code = 23\n"
    assert main([str(CASES / "late.log")]) == 1
    assert "LATE is set" in capsys.readouterr().err
    assert main([str(CASES / "beyond_low.log")]) == 1
    assert "too negative" in capsys.readouterr().err
    assert main([str(CASES / "absent.log")]) == 1
    assert "absent.log" in capsys.readouterr().err
    assert main([]) == 2

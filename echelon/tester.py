"""Tester logs of the trim search, and the vote count of its steps."""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from scipy.stats import binom, norm

from echelon.trim import CODES, TrimOutOfRange, majority, search

HEADER = "echelon-eye trim log"
VERSION = 1
FIELDS = ("step", "vote", "trim", "trim_search", "decision", "late")
MAX_VOTES = 1001


class TrimLogError(ValueError):
    pass


@dataclass
class Step:
    index: int
    code: int
    line: int
    decisions: list = field(default_factory=list)


@dataclass(frozen=True)
class VoteCount:
    votes: int
    margin_mv: float
    step_wrong: float
    search_error_mv: float


# reading

def read_log(path):
    """The search steps of a tester log, each with its trim code and its decisions in order."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError as error:
        raise TrimLogError(f"{path}: not a plain text log (byte {error.start} is not ASCII)") from None
    return parse_log(text, str(path))


def parse_log(text, name="log"):
    lines = text.splitlines()
    if not lines:
        raise TrimLogError(f"{name}: empty file, no header")
    check_header(lines[0], name)

    steps = []
    for number, line in enumerate(lines[1:], start=2):
        where = f"{name} line {number}"
        step, vote, code, decision = parse_record(line, where)
        if step == len(steps):
            if steps:
                check_majority(steps[-1], name)
            if vote != 0:
                raise TrimLogError(f"{where}: step {step} starts at vote {vote}, not 0")
            steps.append(Step(step, code, number))
        elif step == len(steps) - 1:
            current = steps[-1]
            if vote != len(current.decisions):
                raise TrimLogError(f"{where}: vote {vote} of step {step} where vote {len(current.decisions)} is due")
            if code != current.code:
                raise TrimLogError(f"{where}: trim {code} in step {step}, which runs at trim {current.code}")
        elif step > len(steps):
            previous = f"step {len(steps) - 1}" if steps else "the header"
            raise TrimLogError(f"{where}: step {step} follows {previous}, step {len(steps)} is missing")
        else:
            raise TrimLogError(f"{where}: step {step} comes after step {len(steps) - 1}")
        steps[-1].decisions.append(decision)

    if not steps:
        raise TrimLogError(f"{name}: no records after the header")
    check_majority(steps[-1], name)
    return steps


def check_header(line, name):
    words = line.split()
    expected = HEADER.split()
    if words[:len(expected)] != expected:
        raise TrimLogError(f"{name} line 1: not an echelon-eye trim log, the header reads {line[:60]!r}")
    version = " ".join(words[len(expected):])
    if version != str(VERSION):
        raise TrimLogError(f"{name} line 1: log version {version or 'missing'}, the reader knows version {VERSION}")


def parse_record(line, where):
    texts = line.split()
    if len(texts) != len(FIELDS):
        raise TrimLogError(f"{where}: {len(texts)} fields where a record has {len(FIELDS)} ({' '.join(FIELDS)})")
    values = {}
    for name, text in zip(FIELDS, texts):
        if not re.fullmatch(r"[0-9]+", text):
            raise TrimLogError(f"{where}: {name} is not a whole number: {text!r}")
        values[name] = int(text)

    if values["trim"] >= CODES:
        raise TrimLogError(f"{where}: trim {values['trim']} is beyond code {CODES - 1}")
    for name in ("trim_search", "decision", "late"):
        if values[name] > 1:
            raise TrimLogError(f"{where}: {name} is {values[name]}, not 0 or 1")
    if values["trim_search"] != 1:
        raise TrimLogError(f"{where}: TRIM_SEARCH is 0, so the decision lacks the half step that the search relies on")
    if values["late"]:
        raise TrimLogError(f"{where}: LATE is set, so the decision may be the default 0 of a trial that never decided")
    return values["step"], values["vote"], values["trim"], bool(values["decision"])


def check_majority(step, name):
    count = len(step.decisions)
    if count % 2 == 0:
        raise TrimLogError(f"{name} line {step.line}: step {step.index} has {count} records, a majority needs an odd count")


# replay

def replay(steps, name="log"):
    """The search result that the logged decisions give, after checking that every step is at the code the search asks for."""
    used = 0

    def decide(code):
        nonlocal used
        if used == len(steps):
            raise TrimLogError(f"{name}: the log ends after step {used - 1}, the search asks for step {used} at trim {code}")
        step = steps[used]
        if step.code != code:
            raise TrimLogError(f"{name} line {step.line}: step {step.index} runs at trim {step.code}, "
                                 f"the decisions before it ask for trim {code}")
        used += 1
        votes = iter(step.decisions)
        return majority(lambda code: next(votes), len(step.decisions))(code)

    try:
        result = search(decide)
    except TrimOutOfRange:
        check_finished(steps, used, name)
        raise
    check_finished(steps, used, name)
    return result


def check_finished(steps, used, name):
    if used < len(steps):
        extra = steps[used]
        raise TrimLogError(f"{name} line {extra.line}: step {extra.index} follows the end of the search")


def trim_code(path):
    """The trim code of a tester log. A garbled log raises TrimLogError, a part beyond the range TrimOutOfRange."""
    return replay(read_log(path), str(path)).code


# simulated session

def session(decide, votes=1):
    """Log text of a tester session on a part whose first decision at a trim code is decide(code)."""
    lines = [f"{HEADER} {VERSION}"]
    index = 0

    def step(code):
        nonlocal index
        count = 0

        def convert(code):
            nonlocal count
            decision = bool(decide(code))
            lines.append(f"{index} {count} {code} 1 {int(decision)} 0")
            count += 1
            return decision

        value = majority(convert, votes)(code)
        index += 1
        return value

    # a part beyond the range still leaves a whole log, and reading it reports the range
    try:
        search(step)
    except TrimOutOfRange:
        pass
    return "\n".join(lines) + "\n"


def write_log(path, decide, votes=1):
    Path(path).write_text(session(decide, votes), encoding="ascii")


# vote count

def majority_wrong(single_wrong, votes):
    """Chance that the majority of an odd number of independent decisions goes the wrong way."""
    return float(binom.sf((votes - 1) // 2, votes, single_wrong))


def vote_count(noise_mv, step_mv, step_wrong=1e-5, margin=0.125):
    """Odd vote count for a step whose threshold lies margin x step from the offset.

    noise_mv is the input-referred rms noise of one decision. Steps nearer to
    their threshold than the margin may go either way and cost at most the
    margin, so the search leaves at most step/2 + margin x step unless a step
    beyond the margin goes wrong.
    """
    if noise_mv < 0 or step_mv <= 0 or margin <= 0:
        raise ValueError(f"noise {noise_mv} mV, step {step_mv} mV and margin {margin} must be positive")
    if not 0 < step_wrong < 0.5:
        raise ValueError(f"step_wrong {step_wrong} must lie between 0 and 0.5")

    margin_mv = margin * step_mv
    single_wrong = float(norm.sf(margin_mv / noise_mv)) if noise_mv > 0 else 0.0
    for votes in range(1, MAX_VOTES + 1, 2):
        wrong = majority_wrong(single_wrong, votes)
        if wrong <= step_wrong:
            return VoteCount(votes, margin_mv, wrong, step_mv / 2 + margin_mv)
    raise ValueError(f"{noise_mv} mV of noise needs more than {MAX_VOTES} votes for {step_wrong:g} "
                     f"at a margin of {margin_mv:.3f} mV")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m echelon.tester LOG", file=sys.stderr)
        return 2
    try:
        code = trim_code(arguments[0])
    except (TrimLogError, OSError) as error:
        print(f"trim log: {error}", file=sys.stderr)
        return 1
    except TrimOutOfRange as error:
        print(f"trim search: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Convert bench: the whole converter on transistors at TRIM 32, its DC levels in decks of two.

Each deck starts from reset, so no transient runs longer than two
conversions, and the decks run side by side.
"""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from echelon import bench, ngspice

TEMPLATE = bench.ROOT / "bench" / "convert.sp"
LEVELS = 8
PER_DECK = 2
BITS = 10
# RST_N rises at 0.2 us and every conversion takes 2 us; the last READY of a
# deck falls about 0.1 us before its end
START_US = 0.4
CONVERSION_US = 2.0
# the decks share the cores with the other benches' runs, so a deck of about
# 15 CPU-minutes can take three times that on the clock
DECK_MINUTES_A_LEVEL = 30


def level_codes(template=TEMPLATE, environ=None):
    """The codes whose centres the template converts, from its .param c1=... line.

    A run given c1 to c8 (signoff sim ... --at c1=37) converts those codes instead.
    """
    found = dict(re.findall(r"\bc(\d)=(\d+)\b", "\n".join(re.findall(r"(?m)^\.param .*$", template.read_text()))))
    codes = [int(found[str(k)]) for k in range(1, LEVELS + 1) if str(k) in found]
    if len(codes) != LEVELS:
        raise bench.BenchError(f"{template} names {len(codes)} of the {LEVELS} level codes")
    environ = os.environ if environ is None else environ
    for k in range(1, LEVELS + 1):
        given = environ.get(f"SIGNOFF_C{k}")
        if given is None:
            continue
        # signoff passes a value given with --at as a number such as 37.0
        try:
            value = float(given)
        except ValueError:
            value = -1.0
        if not (value.is_integer() and 0 <= value < 1 << BITS):
            raise bench.BenchError(f"level c{k} = {given!r} is not a code from 0 to {(1 << BITS) - 1}")
        codes[k - 1] = int(value)
    return codes


def level_measures(conversion):
    """Each output bit and LATE as READY falls at the end of a conversion."""
    at = f"when v(ready)={{0.5*vdd}} fall={conversion}"
    return ([f".meas tran bit{bit}_{conversion} find v(dout{bit}) {at}" for bit in range(BITS - 1, -1, -1)]
            + [f".meas tran late_{conversion} find v(late) {at}"])


def read_level(found, conversion, vdd):
    """The code and LATE of one conversion from the measured output levels, each read against VDD/2."""
    names = [f"bit{bit}_{conversion}" for bit in range(BITS)] + [f"late_{conversion}"]
    missing = [name for name in names if name not in found]
    if missing:
        raise bench.BenchError(f"no level measured for {', '.join(missing)}")
    code = sum(1 << bit for bit in range(BITS) if found[f"bit{bit}_{conversion}"] > 0.5 * vdd)
    return code, found[f"late_{conversion}"] > 0.5 * vdd


def level_deck(run, folder, title, codes, trim_code):
    """One deck converting the given levels from reset, ending just after their last READY."""
    params = {"trim_code": trim_code} | {f"c{k}": code for k, code in enumerate(codes, 1)}
    text = bench.deck(TEMPLATE, folder, run, title, params)
    stop = START_US + CONVERSION_US * len(codes)
    text = bench.substitute(text, r"^\.tran\s.*$", f".tran 1n {stop:g}u 0 5n", "the transient")
    measures = [line for conversion in range(1, len(codes) + 1) for line in level_measures(conversion)]
    return text.replace("\n.end\n", "\n" + "\n".join(measures) + "\n.end\n")


def convert(run, folder, trim_code, title="echelon-eye levels", per_deck=PER_DECK):
    """Codes and LATE of every level of the template at a trim code, as (code, late) pairs in level order."""
    codes = level_codes()
    vdd = float(run["SIGNOFF_VDD"])

    # decks are written here, one after another, because each links the same
    # compiled logic into the run folder
    jobs = []
    for start in range(0, len(codes), per_deck):
        group = codes[start:start + per_deck]
        span = f"{start + 1}_to_{start + len(group)}"
        text = level_deck(run, folder, f"{title}, levels {span.replace('_', ' ')}", group, trim_code)
        wanted = [f"bit{bit}_{k}" for k in range(1, len(group) + 1) for bit in range(BITS)]
        jobs.append((f"levels_{span}", text, wanted, len(group)))

    def simulate(job):
        name, text, wanted, count = job
        found = ngspice.run(text, folder, name, wanted=wanted, minutes=DECK_MINUTES_A_LEVEL * count)
        return [read_level(found, k, vdd) for k in range(1, count + 1)]

    # each deck's levels are printed as it ends, because the whole run takes many minutes
    start = time.monotonic()
    results = [None] * len(jobs)
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        running = {pool.submit(simulate, job): index for index, job in enumerate(jobs)}
        for future in as_completed(running):
            index = running[future]
            results[index] = future.result()
            first = index * per_deck
            converted = ", ".join(f"level {first + k + 1} code {code} error {code - codes[first + k]}"
                                  + (" LATE" if late else "") for k, (code, late) in enumerate(results[index]))
            print(f"after {(time.monotonic() - start) / 60:.1f} min: {converted}", flush=True)
    return [level for group in results for level in group]


def report(codes, levels):
    """Prints each code and its error, the worst error and the count of levels ending with LATE."""
    for k, ((code, _), level) in enumerate(zip(levels, codes), 1):
        print(f"code{k} = {code}")
        print(f"error{k} = {code - level}")
    print(f"max_error_lsb = {max(abs(code - level) for (code, _), level in zip(levels, codes))}")
    print(f"late_levels = {sum(late for _, late in levels)}")


def main():
    run = bench.environment()
    folder = Path(run["SIGNOFF_DIR"])
    report(level_codes(), convert(run, folder, 32))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, ngspice.SimulationError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)

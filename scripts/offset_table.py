"""The offset bench's two after-trim methods side by side, a row a sample, from a run with bisect = 1.

usage: python3 scripts/offset_table.py RUNS
RUNS is the offset folder of `signoff sim signoff/echelon_eye.toml offset
--at bisect=1` (make offset-compare), with one folder a sample. The seconds
are ngspice's total analysis time summed over each method's decks (search_*,
lead_* and bisect_*), which is elapsed time, so decks that shared a core
read longer.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from echelon import ngspice  # noqa: E402

CORNERS = ["typ", "slow_cold", "fast_hot"]
NEEDED = ["trim_code", "before_mv", "flip_mv", "after_mv", "bisect_after_mv"]
METHODS = ["search", "lead", "bisect"]
SAMPLE = re.compile(r"^\*\s+(\S+)\s.*\bsample\s+(\d+)\s*$")
ANALYSIS = re.compile(r"(?m)^Total analysis time \(seconds\) = (" + ngspice.NUMBER + r")\s*$")


def analysis_seconds(folder, method):
    """Analysis time summed over a method's decks; a deck without exactly one time fails."""
    decks = sorted(Path(folder).glob(f"{method}_*.sp"))
    total = 0.0
    for deck in decks:
        log = deck.with_suffix(".log")
        found = ANALYSIS.findall(log.read_text()) if log.is_file() else []
        if len(found) != 1:
            raise SystemExit(f"{log}: {len(found)} analysis times, not one")
        total += float(found[0])
    return total, len(decks)


def sample_row(folder):
    """Corner, sample, the figures and each method's analysis seconds and deck count of one sample's folder."""
    folder = Path(folder)
    header = (folder / "header.spice").read_text().splitlines()
    match = SAMPLE.match(header[0]) if header else None
    if not match:
        raise SystemExit(f"{folder}: no corner and sample in the header's first line")
    figures = ngspice.figures((folder / "command.log").read_text())
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise SystemExit(f"{folder}: no {', '.join(missing)} in command.log")
    low = figures.get("after_low_mv", -math.inf)
    high = figures.get("after_high_mv", math.inf)
    return {"corner": match[1], "sample": int(match[2]), **figures, "after_low_mv": low, "after_high_mv": high,
            **{method: analysis_seconds(folder, method) for method in METHODS}}


def inside(row):
    """Whether the lead's flip point lies in the bisected bracket, its ends included to the printed digits."""
    return row["after_low_mv"] - 5e-5 <= row["flip_mv"] <= row["after_high_mv"] + 5e-5


def table(rows):
    lines = ["| Corner | Sample | Trim code | Bracket (mV) | Bisected after_mv | Flip (mV) | after_mv | In bracket "
             "| Search (s) | Lead (s) | Bisection (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    order = {corner: index for index, corner in enumerate(CORNERS)}
    for row in sorted(rows, key=lambda row: (order.get(row["corner"], len(order)), row["sample"])):
        seconds = [f"{row[method][0]:.0f} ({row[method][1]})" for method in METHODS]
        lines.append(f"| {row['corner']} | {row['sample']} | {row['trim_code']:.0f} | "
                     f"{row['after_low_mv']:+.1f} to {row['after_high_mv']:+.1f} | {row['bisect_after_mv']:.1f} | "
                     f"{row['flip_mv']:+.4f} | {row['after_mv']:.4f} | {'yes' if inside(row) else 'no'} | "
                     + " | ".join(seconds) + " |")
    totals = [sum(row[method][0] for row in rows) for method in METHODS]
    lines.append(f"| all | {len(rows)} | | | | | | {sum(inside(row) for row in rows)} of {len(rows)} | "
                 + " | ".join(f"{total:.0f}" for total in totals) + " |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.split("\n\n")[1])
    folders = sorted(path for path in Path(sys.argv[1]).iterdir() if (path / "command.log").is_file())
    if not folders:
        raise SystemExit(f"no sample folders with a command.log in {sys.argv[1]}")
    print(table([sample_row(folder) for folder in folders]))


if __name__ == "__main__":
    main()

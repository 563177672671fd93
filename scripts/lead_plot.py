"""The rings' lead against loop count 0.1 mV either side of the forced threshold, at every corner.

usage: python3 scripts/lead_plot.py OUT.png RUNS
RUNS holds the threshold bench's run folders typ, slow_cold and fast_hot
(spec/threshold of a signoff run or of `signoff sim ... threshold`).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from echelon import model  # noqa: E402

CORNERS = {"typ": 1.2, "slow_cold": 1.08, "fast_hot": 1.32}
LOOPS = model.NMAX


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    out, runs = Path(sys.argv[1]), Path(sys.argv[2])
    fig, axis = plt.subplots(figsize=(5.0, 2.8), dpi=80)
    for (corner, vdd), colour in zip(CORNERS.items(), ("C0", "C1", "C2")):
        for name, style in (("near_plus", "o-"), ("near_minus", "s--")):
            edges = model.free_rings(model.read_waves(runs / corner / f"{name}.txt"), vdd / 2)["edges"]
            lead = (edges["nt"][:LOOPS] - edges["pt"][:LOOPS]) * 1e3
            sign = "+" if name == "near_plus" else "-"
            axis.plot(np.arange(1, LOOPS + 1), lead, style, color=colour, markersize=3,
                      label=f"{corner}, threshold {sign}0.1 mV")
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("loop")
    axis.set_ylabel("lead of ring P (ps)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()

"""Own check of the model's linearity on a short run, for the planted fault that must move a model figure.

usage: python3 -m echelon.model_check RUN
RUN is the --out folder of `signoff sim signoff/echelon_eye.toml model`. Every
run folder of the model bench in it must have printed sndr_db and inl_lsb, and
each must meet the specification's rows sndr and inl, read from the limits.
"""

import sys
import tomllib
from pathlib import Path

from echelon import bench, ngspice

LIMITS = bench.ROOT / "signoff" / "echelon_eye.limits.toml"


class CheckError(Exception):
    pass


def limits(path=LIMITS):
    """The sndr minimum and the inl maximum of the specification."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    try:
        return rows["sndr"]["min"], rows["inl"]["max"]
    except KeyError as error:
        raise CheckError(f"{path} has no sndr minimum or inl maximum") from error


def figures(run):
    """sndr_db and inl_lsb of every model run folder under RUN, by folder name."""
    logs = sorted(Path(run).glob("spec/model/*/command.log"))
    if not logs:
        raise CheckError(f"no model run under {run}")
    found = {}
    for log in logs:
        values = ngspice.figures(log.read_text(errors="replace"))
        missing = [name for name in ("sndr_db", "inl_lsb") if name not in values]
        if missing:
            raise CheckError(f"{log}: no {' or '.join(missing)} printed")
        found[log.parent.name] = (values["sndr_db"], values["inl_lsb"])
    return found


def misses(found, sndr_min, inl_max):
    return [f"{where}: sndr {sndr:.2f} dB under {sndr_min} dB" for where, (sndr, _) in found.items() if sndr < sndr_min] \
        + [f"{where}: inl {inl:.3f} LSB over {inl_max} LSB" for where, (_, inl) in found.items() if inl > inl_max]


def main(arguments):
    if len(arguments) != 1:
        raise CheckError("usage: python3 -m echelon.model_check RUN")
    sndr_min, inl_max = limits()
    found = figures(arguments[0])
    for where, (sndr, inl) in found.items():
        print(f"{where}: sndr {sndr:.2f} dB, inl {inl:.3f} LSB")
    failed = misses(found, sndr_min, inl_max)
    for line in failed:
        print(f"model check: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CheckError as error:
        print(f"model check: {error}", file=sys.stderr)
        sys.exit(1)

"""Logic bench: the self-checking bench around the model, on its nominal and on starved parameters, and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
MODEL = RTL / "model"
BENCHES = ROOT / "bench" / "logic"
NOMINAL = MODEL / "nominal.params"
MINUTES = 5

# the rings' first and later loops, far beyond the 94 ns that a trial slot leaves
STARVED_LOOP_NS = 1000

MODEL_SUMMARY = re.compile(r"^logic bench: (\d+) checks, (\d+) failed$", re.MULTILINE)
RESET_SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
UNKNOWN = re.compile(r"^unknown outputs: (\d+)$", re.MULTILINE)
FAIL = re.compile(r"^FAIL\b", re.MULTILINE)


class LogicError(Exception):
    pass


def sources(*folders):
    """The SystemVerilog files of the folders, packages first, because Icarus needs them before their users."""
    files = []
    for folder in folders:
        found = sorted(Path(folder).glob("*.sv"))
        if not found:
            raise LogicError(f"no SystemVerilog sources in {folder}")
        files += found
    package = re.compile(r"^\s*package\s", re.MULTILINE)
    return sorted(files, key=lambda path: not package.search(path.read_text()))


def compile_bench(top, files, folder):
    binary = Path(folder) / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, files)]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise LogicError("iverilog is not installed") from None
    if compiled.returncode != 0:
        raise LogicError(f"{top} does not compile:\n{compiled.stdout}{compiled.stderr}")
    return binary


def simulate(binary, arguments, folder, name, minutes=MINUTES):
    log = Path(folder) / f"{name}.log"
    try:
        run = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, capture_output=True,
                             text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name} did not finish within {minutes} minutes") from None
    output = run.stdout + run.stderr
    log.write_text(output)
    if run.returncode != 0:
        raise LogicError(f"{name} stopped with exit code {run.returncode} (log {log}):\n{output[-2000:]}")
    return output


def single(pattern, output, what):
    found = pattern.findall(output)
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines of {what} in the bench output, not one")
    return found[0]


def model_checks(output):
    """Checks and failed checks of the model bench, whose FAIL lines must add up to its summary."""
    checks, failed = map(int, single(MODEL_SUMMARY, output, "logic bench summary"))
    listed = len(FAIL.findall(output))
    if listed != failed:
        raise LogicError(f"the summary counts {failed} failed checks, the output lists {listed}")
    if checks == 0:
        raise LogicError("the model bench made no check")
    return checks, failed


def reset_figures(output):
    """Output bits left unknown after reset, and the reset bench's failed checks."""
    unknown = int(single(UNKNOWN, output, "unknown outputs"))
    passed, failed = map(int, single(RESET_SUMMARY, output, "reset bench summary"))
    listed = len(FAIL.findall(output))
    if listed != failed:
        raise LogicError(f"the reset summary counts {failed} failed checks, the output lists {listed}")
    if passed + failed == 0:
        raise LogicError("the reset bench made no check")
    return unknown, failed


def starved_params(text):
    """The nominal parameter file with both loop periods far longer than a trial slot."""
    for name in ("loop_ns", "loop1_ns"):
        pattern = rf"(?m)^{name}\s+\S+[ \t]*$"
        if len(re.findall(pattern, text)) != 1:
            raise LogicError(f"the nominal parameters have no single line for {name}")
        text = re.sub(pattern, f"{name} {STARVED_LOOP_NS}", text)
    return text


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogicError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not NOMINAL.is_file():
        raise LogicError(f"no nominal model parameters at {NOMINAL}")
    starved = folder / "starved.params"
    starved.write_text(starved_params(NOMINAL.read_text()))

    # model bench
    bench = compile_bench("tb_logic_model", [*sources(RTL, MODEL), BENCHES / "tb_logic_model.sv"], folder)
    checks, failures = model_checks(simulate(bench, [f"+params={NOMINAL}"], folder, "nominal"))
    more, failed = model_checks(simulate(bench, [f"+params={starved}", "+starved"], folder, "starved"))
    checks += more
    failures += failed

    # reset test on the logic alone
    reset = compile_bench("tb_logic_reset", [*sources(RTL), BENCHES / "tb_logic_reset.sv"], folder)
    unknown, failed = reset_figures(simulate(reset, [], folder, "reset"))
    failures += failed

    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)

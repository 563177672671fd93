"""Flow bench: echelon_eye_logic through the kit's stock OpenROAD flow, figures read from its own reports."""

import json
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "scripts" / "flow" / "config.mk"
DESIGN = "echelon_eye_logic"
PLATFORM = "ihp-sg13g2"
MINUTES = 15
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)


class FlowError(Exception):
    pass


def stage_folder(run, kind):
    return Path(run) / kind / PLATFORM / DESIGN / "base"


def run_flow(folder, flow_home, minutes=MINUTES, threads=1):
    makefile = Path(flow_home) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no flow Makefile at {makefile}")
    if not CONFIG.is_file():
        raise FlowError(f"no flow configuration at {CONFIG}")
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "make.log"

    # the default target ends at finish, because the flow's lvs target fails as installed
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={threads}"]
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            returncode = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"the flow did not finish within {minutes} minutes (log {log})")
    if returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-15:])
        raise FlowError(f"make exited with {returncode} (log {log}):\n{tail}")


def metric(path, key):
    if not path.is_file():
        raise FlowError(f"no flow report {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a finite number")
    return value


def slacks(run):
    """Worst setup and hold slack over both corners, in ns, after the final extraction."""
    report = stage_folder(run, "logs") / "6_report.json"
    return metric(report, "finish__timing__setup__ws"), metric(report, "finish__timing__hold__ws")


def route_violations(run):
    """Violations left by the detailed router, counted in its DRC report and held against its own count."""
    report = stage_folder(run, "reports") / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"no detailed-route report {report}")
    text = report.read_text(errors="replace")
    counted = len(VIOLATION.findall(text))
    if text.strip() and counted == 0:
        raise FlowError(f"{report}: text but no violation entries")

    stated = metric(stage_folder(run, "logs") / "5_2_route.json", "detailedroute__route__drc_errors")
    if stated != counted:
        raise FlowError(f"{report} lists {counted} violations, the router's metrics {stated}")
    return counted


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    if not folder or not flow_home:
        raise FlowError("SIGNOFF_DIR and FLOW_HOME must both be set")
    run = Path(folder) / "flow"
    run_flow(run, flow_home)

    setup, hold = slacks(run)
    violations = route_violations(run)
    print(f"setup_slack_ns = {setup:.6g}")
    print(f"hold_slack_ns = {hold:.6g}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

"""Comparator decision time and loop count against input, on transistors and on the model, at typ without mismatch.

usage: python3 scripts/comparator_table.py NOMINAL OUT
NOMINAL is the run folder of `signoff sim signoff/echelon_eye.toml model
--corner typ --samples 0` (its header, cells and model.params are used); OUT
receives one ngspice run an input, the model's run, table.txt and
comparator_vs_input.txt (input_mv, model_ns, model_loops, transistor_ns,
transistor_loops).
"""

import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from echelon import bench, model, ngspice  # noqa: E402

INPUTS_MV = [0.0, 0.39, -0.39, 0.78, -0.78, 2.0, -2.0, 10.0, -10.0, 200.0, -200.0]
RIG = bench.ROOT / "bench" / "model" / "comparator_inputs.sp"
SAVED = ["v(done)", "v(loop)", "v(dec)"]
MODEL_SOURCES = ["rtl/model/model_params.sv", "rtl/model/vco_comparator_model.sv",
                 "rtl/model/vco_comparator_model_tb.sv", "rtl/loop_counter.sv"]


def transistors(run, folder, index, input_mv):
    """Decision time from EN, loops before DONE and the decision, from one ngspice run."""
    body = bench.inlined(RIG, folder).split("\n", 1)[1]
    control = [".save " + " ".join(SAVED), ".control", "set wr_singlescale", "set wr_vecnames",
               f"alter vstep_p dc = {input_mv / 2e3:.9g}", f"alter vstep_n dc = {-input_mv / 2e3:.9g}",
               "tran 20p 60n", f"wrdata input{index}.txt " + " ".join(SAVED), ".endc"]
    # the loop counter runs through d_cosim and keeps its state between analyses, so one run an input
    ngspice.run(bench.assemble(run, "echelon-eye comparator against input", body + "\n".join(control)), folder,
                f"transistors_{index}", minutes=30)
    waves = model.read_waves(folder / f"input{index}.txt")
    done = model.rising_edges(waves, "v(done)", 0.6)
    if done.size == 0:
        raise SystemExit(f"no decision at {input_mv} mV on transistors")
    loops = model.rising_edges(waves, "v(loop)", 0.6)
    decision = np.interp(done[0] + 0.5, waves["time"] * 1e9, waves["v(dec)"]) > 0.6
    return done[0] - model.ENABLE_NS, int(np.count_nonzero(loops < done[0])), int(decision)


def model_rows(nominal, folder):
    """The model's comparator with the loop counter on the nominal parameters, noise set to 0."""
    values = model.read_params(nominal / "model.params")
    values["noise_mv"] = 0.0
    params = folder / "table.params"
    model.write_params(params, values, "nominal typ parameters with the noise set to 0, "
                                       "written by scripts/comparator_table.py")
    inputs = folder / "inputs.txt"
    inputs.write_text("".join(f"{value}\n" for value in INPUTS_MV))
    compiled = folder / "comparator_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "vco_comparator_model_tb", "-o", str(compiled),
                    *[str(bench.ROOT / source) for source in MODEL_SOURCES]], check=True)
    subprocess.run(["vvp", "-n", str(compiled), f"+params={params}", f"+inputs={inputs}",
                    f"+out={folder / 'model.txt'}"], check=True, capture_output=True)
    rows = [line.split() for line in (folder / "model.txt").read_text().splitlines() if not line.startswith("#")]
    if len(rows) != len(INPUTS_MV):
        raise SystemExit(f"the model gave {len(rows)} rows for {len(INPUTS_MV)} inputs")
    return [(float(time), int(loops), int(decision)) for _, time, loops, decision in rows], values


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: comparator_table.py NOMINAL OUT")
    nominal, folder = Path(sys.argv[1]), Path(sys.argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    run = {"SIGNOFF_HEADER": str(nominal / "header.spice"), "SIGNOFF_NETLIST": str(nominal / "cells.spice"),
           "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "typ"}
    shutil.copy(nominal.parent.parent.parent / "spice" / ".spiceinit", folder / ".spiceinit")

    with ThreadPoolExecutor(2) as pool:
        measured = list(pool.map(lambda item: transistors(run, folder, *item), enumerate(INPUTS_MV)))
    modelled, values = model_rows(nominal, folder)

    lines = [f"{'input_mv':>9} | {'transistor_ns':>13} {'loops':>5} {'dec':>3} | {'model_ns':>9} {'loops':>5} {'dec':>3}"]
    data = []
    for input_mv, (time, loops, decision), (model_time, model_loops, model_decision) in zip(INPUTS_MV, measured,
                                                                                          modelled):
        lines.append(f"{input_mv:>9g} | {time:>13.2f} {loops:>5d} {decision:>3d} | {model_time:>9.2f} "
                     f"{model_loops:>5d} {model_decision:>3d}")
        data.append(f"{input_mv:g} {model_time:.3f} {model_loops} {time:.3f} {loops}")
    lines.append(f"model offsets: {values['first_offset_mv']:+.3f} mV at the first edge, "
                 f"{values['offset_mv']:+.3f} mV a loop")
    (folder / "table.txt").write_text("\n".join(lines) + "\n")
    (folder / "comparator_vs_input.txt").write_text("# input_mv model_ns model_loops transistor_ns transistor_loops\n"
                                                    + "\n".join(data) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
BENCHES = {
    "tb_logic": ROOT / "tests" / "rtl" / "tb_logic.sv",
    "tb_logic_reset": ROOT / "bench" / "logic" / "tb_logic_reset.sv",
}
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def rtl_sources(directory=ROOT / "rtl"):
    sources = sorted(directory.glob("*.sv"))
    assert sources, f"no sources in {directory}"
    return sources


def run_bench(bench, workdir, sources=None):
    sources = rtl_sources() if sources is None else sources
    binary = workdir / f"{bench}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), *map(str, sources), str(BENCHES[bench])],
        capture_output=True, text=True, timeout=120,
    )
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr


def summary(output):
    found = SUMMARY.findall(output)
    if len(found) != 1:
        raise ValueError("bench output has no single closing line")
    passed, failed = map(int, found[0])
    return passed, failed


def test_logic_bench(tmp_path):
    returncode, output = run_bench("tb_logic", tmp_path)
    assert returncode == 0, output
    passed, failed = summary(output)
    assert failed == 0, output
    assert passed > 0


def test_reset_bench(tmp_path):
    returncode, output = run_bench("tb_logic_reset", tmp_path)
    assert returncode == 0, output
    passed, failed = summary(output)
    assert "unknown outputs: 0" in output, output
    assert failed == 0, output
    assert passed > 0


@pytest.mark.parametrize("output", [
    "",
    "12 passed\n",
    "3 passed, 0 failed\n3 passed, 0 failed\n",
    "3 passed, x failed\n",
])
def test_summary_rejects_garbled_output(output):
    with pytest.raises(ValueError):
        summary(output)


# deliberate bugs, each applied to a copy of the rtl
MUTANTS = {
    "en_rises_on_rising_edge": (
        "sar_logic.sv",
        "always_ff @(negedge clk or negedge reset_n)",
        "always_ff @(posedge clk or negedge reset_n)",
        "tb_logic",
    ),
    "dec_inverted": (
        "sar_logic.sv",
        "assign decision  = done && dec;",
        "assign decision  = done && !dec;",
        "tb_logic",
    ),
    "ready_only_on_new_code": (
        "sar_logic.sv",
        "ready <= 1'b1;",
        "ready <= dout != {b[9:1], decision};",
        "tb_logic",
    ),
    "late_never_cleared": (
        "sar_logic.sv",
        "late_seen <= 1'b0;\n      end else",
        "end else",
        "tb_logic",
    ),
    "sample_low_in_reset": (
        "sar_logic.sv",
        "sample       <= 1'b1;",
        "sample       <= 1'b0;",
        "tb_logic_reset",
    ),
    "counter_without_reset": (
        "sar_logic.sv",
        "cycle        <= 5'd30;",
        "",
        "tb_logic_reset",
    ),
}


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_bench_catches_deliberate_bug(name, tmp_path):
    file, original, replacement, bench = MUTANTS[name]
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy, ignore=shutil.ignore_patterns("cosim"))
    text = (copy / file).read_text()
    assert text.count(original) == 1, f"{name} no longer applies to {file}"
    patched = text.replace(original, replacement)
    (copy / file).write_text(f"// deliberate test bug: {name.replace('_', ' ')}\n" + patched)

    returncode, output = run_bench(bench, tmp_path, rtl_sources(copy))
    try:
        passed, failed = summary(output)
    except ValueError:
        failed = 1
    assert failed > 0 or returncode != 0, f"{bench} missed the deliberate bug {name}"


def cell_models(workdir):
    # icarus rejects the kit's specify blocks, and the flops read their pins through
    # delayed_ copies that only the specify block drives
    text = (KIT_CELLS / "verilog" / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"^\s*specify\b.*?^\s*endspecify\b", "", text, flags=re.MULTILINE | re.DOTALL)
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)
    models = workdir / "cells.v"
    models.write_text(text)
    return [models, KIT_CELLS / "verilog" / "sg13g2_udp.v"]


@pytest.fixture(scope="module")
def gate_netlist(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("synth")
    shutil.copytree(ROOT / "rtl", workdir / "rtl", ignore=shutil.ignore_patterns("cosim"))
    environment = dict(os.environ, TMPDIR="/tmp",
                       LIBERTY=str(KIT_CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"))
    synth = subprocess.run(
        ["yosys", "-q", "-c", str(ROOT / "scripts" / "synth_logic.tcl")],
        cwd=workdir, env=environment, capture_output=True, text=True, timeout=300,
    )
    assert synth.returncode == 0, synth.stdout + synth.stderr
    return [workdir / "build" / "logic" / "echelon_eye_logic.v", *cell_models(workdir)]


@pytest.mark.parametrize("bench", ["tb_logic", "tb_logic_reset"])
def test_gate_level_netlist(bench, gate_netlist, tmp_path):
    returncode, output = run_bench(bench, tmp_path, gate_netlist)
    assert returncode == 0, output
    passed, failed = summary(output)
    assert failed == 0, output
    assert passed > 0

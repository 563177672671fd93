"""Decks for the command benches, made from the committed decks and the run's header and cells."""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class BenchError(Exception):
    pass


def environment():
    """What signoff hands a command bench, checked so that a missing part fails at once."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    found = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[name]).is_file():
            raise BenchError(f"{name} names no file: {found[name]}")
    return found


def inlined(path, folder):
    """A deck's text with $ROOT resolved, the project's own includes read in, and each
    d_cosim model linked into the run folder.

    ngspice lowers the case of a sim_args path, so the compiled logic is reached
    through a link with a lower-case name beside the deck.
    """
    text = Path(path).read_text().replace("$ROOT", str(ROOT))

    def include(match):
        target = Path(match[1])
        if not target.is_file():
            raise BenchError(f"{path}: no file {target} to include")
        return inlined(target, folder)

    text = re.sub(rf"(?im)^\.include\s+({re.escape(str(ROOT))}/\S+)\s*$", include, text)

    def link(match):
        target = Path(match[2])
        if not target.is_file():
            raise BenchError(f"{path}: no compiled logic {target}; run make cosim")
        place = Path(folder) / target.name.lower()
        if place.is_symlink() or place.exists():
            place.unlink()
        place.symlink_to(target)
        return f'{match[1]}{place.name}"'

    return re.sub(r'(sim_args\s*=\s*\[\s*")(/[^"]+)"', link, text)


def production_run(run, folder, vdd=1.2, temp=27):
    """The run at the tester's supply and temperature, with the corner's process and the same mismatch.

    Only the supply and temperature lines of the header change, so the
    models, the seed and the order of the mismatch draws stay as they are.
    """
    header = Path(run["SIGNOFF_HEADER"]).read_text()
    header = substitute(header, r"^\.temp\s+\S+\s*$", f".temp {temp}", "the temperature")
    header = substitute(header, r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", "the supply")
    path = Path(folder) / "production_header.spice"
    path.write_text(header)
    return run | {"SIGNOFF_HEADER": str(path), "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp)}


def has_mismatch(run):
    """Whether the run's models draw mismatch."""
    return "_mismatch" in Path(run["SIGNOFF_HEADER"]).read_text()


def substitute(text, pattern, replacement, what):
    """Replace exactly one line matching pattern, so that a changed template fails loudly."""
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise BenchError(f"the template has {len(found)} lines for {what}, not one")
    return re.sub(pattern, replacement, text, flags=re.M)


def assemble(run, title, body):
    """A whole deck: the title, the run's header and cells, the kit's cells, the body and .end."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    return "\n".join([title, f".include {run['SIGNOFF_HEADER']}", f".include {run['SIGNOFF_NETLIST']}",
                      f".include {kit}", body.rstrip(), ".end", ""])


def run_params(body, environ):
    """Values of the template's own .params that the run sets, such as duty under --at duty=0.45.

    signoff puts them into the header, which comes before the template's
    defaults, and ngspice keeps the last definition.
    """
    names = re.findall(r"(?m)(?:^\.param\s+|\s)(\w+)\s*=", "\n".join(re.findall(r"(?m)^\.param .*$", body)))
    return {name: environ[f"SIGNOFF_{name.upper()}"] for name in names if f"SIGNOFF_{name.upper()}" in environ}


def deck(template, folder, run, title, params):
    """The template deck for this run, with the run's own values of its params, then the given ones."""
    body = inlined(template, folder).split("\n", 1)[1]
    body = re.sub(r"(?m)^\.end\s*$", "", body)
    for name, value in (run_params(body, os.environ) | params).items():
        body = substitute(body, rf"^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", f"param {name}")
    return assemble(run, title, body)

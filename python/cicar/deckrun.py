# ----------------------------------------------------------------------
# deckrun.py        Kit cells, netlist names and ngspice runs of benches
# ----------------------------------------------------------------------
"""Helpers shared by the command benches that write their own decks."""

import re
import subprocess
from pathlib import Path


class BenchError(RuntimeError):
    """The bench could not run or a simulation failed."""


def defined_subckts(path):
    text = Path(path).read_text()
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def kit_cells(pdk_root, names, target):
    """Copy the few kit standard cells a bench uses into target."""
    library = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        text = library.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit cell library {library}: {error.strerror}") from error
    blocks = []
    for name in names:
        match = re.search(
            rf"^\.subckt sky130_fd_sc_hd__{name} .*?^\.ends", text, re.M | re.S | re.I
        )
        if not match:
            raise BenchError(f"kit cell sky130_fd_sc_hd__{name} not found in {library}")
        blocks.append(match.group(0))
    Path(target).write_text("\n".join(blocks) + "\n")


def simulate(workdir, name, text):
    deck_path = Path(workdir) / f"{name}.sp"
    log_path = Path(workdir) / f"{name}.log"
    deck_path.write_text(text)
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=workdir, stdout=log, stderr=subprocess.STDOUT
        )
    log_text = log_path.read_text(errors="replace")
    failed = [
        line for line in log_text.splitlines()
        if re.search(r"^\s*error|simulation\(s\) aborted|timestep too small|singular matrix", line, re.I)
        and "warning" not in line.lower()
    ]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"ngspice exit status {result.returncode}"
        raise BenchError(f"{name}: simulation failed ({detail}), see {log_path}")
    return log_text

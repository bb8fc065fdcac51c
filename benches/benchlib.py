"""Shared pieces of the command benches: run folder set-up and ngspice runs."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
STDCELL_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class BenchError(RuntimeError):
    pass


def environment():
    """The corner and files that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise BenchError(f"{name} names a missing file {env[name]}")
    env["SIGNOFF_VDD"] = float(os.environ.get("SIGNOFF_VDD", "nan"))
    return env


def write_spiceinit(folder):
    kit_init = KIT / "libs.tech/ngspice/.spiceinit"
    osdi = []
    for line in kit_init.read_text().splitlines():
        if line.strip().startswith("osdi"):
            path = line.split(None, 1)[1].strip().strip("'\"")
            path = path.replace("$PDK_ROOT", str(PDK_ROOT)).replace("$PDK", "ihp-sg13g2")
            if not Path(path).is_file():
                raise BenchError(f"kit model library missing: {path}")
            osdi.append(f"osdi {path}")
    if not osdi:
        raise BenchError(f"no osdi line in {kit_init}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", *osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def subckt_names(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def stdcell_supplement(netlist_text, *sources):
    """Kit standard cells used by the levels above but absent from the cell netlist."""
    defined = subckt_names(netlist_text)
    used = set()
    for text in (netlist_text, *sources):
        for line in text.splitlines():
            line = line.strip()
            if line[:1].lower() == "x":
                used.update(w.lower() for w in line.split() if w.lower().startswith("sg13g2_"))
    wanted = sorted(used - defined)
    if not wanted:
        return ""
    library = STDCELL_SPICE.read_text()
    blocks = []
    for name in wanted:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", library, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"standard cell {name} not in {STDCELL_SPICE}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def run_ngspice(deck_path, log_path, timeout_s=3600):
    """Batch run in the deck's folder; returns the CPU seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(
                ["ngspice", "-b", Path(deck_path).name],
                cwd=Path(deck_path).parent, stdout=log, stderr=subprocess.STDOUT,
                timeout=timeout_s,
            )
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"ngspice timed out on {deck_path}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = Path(log_path).read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode} on {deck_path}; see {log_path}")
    for fatal in ("Simulation interrupted", "Timestep too small", "run simulation(s) aborted",
                  "Unable to open input file", "mismatched XSPICE/co-simulator", "failed!",
                  "Could not find", "unknown subckt", "Too few parameters"):
        if fatal in text:
            raise BenchError(f"ngspice reported '{fatal}' on {deck_path}; see {log_path}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise BenchError(f"simulation wrote no {path.name}")
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise BenchError(f"{path.name}: {data.shape} does not fit its header of {len(header)}")
    columns = {name.lower(): data[:, k] for k, name in enumerate(header)}
    out = {}
    for name in ["time", *names]:
        if name.lower() not in columns:
            raise BenchError(f"{path.name} has no column {name}")
        out[name] = columns[name.lower()]
    return out


def fail(message):
    print(f"bench error: {message}", file=sys.stderr)
    sys.exit(1)

"""Shared pieces of the command benches: run folder set-up and ngspice runs."""

import os
import re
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


FATAL = ("Simulation interrupted", "Timestep too small", "run simulation(s) aborted",
         "Unable to open input file", "mismatched XSPICE/co-simulator", "failed!",
         "Could not find", "unknown subckt", "Too few parameters", "too few nodes")


def run_ngspice(*decks, timeout_s=7200):
    """Batch runs side by side, one process a deck; returns the CPU seconds of each."""
    running = []
    for deck in decks:
        deck = Path(deck)
        log = open(deck.with_suffix(".log"), "w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                   stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        running.append((deck, log, process))
    seconds, errors = [], []
    for deck, log, process in running:
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except ChildProcessError:
            status, usage = None, None
        log.close()
        code = os.waitstatus_to_exitcode(status) if status is not None else process.wait(timeout_s)
        text = deck.with_suffix(".log").read_text(errors="replace")
        if code != 0:
            errors.append(f"ngspice exit {code} on {deck}")
        for fatal in FATAL:
            if fatal in text:
                errors.append(f"ngspice reported '{fatal}' on {deck}")
        seconds.append(usage.ru_utime + usage.ru_stime if usage else float("nan"))
    if errors:
        raise BenchError("; ".join(errors) + " (see the .log beside each deck)")
    return seconds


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


def transient_statistics(log):
    """Time points and Newton iterations of the transient, from ngspice's rusage lines."""
    text = Path(log).read_text(errors="replace")
    found = {}
    for key, name in (("points", "Transient timepoints"), ("iterations", "Transient iterations")):
        match = re.search(rf"^{name}\s*=\s*(\d+)", text, re.M)
        if not match:
            raise BenchError(f"{Path(log).name} has no '{name}' line")
        found[key] = int(match.group(1))
    if found["points"] < 1:
        raise BenchError(f"{Path(log).name}: no transient time point")
    return found["points"], found["iterations"]


def solver_profile(log):
    """Rejected time points and the share of the transient's time spent in device loading,
    from the lines of ngspice's rusage all."""
    text = Path(log).read_text(errors="replace")
    names = {"rejected": "Rejected timepoints", "analysis": "Transient analysis time",
             "load": "Transient load time"}
    found = {}
    for key, name in names.items():
        match = re.search(rf"^{name}\s*=\s*([0-9.eE+-]+)\s*$", text, re.M)
        if not match:
            raise BenchError(f"{Path(log).name} has no '{name}' line")
        found[key] = float(match.group(1))
    if found["analysis"] <= 0 or not 0 <= found["load"] <= found["analysis"]:
        raise BenchError(f"{Path(log).name}: load time {found['load']} s against analysis time "
                         f"{found['analysis']} s")
    return int(found["rejected"]), found["load"] / found["analysis"]


def fail(message):
    print(f"bench error: {message}", file=sys.stderr)
    sys.exit(1)

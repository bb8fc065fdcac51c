import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402

CROSSINGS = """
kind = "models"
[[corner]]
name = "hot"
[[corner]]
name = "cold"
[[bench]]
name = "settle"
[[bench]]
name = "ota_loop"
[[bench]]
name = "clkgen"
"""

LIMITS = """
[[spec]]
name = "settle"
figure = "settle.settle_ns"
max = 20
unit = "ns"
[[spec]]
name = "dm_stability"
figure = "ota_loop.dm_pm_deg"
min = 45
unit = "deg"
[[spec]]
name = "dm_stretch"
figure = "ota_loop.dm_pm_deg"
min = 70
stretch = true
"""

PROJECT = """
include = "limits.toml"
[[spec]]
name = "cm_stability"
figure = "ota_loop.cm_pm_deg"
min = 45
"""


def project(tmp_path, logs, stdout=None):
    """A project root with both configurations, signoff's output and the decks' logs."""
    (tmp_path / "crossings.toml").write_text(CROSSINGS)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "project.toml").write_text(PROJECT)
    runs = tmp_path / "runs"
    summaries = []
    for corner in ("hot", "cold"):
        for bench in ("settle", "ota_loop", "clkgen"):
            text = logs.get((bench, corner), "")
            folder = runs / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(text)
            values = crossings.printed_values(text)
            words = ", ".join(f"{name}={max(every):.5g}" for name, every in values.items())
            summaries.append(f"{bench} {corner}: {words or 'no line'}")
    (tmp_path / "sim.txt").write_text("\n".join(stdout or summaries) + "\n")
    return runs


def lines_of(tmp_path, runs):
    return crossings.crossing_lines(tmp_path / "crossings.toml", tmp_path / "project.toml", tmp_path / "sim.txt", runs, tmp_path)


def find(lines, bench, corner, figure):
    found = [line for line in lines if line[:3] == (bench, corner, figure)]
    assert len(found) == 1, found
    return found[0]


GOOD = {
    ("settle", "hot"): "settle_ns = 1.25e+01\n",
    ("settle", "cold"): "step 0.34 v, settled after 25.0 ns\nsettle_ns = 25.0\n",
    ("ota_loop", "hot"): "dm_pm_deg = 60.0\ndm_pm_deg = 44.0\ncm_pm_deg = 50\ncm_pm_deg = 80\n",
    ("ota_loop", "cold"): "dm_pm_deg = 44.0\ndm_pm_deg = 60.0\ncm_pm_deg = 80\ncm_pm_deg = 50\n",
    ("clkgen", "hot"): "p1_fall             =  1.283526e-07\ngap_ns = 1.02\nlead_ns = 0.5\n",
    ("clkgen", "cold"): "gap_ns = 0.98\nlead_ns = 0.4\n",
}


def test_known_values_against_their_limits(tmp_path):
    lines = lines_of(tmp_path, project(tmp_path, GOOD))
    assert find(lines, "settle", "hot", "settle_ns")[3:] == ("12.5", "max 20 ns", "met")
    assert find(lines, "settle", "cold", "settle_ns")[3:] == ("25", "max 20 ns", "not met")
    assert find(lines, "ota_loop", "hot", "cm_pm_deg")[3:] == ("50", "min 45", "met")
    assert find(lines, "clkgen", "cold", "gap_ns")[3:] == ("0.98", "no row", "printed")
    assert len(lines) == 2 * (1 + 3 + 2)


def test_worst_value_in_either_order(tmp_path):
    lines = lines_of(tmp_path, project(tmp_path, GOOD))
    for corner in ("hot", "cold"):
        dm = [line for line in lines if line[:3] == ("ota_loop", corner, "dm_pm_deg")]
        assert [line[3:] for line in dm] == [("44", "min 45 deg", "not met"), ("44", "min 70", "not met (stretch)")]
        assert find(lines, "ota_loop", corner, "cm_pm_deg")[3] == "50"
    assert crossings.worst({"max": 20}, [12.0, 30.0]) == (30.0, False)
    assert crossings.worst({"max": 20}, [30.0, 12.0]) == (30.0, False)
    assert crossings.worst({"min": 800, "max": 1300}, [1250.0, 820.0]) == (820.0, True)
    assert crossings.worst({"min": 800, "max": 1300}, [820.0, 1290.0]) == (1290.0, True)


def test_stretch_miss_alone_is_no_failure(tmp_path):
    logs = dict(GOOD)
    logs[("settle", "cold")] = "settle_ns = 15\n"
    logs[("ota_loop", "hot")] = logs[("ota_loop", "cold")] = "dm_pm_deg = 60\ncm_pm_deg = 60\n"
    lines = lines_of(tmp_path, project(tmp_path, logs))
    assert [line[-1] for line in crossings.failed(lines)] == []
    dm = [line[-1] for line in lines if line[:3] == ("ota_loop", "hot", "dm_pm_deg")]
    assert dm == ["met", "not met (stretch)"]


def test_failed_run_is_never_a_pass(tmp_path):
    stdout = ["settle hot: ngspice: doAnalyses: TRAN:  Timestep too small; see run.log",
              "ota_loop hot: dm_pm_deg=60, cm_pm_deg=none",
              "clkgen hot: gap_ns=1.02, lead_ns=0.5",
              "settle cold: settle_ns=25"]
    lines = lines_of(tmp_path, project(tmp_path, GOOD, stdout))
    assert find(lines, "settle", "hot", "-")[-1].startswith("run failed: ngspice")
    assert find(lines, "ota_loop", "hot", "-")[-1].startswith("run failed")
    assert find(lines, "clkgen", "hot", "gap_ns")[-1] == "printed"
    assert find(lines, "settle", "cold", "settle_ns")[3:] == ("25", "max 20 ns", "not met")
    assert find(lines, "clkgen", "cold", "-")[-1] == "not run"


def test_missing_and_garbled_inputs_fail(tmp_path):
    logs = dict(GOOD)
    logs[("settle", "hot")] = "settle_ns = twelve\n"
    logs[("clkgen", "cold")] = "clkgen: an edge was not found, no figures\n"
    runs = project(tmp_path, logs)
    lines = lines_of(tmp_path, runs)
    assert find(lines, "settle", "hot", "-")[-1] == "run failed: no line"
    assert find(lines, "clkgen", "cold", "-")[-1] == "run failed: no line"

    (runs / "spec" / "clkgen" / "cold" / "run.log").write_text("p1_fall             =  1.283526e-07\n")
    (tmp_path / "sim.txt").write_text("clkgen cold: p1_fall=1.2835e-07\n")
    assert find(lines_of(tmp_path, runs), "clkgen", "cold", "-")[-1] == "run failed: no figure printed"

    (runs / "spec" / "settle" / "hot" / "run.log").unlink()
    (tmp_path / "sim.txt").write_text("settle hot: settle_ns=12.5\n")
    lines = lines_of(tmp_path, runs)
    assert find(lines, "settle", "hot", "-")[-1] == "run failed: no run log"
    assert all(line[-1] == "not run" for line in lines if line[1] == "cold")

    (tmp_path / "sim.txt").unlink()
    lines = lines_of(tmp_path, runs)
    assert len(lines) == len(crossings.failed(lines)) == 6


def test_unread_configuration_fails(tmp_path):
    runs = project(tmp_path, GOOD)
    (tmp_path / "limits.toml").write_text("[[spec]]\nname = 'settle'\nfigure = 'settle.settle_ns'\n")
    with pytest.raises(crossings.CrossingError):
        lines_of(tmp_path, runs)
    (tmp_path / "limits.toml").unlink()
    with pytest.raises(crossings.CrossingError):
        lines_of(tmp_path, runs)
    assert crossings.main(["--config", str(tmp_path / "none.toml"), "--out", str(tmp_path / "out.txt")]) == 2


def test_table_and_exit_status(tmp_path):
    runs = project(tmp_path, GOOD)
    out = tmp_path / "crossings.txt"
    status = crossings.main(["--config", str(tmp_path / "crossings.toml"), "--rows", str(tmp_path / "project.toml"),
                             "--stdout", str(tmp_path / "sim.txt"), "--runs", str(runs), "--out", str(out), "--root", str(tmp_path)])
    assert status == 1
    text = out.read_text().splitlines()
    assert text[1].split() == ["bench", "corner", "figure", "value", "limit", "status"]
    assert any(line.split()[:4] == ["settle", "cold", "settle_ns", "25"] and line.endswith("not met") for line in text)

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from benchlib import BenchError, solver_profile, transient_statistics  # noqa: E402

RUSAGE = """\
Total iterations = 9700
Transient iterations = 9670
Transient timepoints = 1890
Accepted timepoints = 1890
Rejected timepoints = 550
Transient analysis time = 200.0
Transient load time = 160.0
Transient factor time = 27.0
"""


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_profile_known_answer(tmp_path):
    rejected, share = solver_profile(write(tmp_path, RUSAGE))
    assert rejected == 550
    assert share == pytest.approx(0.8)
    assert transient_statistics(write(tmp_path, RUSAGE)) == (1890, 9670)


def test_profile_missing_line_fails(tmp_path):
    text = RUSAGE.replace("Rejected timepoints = 550\n", "")
    with pytest.raises(BenchError, match="Rejected timepoints"):
        solver_profile(write(tmp_path, text))


def test_profile_load_above_analysis_fails(tmp_path):
    text = RUSAGE.replace("Transient load time = 160.0", "Transient load time = 260.0")
    with pytest.raises(BenchError, match="load time"):
        solver_profile(write(tmp_path, text))


def test_profile_garbled_number_fails(tmp_path):
    text = RUSAGE.replace("Transient analysis time = 200.0", "Transient analysis time = fast")
    with pytest.raises(BenchError):
        solver_profile(write(tmp_path, text))

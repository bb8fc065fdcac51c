import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_seq_smoke_in_icarus(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = tmp_path / "seq_smoke"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/seq.sv"),
         str(ROOT / "tests/cases/seq_smoke_tb.sv")],
        check=True,
    )
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert "SEQ SMOKE PASS" in run.stdout, run.stdout

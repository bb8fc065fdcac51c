import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import meas  # noqa: E402
from benchlib import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def widths(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 3 and words[3] == "cap_cmim" and words[1] != "VSS":
            width = next(w for w in words if w.startswith("w="))
            found[words[1][4:].lower()] = meas.spice_number(width[2:])
    return found


@pytest.mark.parametrize("name", ["dac_array_schematic.spice", "dac_array_extracted.spice"])
def test_every_unit_scaled_by_its_area(name):
    text = (CASES / name).read_text()
    scaled = widths(meas.unit_caps(text))
    assert sorted(scaled) == sorted(meas.AREA_PCT)
    for unit, pct in meas.AREA_PCT.items():
        assert scaled[unit] == pytest.approx(12.33e-6 * (1 + pct / 100), rel=1e-6)
    assert scaled["p0"] > scaled["p1"]


def test_dummies_keep_their_size():
    text = meas.unit_caps((CASES / "dac_array_extracted.spice").read_text())
    dummies = [line for line in text.splitlines() if line.startswith(("X0 ", "X40 "))]
    assert dummies == ["X0 VSS VSS cap_cmim l=12.33u w=12.33u", "X40 VSS VSS cap_cmim l=12.33u w=12.33u"]


def test_extraction_recognised_by_its_wiring():
    assert meas.array_is_extracted((CASES / "dac_array_extracted.spice").read_text())
    assert not meas.array_is_extracted((CASES / "dac_array_schematic.spice").read_text())


def test_missing_unit_fails():
    text = (CASES / "dac_array_schematic.spice").read_text()
    text = re.sub(r"^XCN3 .*\n", "", text, flags=re.M)
    with pytest.raises(BenchError, match="once each"):
        meas.unit_caps(text)


def test_unit_on_a_foreign_node_fails():
    text = (CASES / "dac_array_schematic.spice").read_text().replace("XCN3 TOP_N3 BOT_N3", "XCN3 TOP_N3 BOT_N4")
    with pytest.raises(BenchError, match="unexpected capacitor"):
        meas.unit_caps(text)


def test_no_array_fails():
    with pytest.raises(BenchError, match="no dac_array"):
        meas.unit_caps(".subckt other a b\n.ends\n")


@pytest.mark.parametrize("text, value", [("12.33u", 12.33e-6), ("1.2e-5", 1.2e-5), ("3meg", 3e6), ("5f", 5e-15)])
def test_spice_numbers(text, value):
    assert meas.spice_number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(BenchError):
        meas.spice_number("twelve")

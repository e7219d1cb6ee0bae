# ============================================================================
# test_datasheet_plots.py  -  datasheet inputs from known logs
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402


def test_printed_supply_is_read():
    log = "supply_avg = -3.6e-05 from= 6e-05 to= 1.6e-04\nsupply_ua = 3.6377090000e+01\n"
    assert datasheet_plots.supply_ua(log) == pytest.approx(36.37709)


@pytest.mark.parametrize("log", ["", "supply_ua = \n", "supply_ua = 3.6e+01x\n",
                                 "supply_ua = -3.6e+01\n", "supply_ua = 1\nsupply_ua = 2\n"])
def test_missing_garbled_or_signed_supply_fails(log):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.supply_ua(log)


def test_missing_run_fails(tmp_path):
    assert datasheet_plots.main([str(tmp_path), "--output", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()

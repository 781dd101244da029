# ------------------------------------------------------------------
# test_start.py  Filter capacitor read by the start bench
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import start  # noqa: E402


def test_reads_nominal_capacitor():
    netlist = "* filter\nCfilt    vctrl  vss    {2.3p*cap_spread}  $ note\nRtop vdd vhi {4k*res_spread}\n"
    assert start.filter_capacitance(netlist) == pytest.approx(2.3e-12, rel=1e-9)


def test_reads_committed_filter():
    value = start.filter_capacitance(start.FILTER_FILE.read_text())
    assert 1e-12 < value < 5e-12


@pytest.mark.parametrize("netlist", [
    "",
    "Cfilt vctrl vss 2.3p\n",
    "Cfilt vctrl vss {2.3p*cap_spread}\nCfilt vctrl vss {2.3p*cap_spread}\n",
    "Cfilt vctrl vss {2.3n*cap_spread}\n",
])
def test_missing_or_garbled_line_fails(netlist):
    with pytest.raises(ValueError):
        start.filter_capacitance(netlist)

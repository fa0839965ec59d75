import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "measure"))
import net_cap  # noqa: E402

NETLIST = """* case, extracted by Magic
.subckt case BL BLB VSS
X0 BL G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 BL VSS 10.5f
C1 BLB bl 2.5e-15
C2 BLB VSS
+ 1f
C3 G VSS 100f
.ends
"""


def test_net_cap_sums_every_capacitor_on_the_net():
    found = net_cap.wiring(NETLIST, ["BL", "BLB"])
    assert found == pytest.approx({"BL": 13.0, "BLB": 3.5})


@pytest.mark.parametrize("order", [["BL", "BLB"], ["BLB", "BL"]])
def test_net_cap_names_the_largest_in_either_order(tmp_path, capsys, order):
    (tmp_path / "n.spice").write_text(NETLIST)
    assert net_cap.main(["net_cap.py", str(tmp_path / "n.spice"), *order]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "largest BL 13.00 fF"


def test_net_cap_fails_on_a_net_without_capacitors(tmp_path):
    (tmp_path / "n.spice").write_text(NETLIST)
    assert net_cap.main(["net_cap.py", str(tmp_path / "n.spice"), "BL", "WWLB0"]) == 1


@pytest.mark.parametrize("line", ["C9 BL VSS ten", "C9 BL VSS", "C9 BL VSS -1f"])
def test_net_cap_fails_on_a_garbled_capacitor(tmp_path, line):
    (tmp_path / "n.spice").write_text(NETLIST.replace(".ends", line + "\n.ends"))
    assert net_cap.main(["net_cap.py", str(tmp_path / "n.spice"), "BL"]) == 1


def test_net_cap_fails_on_a_missing_netlist(tmp_path):
    assert net_cap.main(["net_cap.py", str(tmp_path / "absent.spice"), "BL"]) == 1

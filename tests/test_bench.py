import pytest

from nunatak.bench import tail_fingers
from nunatak.spice import SimulationError

CORE = """.subckt nbq_core inp inn outp outn vcm vbn vbp vbc vtune pdb ctla cfba ctlb cfbb vdd vss
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.58 as=174.3 ps=1246 w=15 l=4
X38 vss vbn xgm1_sp vss sky130_fd_pr__nfet_01v8 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=4
X128 xgm1_sp vbn vss vss sky130_fd_pr__nfet_01v8 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=4
X129 xgm1_sn vbn vss vss sky130_fd_pr__nfet_01v8 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=4
X130 xgm1_sp vtune xgm1_sn vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=4
X131 xgm1_sp vbn vss vss sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
.ends nbq_core
"""


def test_tail_fingers_in_either_orientation():
    # the extraction writes drain and source in either order; the other tail, the degeneration and a
    # device of another kind on the same nets are not Gm1's first tail
    assert tail_fingers(CORE) == ["x38", "x128"]


def test_tail_fingers_missing_raise():
    with pytest.raises(SimulationError, match="no tail"):
        tail_fingers(CORE.replace("xgm1_sp", "net_14_89"))

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import capacitance as table  # noqa: E402
from nunatak import capacitance  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_pair_capacitance_of_known_netlist():
    mims, wiring = capacitance.read((CASES / "extracted_caps.spice").read_text())
    assert sorted(mims[frozenset(("ap", "an"))]) == [(10.0, 10.0), (10.0, 10.0)]
    assert mims[frozenset(("ap", "vss"))] == [(5.0, 5.0)]
    # two 100 um2 halves at 2 fF/um2 across ap and an, whichever plate is on top, and 25 um2 a side to vss
    assert table.plates(mims, "ap", "an") * 1e15 == pytest.approx(425.0)
    # 10 fF between the nodes counts whole, 8 fF and 4 fF to vss a quarter each
    assert capacitance.differential(wiring, "ap", "an") * 1e15 == pytest.approx(13.0)
    assert capacitance.differential(wiring, "outp", "outn") * 1e15 == pytest.approx(0.5)


def test_unreadable_capacitance_fails():
    with pytest.raises(ValueError, match="tenfemto"):
        capacitance.read("Cw0 ap an tenfemto\n")


def test_mim_without_size_fails():
    with pytest.raises(ValueError, match="width and length"):
        capacitance.read("X1 ap an sky130_fd_pr__cap_mim_m3_1 w=10\n")

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import capacitance  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_pair_capacitance_of_known_netlist():
    mim, wiring = capacitance.read(CASES / "extracted_caps.spice")
    # two 100 um2 halves at 2 fF/um2 across ap and an, whichever plate is on top
    assert mim[frozenset(("ap", "an"))] == pytest.approx(400.0)
    assert mim[frozenset(("ap", "vss"))] == pytest.approx(50.0)
    # 10 fF between the nodes counts whole, 8 fF and 4 fF to vss a quarter each
    assert capacitance.differential(wiring, "ap", "an") == pytest.approx(13.0)
    assert capacitance.differential(wiring, "outp", "outn") == pytest.approx(0.5)


def test_unreadable_capacitance_fails(tmp_path):
    netlist = tmp_path / "bad.spice"
    netlist.write_text("Cw0 ap an tenfemto\n")
    with pytest.raises(ValueError, match="tenfemto"):
        capacitance.read(netlist)

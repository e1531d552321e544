import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Two ideal transconductors in place of the extracted pair: the source settles at the
# mean of the gates, and each drain carries half the tail.
STAND_IN = """
.subckt {cell} GA GB DA DB S B
Ga DA S GA S {gm}
Gb DB S GB S {gm}
Ia DA S 115u
Ib DB S 115u
.ends
"""


def run_bench(kit, gm, tmp_path, swap=False):
    deck = (ROOT / "benches" / kit / "pair_gm.sp").read_text()
    cell = f"pair_input_{kit}"
    stand_in = STAND_IN.format(cell=cell, gm=gm)
    if swap:
        stand_in = stand_in.replace("Ga DA S", "Ga DB S").replace("Gb DB S", "Gb DA S")
    deck = deck.replace(".end\n", stand_in + ".end\n")
    (tmp_path / "bench.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    match = re.search(r"^gm_ms = (\S+)", result.stdout, re.M)
    assert match, result.stdout + result.stderr
    return float(match.group(1))


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_bench_reads_the_transconductance_of_one_side(kit, tmp_path):
    assert run_bench(kit, "2m", tmp_path) == pytest.approx(2.0, rel=1e-3)
    assert run_bench(kit, "0.5m", tmp_path) == pytest.approx(0.5, rel=1e-3)


def test_swapped_drains_read_negative(tmp_path):
    assert run_bench("sky130", "2m", tmp_path, swap=True) == pytest.approx(-2.0, rel=1e-3)

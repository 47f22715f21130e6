"""ngspice runs: their own CPU time when run side by side, and the time limit."""

from concurrent.futures import ThreadPoolExecutor

import pytest

from bhalane import spice

pytestmark = pytest.mark.spice

# An RC ladder long enough to take about a second, and an operating point that takes none
LONG = ("long run\n" + "".join(f"R{k} n{k} n{k + 1} 1k\nC{k} n{k + 1} 0 1p\n" for k in range(100))
        + "V1 n0 0 PULSE(0 1 0 1p 1p 5n 10n)\n.control\ntran 1p 80n\necho done\n.endc\n.end\n")
SHORT = "short run\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho done\n.endc\n.end\n"


def test_side_by_side_runs_count_their_own_cpu(tmp_path):
    with ThreadPoolExecutor(max_workers=2) as pool:
        long_run = pool.submit(spice.run, LONG, tmp_path / "long", "long", 5, True)
        short_run = pool.submit(spice.run, SHORT, tmp_path / "short", "short", 5, True)
        _, long_cpu = long_run.result()
        _, short_cpu = short_run.result()
    assert long_cpu > 0.2
    assert short_cpu < long_cpu / 4


def test_run_past_its_limit_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="ran past"):
        spice.run(LONG, tmp_path, "long", minutes=0.002)

"""Generated netlists match their generators."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_rx_demux_matches_its_generator(tmp_path):
    output = tmp_path / "rx_demux.sp"
    subprocess.run([sys.executable, str(ROOT / "analog" / "generate_rx_demux.py"), str(output)],
                   check=True, capture_output=True)
    assert output.read_text() == (ROOT / "analog" / "rx_demux.sp").read_text()


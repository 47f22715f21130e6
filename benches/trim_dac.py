#!/usr/bin/env python3
"""Trim DAC bench: both comparators' trip against trim code in data mode, as rx_slice wires them."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bhalane import trim_range  # noqa: E402

if __name__ == "__main__":
    sys.exit(trim_range.main())

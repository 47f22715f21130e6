#!/usr/bin/env python3
"""Offset bench: both comparators over the mismatch seeds at the tool's corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bhalane import offset  # noqa: E402

if __name__ == "__main__":
    sys.exit(offset.main())

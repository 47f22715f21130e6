"""The offset case file that the logic bench trains on: complete, current, and agreeing with the rule."""

import json
from pathlib import Path

import pytest

from bhalane import offset

CASE = Path(__file__).resolve().parent / "cases" / "offset_search_tt.json"


@pytest.fixture(scope="module")
def case():
    return json.loads(CASE.read_text())


def test_case_comes_from_the_current_cells(case):
    # Regenerate with the command in the file's source when a cell changes
    assert case["cells"] == offset.cell_digests(), f"{CASE.name} predates a change of its cells"


def test_case_holds_lane_seed_and_full_curves(case):
    seeds = [entry["seed"] for entry in case["seeds"]]
    assert 1 in seeds and len(seeds) >= 3
    for entry in case["seeds"]:
        for side in ("a", "b"):
            assert len(entry[side]["trip_mv"]) == offset.CODES
            assert 0 < entry[side]["noise_mv"] < 5


def test_search_agrees_with_the_rule_on_the_same_curve(case):
    for entry in case["seeds"]:
        for side in ("a", "b"):
            found = entry[side]
            rule = offset.kept_code(found["trip_mv"])
            assert rule == found["rule_on_curve"]
            assert abs(found["search"]["kept"] - rule) <= 1, \
                f"seed {entry['seed']} {side}: search kept {found['search']['kept']}, rule {rule}"
            assert abs(found["trip_kept_mv"]) < 3

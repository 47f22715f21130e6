"""Calibration on transistor trip curves against the code the offset bench's ngspice search kept."""

import json
from pathlib import Path

import cocotb

from bhalane import logic_plant
from bhalane.logic_plant import Plant, synthetic_view
from harness import FAIL_CODES, Bench

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "offset_search_tt.json"
LIMIT = {"timeout_time": 40, "timeout_unit": "us"}


def load_case(path=CASE):
    document = json.loads(Path(path).read_text())
    seeds = {int(entry["seed"]): entry for entry in document["seeds"]}
    if not seeds:
        raise ValueError(f"{path} holds no seed")
    return document, seeds


# The module fails to load, and every case with it, when the case file is missing or garbled
CASE_DOCUMENT, CASE_SEEDS = load_case()


def case_view(entry):
    """A training view whose comparators carry the case's trip curves and noise."""
    view = synthetic_view(corner=CASE_DOCUMENT["corner"])
    document = logic_plant.view_document(view)
    document["source"] = CASE_DOCUMENT["source"]
    for side in ("a", "b"):
        document["comparators"][side] = {"trip_mv": entry[side]["trip_mv"],
                                         "noise_mv": entry[side]["noise_mv"]}
    return logic_plant.check_view(document, f"offset case, seed {entry['seed']}")


@cocotb.test(**LIMIT)
@cocotb.parametrize(seed=sorted(CASE_SEEDS))
async def calibration_on_offset_bench_curves(dut, seed):
    entry = CASE_SEEDS[seed]
    for side in ("a", "b"):
        assert not entry[side]["search"]["beyond"], f"seed {seed} {side}: beyond reach in the case"
    bench = Bench(dut, Plant(case_view(entry), seed))
    bench.watch_state = True
    await bench.start()
    trims = await bench.calibrate()
    bench.stop()
    assert trims is not None, "calibration did not end"
    fail_code = trims["status"]["fail_code"]
    assert fail_code == 0, f"calibration failed: {FAIL_CODES.get(fail_code)}"
    for side in ("a", "b"):
        kept = entry[side]["search"]["kept"]
        dut._log.info(f"seed {seed} {side}: sequencer trim {trims[f'trim_{side}']}, ngspice kept "
                      f"{kept}, counts {bench.trace['calibration'][side][-3:]}")
        assert abs(trims[f"trim_{side}"] - kept) <= 1, \
            f"trim {side} at {trims[f'trim_{side}']}, the ngspice search kept {kept}"

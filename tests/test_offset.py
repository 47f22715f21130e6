"""Trim search rule, seed readings and run figures of the offset bench on known answers."""

import numpy as np
import pytest

from bhalane import comparator_bench as bench
from bhalane import offset, spice
from bhalane.logic_plant import trim_curve


# Search rule on known curves

@pytest.mark.parametrize("offset_mv, previous, last, kept", [
    (-10.3, 36, 37, 37),   # trip -1.3 at 36, +0.7 at 37: the last is nearer
    (-9.7, 36, 37, 36),    # -0.7 at 36, +1.3 at 37: the previous is nearer
    (10.3, 27, 26, 26),    # walks down: +1.3 at 27, -0.7 at 26
    (9.7, 27, 26, 27),     # +0.7 at 27, -1.3 at 26
])
def test_walk_and_kept_code(offset_mv, previous, last, kept):
    curve = trim_curve(offset_mv, mv_per_code=2.0)
    found = offset.walk(curve)
    assert (found["previous"], found["last"], found["beyond"]) == (previous, last, 0)
    assert found["first"] == int(offset_mv < 0)
    assert offset.kept_code(curve) == kept


def test_kept_code_follows_the_step_size():
    # twice the mV per code reaches the trip in half the codes
    assert offset.kept_code(trim_curve(-10.3, mv_per_code=2.0)) == 37
    assert offset.kept_code(trim_curve(-10.3, mv_per_code=4.0)) == 34


@pytest.mark.parametrize("offset_mv, end, first", [(70.0, 0, 0), (-70.0, 63, 1)])
def test_beyond_reach_stops_at_the_end(offset_mv, end, first):
    found = offset.walk(trim_curve(offset_mv, mv_per_code=2.0))
    assert found == {"first": first, "previous": end, "last": end, "beyond": 1}
    assert offset.kept_code(trim_curve(offset_mv, mv_per_code=2.0)) == end


def test_nearer_code_in_both_orders_and_on_a_tie():
    assert offset.nearer_code(40, -0.4, 41, 1.5) == 40
    assert offset.nearer_code(40, -1.5, 41, 0.4) == 41
    assert offset.nearer_code(40, 1.5, 39, -0.4) == 39
    assert offset.nearer_code(40, -1.0, 41, 1.0) == 41


@pytest.mark.parametrize("curve", [np.zeros(63), np.r_[np.zeros(63), np.nan], [[0.0] * 64]])
def test_garbled_curve_raises(curve):
    with pytest.raises(ValueError):
        offset.walk(curve)


# One seed's log

def entry(**changes):
    values = {"first": 1, "previous": 40, "last": 41, "kept": 40, "beyond": 0, "steps": 9,
              "unresolved": 0, "far": 0, "near": 63, "trip_previous_mv": -0.6,
              "trip_last_mv": 1.4, "trip_far_mv": -80.5, "trip_near_mv": 55.0,
              "trip_code32_mv": -17.9, "trip_kept_mv": -1.1}
    values.update(changes)
    return values


def log_text(a, b, search_done=1):
    lines = [f"search_done = {search_done}", "cycles = 51"]
    for side, values in (("a", a), ("b", b)):
        for key, value in values.items():
            lines.append(f"{side}_{key} = {value:.6e}")
        for slot in offset.SLOTS:
            lines.append(f"{side}_cycles_{slot} = 4")
    return "\n".join(lines) + "\n"


def test_seed_log_is_read():
    b = entry(first=0, previous=30, last=29, kept=29, far=63, near=0, trip_previous_mv=1.7,
              trip_last_mv=-0.3, trip_far_mv=71.0, trip_near_mv=-66.0, trip_kept_mv=0.2)
    result = offset.read_seed(log_text(entry(), b))
    assert result["a"]["kept"] == 40 and result["b"]["kept"] == 29
    assert result["a"]["trip_code0_mv"] == pytest.approx(-80.5)
    assert result["a"]["trip_code63_mv"] == pytest.approx(55.0)
    # B searched code 63 first, so far and near map the other way
    assert result["b"]["trip_code0_mv"] == pytest.approx(-66.0)
    assert result["b"]["trip_code63_mv"] == pytest.approx(71.0)
    assert result["cycles"] == 51


@pytest.mark.parametrize("a, reason", [
    (entry(kept=41), "nearer-zero rule"),
    (entry(trip_previous_mv=2.0, trip_last_mv=-2.0), "straddle"),
    (entry(last=42), "do not follow"),
    (entry(unresolved=1), "no flip"),
    (entry(kept=64), "outside"),
    (entry(near=62), "range searched"),
    (entry(beyond=1), "beyond reach"),
])
def test_inconsistent_seed_raises(a, reason):
    with pytest.raises(ValueError, match=reason):
        offset.read_seed(log_text(a, entry()))


def test_unfinished_or_missing_seed_raises():
    with pytest.raises(ValueError, match="did not finish"):
        offset.read_seed(log_text(entry(), entry(), search_done=0))
    text = log_text(entry(), entry()).replace("b_trip_kept_mv", "b_trip_kept")
    with pytest.raises(ValueError, match="b_trip_kept_mv"):
        offset.read_seed(text)
    with pytest.raises(ValueError):
        offset.read_seed("")


# Figures of the run

def comparator(kept, code32, code0, code63, beyond=0):
    return {"trip_kept_mv": kept, "trip_code32_mv": code32, "trip_code0_mv": code0,
            "trip_code63_mv": code63, "beyond": beyond}


DRAWN = [0.012, -0.012, 0.006, -0.006]


def test_summary_known_answers():
    runs = [comparator(1.2, -40.0, -110.0, 30.0), comparator(-2.5, 25.0, -60.0, 95.0)]
    figures = offset.summary(runs, DRAWN)
    assert figures["trimmed_mv"] == pytest.approx(2.5)
    assert figures["untrimmed_mv"] == pytest.approx(40.0)
    assert figures["range_low_mv"] == pytest.approx(-60.0)
    assert figures["range_high_mv"] == pytest.approx(30.0)
    assert figures["samples"] == 2 and figures["beyond_reach"] == 0
    assert figures["vt_sigma_mv"] == pytest.approx(np.sqrt((2 * 144 + 2 * 36) / 3))


@pytest.mark.parametrize("order", [1, -1])
def test_summary_worst_in_both_orders(order):
    runs = [comparator(-3.0, 10.0, -70.0, 61.0, beyond=1), comparator(2.0, -12.0, -65.0, 70.0)][::order]
    figures = offset.summary(runs, DRAWN)
    assert figures["trimmed_mv"] == pytest.approx(3.0)
    assert figures["untrimmed_mv"] == pytest.approx(12.0)
    assert figures["range_low_mv"] == pytest.approx(-65.0)
    assert figures["range_high_mv"] == pytest.approx(61.0)
    assert figures["beyond_reach"] == 1


def test_summary_sigma_scales():
    assert offset.summary([comparator(0, 0, -1, 1)], 2 * np.array(DRAWN))["vt_sigma_mv"] == \
        pytest.approx(2 * offset.summary([comparator(0, 0, -1, 1)], DRAWN)["vt_sigma_mv"])


@pytest.mark.parametrize("runs, drawn", [
    ([], DRAWN),
    ([comparator(float("nan"), 0, -1, 1)], DRAWN),
    ([comparator(0, 0, -1, 1)], [0.01]),
    ([comparator(0, 0, -1, 1)], [0.01, float("nan")]),
])
def test_summary_rejects_garbled_input(runs, drawn):
    with pytest.raises(ValueError):
        offset.summary(runs, drawn)


def test_summary_missing_key_raises():
    broken = comparator(0, 0, -1, 1)
    del broken["trip_code63_mv"]
    with pytest.raises(KeyError):
        offset.summary([broken], DRAWN)


# The control script in ngspice, around behavioural comparators with known trip curves

STAND_IN = """
.subckt rx_bias ibias bias_cmp bias_dly vdd vss
Rin ibias vss 10k
Rcmp bias_cmp vss 10k
Rdly bias_dly vss 10k
.ends rx_bias
"""


def stand_in(side, offset_mv, wiggle_mv):
    """Comparator whose trip is offset + (code - 31.5) * 2 mV with an alternating DNL, and a
    switch that passes vref in calibration and the pad in data mode."""
    code = " + ".join(f"{2 ** bit}*u(v(trim{bit}) - 0.35)" for bit in range(6))
    trip = (f"{offset_mv * 1e-3} + (v(code) - 31.5)*2e-3 "
            f"+ {wiggle_mv * 1e-3}*(2*u(v(trim0) - 0.35) - 1)")
    return f"""
.subckt rx_comparator_{side} in vref ck trim0 trim1 trim2 trim3 trim4 trim5 bias q qb vdd vss
Bcode code vss V = {code}
Btrip trip vss V = {trip}
Bq q vss V = 0.35*(1 + tanh((v(in) - v(vref) - v(trip))/1e-5))
Bqb qb vss V = 0.35*(1 - tanh((v(in) - v(vref) - v(trip))/1e-5))
.ends rx_comparator_{side}
.subckt rx_input_switch_{side} pad vref cal in ref vdd vss
Bin in vss V = v(vref)*u(v(cal) - 0.35) + v(pad)*u(0.35 - v(cal))
Bref ref vss V = v(vref)
.ends rx_input_switch_{side}
"""


@pytest.mark.spice
@pytest.mark.parametrize("offsets", [(13.3, -70.0), (70.0, -9.7)])
def test_search_in_ngspice_matches_the_rule(tmp_path, offsets):
    wiggles = (0.3, -0.3)
    netlist = spice.corner_header("tt") + STAND_IN
    copies = "".join(stand_in(side, value, wiggle)
                     for side, value, wiggle in zip(bench.SIDES, offsets, wiggles))
    log = spice.run(offset.deck(netlist, copies), tmp_path, "stand_in", minutes=3)
    result = offset.read_seed(log)
    for side, value, wiggle in zip(bench.SIDES, offsets, wiggles):
        curve = trim_curve(value, mv_per_code=2.0, wiggle_mv=wiggle)
        found, reference = result[side], offset.walk(curve)
        assert found["beyond"] == reference["beyond"] == int(abs(value) > 63)
        assert (found["previous"], found["last"]) == (reference["previous"], reference["last"])
        assert found["kept"] == offset.kept_code(curve)
        assert found["trip_kept_mv"] == pytest.approx(curve[found["kept"]], abs=0.15)
        assert found["trip_code32_mv"] == pytest.approx(curve[32], abs=0.55)
        assert found["trip_code0_mv"] == pytest.approx(curve[0], abs=0.55)
        assert found["trip_code63_mv"] == pytest.approx(curve[63], abs=0.55)


# Case file

def stub_case_runs(monkeypatch, digests):
    curve = list(trim_curve(-9.7, mv_per_code=2.0))
    found = {"previous": 36, "last": 37, "kept": 36, "beyond": 0, "trip_kept_mv": -0.7}
    monkeypatch.setattr(offset, "cell_digests", lambda: next(digests))
    monkeypatch.setattr(offset.spice, "bench_netlist", lambda corner, cells: "* netlist\n")
    monkeypatch.setattr(offset.comparator_figures, "measure", lambda corner, folder, seed: {
        side: {"trip_mv": curve, "noise_mv": 0.9} for side in bench.SIDES})
    monkeypatch.setattr(offset, "measure_seed", lambda netlist, seed, folder: (
        {side: found for side in bench.SIDES}, [], 0.0))


def test_case_is_written_with_the_rule_on_each_curve(tmp_path, monkeypatch):
    stub_case_runs(monkeypatch, iter([{"rx_trim_dac": "same"}] * 2))
    document = offset.write_case("tt", tmp_path, [1, 2], tmp_path / "case.json")
    assert [entry["seed"] for entry in document["seeds"]] == [1, 2]
    assert document["seeds"][0]["a"]["rule_on_curve"] == 36
    assert document["seeds"][1]["b"]["search"]["kept"] == 36
    assert (tmp_path / "case.json").is_file()


def test_case_written_across_a_cell_change_raises(tmp_path, monkeypatch):
    stub_case_runs(monkeypatch, iter([{"rx_trim_dac": "before"}, {"rx_trim_dac": "after"}]))
    path = tmp_path / "case.json"
    with pytest.raises(ValueError, match="changed"):
        offset.write_case("tt", tmp_path, [1], path)
    assert not path.exists()


# Calibration yield

def trips(code32, up, down):
    """Comparators at these code-32 trips, each reaching up and down by its own amount (mV)."""
    return [comparator(0.0, x, x - d, x + u) for x, u, d in zip(code32, up, down)]


def test_reach_in_sigma_known_answers():
    # mean -10 mV, 60 mV each way, the 20 mV sensitivity sigma above the samples' 2.83
    figures = offset.calibration_yield(trips([-12.0, -8.0], [60.0, 60.0], [60.0, 60.0]), 20.0)
    assert figures["offset_mean_mv"] == pytest.approx(-10.0)
    assert figures["sigma_samples_mv"] == pytest.approx(np.sqrt(8.0))
    assert figures["sigma_sensitivity_mv"] == pytest.approx(20.0)
    assert figures["sigma_mv"] == pytest.approx(20.0)
    assert figures["reach_up_mv"] == pytest.approx(60.0)
    assert figures["reach_down_mv"] == pytest.approx(60.0)
    assert figures["reach_up_sigma"] == pytest.approx(50.0 / 20.0)
    assert figures["reach_down_sigma"] == pytest.approx(70.0 / 20.0)
    assert figures["offset_reach_sigma"] == pytest.approx(2.5)


def test_nearer_side_follows_the_mean():
    figures = offset.calibration_yield(trips([12.0, 8.0], [60.0, 60.0], [60.0, 60.0]), 20.0)
    assert figures["reach_up_sigma"] == pytest.approx(3.5)
    assert figures["reach_down_sigma"] == pytest.approx(2.5)
    assert figures["offset_reach_sigma"] == pytest.approx(2.5)


def test_reach_scales_with_sigma():
    runs = trips([-12.0, -8.0], [60.0, 60.0], [60.0, 60.0])
    assert offset.calibration_yield(runs, 40.0)["offset_reach_sigma"] == pytest.approx(1.25)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_reach_in_both_orders(order):
    # the first comparator is the worst upward, the second downward
    runs = trips([-12.0, -8.0], [55.0, 70.0], [66.0, 58.0])[::order]
    figures = offset.calibration_yield(runs, 20.0)
    assert figures["reach_up_mv"] == pytest.approx(55.0)
    assert figures["reach_down_mv"] == pytest.approx(58.0)
    assert figures["reach_up_sigma"] == pytest.approx(45.0 / 20.0)
    assert figures["reach_down_sigma"] == pytest.approx(68.0 / 20.0)


@pytest.mark.parametrize("code32, sensitivity, sigma", [
    ([-40.0, 20.0], 20.0, np.sqrt(1800.0)),   # samples larger
    ([-12.0, -8.0], 20.0, 20.0),              # sensitivity larger
    ([-40.0, 20.0], 50.0, 50.0),
])
def test_larger_sigma_is_used(code32, sensitivity, sigma):
    figures = offset.calibration_yield(trips(code32, [90.0, 90.0], [90.0, 90.0]), sensitivity)
    assert figures["sigma_mv"] == pytest.approx(sigma)
    assert figures["reach_up_sigma"] == pytest.approx((90.0 - 10.0) / sigma)


def test_die_yield_at_known_margins():
    # Phi(-3.5) = 2.326e-4 and Phi(-2.5) = 6.210e-3, from the normal table
    both = offset.calibration_yield(trips([-1.0, 1.0], [70.0, 70.0], [70.0, 70.0]), 20.0)
    assert both["offset_reach_sigma"] == pytest.approx(3.5)
    assert both["die_yield_pct"] == pytest.approx(100 * (1 - 2 * 2.326e-4) ** 32, abs=0.01)
    assert both["die_yield_pct"] == pytest.approx(98.52, abs=0.01)
    one_side = offset.calibration_yield(trips([-11.0, -9.0], [60.0, 60.0], [60.0, 60.0]), 20.0)
    assert one_side["die_yield_pct"] == pytest.approx(100 * (1 - 6.210e-3 - 2.326e-4) ** 32, abs=0.01)


def test_reversed_range_yields_nothing():
    figures = offset.calibration_yield(trips([-1.0, 1.0], [-50.0, -50.0], [-50.0, -50.0]), 20.0)
    assert figures["die_yield_pct"] == 0.0


@pytest.mark.parametrize("runs, sensitivity", [
    ([], 20.0),
    (trips([-10.0], [60.0], [60.0]), 20.0),
    (trips([float("nan"), -8.0], [60.0, 60.0], [60.0, 60.0]), 20.0),
    (trips([-12.0, -8.0], [float("inf"), 60.0], [60.0, 60.0]), 20.0),
    (trips([-12.0, -8.0], [60.0, 60.0], [60.0, 60.0]), float("nan")),
    (trips([-12.0, -8.0], [60.0, 60.0], [60.0, 60.0]), None),
    (trips([-12.0, -8.0], [60.0, 60.0], [60.0, 60.0]), 0.0),
    (trips([-12.0, -8.0], [60.0, 60.0], [60.0, 60.0]), -20.0),
    (trips([-10.0, -10.0], [60.0, 60.0], [60.0, 60.0]), 20.0),
    ([None, comparator(0.0, -8.0, -68.0, 52.0)], 20.0),
])
def test_calibration_yield_rejects_garbled_input(runs, sensitivity):
    with pytest.raises(ValueError):
        offset.calibration_yield(runs, sensitivity)


@pytest.mark.parametrize("key", ["trip_code32_mv", "trip_code0_mv", "trip_code63_mv"])
def test_calibration_yield_missing_trip_raises(key):
    runs = trips([-12.0, -8.0], [60.0, 60.0], [60.0, 60.0])
    del runs[1][key]
    with pytest.raises(ValueError, match=key):
        offset.calibration_yield(runs, 20.0)


# The bench around stand-ins for ngspice

def stub_bench(monkeypatch, sensitivity):
    calls = []
    seeds = {1: (-12.0, -8.0), 2: (-6.0, -14.0)}

    def measure_seed(netlist, seed, folder):
        result = {"cycles": 50}
        for side, x in zip(bench.SIDES, seeds[seed]):
            result[side] = {**comparator(0.5, x, x - 60.0, x + 60.0), "kept": 37}
        return result, [0.012, -0.012], 100.0

    def measure_sensitivity(corner, folder):
        calls.append((corner, folder))
        return sensitivity, 30.0

    monkeypatch.setattr(offset.spice, "bench_netlist", lambda corner, cells: "* netlist\n")
    monkeypatch.setattr(offset, "measure_seed", measure_seed)
    monkeypatch.setattr(offset.offset_sensitivity, "measure", measure_sensitivity)
    return calls


SENSITIVITY = {"sigma_mv": 20.0, "pair_sigma_mv": 17.0, "rest_sigma_mv": np.sqrt(400.0 - 289.0)}


def test_bench_adds_the_sensitivity_run(tmp_path, monkeypatch):
    calls = stub_bench(monkeypatch, SENSITIVITY)
    _, figures, cpu = offset.measure("ss", tmp_path, seeds=[1, 2])
    assert calls == [("ss", tmp_path / "sensitivity")]
    assert (tmp_path / "sensitivity" / "sensitivity.json").is_file()
    assert cpu == pytest.approx(2 * 100.0 + 30.0)
    assert figures["samples"] == 4
    assert figures["offset_mean_mv"] == pytest.approx(-10.0)
    assert figures["sigma_sensitivity_mv"] == pytest.approx(20.0)
    assert figures["sensitivity_pair_mv"] == pytest.approx(17.0)
    assert figures["sensitivity_rest_mv"] == pytest.approx(np.sqrt(111.0))
    assert figures["offset_reach_sigma"] == pytest.approx(50.0 / 20.0)


def test_bench_prints_every_figure(tmp_path, monkeypatch, capsys):
    stub_bench(monkeypatch, SENSITIVITY)
    assert offset.main(["--corner", "tt", "--folder", str(tmp_path), "--seeds", "1", "2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("trimmed_mv", "untrimmed_mv", "range_low_mv", "range_high_mv", "beyond_reach",
                 "samples", "vt_sigma_mv", "offset_mean_mv", "sigma_samples_mv",
                 "sigma_sensitivity_mv", "sensitivity_pair_mv", "sensitivity_rest_mv", "sigma_mv",
                 "reach_up_mv", "reach_down_mv", "reach_up_sigma", "reach_down_sigma",
                 "offset_reach_sigma", "die_yield_pct", "cpu_s"):
        assert name in printed
    assert float(printed["reach_down_sigma"]) == pytest.approx(3.5)
    assert float(printed["cpu_s"]) == pytest.approx(230.0)


@pytest.mark.parametrize("broken", [{"sigma_mv": float("nan")}, {"sigma_mv": 0.0},
                                    {"pair_sigma_mv": None}])
def test_bench_fails_on_a_garbled_sensitivity(tmp_path, monkeypatch, capsys, broken):
    stub_bench(monkeypatch, {**SENSITIVITY, **broken})
    assert offset.main(["--corner", "tt", "--folder", str(tmp_path), "--seeds", "1", "2"]) == 1
    assert "offset_reach_sigma" not in capsys.readouterr().out

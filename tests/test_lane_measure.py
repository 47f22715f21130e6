"""The lane's own readings: demux sampling, sampling phase and the energy split."""

import re

import numpy as np
import pytest

from bhalane import floorplan_loads, lane, lane_streams, prbs, spice

VDD = 0.7
CK2_PERIOD = 8 * lane.UI


def demux_raw(words, change_after=20e-12):
    """ck2 with falling edges mid-period; the outputs change just after each ck2 rising edge."""
    t = np.arange(0, (len(words) + 1) * CK2_PERIOD, 1e-12)
    phase = np.mod(t, CK2_PERIOD)
    raw = {"time": t, "v(ck2_rx)": np.where(phase < CK2_PERIOD / 2, VDD, 0.0)}
    index = np.clip(((t - change_after) // CK2_PERIOD).astype(int), 0, len(words) - 1)
    for position, name in enumerate(lane.DEMUX_OUTPUTS):
        raw[f"v({name})"] = VDD * np.array([words[k][position] for k in index])
    return raw


def test_demux_outputs_interleave_in_word_order():
    words = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 1, 1, 0, 0], [0, 0, 0, 1, 0, 0, 0, 0]]
    bits, reads = lane.received_bits(demux_raw(words), VDD, 0.0)
    # A0 B0 A1 B1 A2 B2 A3 B3 for each word
    expected = [1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0]
    assert list(bits[:24]) == expected
    assert reads[0] == pytest.approx(CK2_PERIOD / 2, abs=2e-12)


def test_demux_read_on_the_falling_edge():
    # Read on a rising edge, every word would show the one before it.
    words = [[k % 2] * 8 for k in range(4)]
    bits, _ = lane.received_bits(demux_raw(words), VDD, 0.0)
    assert list(bits[:8]) == [0] * 8
    assert list(bits[8:16]) == [1] * 8


def test_garbled_demux_trace_fails():
    raw = demux_raw([[0] * 8, [1] * 8])
    raw["v(qb2)"] = raw["v(qb2)"][:-5]
    with pytest.raises(ValueError):
        lane.received_bits(raw, VDD, 0.0)
    del raw["v(qb2)"]
    with pytest.raises(KeyError):
        lane.received_bits(raw, VDD, 0.0)


def test_sampling_offset_sign_and_fold():
    centre = 1e-9 + 20e-12
    late = 1e-9 + 30e-12 + np.arange(5) * lane.UI
    early = 1e-9 + 5e-12 + np.arange(5) * lane.UI
    assert lane.sampling_offset(late, centre, lane.UI) == pytest.approx(10e-12)
    assert lane.sampling_offset(early, centre, lane.UI) == pytest.approx(-15e-12)
    # 40 ps late folds to 22.5 ps early
    assert lane.sampling_offset(late + 30e-12, centre, lane.UI) == pytest.approx(-22.5e-12)
    with pytest.raises(ValueError):
        lane.sampling_offset([], centre, lane.UI)


def energy_raw(data_ma, clock_ma):
    t = np.linspace(0, 10e-9, 1001)
    ones = np.ones_like(t)
    return {"time": t, "v(vddq)": VDD * ones,
            "i(vvdd_tx_data)": -data_ma * 1e-3 * ones, "i(vvdd_rx_data)": -data_ma * 1e-3 * ones,
            "i(vsense_data)": data_ma * 1e-3 * ones,
            "i(vvdd_tx_clock)": -clock_ma * 1e-3 * ones, "i(vvdd_rx_clock)": -clock_ma * 1e-3 * ones,
            "i(vsense_clock)": clock_ma * 1e-3 * ones}


def test_energy_counts_a_sixteenth_of_the_clock_lane():
    bits = 160
    # 3 mA in each of three data groups and 1.6 mA in each clock group over 10 ns
    energy = lane.lane_energy(energy_raw(3.0, 1.6), VDD, 0.0, 10e-9, bits)
    expected = (3 * 3e-3 + 3 * 1.6e-3 / 16) * VDD * 10e-9 / bits
    assert energy == pytest.approx(expected, rel=1e-6)
    swapped = lane.lane_energy(energy_raw(1.6, 3.0), VDD, 0.0, 10e-9, bits)
    assert swapped < energy / 1.5


def test_energy_sign_slip_fails():
    raw = energy_raw(3.0, 1.6)
    for key in ("i(vvdd_tx_data)", "i(vvdd_rx_data)", "i(vsense_data)"):
        raw[key] = -raw[key]
    with pytest.raises(ValueError):
        lane.lane_energy(raw, VDD, 0.0, 10e-9, 160)


def test_eye_centre_is_half_a_ui_from_the_crossings():
    t = np.arange(0, 40 * lane.UI, 0.5e-12)
    # crossings at 10 ps and 12 ps past each UI boundary, alternating
    square = np.sign(np.sin(np.pi * (t - 11e-12) / lane.UI))
    wobble = np.sign(np.sin(np.pi * (t - 11e-12 + 1e-12 * np.cos(np.pi * t / lane.UI)) / lane.UI))
    for wave in (square, wobble):
        centre = lane.eye_centre(t, wave, 0.0, lane.UI, 2e-9, 2.4e-9)
        assert centre == pytest.approx(11e-12 + lane.UI / 2, abs=1.5e-12)
    late = np.sign(np.sin(np.pi * (t - 51e-12) / lane.UI))
    assert lane.eye_centre(t, late, 0.0, lane.UI, 2e-9, 2.4e-9) == pytest.approx(51e-12 - lane.UI / 2,
                                                                                 abs=1.5e-12)
    with pytest.raises(ValueError):
        lane.eye_centre(t, np.zeros_like(t), 0.0, lane.UI, 2e-9, 2.4e-9)


def pads_raw(stuck=(), high=(), swing=0.35, crosstalk=0.03):
    """Neighbour pads sending 1100 repeated; stuck pads hold still under some crosstalk."""
    t = np.arange(0, 40 * lane.UI, 1e-12)
    square = (np.mod(t, 4 * lane.UI) < 2 * lane.UI).astype(float)
    wiggle = crosstalk * np.sin(2 * np.pi * t / lane.UI)
    raw = {"time": t}
    for index, name in enumerate(lane.NEIGHBOUR_PADS):
        if index in stuck:
            level = swing if index in high else 0.0
            raw[f"v({name})"] = level + wiggle
        else:
            raw[f"v({name})"] = swing * square + wiggle
    return raw


def test_every_switching_neighbour_counts():
    raw = pads_raw()
    assert lane.toggling_pads(raw, lane.NEIGHBOUR_PADS, VDD, 0.2e-9, 2.4e-9) == 15


def test_stuck_neighbours_lower_the_count():
    raw = pads_raw(stuck=(3,))
    assert lane.toggling_pads(raw, lane.NEIGHBOUR_PADS, VDD, 0.2e-9, 2.4e-9) == 14
    raw = pads_raw(stuck=(0, 9), high=(9,), crosstalk=0.06)
    assert lane.toggling_pads(raw, lane.NEIGHBOUR_PADS, VDD, 0.2e-9, 2.4e-9) == 13


def test_one_way_crossing_is_no_toggle():
    t = np.arange(0, 2e-9, 1e-12)
    step = np.where(t > 1e-9, 0.35, 0.0)
    assert not lane.toggles(t, step, 0.175, 0.04, 0.1e-9, 1.9e-9)
    assert not lane.toggles(t, 0.35 - step, 0.175, 0.04, 0.1e-9, 1.9e-9)
    pulse = np.where((t > 0.5e-9) & (t < 1.5e-9), 0.35, 0.0)
    assert lane.toggles(t, pulse, 0.175, 0.04, 0.1e-9, 1.9e-9)
    # the pulse lies outside this window
    assert not lane.toggles(t, pulse, 0.175, 0.04, 1.6e-9, 1.9e-9)


def test_missing_or_garbled_pad_fails():
    raw = pads_raw()
    del raw["v(nb7_pad)"]
    with pytest.raises(KeyError):
        lane.toggling_pads(raw, lane.NEIGHBOUR_PADS, VDD, 0.2e-9, 2.4e-9)
    raw = pads_raw()
    raw["v(nb2_pad)"] = raw["v(nb2_pad)"][:-3]
    with pytest.raises(ValueError):
        lane.toggling_pads(raw, lane.NEIGHBOUR_PADS, VDD, 0.2e-9, 2.4e-9)


def clock_raw(duties, period=lane.CK8_PERIOD, step=0.1e-12):
    """A clock whose duty cycle is duties[k] in period k."""
    t = np.arange(0, len(duties) * period + step, step)
    index = np.minimum((t // period).astype(int), len(duties) - 1)
    high = np.mod(t, period) < np.asarray(duties)[index] * period
    return t, VDD * high


def test_duty_range_finds_a_low_stretch_in_either_place():
    duties = [0.50] * 64
    duties[5:15] = [0.46] * 10
    t, v = clock_raw(duties)
    low, high = lane.duty_range(t, v, VDD / 2, 0.0, 64 * lane.CK8_PERIOD, lane.CK8_PERIOD)
    assert low == pytest.approx(0.46 + 0.04 * 4 / 9, abs=0.002)
    assert high == pytest.approx(0.50, abs=0.001)
    # the same stretch at the end is covered by the last window, which ends at stop
    t, v = clock_raw(duties[::-1])
    low, high = lane.duty_range(t, v, VDD / 2, 0.0, 64 * lane.CK8_PERIOD, lane.CK8_PERIOD)
    assert low < 0.48
    assert high == pytest.approx(0.50, abs=0.001)


def test_duty_range_sees_a_wide_stretch():
    duties = [0.50] * 64
    duties[40:64] = [0.53] * 24
    t, v = clock_raw(duties)
    low, high = lane.duty_range(t, v, VDD / 2, 0.0, 64 * lane.CK8_PERIOD, lane.CK8_PERIOD)
    assert low == pytest.approx(0.50, abs=0.001)
    assert high == pytest.approx(0.53, abs=0.001)


def test_duty_range_short_or_flat_window_fails():
    t, v = clock_raw([0.5] * 20)
    with pytest.raises(ValueError):
        lane.duty_range(t, v, VDD / 2, 0.0, 5 * lane.CK8_PERIOD, lane.CK8_PERIOD)
    with pytest.raises(ValueError):
        lane.duty_range(t, np.zeros_like(t), VDD / 2, 0.0, 20 * lane.CK8_PERIOD, lane.CK8_PERIOD)


def test_gray_code():
    assert [lane.gray(code) for code in range(8)] == [0, 1, 3, 2, 6, 7, 5, 4]
    assert lane.gray(15) == 0b01000 and lane.gray(16) == 0b11000
    for code in range(31):
        assert bin(lane.gray(code) ^ lane.gray(code + 1)).count("1") == 1
    with pytest.raises(ValueError):
        lane.gray(-1)


def test_code_bits_least_significant_first():
    assert lane.code_bits(24, 5) == [0, 0, 0, 1, 1]
    assert lane.code_bits(33, 6) == [1, 0, 0, 0, 0, 1]
    for bad in (32, -1, 2.0):
        with pytest.raises(ValueError):
            lane.code_bits(bad, 5)


def prbs_bits(count):
    return list(prbs.prbs7(count))


def kit_definitions(text, name):
    return len(re.findall(rf"^\.subckt\s+{name}\s", text, re.M | re.I))


def test_kit_cells_defined_once(tmp_path, monkeypatch):
    bits = [0, 1] * 16
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text, _ = lane.lane_deck(bits, 24, 32, 32, 3e-9, "tt")
    for name in lane.KIT_CELLS:
        assert kit_definitions(text, name) == 1, name
    flop = re.search(r"^\.subckt DFFHQNx1_ASAP7_75t_L .*?^\.ends", text, re.M | re.S).group(0)
    loads = re.findall(r"^Cw_(\S+) (\S+) VSS \{0.15f\*wire_scale\*cap_scale\}$", flop, re.M)
    assert {net for net, _ in loads} >= {"pd1", "pu1", "MH", "MS", "SH", "SS"}
    assert not {net.upper() for net, _ in loads} & {"VSS", "VDD", "CLK", "D", "QN"}

    # a flop that arrives with the leaf cells is not defined again
    handed = tmp_path / "cells.spice"
    handed.write_text(".subckt DFFHQNx1_ASAP7_75t_L VSS VDD CLK D QN\n.ends\n"
                      ".subckt package vddq_board vddq vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(handed))
    text, _ = lane.lane_deck(bits, 24, 32, 32, 3e-9, "tt")
    assert kit_definitions(text, "DFFHQNx1_ASAP7_75t_L") == 1
    assert kit_definitions(text, "INVx2_ASAP7_75t_L") == 1


def test_deck_has_no_breakpoint_sources(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text, _ = lane.lane_deck(prbs_bits(64), 24, 32, 32, 3e-9, "tt")
    bench = text[text.index("* supplies, one for each block group"):]
    assert not re.search(r"^[VI]\S*\s.*\b(PWL|PULSE)\s*\(", bench, re.M | re.I)
    assert len(re.findall(r"^Vck8\w* \S+ 0 SIN\(", bench, re.M)) == 4
    assert len(re.findall(r"^Bnb\d+ ", bench, re.M)) == lane.NEIGHBOURS


def elements_on(text):
    """Node -> element lines of the bench part of a lane deck that touch it."""
    bench = text[text.index("* supplies, one for each block group"):text.index(".control")]
    touching = {}
    for line in bench.splitlines():
        parts = line.split()
        if not parts or parts[0].startswith(("*", ".")):
            continue
        if parts[0][0] in "RC":
            nodes = parts[1:3]
        elif parts[0][0] == "X":
            nodes = parts[1:-1]
        else:
            continue
        for node in nodes:
            touching.setdefault(node, []).append(line)
    return touching


def strap_ends(touching, near, far, wire):
    """True when near and far are joined by wire's R, with half its C at each end."""
    resistor = [line for line in touching.get(near, []) if line.startswith("R")
                and line.split()[1:4] == [near, far, f"{{{wire}_r*res_scale}}"]]
    halves = [line for node in (near, far) for line in touching.get(node, [])
              if line.startswith("C") and line.split()[1:4] == [node, "0", f"{{{wire}/2*wire_scale*cap_scale}}"]]
    return len(resistor) == 1 and len(halves) == 2


def test_every_neighbour_has_its_strap(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text, _ = lane.lane_deck(prbs_bits(64), 5, 32, 32, 3e-9, "tt")
    touching = elements_on(text)
    for index in range(lane.NEIGHBOURS):
        node = f"nb{index}"
        driver = [line for line in touching[f"{node}_drv"] if line.startswith(f"X{node}_drv ")]
        assert driver and driver[0].split()[3] == f"{node}_drv", node
        assert strap_ends(touching, f"{node}_drv", f"{node}_pad", "tx_wire_driver_pad"), node
        assert any(line.startswith(f"X{node}_near {node}_pad 0 pad") for line in touching[f"{node}_pad"])
        # the driver's output reaches the pad only through the strap
        assert not any(line.startswith(f"X{node}_drv") for line in touching[f"{node}_pad"]), node
    for index in range(4):
        node = f"nb{index}_far"
        assert strap_ends(touching, node, f"{node}_end", "rx_wire_pad_comparator"), node
        assert len(touching[f"{node}_end"]) == 2, node
        assert any(line.startswith("Xch_") for line in touching[node]), node
        assert any(line.endswith(" pad") for line in touching[node]), node
        assert any(line.endswith(" rx_termination") for line in touching[node]), node
    # the lumped pad loads are gone
    assert not re.search(r"\{(tx_wire_driver_pad|rx_wire_pad_comparator)\*wire_scale", text)


def test_strap_check_sees_a_lumped_or_missing_strap(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text, _ = lane.lane_deck(prbs_bits(64), 5, 32, 32, 3e-9, "tt")
    assert strap_ends(elements_on(text), "nb7_drv", "nb7_pad", "tx_wire_driver_pad")
    dropped = re.sub(r"^Rnb7_strap .*\n", "", text, flags=re.M)
    assert not strap_ends(elements_on(dropped), "nb7_drv", "nb7_pad", "tx_wire_driver_pad")
    lumped = text.replace("Cw_nb7_drv nb7_drv 0 {tx_wire_driver_pad/2*", "Cw_nb7_drv nb7_drv 0 {tx_wire_driver_pad*")
    assert not strap_ends(elements_on(lumped), "nb7_drv", "nb7_pad", "tx_wire_driver_pad")
    swapped = text.replace("{rx_wire_pad_comparator_r*res_scale}", "{tx_wire_driver_pad_r*res_scale}")
    assert not strap_ends(elements_on(swapped), "nb2_far", "nb2_far_end", "rx_wire_pad_comparator")


def test_neighbour_straps_take_floorplan_values():
    # both straps are named in the floorplan's include, with their R
    for wire in ("tx_wire_driver_pad", "rx_wire_pad_comparator"):
        assert floorplan_loads.load(wire) > 0
        assert floorplan_loads.resistance(wire) > 0

def test_trim_codes_reach_their_own_pins(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text, _ = lane.lane_deck(prbs_bits(64), 5, 0b000011, 0b110000, 3e-9, "tt")
    levels = dict(re.findall(r"^V(\w+)_source \S+ 0 \{vdd\*(\d)\}$", text, re.M))
    assert [levels[f"trima{bit}"] for bit in range(6)] == list("110000")
    assert [levels[f"trimb{bit}"] for bit in range(6)] == list("000011")
    # code 5 is 00111 in Gray code, least significant pin first
    assert [int(levels[f"code{bit}"]) for bit in range(5)] == [1, 1, 1, 0, 0]
    with pytest.raises(ValueError):
        lane.lane_deck(prbs_bits(64), 5, 64, 0, 3e-9, "tt")


def test_netlist_filter_that_returns_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    seen = []

    def keep(text):
        seen.append(text)
        return None

    with pytest.raises(ValueError):
        lane.transistor_lane(tmp_path, "tt", 24, 32, 32, compared_bits=32, netlist_filter=keep)
    assert "Xrx pad_far_data pad_far_clock" in seen[0]
    assert not (tmp_path / "lane.sp").exists()


@pytest.mark.spice
def test_bias_point_of_the_receiver(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    bias = lane.running_bias(tmp_path / "tt", "tt")
    assert set(bias) == set(lane.BIAS_NODES.values())
    # the receiver's inverter biases itself at its trip point, near mid-rail
    assert bias["xrx.xclock.xreceiver.x"] == pytest.approx(VDD / 2, abs=0.07)
    assert bias["xrx.xclock.xreceiver.x"] == pytest.approx(bias["xrx.xclock.xreceiver.y"], abs=1e-3)
    # an NMOS and a PMOS diode at 20 uA: one gate above ground, one below the rail
    assert 0.25 < bias["xrx.bias_dly"] < 0.5
    assert 0.15 < VDD - bias["xrx.xlane_clock.xline.pbias"] < 0.55
    monkeypatch.setitem(lane.BIAS_NODES, "xline.absent", "xrx.xline.absent")
    with pytest.raises(spice.SimulationError):
        lane.running_bias(tmp_path / "garbled", "tt")


def test_idle_neighbours_hold_their_levels():
    bits = prbs_bits(64)
    _, switching = lane.lane_deck(bits, 5, 32, 32, 3e-9, "tt")
    _, idle = lane.lane_deck(bits, 5, 32, 32, 3e-9, "tt", idle_neighbours=True)
    assert any(len(set(pattern)) == 2 for pattern in switching)
    assert all(len(set(pattern)) == 1 for pattern in idle)
    assert sorted(int(pattern[0]) for pattern in idle) == sorted(index % 2 for index in range(len(idle)))


def test_victim_and_neighbours_send_the_rtl_streams_of_their_lanes(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert sorted(lane.NEIGHBOUR_LANES + (lane.VICTIM_LANE,)) == list(range(16))
    assert lane.NEIGHBOUR_LANES[:4] == (5, 7, 8, 9)
    streams = lane_streams.streams("prbs7", 64)
    bits = lane.victim_bits(64)
    assert np.array_equal(bits, streams[6])
    _, patterns = lane.lane_deck(bits, 5, 32, 32, 3e-9, "tt")
    sent = [[index for index in range(16) if np.array_equal(pattern, streams[index])]
            for pattern in patterns]
    assert sent == [[index] for index in lane.NEIGHBOUR_LANES]
    assert [list(pattern) for pattern in lane.neighbour_bits(64, 2)] == \
        [list(streams[5]), list(streams[7])]


# Word-line arrival after ck2

def _square(t, edges, start_high=False):
    """A 0/1 trace that toggles at each time in edges, with 1 ps ramps."""
    level = 1.0 if start_high else 0.0
    out = np.empty(t.size)
    times = np.sort(np.asarray(edges, dtype=float))
    for index, time in enumerate(t):
        count = np.searchsorted(times, time - 0.5e-12)
        out[index] = level if count % 2 == 0 else 1.0 - level
    return out


def _word_traces(delays):
    """ck2 toggling every 250 ps; line j changes delays[j] after every ck2 edge."""
    t = np.arange(0.0, 3e-9, 0.5e-12)
    ck2_edges = np.arange(100e-12, 3e-9, 250e-12)
    ck2 = _square(t, ck2_edges)
    lines = [_square(t, ck2_edges + delay) for delay in delays]
    return t, ck2, lines


def test_word_arrival_is_the_latest_line():
    t, ck2, lines = _word_traces([40e-12, 95e-12, 60e-12, 20e-12])
    arrival = lane.word_arrival(t, ck2, lines, 0.5, 0.5e-9, 2.5e-9)
    assert arrival == pytest.approx(95e-12, abs=1e-12)


def test_word_arrival_in_either_order_of_lines():
    t, ck2, lines = _word_traces([95e-12, 40e-12])
    forward = lane.word_arrival(t, ck2, lines, 0.5, 0.5e-9, 2.5e-9)
    backward = lane.word_arrival(t, ck2, lines[::-1], 0.5, 0.5e-9, 2.5e-9)
    assert forward == pytest.approx(backward) == pytest.approx(95e-12, abs=1e-12)


def test_word_arrival_with_a_stopped_ck2_fails():
    t, ck2, lines = _word_traces([60e-12])
    ck2 = np.where(t > 1.2e-9, ck2[np.searchsorted(t, 1.2e-9)], ck2)
    with pytest.raises(ValueError):
        lane.word_arrival(t, ck2, lines, 0.5, 0.5e-9, 2.5e-9)


def test_word_arrival_without_changes_fails():
    t, ck2, _ = _word_traces([])
    with pytest.raises(ValueError):
        lane.word_arrival(t, ck2, [np.zeros(t.size)], 0.5, 0.5e-9, 2.5e-9)


def test_word_stage_chain():
    assert lane.word_stage(0).count("word_clock_pair") == 0
    text = lane.word_stage(3)
    assert text.count("word_clock_pair") == 3
    assert "ck2_word3 ck2b_word d0 d1 d2 d3" in text
    with pytest.raises(ValueError):
        lane.word_stage(-1)


def test_word_stage_hangs_on_the_retimed_ck2():
    text = lane.word_stage(2)
    assert "Xword_pair1 ck2w_tx ck2_word1 vdd_bench 0 word_clock_pair" in text
    assert "ck2_tx " not in text
    assert "ck2w_tx ck2wb_tx d0" in lane.word_stage(0)


def test_lane_instance_matches_the_slice_ports():
    slice_text = (spice.ROOT / "analog" / "tx_slice.sp").read_text()
    header = re.search(r"^\.subckt tx_slice (.*?)\n(?!\+)", slice_text, re.M | re.S).group(1)
    ports = header.replace("\n+", " ").split()
    bits = lane.victim_bits(48)
    text, _ = lane.lane_bench(bits, VDD, 10, 32, 32, 2e-9, word_pairs=2)
    instance = re.search(r"^Xtx (.*) tx_slice$", text, re.M).group(1).split()
    assert len(instance) == len(ports)
    named = dict(zip(ports, instance))
    assert named["ck2w"] == "ck2w_tx" and named["ck2wb"] == "ck2wb_tx"
    assert named["ck4"] == "ck4_tx" and named["vdd_data"] == "vdd_tx_data"
    assert "tx_clock_retime" in lane.LEAF_CELLS
    # the retime flops run at 8 GHz on the data lane's supply, so the energy row charges them there
    assert re.search(r"^Xretime ck2 ck2b ck8i ck8ib ck8q ck8qb ck2w ck2wb vdd_data vss tx_clock_retime$",
                     slice_text, re.M)


def test_step_limit_of_the_lane_deck():
    bits = lane.victim_bits(48)
    text, _ = lane.lane_bench(bits, VDD, 10, 32, 32, 2e-9, word_pairs=2)
    assert re.search(r"^tran 2e-12 \S+ 0 2e-12 uic$", text, re.M)
    text, _ = lane.lane_bench(bits, VDD, 10, 32, 32, 2e-9, word_pairs=2, max_step=1e-12)
    assert re.search(r"^tran 1e-12 \S+ 0 1e-12 uic$", text, re.M)

"""The RTL's lane streams from Icarus, against bhalane.prbs and the lane rule."""

import numpy as np
import pytest

from bhalane import lane_streams, prbs


@pytest.mark.parametrize("kind", ["prbs7", "prbs15"])
def test_lane_zero_is_the_pattern_from_all_ones(kind):
    bits = lane_streams.streams(kind, 500)
    assert bits.shape == (16, 500)
    assert bits.dtype == np.uint8
    reference = prbs.prbs7(500) if kind == "prbs7" else prbs.prbs15(500)
    assert np.array_equal(bits[0], reference)


@pytest.mark.parametrize("kind, step", [("prbs7", 8), ("prbs15", 2048)])
def test_lane_k_is_lane_zero_moved_on(kind, step):
    length = prbs.period(kind)
    bits = lane_streams.streams(kind, length + 100)
    lane_zero = bits[0][:length]
    index = np.arange(bits.shape[1])
    for lane in range(1, 16):
        assert np.array_equal(bits[lane], lane_zero[(index + step * lane) % length]), lane
    # one step short or long is another stream
    assert not np.array_equal(bits[1], lane_zero[(index + step - 1) % length])
    assert not np.array_equal(bits[1], lane_zero[(index + step + 1) % length])


def test_streams_are_kept_within_a_process(monkeypatch):
    lane_streams.streams("prbs7", 64)
    calls = []
    original = lane_streams.simulate

    def counted(kind, words):
        calls.append(words)
        return original(kind, words)

    monkeypatch.setattr(lane_streams, "simulate", counted)
    monkeypatch.setattr(lane_streams, "_held", {})
    first = lane_streams.streams("prbs7", 300)
    again = lane_streams.streams("prbs7", 200)
    assert calls == [19]
    assert np.array_equal(again, first[:, :200])
    again[0, 0] ^= 1
    assert lane_streams.streams("prbs7", 1)[0, 0] == first[0, 0]


def printout(words, lane_zero=0x4000):
    lines = [f"word {lane_zero:064x}"] * words
    return "\n".join(lines + [f"end {words}"]) + "\n"


def test_parse_reads_lanes_and_bit_order():
    value = (0x8001 << 16 * 15) | 0x0003
    bits = lane_streams.parse(printout(2, value), 2)
    assert bits[0, :16].tolist() == [1, 1] + [0] * 14
    assert bits[15, :16].tolist() == [1] + [0] * 14 + [1]
    assert not bits[1:15].any()


@pytest.mark.parametrize("text", [
    printout(3),
    printout(2).replace("end 2", ""),
    printout(2).replace("4000", "4x00"),
    printout(2).replace("word 0", "word "),
    "",
])
def test_garbled_printout_fails(text):
    with pytest.raises(lane_streams.StreamError):
        lane_streams.parse(text, 2)


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(lane_streams.StreamError, match="iverilog"):
        lane_streams.simulate("prbs7", 4)


def test_failed_compile_fails(monkeypatch, tmp_path):
    broken = tmp_path / "lane_generators.sv"
    broken.write_text("module lane_generators (input logic ck1\nendmodule\n")
    monkeypatch.setattr(lane_streams, "SOURCES", [lane_streams.SOURCES[0], broken,
                                                  lane_streams.SOURCES[2]])
    with pytest.raises(lane_streams.StreamError, match="compile"):
        lane_streams.simulate("prbs7", 4)


@pytest.mark.parametrize("kind, count", [("prbs9", 10), ("prbs7", 0), ("prbs7", 2.5)])
def test_bad_arguments_raise(kind, count):
    with pytest.raises(ValueError):
        lane_streams.streams(kind, count)

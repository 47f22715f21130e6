"""TX word path through a model of tx_mux4 and tx_mux2 into the word former, at every slip."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge, Timer
from cocotb.utils import get_sim_time

from bhalane.logic_plant import ALIGN_WORD

LIMIT = {"timeout_time": 20, "timeout_unit": "us"}
CK4_PS = 250
CK2_PS = 500
CK1_PS = 1000
LAUNCH_PS = 125
TX_WORDS = 130
SETTLE_CYCLES = 2
SWEEP_WORDS = 3
CHECKED_WORDS = 12
MATCHED_WORDS = 8
PATTERNS = {"prbs7": 0, "word": 2}

# A word read after ck1 rising edge j of the feed starts with the group fed 2j - 6 groups
# earlier: one ck2 period in the first rank, one ck1 for the raw word, one for the word.
FORMER_GROUPS = 6

# tx_mux4 sends d0 then d1 from q0 and d2 then d3 from q1, and tx_mux2 takes q0 while
# ck8 is high, so one ck4 period leaves the pad as d0 d2 d1 d3.
SERIAL_LINES = (0, 2, 1, 3)


def word_bits(word):
    return [(word >> i) & 1 for i in range(16)]


def tx_boundary(stream, sent, first=4, count=MATCHED_WORDS):
    """Stream index of bit 0 of sent[first], where sent[first:first + count] run on unbroken."""
    wanted = [bit for word in sent[first:first + count] for bit in word_bits(word)]
    for index in range(len(stream) - len(wanted) + 1):
        if stream[index:index + len(wanted)] == wanted:
            return index
    raise AssertionError("the sent words never appear in the serial stream in order")


async def transmit(dut, pattern, cycles):
    """Runs the TX from reset for a number of ck4 periods; returns the serial bits and sent words."""
    dut.tx_reset.value = 1
    dut.pattern.value = PATTERNS[pattern]
    dut.fixed_word.value = ALIGN_WORD
    clock = Clock(dut.ck4, CK4_PS, unit="ps").start()
    await ClockCycles(dut.ck4, 8)
    await Timer(60, unit="ps")
    dut.tx_reset.value = 0

    # The retimed ck2 moves d about 31 ps ahead of a ck4 rise, never on it. Each rise then
    # reads the group that the mux takes one ck4 period later, the same stream one group sooner.
    stream, sent = [], []

    async def record_words():
        while True:
            await RisingEdge(dut.tx_ck1)
            await Timer(CK1_PS // 4, unit="ps")
            sent.append(int(dut.tx_word.value))

    recorder = cocotb.start_soon(record_words())
    for _ in range(cycles):
        await RisingEdge(dut.ck4)
        lines = int(dut.d.value)
        stream += [(lines >> line) & 1 for line in SERIAL_LINES]
    recorder.cancel()
    clock.cancel()
    return stream, sent


async def receive(dut, stream, start, slips, words_each):
    """Feeds the stream from bit start into the word former as demux groups, one ck2 period each.

    For each slip in turn it lets the former settle and reads words_each words, each with
    the stream index of the first bit of the group pair it should hold at slip 0.
    """
    dut.rx_reset.value = 1
    dut.slip.value = slips[0]
    dut.demux_a.value = 0
    dut.demux_b.value = 0
    clocks = [Clock(dut.rx_ck2, CK2_PS, unit="ps").start(),
              Clock(dut.rx_ck1, CK1_PS, unit="ps").start()]
    await ClockCycles(dut.rx_ck1, 3)
    await Timer(LAUNCH_PS, unit="ps")
    dut.rx_reset.value = 0

    feed_start = []

    async def feed():
        await RisingEdge(dut.rx_ck1)
        feed_start.append(get_sim_time("ps"))
        await Timer(LAUNCH_PS, unit="ps")
        position = start
        while True:
            group = stream[position:position + 8]
            if len(group) < 8:
                raise AssertionError("the TX stream ran out")
            dut.demux_a.value = sum(group[2 * m] << m for m in range(4))
            dut.demux_b.value = sum(group[2 * m + 1] << m for m in range(4))
            position += 8
            await Timer(CK2_PS, unit="ps")

    feeder = cocotb.start_soon(feed())
    await ClockCycles(dut.rx_ck1, 4)
    words = {}
    for slip in slips:
        await RisingEdge(dut.rx_ck1)
        dut.slip.value = slip
        await ClockCycles(dut.rx_ck1, SETTLE_CYCLES)
        words[slip] = []
        for _ in range(words_each):
            await RisingEdge(dut.rx_ck1)
            edges = round((get_sim_time("ps") - feed_start[0]) / CK1_PS)
            await Timer(LAUNCH_PS, unit="ps")
            words[slip].append((start + 8 * (2 * edges - FORMER_GROUPS), int(dut.word.value)))
    feeder.cancel()
    for clock in clocks:
        clock.cancel()
    return words


@cocotb.test(**LIMIT)
@cocotb.parametrize(pattern=list(PATTERNS), slip=list(range(16)))
async def word_at_slip(dut, pattern, slip):
    stream, sent = await transmit(dut, pattern, 4 * TX_WORDS)
    if pattern == "word":
        assert set(sent[4:]) == {ALIGN_WORD}, "the TX did not send the fixed word"
    else:
        assert len(set(sent[4:])) > TX_WORDS // 2, "the TX did not send PRBS words"
    boundary = tx_boundary(stream, sent)

    def sent_at(index):
        word, offset = divmod(index - boundary, 16)
        return sent[4 + word] if offset == 0 and 0 <= 4 + word < len(sent) else None

    # The RX boundary sits slip bits ahead of the TX's, so alignment must pick slip
    start = (boundary - slip) % 16 + 64
    swept = await receive(dut, stream, start, list(range(16)), SWEEP_WORDS)
    matching = [each for each, words in swept.items()
                if all(word == sent_at(index + each) for index, word in words)]
    assert matching == [slip], f"words equal the sent words at slips {matching}, {slip} wanted"

    words = (await receive(dut, stream, start, [slip], CHECKED_WORDS))[slip]
    wrong = [(index, word) for index, word in words if word != sent_at(index + slip)]
    assert not wrong, f"slip {slip}: {len(wrong)} of {len(words)} words differ from the sent words"

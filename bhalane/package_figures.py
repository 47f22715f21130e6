"""Driver supply ripple at a corner, from one driver's vddq current and the package impedance."""

from pathlib import Path

import numpy as np

from bhalane import lane, spice
from bhalane.driver_figures import block_deck

UI = 62.5e-12
SAMPLES_PER_UI = 64
DT = UI / SAMPLES_PER_UI
DRIVERS = 17
BITS = 1024
# bits run before the window so the package has left its start
SETTLE_BITS = 128
CURRENT_DECK = spice.ROOT / "benches" / "blocks" / "driver_current_tb.sp"
PACKAGE_DECK = spice.ROOT / "benches" / "blocks" / "package_tb.sp"

# edges of the bench's one long bit
RISE_AT = 300e-12
FALL_AT = 1300e-12
STEP_LENGTH = 900e-12


def driver_steps(corner, folder):
    """vddq current of one driver: low and high levels, and the residue of each edge's step.

    The residue is the step response less an ideal step at the source edge, so it decays to
    zero within the cut.
    """
    log, cpu = spice.run(block_deck(CURRENT_DECK, corner), folder, "driver_current_tb", cpu=True)
    raw = spice.read_raw(Path(folder) / "driver_current.raw")
    t, current = raw["time"], raw["i(vsense)"]
    if t[-1] < FALL_AT + STEP_LENGTH:
        raise spice.SimulationError(f"driver_current_tb stopped at {t[-1]:g} s")

    grid = np.arange(round(STEP_LENGTH / DT)) * DT
    low = float(np.interp(RISE_AT - 20e-12, t, current))
    high = float(np.interp(FALL_AT - 20e-12, t, current))
    if not high > low:
        raise spice.SimulationError(f"driver current is {high:g} A high and {low:g} A low")
    rise = np.interp(RISE_AT + grid, t, current) - high
    fall = np.interp(FALL_AT + grid, t, current) - low
    for name, residue in (("rise", rise), ("fall", fall)):
        if abs(residue[-1]) > 0.02 * (high - low):
            raise spice.SimulationError(f"driver current has not settled {STEP_LENGTH:g} s "
                                        f"after the {name}")
    return {"low_a": low, "high_a": high, "rise": rise, "fall": fall, "cpu_s": cpu}


def package_impedance(corner, folder, count, step):
    """Impedance at vddq toward the board and decap at f = k*step, k = 0..count-1.

    The AC run starts at the first nonzero frequency, and its value there stands in for DC.
    """
    text = block_deck(PACKAGE_DECK, corner)
    circuit = text[:text.lower().index(".control")]
    deck = (circuit + ".control\n"
            f"ac lin {count - 1} {step:.12g} {(count - 1) * step:.12g}\n"
            "wrdata package_z.txt v(vddq)\n.endc\n.end\n")
    log, cpu = spice.run(deck, folder, "package_z", cpu=True)
    table = np.loadtxt(Path(folder) / "package_z.txt")
    if table.shape != (count - 1, 3):
        raise spice.SimulationError(f"package_z.txt holds {table.shape}, expected {(count - 1, 3)}")
    impedance = table[:, 1] + 1j * table[:, 2]
    return np.concatenate([[impedance[0].real], impedance]), cpu


def patterns(count):
    """Levels of the 17 drivers a bit and their launch offsets: data, clock and 15 neighbours.

    The data lane and its neighbours send the RTL's PRBS7 streams of their lanes.
    """
    clock = np.arange(count) % 2 == 0
    levels = [lane.victim_bits(count), clock.astype(np.uint8)] + lane.neighbour_bits(count)
    offsets = [0, SAMPLES_PER_UI // 2] + [0] * lane.NEIGHBOURS
    return levels, offsets


def supply_current(steps, levels, offsets, samples):
    """Sum of every driver's vddq current on the DT grid."""
    total = np.zeros(samples)
    for bits, offset in zip(levels, offsets):
        wave = np.repeat(np.asarray(bits, dtype=float), SAMPLES_PER_UI)
        wave = np.concatenate([np.full(offset, wave[0]), wave])[:samples]
        edges = np.diff(wave, prepend=wave[0])
        total += steps["low_a"] + (steps["high_a"] - steps["low_a"]) * wave
        total += np.convolve(edges > 0, steps["rise"])[:samples]
        total += np.convolve(edges < 0, steps["fall"])[:samples]
    return total


def droop(current, impedance, samples):
    """vdd - vddq: the mean current through Z(0), the rest through Z(f) by FFT.

    The current is held at its mean before the window and after it, as the lane starts its
    package at the drivers' mean current.
    """
    mean = current.mean()
    spectrum = np.fft.rfft(current - mean, 2 * samples)
    return mean * impedance[0].real + np.fft.irfft(impedance * spectrum, 2 * samples)[:samples]


def measure(corner, folder):
    """vddq ripple and droop with 17 drivers on the RTL's lane streams.

    One pre-driver and driver run into a pad and 50 ohm (driver_current_tb), and a step
    response of its vddq current is cut for each edge. The current of all 17 drivers is
    built from those steps by superposition, and the droop is that current through the
    package impedance from an AC run of the package cell. This assumes that every driver
    draws what the bench driver draws (the channels' 2 ohm of DC resistance and their
    near-end ringing are left out), that overlapping edges superpose, and that the small
    droop does not change the drivers' current.
    """
    folder = Path(folder)
    steps = driver_steps(corner, folder)
    count = SETTLE_BITS + BITS
    samples = count * SAMPLES_PER_UI
    impedance, package_cpu = package_impedance(corner, folder, samples + 1, 1 / (2 * samples * DT))

    levels, offsets = patterns(count)
    if len(levels) != DRIVERS:
        raise ValueError(f"{len(levels)} driver patterns, expected {DRIVERS}")
    current = supply_current(steps, levels, offsets, samples)
    delta = droop(current, impedance, samples)[SETTLE_BITS * SAMPLES_PER_UI:]

    return {"ripple_mv": 1e3 * float(delta.max() - delta.min()),
            "mean_drop_mv": 1e3 * float(delta.mean()),
            "droop_max_mv": 1e3 * float(delta.max()),
            "droop_min_mv": 1e3 * float(delta.min()),
            "mean_current_ma": 1e3 * float(current.mean()),
            "driver_high_ma": 1e3 * steps["high_a"],
            "drivers": DRIVERS,
            "bits": BITS,
            "source": f"schematic driver_current_tb and package AC at {corner}, "
                      f"17 driver currents superposed over {BITS} bits",
            "cpu_s": steps["cpu_s"] + package_cpu}

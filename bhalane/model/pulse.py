"""Pulse responses at the far data pad: the victim's own bit and its neighbours' crosstalk."""

from dataclasses import dataclass

import numpy as np

from bhalane import channel
from bhalane.model import assumptions, driver

# ports of the channel network: near1 near2 near3 far1 far2 far3
NEAR = (0, 1, 2)
FAR = (3, 4, 5)
VICTIM = 1
NEIGHBOURS = (0, 2)
SINK = 3 + VICTIM


class PulseError(ValueError):
    pass


@dataclass(frozen=True)
class Responses:
    dt: float
    samples_per_ui: int
    victim: np.ndarray       # far victim pad for one bit of the victim's driver, V
    direct: np.ndarray       # the same without reflections
    neighbours: np.ndarray   # far victim pad for one bit of each neighbour's driver, (2, N)
    base: float              # far victim pad with every driver low, V
    swing: float             # settled far victim pad swing, V
    source: driver.Source
    termination: float
    near_pad: float          # each driver's pad with its floorplan wire, F
    far_pad: float           # each far pad with the comparators' floorplan wire, F

    @property
    def ui(self):
        return self.dt * self.samples_per_ui

    @property
    def t(self):
        return np.arange(self.victim.size) * self.dt


def grid(samples_per_ui=assumptions.SAMPLES_PER_UI, span_ui=assumptions.SPAN_UI):
    count = samples_per_ui * span_ui
    dt = assumptions.UI / samples_per_ui
    return count, dt, np.fft.rfftfreq(count, dt)


def port_loads(f, source_ohms, termination, near_pad, far_pad):
    """Load on each port: a driver and a pad at the near ends, a pad and the termination far."""
    omega = 2j * np.pi * np.asarray(f)[:, None]
    ohms = np.array([source_ohms] * 3 + [termination] * 3)
    pads = np.array([near_pad] * 3 + [far_pad] * 3)
    return ohms / (1 + omega * ohms * pads)


def transfer(network, source_ohms, termination, near_pad, far_pad, driven, sink=SINK):
    """Voltage at port sink over the open-circuit voltage of the driver on port driven.

    With power waves at the network's reference R, each load reflects a = G b, and the
    driven port adds the wave of its source behind its own pad, so (1 - G S) a = e and
    the port voltage is sqrt(R) (a + b).
    """
    f = network.f
    reference = float(np.real(network.z0[0, 0]))
    if not np.allclose(network.z0, reference):
        raise PulseError("the channel network must have one real reference impedance")
    loads = port_loads(f, source_ohms, termination, near_pad, far_pad)
    gamma = (loads - reference) / (loads + reference)

    pad_divider = 1 / (1 + 2j * np.pi * f * source_ohms * near_pad)
    wave = np.zeros((f.size, 6), dtype=complex)
    wave[:, driven] = pad_divider * np.sqrt(reference) / (loads[:, driven] + reference)

    s = network.s
    system = np.eye(6)[None] - gamma[:, :, None] * s
    a = np.linalg.solve(system, wave[:, :, None])[:, :, 0]
    b = np.einsum("fij,fj->fi", s, a)
    return np.sqrt(reference) * (a[:, sink] + b[:, sink])


def reflection_ratio(f, source_ohms, termination, near_pad, far_pad, constants=None):
    """Round-trip ratio rho = G_source G_load exp(-2 gamma l) of the victim line, neighbours quiet.

    The far pad sees the direct wave times 1 / (1 - rho), so H (1 - rho) is the response
    without reflections. Z0 leaves out the DC resistance, which sets it only below about
    40 MHz and would make it infinite at DC.
    """
    table = channel.load_constants() if constants is None else constants
    f = np.where(np.asarray(f) > 0, f, 1.0)
    z, y = channel.per_length(f, table)
    z, y = z[:, VICTIM, VICTIM], y[:, VICTIM, VICTIM]
    z0 = np.sqrt((z - table["ch_rdc"]) / y)
    gamma = np.sqrt(z * y)
    loads = port_loads(f, source_ohms, termination, near_pad, far_pad)
    g_source = (loads[:, VICTIM] - z0) / (loads[:, VICTIM] + z0)
    g_load = (loads[:, SINK] - z0) / (loads[:, SINK] + z0)
    return g_source * g_load * np.exp(-2 * gamma * table["ch_length"])


def bit_spectrum(f, edge, ui=assumptions.UI):
    """Spectrum of a 1 V bit that starts rising at t = 0, 50% wide ui, with linear edges."""
    return ui * np.sinc(f * ui) * np.sinc(f * edge) * np.exp(-1j * np.pi * f * (ui + edge))


def waveform(h, f, edge, count, dt):
    return np.fft.irfft(h * bit_spectrum(f, edge), count) / dt


def _settled(pulse, samples_per_ui, name):
    tail = np.abs(pulse[-2 * samples_per_ui:]).max()
    if tail > 1e-3 * np.abs(pulse).max():
        raise PulseError(f"{name} pulse has not settled by the end of its window ({tail:g} V)")
    return pulse


def build(source, scales, network=None, constants=None, samples_per_ui=assumptions.SAMPLES_PER_UI,
          span_ui=assumptions.SPAN_UI):
    """Pulse responses for a driver source at a corner, on the project's coupled channel.

    Another 6-port network on the model's grid may stand in for the channel; the
    reflection split then needs its per-unit-length table in constants.
    """
    count, dt, f = grid(samples_per_ui, span_ui)
    if network is None:
        constants = channel.load_constants() if constants is None else constants
        network = channel.network(f, constants)
    elif network.f.size != f.size or not np.allclose(network.f, f):
        raise PulseError("the channel network is not on the model's frequency grid")
    termination = assumptions.TERMINATION_OHMS * scales["res_scale"]
    near_pad = assumptions.pad_farads(scales, assumptions.NEAR_PAD_WIRE)
    far_pad = assumptions.pad_farads(scales, assumptions.FAR_PAD_WIRE)
    pads = (near_pad, far_pad)

    # victim and its reflection-free part
    h = transfer(network, source.ohms, termination, *pads, VICTIM)
    victim = source.swing * waveform(h, f, source.edge, count, dt)
    # A network given without its line table has no split.
    if constants is None:
        direct = victim.copy()
    else:
        rho = reflection_ratio(f, source.ohms, termination, *pads, constants)
        direct = source.swing * waveform(h * (1 - rho), f, source.edge, count, dt)

    # neighbours and the DC levels
    crosstalk = [transfer(network, source.ohms, termination, *pads, line) for line in NEIGHBOURS]
    neighbours = np.array([source.swing * waveform(x, f, source.edge, count, dt)
                           for x in crosstalk])
    base = source.low * float(np.real(h[0] + crosstalk[0][0] + crosstalk[1][0]))
    swing = source.swing * float(np.real(h[0]))

    _settled(victim, samples_per_ui, "victim")
    for pulse in neighbours:
        _settled(pulse, samples_per_ui, "crosstalk")
    return Responses(dt=dt, samples_per_ui=samples_per_ui, victim=victim, direct=direct,
                     neighbours=neighbours, base=base, swing=swing, source=source,
                     termination=termination, near_pad=near_pad, far_pad=far_pad)

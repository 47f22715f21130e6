"""Coupled three-line package channel, the NumPy twin of channel/channel.sp."""

import re
from pathlib import Path

import numpy as np
import skrf

from bhalane import spice

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "channel" / "line_constants.inc"
NETLIST = ROOT / "channel" / "channel.sp"

REQUIRED = ("ch_length", "ch_sections", "ch_loss_every", "ch_rdc", "ch_l", "ch_rs1", "ch_ls1",
            "ch_rs2", "ch_ls2", "ch_lm_adjacent", "ch_lm_outer", "ch_c", "ch_cm_adjacent",
            "ch_cm_outer", "ch_rd1", "ch_cd1", "ch_rd2", "ch_cd2")

# ports near1 near2 near3 far1 far2 far3 are 0 to 5
VICTIM, NEIGHBOURS = 1, (0, 2)
Z_REFERENCE = 50.0

# copper, per kelvin, with the table's resistances fitted at 25 C
COPPER_TC = 3.93e-3
FIT_TEMPERATURE_C = 25.0

_PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)


class ChannelTableError(ValueError):
    pass


def load_constants(path=TABLE):
    """Reads the .param table into a dict of floats; anything else in it is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ChannelTableError(f"cannot read the line constants table {path}: {error}") from error

    constants = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = _PARAM.match(stripped)
        if not match:
            raise ChannelTableError(f"{path}:{number}: not a '.param name=value' line: {stripped!r}")
        name, value = match.group(1).lower(), match.group(2)
        if name in constants:
            raise ChannelTableError(f"{path}:{number}: {name} is given twice")
        try:
            constants[name] = float(value)
        except ValueError:
            raise ChannelTableError(f"{path}:{number}: {name} has no plain number: {value!r}") from None
        if not np.isfinite(constants[name]) or constants[name] < 0:
            raise ChannelTableError(f"{path}:{number}: {name} = {value} is not a finite, non-negative value")

    missing = [name for name in REQUIRED if name not in constants]
    if missing:
        raise ChannelTableError(f"{path}: missing {', '.join(missing)}")
    unknown = sorted(set(constants) - set(REQUIRED))
    if unknown:
        raise ChannelTableError(f"{path}: unknown {', '.join(unknown)}")
    sections, every = constants["ch_sections"], constants["ch_loss_every"]
    if sections < 1 or sections != int(sections):
        raise ChannelTableError(f"{path}: ch_sections = {sections} is not a whole number of sections")
    if every < 1 or every != int(every) or sections % every:
        raise ChannelTableError(f"{path}: ch_loss_every = {every} does not divide "
                                f"ch_sections = {sections}")
    constants["ch_sections"], constants["ch_loss_every"] = int(sections), int(every)
    for name in REQUIRED:
        if name not in ("ch_lm_outer", "ch_cm_outer") and constants[name] == 0:
            raise ChannelTableError(f"{path}: {name} is zero")
    return constants


def _table(constants):
    return load_constants() if constants is None else constants


def at_copper_temperature(constants, temp_c):
    """A copy of the table with the conductor's resistances at temp_c.

    A strict skin law scales the skin branches' resistance with sqrt(rho). We scale them with
    rho, as the DC resistance, which overstates the loss when hot and so errs on the
    pessimistic side. The inductances are kept, so the branches' corners move with R.
    """
    temp_c = float(temp_c)
    if not np.isfinite(temp_c):
        raise ChannelTableError(f"copper temperature {temp_c} is not a number")
    scale = 1 + COPPER_TC * (temp_c - FIT_TEMPERATURE_C)
    if scale <= 0:
        raise ChannelTableError(f"copper at {temp_c} C has no positive resistance")
    missing = [name for name in ("ch_rdc", "ch_rs1", "ch_rs2") if name not in constants]
    if missing:
        raise ChannelTableError(f"the line constants lack {', '.join(missing)}")
    table = dict(constants)
    for name in ("ch_rdc", "ch_rs1", "ch_rs2"):
        table[name] = constants[name] * scale
    return table


def _coupling(adjacent, outer):
    return np.array([[0.0, adjacent, outer], [adjacent, 0.0, adjacent], [outer, adjacent, 0.0]])


def _skin(s, table):
    """Impedance per metre of the two skin branches at complex frequency s."""
    return sum(table[r] * s * table[l] / (table[r] + s * table[l])
               for r, l in (("ch_rs1", "ch_ls1"), ("ch_rs2", "ch_ls2")))


def per_length_parts(freqs, constants=None):
    """Lossless and loss parts of the series impedance and shunt admittance per metre.

    Returns (z_lc, y_lc, z_loss, y_loss), each of shape (F, 3, 3). The LC parts hold L, the
    mutual inductance, C and the mutual C. The loss parts hold Rdc, the two skin branches
    and the two dielectric branches, which are diagonal.
    """
    table = _table(constants)
    omega = 2j * np.pi * np.atleast_1d(np.asarray(freqs, dtype=float))[:, None, None]
    identity = np.eye(3)

    z_lc = omega * (table["ch_l"] * identity + _coupling(table["ch_lm_adjacent"], table["ch_lm_outer"]))
    mutual = _coupling(table["ch_cm_adjacent"], table["ch_cm_outer"])
    y_lc = omega * (table["ch_c"] * identity + np.diag(mutual.sum(axis=1)) - mutual)

    # series: R, two skin branches (R parallel L); shunt: two dielectric branches (R series C)
    z_loss = (table["ch_rdc"] + _skin(omega, table)) * identity
    dielectric = sum(omega * table[c] / (1 + omega * table[r] * table[c])
                     for r, c in (("ch_rd1", "ch_cd1"), ("ch_rd2", "ch_cd2")))
    y_loss = dielectric * identity
    return z_lc, y_lc, z_loss, y_loss


def per_length(freqs, constants=None):
    """Series impedance and shunt admittance matrices per metre, shape (F, 3, 3)."""
    z_lc, y_lc, z_loss, y_loss = per_length_parts(freqs, constants)
    return z_lc + z_loss, y_lc + y_loss


def _cascade(first, second):
    """6-port Y-parameters of two blocks in a row, the far end of first on the near end of second."""
    a11, a12, a21, a22 = first[:, :3, :3], first[:, :3, 3:], first[:, 3:, :3], first[:, 3:, 3:]
    b11, b12, b21, b22 = second[:, :3, :3], second[:, :3, 3:], second[:, 3:, :3], second[:, 3:, 3:]
    inner = np.linalg.inv(a22 + b11)
    return np.block([[a11 - a12 @ inner @ a21, -a12 @ inner @ b12],
                     [-b21 @ inner @ a21, b22 - b21 @ inner @ b12]])


def _section(z, y):
    """6-port Y-parameters of one section, series z then shunt y."""
    series = np.linalg.inv(z)
    return np.block([[series, -series], [-series, series + y]])


def _repeat(block, count):
    """count copies of a block in a row, joined in blocks of 2, 4, 8 ... as the netlist is."""
    whole = None
    while count:
        if count & 1:
            whole = block if whole is None else _cascade(whole, block)
        count >>= 1
        if count:
            block = _cascade(block, block)
    return whole


def admittance(freqs, constants=None):
    """6-port Y-parameters (near1 near2 near3 far1 far2 far3) of the whole ladder.

    We cascade the same lumped sections as channel.sp rather than solving the distributed
    line, so the model and ngspice agree to numerical precision. A loss group is one lossy
    section, carrying the loss of ch_loss_every sections, followed by ch_loss_every - 1
    LC sections. Y-parameters stay bounded far above the sections' cutoff, where a power of
    the ABCD matrix overflows.
    """
    table = _table(constants)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    dc = freqs == 0
    z_lc, y_lc, z_loss, y_loss = per_length_parts(np.where(dc, 1.0, freqs), table)
    step = table["ch_length"] / table["ch_sections"]
    every = table["ch_loss_every"]
    if table["ch_sections"] % every:
        raise ChannelTableError(f"ch_loss_every = {every} does not divide "
                                f"ch_sections = {table['ch_sections']}")
    group = _section((z_lc + every * z_loss) * step, (y_lc + every * y_loss) * step)
    if every > 1:
        group = _cascade(group, _repeat(_section(z_lc * step, y_lc * step), every - 1))
    whole = _repeat(group, table["ch_sections"] // every)

    # An LC section has no Y-parameters at DC, where the ladder is Rdc over the length.
    if np.any(dc):
        conductance = np.eye(3) / (table["ch_rdc"] * table["ch_length"])
        whole[dc] = np.block([[conductance, -conductance], [-conductance, conductance]])
    return whole


def scattering(freqs, constants=None):
    """6-port S-parameters at 50 ohm, shape (F, 6, 6)."""
    return skrf.network.y2s(admittance(freqs, constants), z0=Z_REFERENCE)


def network(freqs, constants=None):
    """The channel as a 6-port skrf.Network referred to 50 ohm."""
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    frequency = skrf.Frequency.from_f(freqs, unit="hz")
    return skrf.Network(frequency=frequency, s=scattering(freqs, constants), z0=Z_REFERENCE,
                        name="channel")


def _db(value):
    return 20 * np.log10(np.abs(value))


def s21_db(f, constants=None):
    """Victim insertion loss in dB, 50 ohm at all six ports."""
    return _db(scattering(f, constants)[:, 3 + VICTIM, VICTIM])


def fext_db(f, constants=None):
    """Far-end coupling in dB from each neighbour's near end to the victim's far end."""
    s = scattering(f, constants)
    return tuple(_db(s[:, 3 + VICTIM, line]) for line in NEIGHBOURS)


def next_db(f, constants=None):
    """Near-end coupling in dB from each neighbour's near end to the victim's near end."""
    s = scattering(f, constants)
    return tuple(_db(s[:, VICTIM, line]) for line in NEIGHBOURS)


def skin_inductance(f, constants=None):
    """Series inductance per metre that the two skin branches add, Im(Z) / omega."""
    omega = 2 * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
    return _skin(1j * omega, _table(constants)).imag / omega


def z0(f, constants=None):
    """Victim characteristic impedance with quiet neighbours, sqrt(Z/Y) of its own diagonal."""
    z, y = per_length(f, constants)
    return np.sqrt(z[:, VICTIM, VICTIM] / y[:, VICTIM, VICTIM])


def group_delay(f, constants=None):
    """Victim group delay in seconds, from the phase slope of S21 around each frequency."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    step = 1e6
    s = scattering(np.concatenate([f - step, f + step]), constants)[:, 3 + VICTIM, VICTIM]
    phase = np.unwrap(np.angle(np.stack([s[:f.size], s[f.size:]])), axis=0)
    return -(phase[1] - phase[0]) / (2 * np.pi * 2 * step)


def transfer(f, source=VICTIM, sink=3 + VICTIM, z_source=Z_REFERENCE, z_load=Z_REFERENCE,
             c_near=0.0, c_far=0.0, constants=None):
    """Voltage at port sink over the open-circuit source voltage at port source.

    Every near end sees z_load except the driven one, which sees z_source. Every far end
    sees z_load. c_near and c_far add pad capacitance at each near and far end.
    """
    f = np.atleast_1d(np.asarray(f, dtype=float))
    omega = 2j * np.pi * f
    nodal = admittance(f, constants).copy()
    loads = np.empty((f.size, 6), dtype=complex)
    loads[:, :3] = 1 / z_load + omega[:, None] * c_near
    loads[:, 3:] = 1 / z_load + omega[:, None] * c_far
    loads[:, source] += 1 / z_source - 1 / z_load
    nodal[:, range(6), range(6)] += loads
    drive = np.zeros((f.size, 6), dtype=complex)
    drive[:, source] = 1 / z_source
    return np.linalg.solve(nodal, drive[:, :, None])[:, sink, 0]


def pulse_response(ui, samples_per_ui, edge=15e-12, span=64, source=VICTIM, sink=3 + VICTIM,
                   constants=None, **terminations):
    """Far-end response to a 1 V trapezoid of 50% width ui from the source, by IFFT.

    The pulse rises from 0 to 100% in edge seconds, starting at t = 0. span is the window in
    UI and must hold the whole response, because the IFFT wraps. Returns (t, v).
    """
    count = int(round(span * samples_per_ui))
    step = ui / samples_per_ui
    f = np.fft.rfftfreq(count, step)
    start = 0.5 * (ui + edge)
    pulse = ui * np.sinc(f * ui) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * start)
    h = transfer(f, source, sink, constants=constants, **terminations)
    v = np.fft.irfft(pulse * h, count) / step
    return np.arange(count) * step, v


def pulse_tail(t, v, ui, level=0.01):
    """Tail of a pulse response: (seconds from the peak until |v| stays within level times
    the peak, sum of |v| at whole UIs from the second post-cursor on).

    The response must have settled inside the window, so the last sample is under the level.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise ValueError("t and v must be equal one-dimensional arrays of three samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ValueError("t must rise and t and v must be finite")
    if not (ui > 0 and 0 < level < 1):
        raise ValueError(f"ui must be positive and level inside (0, 1), not {ui} and {level}")
    peak = int(np.argmax(v))
    if v[peak] <= 0:
        raise ValueError("the pulse has no positive peak")
    outside = np.flatnonzero(np.abs(v) > level * v[peak])
    if outside[-1] == v.size - 1:
        raise ValueError("the pulse has not settled inside the window")
    cursors = np.interp(t[peak] + ui * np.arange(2, int((t[-1] - t[peak]) / ui) + 1), t, v)
    return t[outside[-1] + 1] - t[peak], float(np.abs(cursors).sum())


def spice_text():
    """channel.sp with its table .include made absolute, ready to paste into a deck."""
    def absolute(match):
        return f'.include "{NETLIST.parent / match.group(1)}"'

    return re.sub(r"^\.include\s+\"?([^\"\s]+)\"?", absolute, NETLIST.read_text(), flags=re.M | re.I)


def pulse_bench(line=2, ui=62.5e-12, edge=15e-12, stop=1e-9, delay=20e-12):
    """Bench lines for one pulse into the near end of a line from a 50 ohm source, with 50 ohm
    at every other port. An AC run first measures far2 at 8 GHz (S21 or FEXT in dB)."""
    width = ui - edge
    loads = [f"Rnear{other} near{other} 0 50" for other in (1, 2, 3) if other != line]
    loads += [f"Rfar{other} far{other} 0 50" for other in (1, 2, 3)]
    return "\n".join([
        f"Vpulse src 0 pulse(0 1 {delay:.6g} {edge:.6g} {edge:.6g} {width:.6g} 1) ac 1",
        f"Rsource src near{line} 50",
        *loads,
        "Xchannel near1 near2 near3 far1 far2 far3 0 channel",
        ".options klu",
        ".control",
        "ac lin 3 7.99e9 8.01e9",
        "meas ac far_db find vdb(far2) at=8e9",
        "let far2_8g_db = far_db + 20*log10(2)",
        "print far2_8g_db",
        f"tran 0.25p {stop:.6g} 0 0.25p",
        "write pulse.raw v(src) v(far1) v(far2) v(far3)",
        ".endc",
        ".end",
        ""])


def spice_pulse(folder, line=2, corner="tt", ui=62.5e-12, edge=15e-12, stop=1e-9, delay=20e-12):
    """Runs the pulse bench in ngspice. Returns (t, v(far2), far2 at 8 GHz in dB), with t = 0
    at the start of the pulse."""
    deck = ("channel pulse response\n" + spice.corner_header(corner) + spice_text() + "\n"
            + pulse_bench(line, ui, edge, stop, delay))
    log = spice.run(deck, folder, name="channel_pulse")
    match = re.search(r"^far2_8g_db\s*=\s*(\S+)", log, re.M)
    if not match:
        raise spice.SimulationError(f"no far2_8g_db in the log of {folder}")
    waves = spice.read_raw(Path(folder) / "pulse.raw")
    return waves["time"] - delay, waves["v(far2)"], float(match.group(1))

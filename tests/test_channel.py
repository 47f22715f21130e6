import json
import re
import time
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import c as LIGHT

from bhalane import channel, channel_fit, model

UI = 62.5e-12
EDGE = 15e-12


def test_victim_loss_at_8ghz():
    assert channel.s21_db(8e9)[0] == pytest.approx(-4.0, abs=0.2)


def test_far_end_coupling_at_8ghz():
    for coupling in channel.fext_db(8e9):
        assert coupling[0] == pytest.approx(-24.0, abs=1.0)


def test_impedance_and_delay():
    f = np.array([4e9, 8e9, 12e9, 16e9, 20e9])
    assert np.abs(channel.z0(f)) == pytest.approx(50.0, rel=0.05)
    # the delay follows the length at the film's permittivity
    table = channel.load_constants()
    per_metre = np.sqrt(channel_fit.EPSILON_R) / LIGHT
    assert channel_fit.phase_delay(8e9)[0] == pytest.approx(per_metre, rel=1e-4)
    assert channel.group_delay(8e9)[0] == pytest.approx(per_metre * table["ch_length"], rel=0.04)


def test_length_follows_from_the_loss():
    table = channel.load_constants()
    assert 0.025 <= table["ch_length"] <= 0.06
    assert table["ch_rdc"] == pytest.approx(channel_fit.dc_resistance(), rel=1e-3)


def test_loss_tangent_at_8ghz():
    tangent = channel_fit.loss_tangent(8e9)[0]
    assert tangent <= 0.02
    assert tangent == pytest.approx(channel_fit.LOSS_TANGENT, rel=1e-3)
    # and no higher across the band where the loss matters
    assert channel_fit.loss_tangent(np.geomspace(1e9, 16e9, 13)).max() <= 0.02


def test_loss_tangent_of_one_relaxation():
    # At its own relaxation a Debye branch takes G / omega = C = cd / 2, so with ch_c = cd
    # and no mutual C the loss tangent is 0.5 / 1.5 = 1/3; at ten times the frequency
    # it is 0.1 / 1.01 over 1 + 0.01 / 1.01.
    cd = 1e-11
    table = {"ch_rdc": 1.0, "ch_l": 1e-7, "ch_rs1": 1.0, "ch_ls1": 0.0, "ch_rs2": 1.0,
             "ch_ls2": 0.0, "ch_lm_adjacent": 0.0, "ch_lm_outer": 0.0, "ch_c": cd,
             "ch_cm_adjacent": 0.0, "ch_cm_outer": 0.0, "ch_cd1": cd, "ch_cd2": 0.0,
             "ch_rd1": 1 / (2 * np.pi * 1e9 * cd), "ch_rd2": 1.0}
    at, above = channel_fit.loss_tangent([1e9, 10e9], table)
    assert at == pytest.approx(1 / 3, rel=1e-9)
    assert above == pytest.approx((0.1 / 1.01) / (1 + 0.01 / 1.01), rel=1e-9)


def test_cross_section_figures():
    # 1.76e-8 ohm m over 15 um x 15 um
    assert channel_fit.dc_resistance(15e-6, 15e-6, 1.76e-8) == pytest.approx(78.22, rel=1e-3)
    assert channel_fit.dc_resistance(15e-6, 7.5e-6, 1.76e-8) == pytest.approx(156.4, rel=1e-3)
    # the skin depth is half the thickness at the onset, and copper's is 0.747 um at 8 GHz
    for thickness in (5e-6, 15e-6):
        onset = channel_fit.skin_onset(thickness, 1.76e-8)
        assert channel_fit.skin_depth(onset, 1.76e-8) == pytest.approx(thickness / 2, rel=1e-9)
    assert channel_fit.skin_depth(8e9, 1.76e-8) == pytest.approx(0.7465e-6, rel=1e-3)
    # IPC-2141A: 60 / sqrt(3.4) ln(1.9 x 63 / 27)
    assert channel_fit.stripline_z0(15e-6, 15e-6, 24e-6, 3.4) == pytest.approx(48.46, abs=0.01)
    assert channel_fit.stripline_z0(15e-6, 15e-6, 24e-6, 4 * 3.4) == pytest.approx(24.23, abs=0.01)


@pytest.mark.parametrize("call", [
    lambda: channel_fit.dc_resistance(0.0, 15e-6),
    lambda: channel_fit.skin_onset(float("nan")),
    lambda: channel_fit.stripline_z0(40e-6, 15e-6, 24e-6, 3.4),
    lambda: channel_fit.stripline_z0(15e-6, 15e-6, 5e-6, 3.4),
    lambda: channel_fit.stripline_z0(15e-6, 15e-6, 24e-6, -3.4),
])
def test_cross_section_rejects_bad_inputs(call):
    with pytest.raises(channel_fit.FitError):
        call()


def test_impedance_from_100mhz_to_16ghz():
    z = np.abs(channel.z0(np.geomspace(100e6, 16e9, 61)))
    assert z.min() >= 45.0 and z.max() <= 55.0


def test_skin_branches_add_little_inductance_at_100mhz():
    table = channel.load_constants()
    assert channel.skin_inductance(100e6)[0] <= 0.2 * table["ch_l"]


def test_previous_skin_fit_fails_the_impedance_checks():
    # the table before the refit: 4.9e-7 H/m of skin inductance and 74 ohm at 100 MHz
    table = channel.load_constants()
    table.update(ch_rdc=200.0, ch_l=3.17e-7, ch_c=1.21e-10, ch_rs1=1290, ch_ls1=4.19e-7, ch_rs2=3370, ch_ls2=7.27e-8,
                 ch_rd1=11.5, ch_cd1=1.59e-11, ch_rd2=0.865, ch_cd2=1.59e-11, ch_lm_adjacent=3.35e-8,
                 ch_lm_outer=5.0e-9, ch_cm_adjacent=5.3e-12, ch_cm_outer=2.6e-13)
    assert channel.skin_inductance(100e6, table)[0] / table["ch_l"] == pytest.approx(1.50, abs=0.02)
    assert abs(channel.z0(100e6, table)[0]) == pytest.approx(73.8, abs=0.5)


def test_skin_inductance_of_one_branch():
    # one branch with its corner at 1 GHz: L well below the corner, L/2 at it, zero far above
    table = {"ch_rs1": 2 * np.pi * 1e9 * 1e-7, "ch_ls1": 1e-7, "ch_rs2": 1.0, "ch_ls2": 0.0}
    below, corner, above = channel.skin_inductance([1e6, 1e9, 1e12], table)
    assert below == pytest.approx(1e-7, rel=1e-4)
    assert corner == pytest.approx(0.5e-7, rel=1e-9)
    assert above == pytest.approx(0.0, abs=1e-12)


def test_skin_branches_meet_the_law_at_their_corners():
    branches = channel_fit.skin_branches(200.0, 0.35e9, (3e9, 24e9))
    for corner in (3e9, 24e9):
        u2 = np.array([(corner * 2 * np.pi * l / r) ** 2 for r, l in branches])
        resistance = 200.0 + sum(r * u / (1 + u) for (r, _), u in zip(branches, u2))
        assert resistance == pytest.approx(200.0 * np.sqrt(1 + corner / 0.35e9), rel=1e-9)
    assert [r / (2 * np.pi * l) for r, l in branches] == pytest.approx([3e9, 24e9], rel=1e-9)
    # well above the onset the law is the skin effect's sqrt(f)
    assert channel_fit.skin_resistance(4 * 35e9, 200.0, 0.35e9) == pytest.approx(
        2 * channel_fit.skin_resistance(35e9, 200.0, 0.35e9), rel=0.01)


def test_debye_branches_relax_at_their_frequencies():
    branches = channel_fit.debye_branches(4e-11, (4e9, 40e9))
    assert [1 / (2 * np.pi * r * c) for r, c in branches] == pytest.approx([4e9, 40e9], rel=1e-9)
    assert [c for _, c in branches] == [4e-11, 4e-11]


@pytest.mark.parametrize("call", [
    lambda: channel_fit.skin_branches(200.0, 0.35e9, (24e9, 3e9)),
    lambda: channel_fit.skin_branches(200.0, -0.35e9),
    lambda: channel_fit.skin_branches(float("nan"), 0.35e9),
    lambda: channel_fit.debye_branches(0.0),
    lambda: channel_fit.debye_branches(4e-11, (4e9,)),
])
def test_fit_rejects_bad_inputs(call):
    with pytest.raises(channel_fit.FitError):
        call()


def test_table_is_the_fit():
    table = channel.load_constants()
    fitted = channel_fit.fit(table)
    for name in channel_fit.FITTED:
        assert table[name] == pytest.approx(fitted[name], rel=2e-3), name


def test_network_is_passive_and_reciprocal():
    s = channel.network(np.linspace(0.1e9, 40e9, 41)).s
    assert np.linalg.svd(s, compute_uv=False).max() < 1.0
    assert np.allclose(s, s.transpose(0, 2, 1), atol=1e-9)


def test_ladder_matches_table():
    table = channel.load_constants()
    text = channel.NETLIST.read_text()
    assert channel_fit.netlist_counts(text) == {
        "channel_section": table["ch_sections"] - table["ch_sections"] // table["ch_loss_every"],
        "channel_loss_section": table["ch_sections"] // table["ch_loss_every"]}
    assert text == channel_fit.ladder_text(table["ch_sections"], table["ch_loss_every"])
    assert channel.TABLE.read_text() == channel_fit.table_text(channel_fit.fit(table))


@pytest.mark.parametrize("sections, every", [(1, 1), (2, 1), (3, 1), (7, 1), (96, 1), (257, 1),
                                             (8, 8), (12, 4), (256, 8), (264, 8), (21, 3)])
def test_ladder_holds_its_sections(sections, every):
    text = channel_fit.ladder_text(sections, every)
    assert channel_fit.netlist_sections(text) == sections
    assert channel_fit.netlist_counts(text)["channel_loss_section"] == sections // every
    # one block for each bit of the group count
    body = re.search(r"^\.subckt channel near.*?^\.ends", text, re.M | re.S).group(0)
    assert len(re.findall(r"^X", body, re.M)) == bin(sections // every).count("1")


@pytest.mark.parametrize("sections, every", [(0, 1), (-4, 1), (2.5, 1), (True, 1), (8, 0), (8, 3),
                                             (8, 16), (8, 2.0)])
def test_ladder_rejects_a_bad_count(sections, every):
    with pytest.raises(channel_fit.FitError):
        channel_fit.ladder_text(sections, every)


def test_garbled_ladder_is_reported():
    text = channel_fit.ladder_text(32, 8)
    with pytest.raises(channel_fit.FitError, match="not defined"):
        channel_fit.netlist_sections(text.replace("Xb h1 h2 h3 b1 b2 b3 vss channel_groups_2",
                                                  "Xb h1 h2 h3 b1 b2 b3 vss channel_groups_3"))
    with pytest.raises(channel_fit.FitError, match="not defined"):
        channel_fit.netlist_sections(text.replace("vss channel_lc_4", "vss channel_lc_5"))
    with pytest.raises(channel_fit.FitError, match="no .subckt channel"):
        channel_fit.netlist_sections(text.replace(".subckt channel ", ".subckt chanel "))
    with pytest.raises(channel_fit.FitError, match="channel_loss_section"):
        channel_fit.netlist_sections(text.replace(".subckt channel_loss_section",
                                                  ".subckt channel_lossy_section"))


def test_table_rejects_loss_groups_that_do_not_divide(tmp_path):
    text = re.sub(r"^\.param ch_loss_every=\S+", ".param ch_loss_every=3", channel.TABLE.read_text(),
                  flags=re.M)
    with pytest.raises(channel.ChannelTableError, match="ch_loss_every"):
        channel.load_constants(_write_table(tmp_path, text))
    table = dict(channel.load_constants(), ch_loss_every=3)
    with pytest.raises(channel.ChannelTableError, match="ch_loss_every"):
        channel.admittance([8e9], table)


@pytest.mark.parametrize("every", [1, 8, 32])
def test_lumped_loss_keeps_the_line_resistance(every):
    # at 1 kHz the line is its DC resistance, 78.2 ohm/m over the length, however it is lumped
    table = dict(channel.load_constants(), ch_sections=256, ch_loss_every=every)
    resistance = table["ch_rdc"] * table["ch_length"]
    for f in (0.0, 1e3):
        y = channel.admittance([f], table)[0]
        assert (-1 / y[3 + channel.VICTIM, channel.VICTIM]).real == pytest.approx(resistance, rel=1e-4)
    heavy = dict(table, ch_rdc=4 * table["ch_rdc"])
    y = channel.admittance([1e3], heavy)[0]
    assert (-1 / y[3 + channel.VICTIM, channel.VICTIM]).real == pytest.approx(4 * resistance, rel=1e-4)


def test_lumped_loss_keeps_the_insertion_loss():
    table = channel.load_constants()
    uniform = dict(table, ch_loss_every=1)
    f = np.array([1e9, 8e9, 16e9])
    assert channel.s21_db(f) == pytest.approx(channel.s21_db(f, uniform), abs=0.01)
    for lumped, spread in zip(channel.fext_db(f), channel.fext_db(f, uniform)):
        assert lumped == pytest.approx(spread, abs=0.05)


def _abcd_admittance(f, table):
    """Y-parameters from the power of one loss group's ABCD matrix, for short ladders."""
    z_lc, y_lc, z_loss, y_loss = channel.per_length_parts(f, table)
    step = table["ch_length"] / table["ch_sections"]
    every = table["ch_loss_every"]
    identity = np.broadcast_to(np.eye(3), z_lc.shape)

    def section(z, y):
        return np.block([[identity + z @ y, z], [y, identity]])

    group = section((z_lc + every * z_loss) * step, (y_lc + every * y_loss) * step)
    group = group @ np.linalg.matrix_power(section(z_lc * step, y_lc * step), every - 1)
    chain = np.linalg.matrix_power(group, table["ch_sections"] // every)
    a, b, c, d = chain[:, :3, :3], chain[:, :3, 3:], chain[:, 3:, :3], chain[:, 3:, 3:]
    b_inverse = np.linalg.inv(b)
    return np.block([[d @ b_inverse, c - d @ b_inverse @ a], [-b_inverse, b_inverse @ a]])


@pytest.mark.parametrize("sections, every", [(1, 1), (5, 1), (32, 1), (32, 8), (12, 4), (15, 5)])
def test_cascade_matches_the_abcd_chain(sections, every):
    table = dict(channel.load_constants(), ch_sections=sections, ch_loss_every=every)
    # the ABCD chain loses digits once the sections are electrically long
    f = np.linspace(1e6, 16e9, 33)
    expected = _abcd_admittance(f, table)
    assert np.allclose(channel.admittance(f, table), expected, rtol=1e-6,
                       atol=1e-9 * np.abs(expected).max())


def test_cascade_stays_finite_above_the_cutoff():
    # the model's grid reaches 2 THz, where a power of 256 ABCD sections overflows
    f = np.array([0.0, 8e9, 1e12, 2.048e12])
    s = channel.scattering(f)
    assert np.all(np.isfinite(s))
    assert np.linalg.svd(s, compute_uv=False).max() < 1.0 + 1e-9


def _slow_corner_figures():
    """Fixed inputs: the recorded ss driver and package figures and the stand-in comparator
    and sampling figures, so that the two ladders are judged on the same blocks."""
    cases = Path(__file__).parent / "cases"
    blocks = json.loads((cases / "model_block_figures.json").read_text())["ss"]
    stand_in = json.loads((cases / "model_stand_in_figures.json").read_text())
    return {"driver": blocks["driver"], "package": blocks["package"],
            "comparator": stand_in["comparator"], "sampling": stand_in["sampling"]}


def test_doubling_the_sections_keeps_the_slow_eye_width(monkeypatch):
    # About 45 CPU s: two model eyes at ss, each with its search over neighbour phases.
    given = _slow_corner_figures()
    table = channel.load_constants()
    doubled = dict(table, ch_sections=2 * table["ch_sections"])
    doubled = channel_fit.fit(doubled)

    start = time.process_time()
    width = model.evaluate(given, "ss")["eye_width_ui"]
    monkeypatch.setattr(channel, "load_constants", lambda path=None: dict(doubled))
    width_doubled = model.evaluate(given, "ss")["eye_width_ui"]
    assert time.process_time() - start < 300

    assert abs(width - width_doubled) < 0.005
    # the refit for twice the sections moves the length by a fraction of a percent
    assert doubled["ch_length"] == pytest.approx(table["ch_length"], rel=0.01)


def test_too_few_sections_move_the_slow_eye_width(monkeypatch):
    # A quarter of the sections, each 2.6 ps long, gives a visibly wider eye at fixed phases.
    given = _slow_corner_figures()
    phases = {"neighbour_phases_ps": [0.0, 0.0], "clock_neighbour_phases_ps": [-10.0, -10.0]}
    table = channel.load_constants()
    coarse = channel_fit.fit(dict(table, ch_sections=table["ch_sections"] // 4))
    width = model.evaluate(given, "ss", **phases)["eye_width_ui"]
    monkeypatch.setattr(channel, "load_constants", lambda path=None: dict(coarse))
    assert model.evaluate(given, "ss", **phases)["eye_width_ui"] - width > 0.01


@pytest.mark.spice
@pytest.mark.parametrize("line", [2, 1])
def test_spice_pulse_matches_ifft(line, tmp_path):
    t_spice, v_spice, far_db = channel.spice_pulse(tmp_path, line=line, ui=UI, edge=EDGE)
    t_model, v_model = channel.pulse_response(UI, 32, EDGE, source=line - 1)

    inside = t_model <= t_spice[-1]
    v_model = v_model[inside]
    resampled = np.interp(t_model[inside], t_spice, v_spice)
    peak = np.max(np.abs(v_model))
    assert np.max(np.abs(v_spice)) == pytest.approx(peak, rel=0.02)
    assert np.sqrt(np.mean((resampled - v_model) ** 2)) < 0.01 * peak

    expected = channel.s21_db(8e9)[0] if line == 2 else channel.fext_db(8e9)[0][0]
    assert far_db == pytest.approx(expected, abs=0.05)


def _decaying(t, peak_at, tau, scale=1.0):
    return scale * np.exp(-np.abs(t - peak_at) / tau)


def test_pulse_tail_of_an_exponential():
    # a peak of 1 at 100 ps decaying with 50 ps: within 1% after 50 ln(100) = 230.3 ps, and
    # the cursors from 2 UI on sum to e^-2.5 / (1 - e^-1.25)
    t = np.arange(0, 2001) * 1e-12
    v = np.where(t < 100e-12, 0.0, _decaying(t, 100e-12, 50e-12))
    tail, isi = channel.pulse_tail(t, v, UI)
    assert tail == pytest.approx(231e-12, abs=1e-12)
    assert isi == pytest.approx(np.exp(-2.5) / (1 - np.exp(-1.25)), rel=1e-3)


def test_pulse_tail_counts_what_follows_the_peak():
    t = np.arange(0, 2001) * 1e-12
    slow = np.where(t < 300e-12, 0.0, _decaying(t, 300e-12, 80e-12))
    fast = np.where(t < 300e-12, 0.0, _decaying(t, 300e-12, 40e-12))
    assert channel.pulse_tail(t, slow, UI)[0] == pytest.approx(2 * channel.pulse_tail(t, fast, UI)[0],
                                                                 abs=2e-12)
    # a precursor of the same shape is not a tail
    ahead = np.where(t > 300e-12, 0.0, _decaying(t, 300e-12, 80e-12))
    assert channel.pulse_tail(t, ahead, UI) == pytest.approx((1e-12, 0.0), abs=1e-15)

    # an undershoot counts by its size: 0.1 e^-0.25 / (1 - e^-0.625) either way
    main = _decaying(t, 300e-12, 20e-12)
    late = np.where(t < 400e-12, 0.0, _decaying(t, 400e-12, 100e-12, 0.1))
    expected = 0.1 * np.exp(-0.25) / (1 - np.exp(-0.625))
    assert channel.pulse_tail(t, main + late, UI)[1] == pytest.approx(expected, rel=0.05)
    assert channel.pulse_tail(t, main - late, UI)[1] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("t, v", [
    (np.arange(100) * 1e-12, np.ones(100)),
    (np.arange(100) * 1e-12, np.full(100, np.nan)),
    (np.arange(100) * 1e-12, np.zeros(99)),
    (np.arange(100) * 1e-12, -np.exp(-np.arange(100) / 10.0)),
    (np.arange(100)[::-1] * 1e-12, np.exp(-np.arange(100) / 10.0)),
])
def test_pulse_tail_rejects_bad_pulses(t, v):
    with pytest.raises(ValueError):
        channel.pulse_tail(t, v, UI)


def _write_table(tmp_path, text):
    path = tmp_path / "line_constants.inc"
    path.write_text(text)
    return path


def test_missing_table_is_reported(tmp_path):
    with pytest.raises(channel.ChannelTableError, match="cannot read"):
        channel.load_constants(tmp_path / "absent.inc")


def test_garbled_line_is_reported(tmp_path):
    text = channel.TABLE.read_text().replace(".param ch_l=", ".parm ch_l=")
    with pytest.raises(channel.ChannelTableError, match="not a '.param"):
        channel.load_constants(_write_table(tmp_path, text))


def test_bad_value_is_reported(tmp_path):
    text = re.sub(r"^\.param ch_c=\S+", ".param ch_c=1.2x-10", channel.TABLE.read_text(), flags=re.M)
    with pytest.raises(channel.ChannelTableError, match="ch_c"):
        channel.load_constants(_write_table(tmp_path, text))


def test_missing_constant_is_reported(tmp_path):
    text = re.sub(r"^\.param ch_rs2=.*\n", "", channel.TABLE.read_text(), flags=re.M)
    with pytest.raises(channel.ChannelTableError, match="missing ch_rs2"):
        channel.load_constants(_write_table(tmp_path, text))

import re

import numpy as np
import pytest

from bhalane import channel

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
    assert channel.group_delay(8e9)[0] == pytest.approx(65e-12, abs=5e-12)


def test_network_is_passive_and_reciprocal():
    s = channel.network(np.linspace(0.1e9, 40e9, 41)).s
    assert np.linalg.svd(s, compute_uv=False).max() < 1.0
    assert np.allclose(s, s.transpose(0, 2, 1), atol=1e-9)


def test_ladder_matches_table():
    table = channel.load_constants()
    sections = re.findall(r"^X\d+\s.*\bchannel_section\s*$", channel.NETLIST.read_text(), re.M)
    assert len(sections) == table["ch_sections"]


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

import json

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr

from bhalane.model import bathtub

LEFT, RIGHT = -25.0, 20.0


def gaussian_bathtub(sigma, left=LEFT, right=RIGHT, rho=0.5):
    t = np.linspace(-40, 40, 641)
    ber = rho * ndtr(-(t - left) / sigma) + rho * ndtr(-(right - t) / sigma)
    return t, np.log10(ber)


def exact_width(sigma, ber, left=LEFT, right=RIGHT, rho=0.5):
    start = brentq(lambda x: rho * ndtr(-(x - left) / sigma) - ber, left, right)
    stop = brentq(lambda x: rho * ndtr(-(right - x) / sigma) - ber, left, right)
    return stop - start


@pytest.mark.parametrize("sigma", [0.8, 1.7, 3.0])
def test_gaussian_width_at_1e12(sigma):
    t, y = gaussian_bathtub(sigma)
    known = exact_width(sigma, 1e-12)
    assert bathtub.extrapolated_width(t, y, 1e-12) == pytest.approx(known, rel=0.02)
    assert bathtub.width(t, y, 1e-12) == pytest.approx(known, rel=0.02)


def test_fit_finds_sigma_and_both_edges():
    t, y = gaussian_bathtub(1.7, left=-30.0, right=10.0)
    left, right = bathtub.fit(t, y)
    assert left.sigma == pytest.approx(1.7, rel=0.02)
    assert right.sigma == pytest.approx(1.7, rel=0.02)
    assert left.mu == pytest.approx(-30.0, abs=0.1) and right.mu == pytest.approx(10.0, abs=0.1)


def test_extrapolation_to_1e15():
    t, y = gaussian_bathtub(1.7)
    assert bathtub.extrapolated_width(t, y, 1e-15) == pytest.approx(exact_width(1.7, 1e-15),
                                                                     rel=0.02)


def test_wider_sigma_closes_the_eye():
    narrow = bathtub.extrapolated_width(*gaussian_bathtub(1.0), 1e-12)
    wide = bathtub.extrapolated_width(*gaussian_bathtub(2.0), 1e-12)
    assert wide < narrow - 10


@pytest.mark.parametrize("garble", ["nan", "short", "unsorted", "positive", "text"])
def test_garbled_bathtub_raises(garble):
    t, y = gaussian_bathtub(1.7)
    if garble == "nan":
        y[100] = np.nan
    elif garble == "short":
        y = y[:-1]
    elif garble == "unsorted":
        t = t[::-1]
    elif garble == "positive":
        y = y + 1.0
    else:
        y = ["x"] * t.size
    with pytest.raises(bathtub.BathtubError):
        bathtub.extrapolated_width(t, y, 1e-12)


def test_curve_that_never_opens_raises():
    t = np.linspace(-40, 40, 81)
    with pytest.raises(bathtub.BathtubError):
        bathtub.width(t, np.full(t.size, -3.0), 1e-12)
    with pytest.raises(bathtub.BathtubError):
        bathtub.fit(t, np.full(t.size, -3.0))


def test_script_reads_a_model_run(tmp_path):
    from importlib.util import module_from_spec, spec_from_file_location
    from pathlib import Path
    spec = spec_from_file_location("bathtub_script",
                                   Path(__file__).parent.parent / "benches" / "bathtub.py")
    script = module_from_spec(spec)
    spec.loader.exec_module(script)

    t, y = gaussian_bathtub(1.7)
    run = {"result": {"eye_width_ui": 0.3, "bathtub": {"time_ps": list(t), "log10_ber_a": list(y),
                                                        "log10_ber_b": list(y - 1)}},
           "figures": {"comparator": {"noise_mv": 1.1}}}
    path = tmp_path / "model.json"
    path.write_text(json.dumps(run))
    time, sides, width_ui, noise_mv = script.load(path)
    assert (width_ui, noise_mv) == (0.3, 1.1)
    figures = script.corner_figures(time, sides)
    assert figures["side"] == "a"
    assert figures["width_12_ui"] * 62.5 == pytest.approx(exact_width(1.7, 1e-12), rel=0.02)

    # the narrower side is picked in either order
    figures = script.corner_figures(time, {"a": sides["b"], "b": sides["a"]})
    assert figures["side"] == "b"

    del run["result"]["bathtub"]["log10_ber_b"]
    path.write_text(json.dumps(run))
    with pytest.raises(bathtub.BathtubError):
        script.load(path)

"""Fits channel/line_constants.inc to skin and dielectric loss laws and the 8 GHz targets."""

import sys

import numpy as np
from scipy.optimize import fsolve

from bhalane import channel

# skin law and its two branch corners (Hz)
F_ONSET = 0.35e9
SKIN_CORNERS = (3e9, 24e9)

# dielectric relaxation frequencies (Hz)
RELAXATIONS = (4e9, 40e9)

# 8 GHz targets
F_TARGET = 8e9
S21_DB = -4.0
Z0_OHM = 50.0
DELAY = 65e-12
FEXT_DB = -24.0

FITTED = ("ch_l", "ch_c", "ch_rs1", "ch_ls1", "ch_rs2", "ch_ls2", "ch_lm_adjacent", "ch_lm_outer",
          "ch_cm_adjacent", "ch_cm_outer", "ch_rd1", "ch_cd1", "ch_rd2", "ch_cd2")


class FitError(ValueError):
    pass


def _increasing_pair(name, values):
    values = tuple(float(value) for value in values)
    if len(values) != 2 or not all(np.isfinite(values)) or not 0 < values[0] < values[1]:
        raise FitError(f"{name} must be two increasing positive frequencies, not {values}")
    return values


def skin_resistance(f, rdc, f_onset):
    """Conductor resistance per metre: Rdc at low frequency, sqrt(f) above f_onset."""
    return rdc * np.sqrt(1 + np.asarray(f, dtype=float) / f_onset)


def skin_branches(rdc, f_onset, corners=SKIN_CORNERS):
    """Two (R, L) branches whose summed resistance equals skin_resistance at both corners.

    A branch of corner f_k = R_k / (2 pi L_k) contributes R_k u^2 / (1 + u^2), u = f / f_k,
    so the two resistances come from a 2x2 linear solve.
    """
    if not (np.isfinite(rdc) and rdc > 0 and np.isfinite(f_onset) and f_onset > 0):
        raise FitError(f"rdc and f_onset must be positive, not {rdc} and {f_onset}")
    corners = np.array(_increasing_pair("skin corners", corners))
    u2 = (corners[:, None] / corners[None, :]) ** 2
    weights = u2 / (1 + u2)
    excess = skin_resistance(corners, rdc, f_onset) - rdc
    resistances = np.linalg.solve(weights, excess)
    if np.any(resistances <= 0):
        raise FitError(f"corners {tuple(corners)} give a negative branch resistance")
    return [(r, r / (2 * np.pi * corner)) for r, corner in zip(resistances, corners)]


def debye_branches(cd, relaxations=RELAXATIONS):
    """Two (r, c) dielectric branches of strength cd relaxing at r c = 1 / (2 pi f_k)."""
    if not (np.isfinite(cd) and cd > 0):
        raise FitError(f"cd must be positive, not {cd}")
    return [(1 / (2 * np.pi * f * cd), cd) for f in _increasing_pair("relaxations", relaxations)]


def _apply(table, cd, l, c, lm):
    fitted = dict(table)
    (rs1, ls1), (rs2, ls2) = skin_branches(table["ch_rdc"], F_ONSET)
    (rd1, cd1), (rd2, cd2) = debye_branches(cd)
    fitted.update(ch_rs1=rs1, ch_ls1=ls1, ch_rs2=rs2, ch_ls2=ls2,
                  ch_rd1=rd1, ch_cd1=cd1, ch_rd2=rd2, ch_cd2=cd2, ch_l=l, ch_c=c,
                  ch_lm_adjacent=lm, ch_lm_outer=lm * table["ch_lm_outer"] / table["ch_lm_adjacent"],
                  ch_cm_adjacent=c * table["ch_cm_adjacent"] / table["ch_c"],
                  ch_cm_outer=c * table["ch_cm_outer"] / table["ch_c"])
    return fitted


def fit(table=None):
    """Solves cd, ch_l, ch_c and the inductive coupling for the 8 GHz targets.

    Rdc, length, sections and the coupling ratios (outer to adjacent, mutual C to ch_c) are
    held from the given table. Returns a full table.
    """
    table = channel.load_constants() if table is None else dict(table)
    scale = np.array([1e-11, 1e-7, 1e-10, 1e-8])

    def residuals(x):
        trial = _apply(table, *(x * scale))
        return [channel.s21_db(F_TARGET, trial)[0] - S21_DB,
                abs(channel.z0(F_TARGET, trial)[0]) - Z0_OHM,
                (channel.group_delay(F_TARGET, trial)[0] - DELAY) / 1e-12,
                channel.fext_db(F_TARGET, trial)[0][0] - FEXT_DB]

    start = np.array([table["ch_cd1"], table["ch_l"], table["ch_c"], table["ch_lm_adjacent"]]) / scale
    with np.errstate(all="ignore"):
        x, _, status, message = fsolve(residuals, start, full_output=True)
    if status != 1 or np.max(np.abs(residuals(x))) > 1e-6 or np.any(x <= 0):
        raise FitError(f"the 8 GHz targets were not met: {message}")
    return _apply(table, *(x * scale))


def main():
    fitted = fit()
    for name in FITTED:
        print(f".param {name}={fitted[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

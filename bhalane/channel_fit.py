"""Fits channel/line_constants.inc to a stripline cross-section and writes channel/channel.sp."""

import argparse
import re
import sys

import numpy as np
from scipy.constants import c as LIGHT, mu_0
from scipy.optimize import fsolve

from bhalane import channel

# Cross-section: a symmetric stripline in an organic build-up film, 24 um of film between
# the strip and each plane, with a neighbour on either side (m)
WIDTH = 15e-6
THICKNESS = 15e-6
SPACING = 30e-6
HEIGHT = 24e-6

# build-up film at 8 GHz, and plated copper at 25 C
EPSILON_R = 3.4
LOSS_TANGENT = 0.018
RESISTIVITY = 1.76e-8

# Skin branch corners (Hz). They sit high enough that the branches add under 20% of ch_l
# at 100 MHz, so below about 2 GHz the ladder's resistance falls short of the skin law.
SKIN_CORNERS = (3e9, 24e9)

# Debye relaxations of equal strength (Hz), a decade apart, which hold the loss tangent
# within 0.017 to 0.019 from 2 to 16 GHz
RELAXATIONS = (1.5e9, 15e9)

# 8 GHz targets
F_TARGET = 8e9
S21_DB = -4.0
FEXT_DB = -24.0

FITTED = ("ch_length", "ch_rdc", "ch_l", "ch_c", "ch_rs1", "ch_ls1", "ch_rs2", "ch_ls2", "ch_lm_adjacent",
          "ch_lm_outer", "ch_cm_adjacent", "ch_cm_outer", "ch_rd1", "ch_cd1", "ch_rd2", "ch_cd2")

# coupling ratios held from the first fit: outer to adjacent, mutual C to ch_c
LM_OUTER_RATIO = 4.232e-09 / 2.835e-08
CM_ADJACENT_RATIO = 3.467e-12 / 7.916e-11
CM_OUTER_RATIO = 1.701e-13 / 7.916e-11


class FitError(ValueError):
    pass


def _increasing_pair(name, values):
    values = tuple(float(value) for value in values)
    if len(values) != 2 or not all(np.isfinite(values)) or not 0 < values[0] < values[1]:
        raise FitError(f"{name} must be two increasing positive frequencies, not {values}")
    return values


def _positive(**values):
    for name, value in values.items():
        if not (np.isfinite(value) and value > 0):
            raise FitError(f"{name} must be positive, not {value}")


# Conductor

def dc_resistance(width=WIDTH, thickness=THICKNESS, resistivity=RESISTIVITY):
    """Rdc per metre of the strip alone; the planes' share is left out."""
    _positive(width=width, thickness=thickness, resistivity=resistivity)
    return resistivity / (width * thickness)


def skin_depth(f, resistivity=RESISTIVITY):
    return np.sqrt(resistivity / (np.pi * np.asarray(f, dtype=float) * mu_0))


def skin_onset(thickness=THICKNESS, resistivity=RESISTIVITY):
    """Frequency at which the skin depth is half the copper thickness.

    Above it the current flows in one skin depth under each face of the strip, so
    R = rho / (2 w delta), which is the law Rdc sqrt(1 + f / f_onset) at high frequency.
    """
    _positive(thickness=thickness, resistivity=resistivity)
    return resistivity / (np.pi * mu_0 * (thickness / 2) ** 2)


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


# Dielectric

def stripline_z0(width=WIDTH, thickness=THICKNESS, height=HEIGHT, epsilon_r=EPSILON_R):
    """Z0 of a symmetric stripline by IPC-2141A, 60 / sqrt(er) ln(1.9 b / (0.8 w + t)).

    b = 2 h + t is the plane spacing. The formula holds to a few percent for w / b < 0.35
    and t / b < 0.25.
    """
    _positive(width=width, thickness=thickness, height=height, epsilon_r=epsilon_r)
    spacing = 2 * height + thickness
    if width / spacing >= 0.35 or thickness / spacing >= 0.25:
        raise FitError(f"w / b = {width / spacing:.2f} and t / b = {thickness / spacing:.2f} "
                       f"are outside the stripline formula")
    return 60 / np.sqrt(epsilon_r) * np.log(1.9 * spacing / (0.8 * width + thickness))


def debye_branches(cd, relaxations=RELAXATIONS):
    """Two (r, c) dielectric branches of strength cd relaxing at r c = 1 / (2 pi f_k)."""
    if not (np.isfinite(cd) and cd > 0):
        raise FitError(f"cd must be positive, not {cd}")
    return [(1 / (2 * np.pi * f * cd), cd) for f in _increasing_pair("relaxations", relaxations)]


def loss_tangent(f, constants=None):
    """G / (omega C) of the victim's own shunt admittance per metre, neighbours quiet."""
    _, y = channel.per_length(f, constants)
    y = y[:, channel.VICTIM, channel.VICTIM]
    return y.real / y.imag


def phase_delay(f, constants=None):
    """Delay per metre of the victim, sqrt(L C) from the imaginary parts of Z and Y."""
    omega = 2 * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
    z, y = channel.per_length(f, constants)
    return np.sqrt(z[:, channel.VICTIM, channel.VICTIM].imag
                   * y[:, channel.VICTIM, channel.VICTIM].imag) / omega


# Fit

def _apply(table, cd, l, c, lm, length):
    fitted = dict(table)
    (rs1, ls1), (rs2, ls2) = skin_branches(table["ch_rdc"], skin_onset())
    (rd1, cd1), (rd2, cd2) = debye_branches(cd)
    fitted.update(ch_length=length, ch_rs1=rs1, ch_ls1=ls1, ch_rs2=rs2, ch_ls2=ls2,
                  ch_rd1=rd1, ch_cd1=cd1, ch_rd2=rd2, ch_cd2=cd2, ch_l=l, ch_c=c,
                  ch_lm_adjacent=lm, ch_lm_outer=lm * LM_OUTER_RATIO,
                  ch_cm_adjacent=c * CM_ADJACENT_RATIO, ch_cm_outer=c * CM_OUTER_RATIO)
    return fitted


def fit(table=None):
    """Solves the length, ch_l, ch_c, the dielectric strength and the inductive coupling.

    Rdc comes from the cross-section and the section count from the given table. At 8 GHz
    the victim must lose S21_DB, couple FEXT_DB from each neighbour, show the stripline's
    Z0 and delay per metre, and give the film's loss tangent. Returns a full table.
    """
    table = channel.load_constants() if table is None else dict(table)
    table["ch_rdc"] = dc_resistance()
    z0 = stripline_z0()
    delay = np.sqrt(EPSILON_R) / LIGHT
    start = np.array([0.03 * delay / z0, z0 * delay, delay / z0, 0.08 * z0 * delay, 0.04])
    scale = start.copy()

    def residuals(x):
        trial = _apply(table, *(x * scale))
        return [channel.s21_db(F_TARGET, trial)[0] - S21_DB,
                abs(channel.z0(F_TARGET, trial)[0]) / z0 - 1,
                phase_delay(F_TARGET, trial)[0] / delay - 1,
                (loss_tangent(F_TARGET, trial)[0] - LOSS_TANGENT) / LOSS_TANGENT,
                channel.fext_db(F_TARGET, trial)[0][0] - FEXT_DB]

    with np.errstate(all="ignore"):
        x, _, status, message = fsolve(residuals, np.ones(5), full_output=True)
    if status != 1 or np.max(np.abs(residuals(x))) > 1e-6 or np.any(x <= 0):
        raise FitError(f"the 8 GHz targets were not met: {message}")
    return _apply(table, *(x * scale))


# Table and ladder

def table_text(fitted):
    """line_constants.inc for a fitted table, its cross-section and laws in the comments."""
    rdc, onset = fitted["ch_rdc"], skin_onset()
    skin_share = channel.skin_inductance(100e6, fitted)[0] / fitted["ch_l"]
    c_low, c_high = (np.imag(channel.per_length(f, fitted)[1][0, channel.VICTIM, channel.VICTIM])
                     / (2 * np.pi * f) for f in (100e6, 16e9))
    tangents = loss_tangent(np.array([2e9, 8e9, 16e9]), fitted)
    delay = channel.group_delay(F_TARGET, fitted)[0]

    def value(name):
        return f".param {name}={fitted[name]:.4g}"

    return "\n".join([
        f"* {1e3 * fitted['ch_length']:.1f} mm coupled three-line package trace, SI units per metre",
        "* Generated by python3 -m bhalane.channel_fit --write; edit the fit, not this file.",
        "*",
        f"* Stripline of {1e6 * WIDTH:.0f} um x {1e6 * THICKNESS:.0f} um copper, {1e6 * SPACING:.0f} um "
        f"from each neighbour, with",
        f"* {1e6 * HEIGHT:.0f} um of build-up film to each plane (er = {EPSILON_R}, loss tangent "
        f"{LOSS_TANGENT} at 8 GHz).",
        f"* IPC-2141A gives {stripline_z0():.1f} ohm, which the fit holds at 8 GHz.",
        "",
        "* length and ladder",
        value("ch_length"),
        f".param ch_sections={fitted['ch_sections']}",
        f".param ch_loss_every={fitted['ch_loss_every']}",
        "",
        f"* Series resistance and inductance (ohm/m, H/m). Rdc is rho / (w t) with "
        f"rho = {RESISTIVITY:.3g} ohm m,",
        "* the strip alone.",
        value("ch_rdc"),
        value("ch_l"),
        "",
        "* Skin effect, two R parallel L branches in series (ohm/m, H/m). The conductor follows",
        f"* R(f) = Rdc sqrt(1 + f/f_onset), where f_onset = {onset / 1e6:.0f} MHz puts the skin "
        f"depth at half",
        f"* the thickness. Each branch has its corner f_k = R_k/(2 pi L_k) at "
        f"{SKIN_CORNERS[0] / 1e9:g} and {SKIN_CORNERS[1] / 1e9:g} GHz,",
        f"* and R_1, R_2 meet the law at both corners. The branches add "
        f"{100 * skin_share:.0f}% of ch_l at 100 MHz.",
        value("ch_rs1"), value("ch_ls1"), value("ch_rs2"), value("ch_ls2"),
        "",
        f"* mutual inductance (H/m), set for {FEXT_DB:g} dB far-end coupling at 8 GHz",
        value("ch_lm_adjacent"), value("ch_lm_outer"),
        "",
        "* capacitance to ground and between lines (F/m)",
        value("ch_c"), value("ch_cm_adjacent"), value("ch_cm_outer"),
        "",
        "* Dielectric loss, two Debye relaxations of equal strength at "
        f"{RELAXATIONS[0] / 1e9:g} and {RELAXATIONS[1] / 1e9:g} GHz",
        "* (ohm m, F/m), r_k = 1/(2 pi f_k c_d). G/(omega C) is "
        + ", ".join(f"{tangent:.4f}" for tangent in tangents) + " at 2, 8 and 16 GHz.",
        f"* The capacitance falls from {c_low:.4g} F/m at 100 MHz to {c_high:.4g} F/m at 16 GHz, "
        f"and the",
        f"* delay at 8 GHz is {1e12 * delay:.0f} ps.",
        value("ch_rd1"), value("ch_cd1"), value("ch_rd2"), value("ch_cd2"),
        ""])


# mutual L and C between the three lines of a section
COUPLING = """\
K12 L1 L2 {ch_lm_adjacent/ch_l}
K23 L2 L3 {ch_lm_adjacent/ch_l}
K13 L1 L3 {ch_lm_outer/ch_l}
Cm12 b1 b2 {ch_cm_adjacent*dx}
Cm23 b2 b3 {ch_cm_adjacent*dx}
Cm13 b1 b3 {ch_cm_outer*dx}
"""

LOSS_SECTION = """\
* One section carrying the loss of ch_loss_every sections. The channel is part of the
* package, not the die, so its elements take no res_scale or cap_scale and no wire loads.
.subckt channel_loss_section a1 a2 a3 b1 b2 b3 vss
.param dx={ch_length/ch_sections}
.param dl={ch_loss_every*ch_length/ch_sections}
""" + "".join(f"""
* line {n} series
Rdc{n} a{n} m{n} {{ch_rdc*dl}}
L{n} m{n} n{n} {{ch_l*dx}}
Rskin1_{n} n{n} p{n} {{ch_rs1*dl}}
Lskin1_{n} n{n} p{n} {{ch_ls1*dl}}
Rskin2_{n} p{n} b{n} {{ch_rs2*dl}}
Lskin2_{n} p{n} b{n} {{ch_ls2*dl}}
* line {n} shunt
C{n} b{n} vss {{ch_c*dx}}
Rdiel1_{n} b{n} d{n} {{ch_rd1/dl}}
Cdiel1_{n} d{n} vss {{ch_cd1*dl}}
Rdiel2_{n} b{n} e{n} {{ch_rd2/dl}}
Cdiel2_{n} e{n} vss {{ch_cd2*dl}}
""" for n in (1, 2, 3)) + "\n* coupling\n" + COUPLING + ".ends channel_loss_section\n"

SECTION = """\
* One LC section, lossless.
.subckt channel_section a1 a2 a3 b1 b2 b3 vss
.param dx={ch_length/ch_sections}
""" + "".join(f"""L{n} a{n} b{n} {{ch_l*dx}}
C{n} b{n} vss {{ch_c*dx}}
""" for n in (1, 2, 3)) + COUPLING + ".ends channel_section\n"

PORTS = "a1 a2 a3 b1 b2 b3 vss"


def _chain(count, unit, names, lines):
    """Cells that make count copies of a block, largest first, from doubled blocks.

    names maps a block size to its cell and gains the doubled blocks that are appended to lines.
    """
    size = max(names)
    while 2 * size <= count:
        double = f"{unit}_{2 * size}"
        lines += [f".subckt {double} {PORTS}",
                  f"Xa a1 a2 a3 h1 h2 h3 vss {names[size]}",
                  f"Xb h1 h2 h3 b1 b2 b3 vss {names[size]}",
                  f".ends {double}", ""]
        size *= 2
        names[size] = double
    return [names[size] for size in sorted(names, reverse=True) if count & size]


def _series(name, ports, cells, lines):
    nodes = [" ".join(ports[:3])]
    nodes += [f"s{index}_1 s{index}_2 s{index}_3" for index in range(1, len(cells))]
    nodes += [" ".join(ports[3:6])]
    lines += [f".subckt {name} {' '.join(ports)}"]
    lines += [f"X{index + 1} {nodes[index]} {nodes[index + 1]} vss {cell}"
              for index, cell in enumerate(cells)]
    lines += [f".ends {name}", ""]


def ladder_text(sections, every=1):
    """channel.sp for a ladder of sections in loss groups of every sections.

    A group is one channel_loss_section, which carries the group's loss, followed by
    every - 1 channel_section cells. Groups, and the sections inside a group, are joined as
    blocks of 2, 4, 8 ...
    """
    for name, count in (("sections", sections), ("loss group", every)):
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
            raise FitError(f"the ladder needs a whole number of {name}, not {count!r}")
    if sections % every:
        raise FitError(f"{sections} sections do not split into groups of {every}")
    groups = sections // every
    lines = [f"* package trace, three coupled lines as a {sections}-section LC ladder with the loss",
             f"* of each {every} sections lumped into one of them",
             "* Generated by python3 -m bhalane.channel_fit --write; edit the fit, not this file.",
             ".include line_constants.inc", "", LOSS_SECTION, SECTION]

    # sections of a group, then the groups
    group = "channel_loss_section"
    if every > 1:
        cells = _chain(every - 1, "channel_lc", {1: "channel_section"}, lines)
        _series("channel_group", PORTS.split(), ["channel_loss_section"] + cells, lines)
        group = "channel_group"
    cells = _chain(groups, "channel_groups", {1: group}, lines)

    lines += [f"* Line 2 is the victim. The blocks hold ch_sections = {sections} sections in "
              f"{groups} loss groups."]
    _series("channel", "near1 near2 near3 far1 far2 far3 vss".split(), cells, lines)
    return "\n".join(lines)


def netlist_counts(text):
    """Instances of channel_section and channel_loss_section that .subckt channel expands to."""
    bodies = {}
    for match in re.finditer(r"^\.subckt\s+(\w+)[^\n]*\n(.*?)^\.ends\b", text, re.M | re.S | re.I):
        bodies[match.group(1).lower()] = re.findall(r"^X\S*\s.*?(\w+)\s*$", match.group(2),
                                                    re.M | re.I)
    leaves = ("channel_section", "channel_loss_section")
    if "channel" not in bodies or any(leaf not in bodies for leaf in leaves):
        raise FitError("the netlist has no .subckt channel, channel_section or channel_loss_section")

    def count(name, depth=0):
        if name in leaves:
            return np.array([name == leaf for leaf in leaves], dtype=int)
        if name not in bodies or depth > 32:
            raise FitError(f"the ladder instantiates {name}, which is not defined")
        return sum((count(child.lower(), depth + 1) for child in bodies[name]),
                   np.zeros(2, dtype=int))

    return dict(zip(leaves, (int(value) for value in count("channel"))))


def netlist_sections(text):
    """Sections, lossy or not, that .subckt channel expands to."""
    return sum(netlist_counts(text).values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sections", type=int, help="ladder sections (default: the table's)")
    parser.add_argument("--loss-every", type=int,
                        help="sections of a loss group (default: the table's)")
    parser.add_argument("--write", action="store_true",
                        help="write line_constants.inc and channel.sp rather than print the table")
    args = parser.parse_args(argv)
    try:
        # The fit solves every per-metre constant, so a table that cannot be read is only
        # needed for the ladder's shape, which the options can give instead.
        if args.sections is not None and args.loss_every is not None:
            table = {}
        else:
            table = channel.load_constants()
        if args.sections is not None:
            table["ch_sections"] = args.sections
        if args.loss_every is not None:
            table["ch_loss_every"] = args.loss_every
        fitted = fit(table)
        ladder = ladder_text(fitted["ch_sections"], fitted["ch_loss_every"])
    except (FitError, channel.ChannelTableError) as error:
        print(f"channel_fit: {error}", file=sys.stderr)
        return 1
    text = table_text(fitted)
    if not args.write:
        print(text)
        return 0
    channel.TABLE.write_text(text)
    channel.NETLIST.write_text(ladder)
    print(f"wrote {channel.TABLE} and {channel.NETLIST}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

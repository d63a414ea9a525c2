# ============================================================================
# model.py - small-signal model of one allpass section and of the tap
# ============================================================================
# One section, after Retlag Architecture, section 3.1, and "Design
# Considerations of MOS-Only Allpass Filters" (Yildiz, Toker, Kilinc,
# Ozoguz), sections 4 and 5. With the input at v_i, the sensor follower Mx
# carries i_x from the G node to the diode node D, which takes i_s in all
# and sits at v_d, and the mirror copies i_s to the output:
#
#     Mx:      i_x = gm_x (v_g - a_x v_i) - gds_x v_d + H(s) g_well v_g
#     D node:  i_s = i_x + s (C_dx v_i + C_dg v_g + C_do v_o)
#              v_d = i_s / (g_dp (1 + s / (2 pi f_mirror)))
#     G node:  i_x + (g_g + s Cg) v_g + s C (v_g - v_o) + s Cgx (v_g - v_i)
#              + s C_gd (v_g - v_d) = 0
#     output:  (gm2 + s C_out)(v_g - v_o) - gmb2 v_o - K(s) i_s - gm1 v_i
#              + s Cgd1 (v_i - v_o) + s C_od (v_d - v_o)
#              - (g_o + s Co + Y_L(s)) v_o = 0
#
#     K(s) = K_eff / (1 + s / (2 pi f_mirror))
#     H(s) = 1 / (1 + s / (2 pi f_well))
#
# The D node's couplings are Mx's gate-drain and drain-source capacitance
# and the copy's gate-drain capacitance. Their currents are mirrored with
# i_x, and in saturation C_dg can come out negative.
#
# Each Mx sits in its own n-well. A bootstrap capacitor C_b joins the well
# to G, and a feed resistor R_w joins it to the common-mode loop, which is
# an AC ground for the differential signal. In the band the well follows G
# by k = C_b / (C_b + C_j), C_j being its junction, so Mx keeps only
# (1 - k) of its body term, and gm_x and a_x are its values there. Below
# the corner f_well = 1 / (2 pi R_w (C_b + C_j)) the loop holds the well,
# and the body term k gmb_x that the bootstrap took off, g_well, returns.
# Each M2 has its bulk on its source, so gmb2 is zero as drawn.
#
# C is the floating capacitor as the G node sees it, C_out as the output
# sees it: M2 in saturation puts less of its gate charge on its source than
# on its gate, so the two differ by a few percent (C_out = C unless given).
#
# Y_L(s) is the next section's input. The sections are drawn and biased
# alike, so its G, output and D node move as this section's do, by v_g',
# T' and v_d' per volt at its input:
#
#     Y_L(s) = g_in + s C_in + s C_ig (1 - v_g') + s C_io (1 - T') + s C_id (1 - v_d')
#
# The next section's own output carries the buffer, whose dummy sense pair
# and gate load copy a section's input. It is taken with G at a_x and the
# output and D node still: g_in + s (C_in + (1 - a_x) C_ig + C_io + C_id).
#
# T(s) = v_o / v_i. With g_g, Cg, Cgx, g_well, Y_L and the D node's
# couplings at zero, g_dp infinite, C_out = C and the mirror pole far off,
# the output equation closes into the floating admittance of the sensor,
#
#     Y(s) = (gm2 + s (K_eff + 1) C) / (1 + s tau),    tau = C / gm_x
#
#     T(s) = (a_x Y(s) + s Cgd1 - gm1) / (Y(s) + gmb2 + g_o + s (Co + Cgd1))
#
# and with tau = 0 it is the paper's equation 5 with the multiplier of its
# equation 6:
#
#     T(s) = (Ca / Cb) (s - (gm1 - a_x gm2) / Ca) / (s + (gm2 + gmb2 + g_o) / Cb)
#     Ca = a_x (K_eff + 1) C + Cgd1,    Cb = (K_eff + 1) C + Co + Cgd1
#
# All values are SI: siemens, farads, seconds, hertz.

import math
from dataclasses import dataclass, replace

import numpy
from scipy.optimize import brentq

from retlag import measure


FLAT_LOW_HZ   = 0.2e6
FLAT_HIGH_HZ  = 15e6


@dataclass(frozen=True)
class Section:
    gm1:   float          # M1 transconductance, one side
    gm2:   float          # M2 follower transconductance
    gmb2:  float          # M2 body transconductance, zero with its bulk on its source
    C:     float          # floating capacitor from G to the output, Cgs2 included
    K:     float = 1.0    # drawn mirror ratio
    K_eff: float = 1.0    # copy current over sensed current at 5 MHz
    gm_x:  float = math.inf   # Mx's conductance at G in the band; infinite gives tau = 0
    a_x:   float = 1.0    # gain from the section input to G in the band
    gds_x: float = 0.0    # Mx's output conductance
    g_well: float = 0.0   # Mx body term that the bootstrapped well takes off in the band
    f_well: float = 0.0   # feed-and-bootstrap corner; zero for a well that is never held
    g_o:   float = 0.0    # every other conductance at the output node
    Cgd1:  float = 0.0    # M1 gate-drain capacitance, input to output
    Co:    float = 0.0    # capacitance from the output to ground, wiring to the next section included
    g_g:   float = 0.0    # conductance from G to ground, the sensor bias's gds
    Cg:    float = 0.0    # capacitance from G to ground; its current is mirrored too
    Cgx:   float = 0.0    # Mx gate-source capacitance, input to G
    f_mirror: float = math.inf   # pole of the mirror at its diode node
    C_out: float = None   # the floating capacitor as the output sees it; C if None
    g_dp:  float = math.inf   # D node conductance, Mx's gds apart
    C_dx:  float = 0.0    # D node's coupling to the input
    C_dg:  float = 0.0    # D node's coupling to G
    C_do:  float = 0.0    # D node's coupling to the output
    C_gd:  float = 0.0    # G node's coupling to D
    C_od:  float = 0.0    # output's coupling to D

    # Next section's input, as the driving output sees it
    g_in:  float = 0.0    # to ground, the sense resistor
    C_in:  float = 0.0    # to ground
    C_ig:  float = 0.0    # to its own G
    C_io:  float = 0.0    # to its own output
    C_id:  float = 0.0    # to its own D node

    @property
    def C_output_side(self):
        return self.C if self.C_out is None else self.C_out

    @property
    def tau(self):
        return self.C / self.gm_x

    @property
    def Ca(self):
        return self.a_x * (self.K_eff + 1) * self.C + self.Cgd1

    @property
    def Cb(self):
        return (self.K_eff + 1) * self.C + self.Co + self.Cgd1


# ---------------------------------------------------------------------------
# Transfer function
# ---------------------------------------------------------------------------

def floating_admittance(section, frequency):
    """Y(s) of the floating RC simulator with the multiplier and the sensor pole."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    return (section.gm2 + s * (section.K_eff + 1) * section.C) / (1 + s * section.tau)


def _mirror(section, s):
    return section.K_eff / (1 + s / (2 * math.pi * section.f_mirror))


def _hold(section, s):
    if section.f_well == 0:
        return 0 * s
    return 1 / (1 + s / (2 * math.pi * section.f_well))


def mirror_gain(section, frequency):
    """K(s), the copy current over the sensed current."""
    return _mirror(section, 2j * math.pi * numpy.asarray(frequency, dtype=float))


def well_hold(section, frequency):
    """H(s), the share of g_well that the loop puts back by holding the well."""
    return _hold(section, 2j * math.pi * numpy.asarray(frequency, dtype=float))


def _nodes(section, s, load):
    """v_g, v_o and i_s for v_i = 1 at one complex frequency, with the
    admittance load on the output beside g_o and Co."""
    p = section
    K = _mirror(p, s)
    held = p.g_well * _hold(p, s)
    r_x = 1 / p.gm_x
    diode = _diode(p, s, 1)
    C_side = p.C_output_side
    output = p.gm2 + s * C_side + p.gmb2 + p.g_o + s * (p.Co + p.Cgd1 + p.C_od) + load
    # Mx's equation is divided by gm_x, so that an ideal follower (r_x = 0)
    # holds G at a_x v_i
    #        v_g                                              v_o                  i_s
    matrix = numpy.array([
        [-1 - (held + s * p.C_dg) * r_x,                       -s * p.C_do * r_x,   (1 + p.gds_x * diode) * r_x],
        [p.g_g + s * (p.Cg + p.C + p.Cgx + p.C_gd - p.C_dg),   -s * (p.C + p.C_do), 1 - s * p.C_gd * diode],
        [p.gm2 + s * C_side,                                   -output,             s * p.C_od * diode - K],
    ], dtype=complex)
    drive = numpy.array([-p.a_x + s * p.C_dx * r_x, s * (p.Cgx + p.C_dx), p.gm1 - s * p.Cgd1], dtype=complex)
    return numpy.linalg.solve(matrix, drive)


def _diode(section, s, current):
    """D node voltage for the current that it takes."""
    return current / section.g_dp / (1 + s / (2 * math.pi * section.f_mirror))


def _buffer_input(section, s):
    p = section
    return p.g_in + s * (p.C_in + (1 - p.a_x) * p.C_ig + p.C_io + p.C_id)


def _input(section, s):
    """Y_L(s) of a section's input, its own output carrying the buffer."""
    p = section
    v_g, v_o, i_s = _nodes(p, s, _buffer_input(p, s))
    v_d = _diode(p, s, i_s)
    return p.g_in + s * (p.C_in + p.C_ig * (1 - v_g) + p.C_io * (1 - v_o) + p.C_id * (1 - v_d))


def input_admittance(section, frequency):
    """Y_L(s), a section's input as the output that drives it sees it."""
    frequency = numpy.asarray(frequency, dtype=float)
    s = 2j * math.pi * numpy.atleast_1d(frequency)
    found = numpy.array([_input(section, sk) for sk in s])
    return found.reshape(frequency.shape) if frequency.ndim else complex(found[0])


def transfer(section, frequency, following=None):
    """T(s) of one section, output over input, differential, loaded by the
    next section (alike unless following is given).

    Solves the equations of the header for v_g, v_o and i_s with v_i = 1,
    one frequency at a time.
    """
    following = section if following is None else following
    frequency = numpy.asarray(frequency, dtype=float)
    s = 2j * math.pi * numpy.atleast_1d(frequency)
    response = numpy.array([_nodes(section, sk, _input(following, sk))[1] for sk in s])
    return response.reshape(frequency.shape) if frequency.ndim else complex(response[0])


def ideal_pole_hz(section):
    """The paper's section 5 pole, gm2 / (2 pi C (K + 1))."""
    return section.gm2 / (2 * math.pi * section.C * (section.K + 1))


def allpass_gm1(section):
    """gm1 that makes the section allpass with tau = 0 (the paper's section 4,
    with a_x, the multiplier and g_o): the zero mirrors the pole."""
    ratio = section.Ca / section.Cb
    return section.a_x * section.gm2 + ratio * (section.gm2 + section.gmb2 + section.g_o)


# ---------------------------------------------------------------------------
# Figures of one section
# ---------------------------------------------------------------------------

def f90_hz(section, low=1e3, high=1e10, following=None):
    """Frequency at which the section turns the signal by 90 degrees.

    The output is inverted at low frequency and in phase at high frequency, so
    the real part of T changes sign once between them.
    """
    def real(frequency):
        return float(numpy.real(transfer(section, frequency, following)))
    if real(low) >= 0 or real(high) <= 0:
        raise ValueError("the section does not turn from -1 to +1 between "
                         f"{low:g} and {high:g} Hz; check gm1 against a_x gm2")
    return math.exp(brentq(lambda x: real(math.exp(x)), math.log(low), math.log(high), xtol=1e-12))


def flat_gain(section, frequency=1e6):
    return float(abs(transfer(section, frequency)))


def flatness_db(sections, low=FLAT_LOW_HZ, high=FLAT_HIGH_HZ, points=200):
    """Flatness of the cascade of sections over the band."""
    frequency = numpy.geomspace(low, high, points)
    response = numpy.ones_like(frequency, dtype=complex)
    for section in sections:
        response = response * transfer(section, frequency)
    return measure.ripple_db(frequency, response, low, high)


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

def f90_sensitivity(section, *names, step=1e-4):
    """d ln f90 / d ln x, with every named parameter scaled by x together.
    The next section, which loads this one, keeps its values."""
    up = replace(section, **{name: getattr(section, name) * (1 + step) for name in names})
    down = replace(section, **{name: getattr(section, name) * (1 - step) for name in names})
    return (math.log(f90_hz(up, following=section) / f90_hz(down, following=section))
            / math.log((1 + step) / (1 - step)))


def f90_sigma_pct(section, i02, current_sigmas, share_gm2=0.5):
    """Sigma of f90 of one section, in percent, from the currents at the output.

    I02 is the difference of the sink currents and every other current at the
    output node, so each current's own sigma lands on I02 whole. gm2 and gmb2
    move as I02 to the power share_gm2 (0.5 in strong inversion, 1 in weak).
    M1's current is held by its tail, so gm1 stays, and f90 follows gm2 by the
    model's own sensitivity: the pole rises with gm2 while the zero, at
    (gm1 - a_x gm2) / Ca, falls, and with gm1 = 2 gm2 the two nearly cancel.
    """
    sigma_i02 = math.sqrt(sum(sigma ** 2 for sigma in current_sigmas))
    return 100 * abs(f90_sensitivity(section, "gm2", "gmb2")) * share_gm2 * sigma_i02 / i02


def difference_sigma_pct(sigma_pct):
    """Sigma of the f90 difference of two sections drawn alike and alone."""
    return math.sqrt(2) * sigma_pct


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def input_noise_density(stage_densities, stage_gains):
    """Input-referred noise density of a cascade, frequency by frequency.

    stage_densities are each stage's own output noise density (V/sqrt(Hz))
    and stage_gains each stage's gain magnitude, as arrays over one sweep or
    as numbers. A stage's noise is referred through its own gain and the
    gains of the stages ahead of it.
    """
    if len(stage_densities) != len(stage_gains):
        raise ValueError("one gain is needed for each stage")
    power, gain_ahead = 0.0, 1.0
    for density, gain in zip(stage_densities, stage_gains):
        gain = numpy.asarray(gain, dtype=float)
        if not numpy.all(gain > 0):
            raise ValueError("stage gains must be positive")
        gain_ahead = gain_ahead * gain
        power = power + numpy.asarray(density, dtype=float) ** 2 / gain_ahead ** 2
    return numpy.sqrt(power)

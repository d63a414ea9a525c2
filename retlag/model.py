# ============================================================================
# model.py - small-signal model of one allpass section and of the tap
# ============================================================================
# One section, after Retlag Architecture, section 3.1, and "Design
# Considerations of MOS-Only Allpass Filters" (Yildiz, Toker, Kilinc,
# Ozoguz), sections 4 and 5. With the input at v_i, the sensor follower Mx
# carries i_x from the G node to the mirror, and three equations hold:
#
#     Mx:      i_x = gm_x (v_g - a_x v_i)
#     G node:  i_x + (g_g + s Cg) v_g + s C (v_g - v_o) + s Cgx (v_g - v_i) = 0
#     output:  (gm2 + s C_out)(v_g - v_o) - gmb2 v_o - K(s) i_x - gm1 v_i
#              + s Cgd1 (v_i - v_o) - (g_o + s Co) v_o = 0
#
#     K(s) = K_eff / (1 + s / (2 pi f_mirror))
#
# C is the floating capacitor as the G node sees it, C_out as the output
# sees it: M2 in saturation puts less of its gate charge on its source than
# on its gate, so the two differ by a few percent (C_out = C unless given).
#
# T(s) = v_o / v_i. With g_g, Cg and Cgx at zero, C_out = C and the mirror
# pole far off, the output equation closes into the floating admittance of
# the sensor,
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
    gmb2:  float          # M2 body transconductance (bulk at VSS)
    C:     float          # floating capacitor from G to the output, Cgs2 included
    K:     float = 1.0    # drawn mirror ratio
    K_eff: float = 1.0    # copy current over sensed current at 5 MHz
    gm_x:  float = math.inf   # sensor follower's gm_x + gmb_x; infinite gives tau = 0
    a_x:   float = 1.0    # gain from the section input to G
    g_o:   float = 0.0    # every other conductance at the output node
    Cgd1:  float = 0.0    # M1 gate-drain capacitance, input to output
    Co:    float = 0.0    # capacitance from the output to ground
    g_g:   float = 0.0    # conductance from G to ground, the sensor bias's gds
    Cg:    float = 0.0    # capacitance from G to ground; its current is mirrored too
    Cgx:   float = 0.0    # Mx gate-source capacitance, input to G
    f_mirror: float = math.inf   # pole of the mirror at its diode node
    C_out: float = None   # the floating capacitor as the output sees it; C if None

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


def mirror_gain(section, frequency):
    """K(s), the copy current over the sensed current."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    return section.K_eff / (1 + s / (2 * math.pi * section.f_mirror))


def transfer(section, frequency):
    """T(s) of one section, output over input, differential.

    Solves the three equations of the header for v_g, v_o and i_x with
    v_i = 1, one frequency at a time.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    flat = numpy.atleast_1d(frequency)
    s = 2j * math.pi * flat
    K = numpy.atleast_1d(mirror_gain(section, flat))
    r_x = 1 / section.gm_x
    p = section
    C, C_side = p.C, p.C_output_side
    response = numpy.empty(flat.shape, dtype=complex)
    for index, (sk, Kk) in enumerate(zip(s, K)):
        output = p.gm2 + sk * C_side + p.gmb2 + p.g_o + sk * (p.Co + p.Cgd1)
        #        v_g                                    v_o          i_x
        matrix = numpy.array([
            [-1,                                     0,           r_x],
            [p.g_g + sk * (p.Cg + C + p.Cgx),        -sk * C,     1],
            [p.gm2 + sk * C_side,                    -output,     -Kk],
        ], dtype=complex)
        drive = numpy.array([-p.a_x, sk * p.Cgx, p.gm1 - sk * p.Cgd1], dtype=complex)
        response[index] = numpy.linalg.solve(matrix, drive)[1]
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

def f90_hz(section, low=1e3, high=1e10):
    """Frequency at which the section turns the signal by 90 degrees.

    The output is inverted at low frequency and in phase at high frequency, so
    the real part of T changes sign once between them.
    """
    def real(frequency):
        return float(numpy.real(transfer(section, frequency)))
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
    """d ln f90 / d ln x, with every named parameter scaled by x together."""
    up = replace(section, **{name: getattr(section, name) * (1 + step) for name in names})
    down = replace(section, **{name: getattr(section, name) * (1 - step) for name in names})
    return math.log(f90_hz(up) / f90_hz(down)) / math.log((1 + step) / (1 - step))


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

def input_noise_uvrms(stage_powers, stage_gains):
    """Input-referred noise of a cascade, in uVrms.

    stage_powers are each stage's own output noise power in the band (V^2),
    the square of measure.integrated_uvrms of its density, and stage_gains each
    stage's flat gain. A stage's noise is referred through its
    own gain and the gains of the stages ahead of it.
    """
    if len(stage_powers) != len(stage_gains):
        raise ValueError("one gain is needed for each stage")
    total, gain_ahead = 0.0, 1.0
    for power, gain in zip(stage_powers, stage_gains):
        if gain <= 0:
            raise ValueError("stage gains must be positive")
        gain_ahead *= gain
        total += power / gain_ahead ** 2
    return 1e6 * math.sqrt(total)

# ============================================================================
# test_model.py - section model against answers worked by hand
# ============================================================================

import math

import numpy
import pytest

from retlag import model
from retlag.model import Section


# Numbers of the project's own choosing: gm2 of 330 uS on 5 pF with K = 1
GM2 = 330e-6
CAP = 5e-12


def ideal(**changes):
    values = dict(gm1=2 * GM2, gm2=GM2, gmb2=0.0, C=CAP, K=1.0, K_eff=1.0)
    values.update(changes)
    return Section(**values)


# ---------------------------------------------------------------------------
# The paper's section 5: the multiplied pole
# ---------------------------------------------------------------------------

def test_ideal_pole():
    section = ideal()
    expected = GM2 / (2 * math.pi * CAP * 2)          # 5.2521 MHz by hand
    assert model.ideal_pole_hz(section) == pytest.approx(5.2521e6, rel=1e-4)
    assert model.f90_hz(section) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("K", [1.0, 2.0, 4.0])
def test_pole_falls_with_the_multiplier(K):
    section = ideal(K=K, K_eff=K)
    assert model.f90_hz(section) == pytest.approx(GM2 / (2 * math.pi * CAP * (K + 1)), rel=1e-9)


def test_ideal_section_is_allpass_with_unit_gain():
    section = ideal()
    frequency = numpy.geomspace(1e4, 1e9, 50)
    assert numpy.allclose(numpy.abs(model.transfer(section, frequency)), 1.0, atol=1e-12)
    assert model.transfer(section, 1e3).real == pytest.approx(-1.0, abs=1e-4)


def test_wrong_balance_is_refused():
    with pytest.raises(ValueError, match="does not turn"):
        model.f90_hz(ideal(gm1=0.5 * GM2))


# ---------------------------------------------------------------------------
# The paper's section 4: gmb2, Cgd1 and Co
# ---------------------------------------------------------------------------

def test_corrected_allpass_condition():
    # Ca = 2 * 5 pF + 0.2 pF = 10.2 pF, Cb = 10.2 pF + 1 pF = 11.2 pF
    section = ideal(gmb2=37e-6, Cgd1=0.2e-12, Co=1e-12)
    ratio = 10.2 / 11.2
    assert section.Ca == pytest.approx(10.2e-12)
    assert section.Cb == pytest.approx(11.2e-12)
    gm1 = (1 + ratio) * GM2 + ratio * 37e-6           # 664.2 uS by hand
    assert model.allpass_gm1(section) == pytest.approx(gm1, rel=1e-12)
    assert gm1 == pytest.approx(664.2e-6, rel=1e-4)

    balanced = model.replace(section, gm1=gm1)
    frequency = numpy.geomspace(1e4, 1e9, 50)
    assert numpy.allclose(numpy.abs(model.transfer(balanced, frequency)), ratio, rtol=1e-9)
    # pole (gm2 + gmb2) / (2 pi Cb) = 5.2163 MHz by hand
    assert model.f90_hz(balanced) == pytest.approx(367e-6 / (2 * math.pi * 11.2e-12), rel=1e-6)


def test_uncorrected_condition_is_not_flat():
    # gm1 = 2 gm2 leaves 330/367 = 0.8992 at low frequency against
    # Ca/Cb = 10/11 = 0.9091 at high: 0.0475 dB at most, less inside the band
    section = ideal(gmb2=37e-6, Co=1e-12)
    assert 0.03 < model.flatness_db([section]) < 0.0475
    balanced = model.replace(section, gm1=model.allpass_gm1(section))
    assert model.flatness_db([balanced]) < 1e-9


def test_body_effect_sign():
    # gmb2 adds to the output conductance, so f90 rises with it at the same gm1
    base = ideal(gm1=2.2 * GM2)
    assert model.f90_hz(model.replace(base, gmb2=37e-6)) > model.f90_hz(base)


def test_mirror_shortfall_raises_f90():
    # K_eff of 0.78 against K = 1 multiplies C by 1.78 instead of 2
    section = ideal(K_eff=0.78)
    assert model.f90_hz(section) == pytest.approx(GM2 / (2 * math.pi * CAP * 1.78), rel=1e-9)


def test_sensor_pole_adds_phase():
    fast = ideal()
    slow = ideal(gm_x=1.8e-3)                        # tau = 2.78 ns
    assert slow.tau == pytest.approx(CAP / 1.8e-3)
    assert model.f90_hz(slow) != pytest.approx(model.f90_hz(fast), rel=1e-3)


# ---------------------------------------------------------------------------
# The three node equations against their closed forms
# ---------------------------------------------------------------------------

def test_node_equations_close_into_the_floating_admittance():
    section = ideal(gmb2=37e-6, g_o=20e-6, Cgd1=0.1e-12, Co=1e-12, gm_x=1.8e-3, a_x=0.82, K_eff=0.85)
    frequency = numpy.geomspace(1e5, 1e8, 30)
    s = 2j * math.pi * frequency
    Y = model.floating_admittance(section, frequency)
    closed = (0.82 * Y + s * 0.1e-12 - 2 * GM2) / (Y + 57e-6 + s * 1.1e-12)
    assert numpy.allclose(model.transfer(section, frequency), closed, rtol=1e-10)


def test_g_node_capacitance_is_mirrored_into_the_zero():
    # tau = 0 and gm1 = 2 gm2: T = (s Ca - gm2) / (s Cb + gm2) with Cb = 2C and
    # Ca = Cb + K Cg, so f90 = gm2 / (2 pi sqrt(Ca Cb)) = 5.1255 MHz by hand
    section = ideal(Cg=0.5e-12)
    assert model.f90_hz(section) == pytest.approx(GM2 / (2 * math.pi * math.sqrt(10.5e-12 * 10e-12)), rel=1e-9)
    assert model.f90_hz(section) == pytest.approx(5.1255e6, rel=1e-4)


def test_output_side_capacitance_sets_the_pole():
    # tau = 0: (gm2 + s (C_out + K C)) (v_i - v_o) = gm1 v_i, an allpass with
    # its pole at gm2 / (2 pi 9.6 pF) = 5.4709 MHz by hand
    section = ideal(C_out=4.6e-12)
    assert model.f90_hz(section) == pytest.approx(5.4709e6, rel=1e-4)
    assert abs(model.transfer(section, 5e6)) == pytest.approx(1.0, rel=1e-12)


def test_mirror_pole():
    section = ideal(K_eff=0.9, f_mirror=80e6)
    gain = model.mirror_gain(section, 80e6)
    assert abs(gain) == pytest.approx(0.9 / math.sqrt(2))
    assert numpy.angle(gain, deg=True) == pytest.approx(-45.0)


# ---------------------------------------------------------------------------
# Mismatch, from a hand sum
# ---------------------------------------------------------------------------

def test_f90_follows_the_geometric_mean_of_pole_and_zero():
    # With Ca = Cb = C' and tau = 0, f90 = sqrt((gm1 - gm2)(gm2 + gmb2 + g_o)) / (2 pi C')
    section = ideal(gm1=3 * GM2, g_o=33e-6)
    expected = math.sqrt(2 * GM2 * (GM2 + 33e-6)) / (2 * math.pi * 2 * CAP)
    assert model.f90_hz(section) == pytest.approx(expected, rel=1e-9)


def test_mismatch_from_hand_sum():
    # Three currents at the output with sigmas 0.3, 0.4 and 1.2 uA root-sum to
    # 1.3 uA on 36 uA of I02, half of it on gm2 in strong inversion. With
    # gm1 = 3 gm2, f90 goes as sqrt(gm2 (gm1 - gm2)), so d ln f90 / d ln gm2 is
    # 0.5 (1 - 1/2) = 0.25: 0.25 * 0.5 * 1.3 / 36 = 0.4514 %.
    section = ideal(gm1=3 * GM2)
    assert model.f90_sensitivity(section, "gm2", "gmb2") == pytest.approx(0.25, rel=1e-6)
    sigma = model.f90_sigma_pct(section, 36e-6, [0.3e-6, 0.4e-6, 1.2e-6])
    assert sigma == pytest.approx(0.25 * 0.5 * 1.3 / 36 * 100, rel=1e-6)
    assert sigma == pytest.approx(0.45139, rel=1e-4)
    assert model.difference_sigma_pct(sigma) == pytest.approx(0.63836, rel=1e-4)


def test_output_conductance_in_the_sensitivity():
    # g_o of 33 uS: 0.5 (330/363 - 330/660) = 0.20455, so 0.36932 % by hand
    sigma = model.f90_sigma_pct(ideal(gm1=3 * GM2, g_o=33e-6), 36e-6, [1.3e-6])
    assert sigma == pytest.approx(0.36932, rel=1e-4)


def test_balanced_section_hardly_moves_with_gm2():
    # gm1 = 2 gm2: the pole and the zero move apart equally
    assert abs(model.f90_sensitivity(ideal(), "gm2")) < 1e-6


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def test_input_noise_of_a_cascade():
    # Each stage 1e-8 V^2 at its output; gains 0.5, 0.5 and 1:
    # 1e-8 (1/0.25 + 1/0.0625 + 1/0.0625) = 3.6e-7 V^2, 600 uVrms
    assert model.input_noise_uvrms([1e-8, 1e-8, 1e-8], [0.5, 0.5, 1.0]) == pytest.approx(600.0)


@pytest.mark.parametrize("powers, gains", [([1e-8], [0.5, 0.5]), ([1e-8, 1e-8], [0.5, 0.0])])
def test_noise_inputs_checked(powers, gains):
    with pytest.raises(ValueError):
        model.input_noise_uvrms(powers, gains)

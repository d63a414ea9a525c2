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
# Sensor well and diode node
# ---------------------------------------------------------------------------

def test_loop_holds_the_well_below_its_corner():
    # gm1 = 2 gm2 and Mx at 1.8 mS with a_x 0.96. Far above a 10 Hz corner
    # the well is bootstrapped: T = a_x - 2 = -1.04 at low frequency. Far
    # below a 1 kHz corner the loop holds it and g_well of 0.2 mS returns,
    # so a_x becomes 0.96 * 1.8 / 2.0 = 0.864 and T = -1.136 by hand.
    section = ideal(gm_x=1.8e-3, a_x=0.96, g_well=0.2e-3, f_well=10.0)
    assert model.transfer(section, 10e3).real == pytest.approx(-1.04, rel=1e-4)
    held = model.replace(section, f_well=1e3)
    assert model.transfer(held, 1.0).real == pytest.approx(-1.136, rel=1e-4)
    assert abs(model.well_hold(held, 1e3)) == pytest.approx(1 / math.sqrt(2))


def test_well_without_a_feed_is_never_held():
    section = ideal(gm_x=1.8e-3, a_x=0.96, g_well=0.2e-3)
    assert model.transfer(section, 1.0).real == pytest.approx(-1.04, rel=1e-6)


def test_drain_feedback_folds_into_the_sensor():
    # v_d = i_x / g_dp feeds back through gds_x, so Mx acts as gm_x / (1 + gds_x / g_dp)
    explicit = ideal(gm_x=1.8e-3, a_x=0.96, gds_x=20e-6, g_dp=400e-6)
    folded = ideal(gm_x=1.8e-3 / 1.05, a_x=0.96)
    frequency = numpy.geomspace(1e5, 1e8, 20)
    assert numpy.allclose(model.transfer(explicit, frequency), model.transfer(folded, frequency), rtol=1e-12)


def test_diode_node_coupling_is_mirrored():
    # Ideal follower and K = 1: the copy also takes s C_dx v_i, so
    # T = (s (2C - C_dx) - gm2) / (2 s C + gm2) and
    # f90 = gm2 / (2 pi sqrt(10 pF * 9.7 pF)) = 5.3327 MHz by hand
    section = ideal(C_dx=0.3e-12)
    assert model.f90_hz(section) == pytest.approx(GM2 / (2 * math.pi * math.sqrt(10e-12 * 9.7e-12)), rel=1e-9)
    assert model.f90_hz(section) == pytest.approx(5.3327e6, rel=1e-4)


# ---------------------------------------------------------------------------
# The next section as the load
# ---------------------------------------------------------------------------

def test_input_to_ground_loads_like_the_output_capacitance():
    frequency = numpy.geomspace(1e5, 1e8, 20)
    loaded = ideal(g_in=2.5e-6, C_in=1e-12)
    plain = ideal(g_o=2.5e-6, Co=1e-12)
    assert numpy.allclose(model.transfer(loaded, frequency), model.transfer(plain, frequency), rtol=1e-12)


def test_bootstrapped_gate_is_no_load():
    # With G at exactly a_x v_i, C_ig carries (1 - a_x) of the input's swing
    frequency = numpy.geomspace(1e5, 1e8, 20)
    assert numpy.allclose(model.input_admittance(ideal(C_ig=1e-12), frequency), 0, atol=1e-18)
    partial = ideal(a_x=0.9, gm1=1.8 * GM2, C_ig=1e-12)
    plain = ideal(a_x=0.9, gm1=1.8 * GM2, Co=0.1e-12)
    assert numpy.allclose(model.transfer(partial, frequency), model.transfer(plain, frequency), rtol=1e-9)


def test_next_section_output_and_diode_by_hand():
    # Ideal follower, K = 1, gm1 = 2 gm2. The next section carries the buffer
    # (s C_id with G at v_i), so its T' = (2 s C - gm2) / (2 s C + s C_id + gm2),
    # its sensed current is -s C (1 - T') and its diode voltage that over g_dp.
    C_io, C_id, g_dp = 0.05e-12, 0.1e-12, 400e-6
    section = ideal(C_io=C_io, C_id=C_id, g_dp=g_dp)
    frequency = numpy.geomspace(1e5, 1e8, 20)
    s = 2j * math.pi * frequency
    T_next = (2 * s * CAP - GM2) / (2 * s * CAP + s * (C_io + C_id) + GM2)
    v_d = -s * CAP * (1 - T_next) / g_dp
    load = s * C_io * (1 - T_next) + s * C_id * (1 - v_d)
    assert numpy.allclose(model.input_admittance(section, frequency), load, rtol=1e-10)
    # At low frequency T' = -1, so the input-to-output capacitance counts twice
    assert model.input_admittance(section, 1e3).imag == pytest.approx(2 * math.pi * 1e3 * (2 * C_io + C_id), rel=1e-4)
    T = (2 * s * CAP - GM2) / (2 * s * CAP + GM2 + load)
    assert numpy.allclose(model.transfer(section, frequency), T, rtol=1e-10)


def test_next_section_of_its_own():
    # The next section's own gm2 of 400 uS and its own input set the load:
    # T' = (2 s C - 400 uS) / (2 s C + s C_io + 400 uS) and Y_L = s C_io (1 - T')
    following = ideal(gm1=800e-6, gm2=400e-6, C_io=0.1e-12)
    frequency = numpy.geomspace(1e5, 1e8, 20)
    s = 2j * math.pi * frequency
    load = s * 0.1e-12 * (1 - (2 * s * CAP - 400e-6) / (2 * s * CAP + s * 0.1e-12 + 400e-6))
    T = (2 * s * CAP - GM2) / (2 * s * CAP + GM2 + load)
    assert numpy.allclose(model.transfer(ideal(), frequency, following), T, rtol=1e-10)


def test_sensitivity_holds_the_next_section():
    # A half's mismatch moves its own section only, so the load keeps the
    # next section's gm2; moving both together gives another figure
    section = ideal(gm1=3 * GM2, C_io=0.5e-12, C_id=0.2e-12, g_dp=400e-6)
    ratio = math.log(1.0001 / 0.9999)
    both = math.log(model.f90_hz(model.replace(section, gm2=1.0001 * GM2))
                    / model.f90_hz(model.replace(section, gm2=0.9999 * GM2))) / ratio
    assert model.f90_sensitivity(section, "gm2") != pytest.approx(both, rel=1e-4)
    unloaded = ideal(gm1=3 * GM2)
    assert model.f90_sensitivity(unloaded, "gm2") == pytest.approx(0.25, rel=1e-6)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def test_input_noise_of_a_cascade():
    # 10, 10 and 5 nV/sqrt(Hz) at the stages' outputs, gains 0.5, 0.5 and 0.9:
    # 1e-16 / 0.25 + 1e-16 / 0.0625 + 25e-18 / (0.0625 * 0.81) = 2.49383e-15 V^2/Hz
    density = model.input_noise_density([10e-9, 10e-9, 5e-9], [0.5, 0.5, 0.9])
    assert density == pytest.approx(math.sqrt(2.49383e-15), rel=1e-5)
    assert density == pytest.approx(49.938e-9, rel=1e-4)


def test_input_noise_frequency_by_frequency():
    # One stage whose gain halves from the first point to the second
    density = model.input_noise_density([numpy.array([10e-9, 10e-9])], [numpy.array([1.0, 0.5])])
    assert density == pytest.approx([10e-9, 20e-9])


@pytest.mark.parametrize("densities, gains", [([1e-8], [0.5, 0.5]), ([1e-8, 1e-8], [0.5, 0.0]),
                                              ([1e-8], [numpy.array([0.5, -0.5])]), ([1e-8], [math.nan])])
def test_noise_inputs_checked(densities, gains):
    with pytest.raises(ValueError):
        model.input_noise_density(densities, gains)

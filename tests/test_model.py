import math

import numpy as np
import pytest

from ophmix import model, model_bench

F_LO = 2.0e9


def square_lo(amplitude, points_per_period=2000, periods=4):
    time = (np.arange(points_per_period * periods) + 0.5) / (points_per_period * F_LO)
    return time, amplitude * np.sign(np.cos(2 * np.pi * F_LO * time))


# Switching


def test_ideal_tanh_pair_gives_two_over_pi_of_its_input_current():
    # A 20 MHz IF from an RF current riding on the tail, commutated by a hard-driven pair
    vt = 0.0259
    tail, signal = 300e-6, 10e-6
    f_rf, f_if = F_LO + 20e6, 20e6
    time = np.arange(200_000) / (200_000 * f_if)
    emitter = tail + signal * np.cos(2 * np.pi * f_rf * time)
    steered = emitter * model.pair_transfer(1.0 * np.sign(np.cos(2 * np.pi * F_LO * time) + 1e-12), vt)
    if_amplitude = 2 * abs(np.mean(steered * np.exp(-2j * np.pi * f_if * time)))
    assert if_amplitude / signal == pytest.approx(2 / math.pi, rel=2e-3)

    # the model's own route: c1 / 2 of the switching function
    lo_time, lo = square_lo(1.0)
    c1 = model.harmonic_coefficients(lo_time, model.pair_transfer(lo, vt), F_LO, [1])[0]
    assert c1 / 2 == pytest.approx(2 / math.pi, rel=2e-3)


def test_soft_lo_loses_against_hard_switching():
    vt = 0.0259
    time = np.arange(8000) / (2000 * F_LO)
    soft = model.pair_transfer(0.03 * np.cos(2 * np.pi * F_LO * time), vt)
    c1 = model.harmonic_coefficients(time, soft, F_LO, [1])[0]
    assert c1 < 0.75 * 4 / math.pi


def test_harmonics_of_a_square_wave_fall_as_one_over_n():
    time, lo = square_lo(1.0)
    coefficients = model.harmonic_coefficients(time, lo, F_LO, [1, 3, 5, 2])
    expected = [4 / math.pi, 4 / (3 * math.pi), 4 / (5 * math.pi), 0]
    assert coefficients == pytest.approx(expected, abs=2e-3)


def test_pair_fit_recovers_vt_and_offset():
    voltage = np.linspace(-0.25, 0.25, 41)
    current = 40e-6 * np.tanh((voltage - 0.004) / (2 * 0.034))
    vt, offset, full = model.fit_pair(voltage, current)
    assert vt == pytest.approx(0.034, rel=1e-3)
    assert offset == pytest.approx(0.004, abs=1e-5)
    assert full == pytest.approx(40e-6, rel=1e-3)


def test_switching_weight_is_one_at_the_crossover_and_small_when_hard_driven():
    assert model.switching_weight(np.zeros(10), 0.03) == pytest.approx(1)
    assert model.switching_weight(square_lo(0.25)[1], 0.03) < 2e-3


# Distortion


def fundamental_of_cubic(a1, a3, amplitude):
    phase = 2 * np.pi * np.arange(4096) / 4096
    x = amplitude * np.cos(phase)
    y = a1 * x + a3 * x**3
    return 2 * abs(np.mean(y * np.exp(-1j * phase)))


def test_cubic_with_known_coefficients_gives_its_known_iip3():
    a1, a3 = 10.0, -2.0
    amplitudes = [0.05, 0.1, 0.2, 0.3]
    fundamentals = [fundamental_of_cubic(a1, a3, amplitude) for amplitude in amplitudes]
    fitted = model.fit_cubic(amplitudes, fundamentals)
    assert fitted == pytest.approx((a1, a3), rel=1e-6)
    expected = math.sqrt(4 / 3 * 5.0)
    assert model.iip3_amplitude(*fitted) == pytest.approx(expected, rel=1e-6)
    # 1 V EMF behind 50 ohm makes 2.5 mW available
    assert model.available_power_dbm(1.0) == pytest.approx(10 * math.log10(2.5), abs=1e-9)
    dbm = model.available_power_dbm(model.iip3_amplitude(*fitted))
    assert dbm == pytest.approx(10 * math.log10(expected**2 / 400 / 1e-3), abs=0.01)


def test_expansion_keeps_its_sign():
    fundamentals = [fundamental_of_cubic(1.0, 0.5, amplitude) for amplitude in (0.1, 0.2, 0.4)]
    assert model.fit_cubic([0.1, 0.2, 0.4], fundamentals)[1] == pytest.approx(0.5, rel=1e-6)


def test_cascade_adds_the_second_stage_against_the_first_gain_cubed():
    # a compressive first stage and an expansive second partly cancel
    assert model.cascade_cubic((2.0, -0.1), (3.0, 0.05)) == pytest.approx((6.0, -0.3 + 0.4))
    assert model.cascade_cubic((2.0, -0.1), (3.0, -0.05)) == pytest.approx((6.0, -0.7))


def test_no_third_order_term_fails():
    with pytest.raises(model.ModelError):
        model.iip3_amplitude(1.0, 0.0)


def test_phase_turning_with_level_gives_the_same_intercept_as_plain_compression():
    # AM-PM alone: the fundamental turns with level and keeps its size to first order
    amplitudes = [0.05, 0.1, 0.2]
    fundamentals = [10.0 * amplitude + 0.75 * (-2.0j) * amplitude**3 for amplitude in amplitudes]
    a1, a3 = model.fit_cubic(amplitudes, fundamentals)
    assert (a1, a3) == pytest.approx((10.0, -2.0j), rel=1e-9)
    assert model.iip3_amplitude(a1, a3) == pytest.approx(math.sqrt(4 / 3 * 5.0), rel=1e-9)


def test_quadrature_second_stage_does_not_cancel_an_expanding_first():
    # in phase the two cubics cancel; turned by 90 degrees they add in quadrature
    assert model.cascade_cubic((2.0, 0.1), (3.0, -0.0375))[1] == pytest.approx(0.0, abs=1e-12)
    c1, c3 = model.cascade_cubic((2.0, 0.1), (3.0, -0.0375j))
    assert c3 == pytest.approx(0.3 - 0.3j)
    # a first stage turned in phase leaves the second's cubic on |a1|^2
    assert model.cascade_cubic((2.0j, 0.0), (1.0, 1.0))[1] == pytest.approx(8.0j)


def test_garbled_cubic_input_fails():
    with pytest.raises(model.ModelError):
        model.fit_cubic([0.1, 0.2, 0.3], [1.0, float("nan"), 3.0])
    with pytest.raises(model.ModelError):
        model.fit_cubic([0.1, 0.2, 0.3], [1.0, 2.0])


# Compression


def test_pair_current_is_linear_when_small_and_never_below_its_tail():
    assert model.pair_current(1e-6, 0.2) == pytest.approx(1e-6 / 1.2, rel=1e-5)
    drive = np.linspace(-20, 5, 101)
    current = model.pair_current(drive, 0.2)
    assert np.all(current >= -1)
    assert np.all(np.diff(current) >= 0)
    solved = drive > -4
    assert current[solved] + 0.2 * np.log1p(current[solved]) == pytest.approx(drive[solved], abs=1e-9)
    # deep in cut-off the LNA's load takes the whole drive
    assert model.pair_current(-5.0, 0.2) == pytest.approx(-1, abs=1e-8)


def test_compression_of_hard_clipping_pairs_matches_the_limiter_describing_function():
    # With a tiny ratio each pair clips at its tail on one half, so the difference of the two
    # is the drive plus a hard limiter's output, whose fundamental is known in closed form.
    def limiter(amplitude):
        return 2 / math.pi * (math.asin(1 / amplitude) + math.sqrt(1 - 1 / amplitude**2) / amplitude)

    drop = 10 ** (-1 / 20)
    low, high = 1.0, 10.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if (1 + limiter(middle)) / 2 > drop else (low, middle)
    gm, tail = 0.01, 300e-6
    expected = model.available_power_dbm(low * tail / gm)
    assert model.compression_point_dbm(gm, gm, tail, 1e-6, 1e-6) == pytest.approx(expected, abs=0.02)
    # half the tail compresses 6 dB lower
    assert model.compression_point_dbm(gm, gm, tail / 2, 1e-6, 1e-6) == pytest.approx(expected - 6.02, abs=0.02)


def test_compression_with_no_tail_or_a_bad_ratio_fails():
    with pytest.raises(model.ModelError):
        model.compression_point_dbm(0.01, 0.01, 0.0, 0.2, 0.3)
    with pytest.raises(model.ModelError):
        model.pair_current([0.1, float("nan")], 0.2)
    with pytest.raises(model.ModelError):
        model.pair_current(0.1, -0.2)


def test_tone_phasor_reads_size_and_phase():
    time = np.arange(20_000) * 1e-12
    signal = 3e-3 * np.cos(2 * np.pi * 2.02e9 * time - 0.4) + 1e-3 * np.cos(2 * np.pi * 4.04e9 * time)
    phasor = model_bench.tone_phasor(time, signal, 2.02e9, 5e-9, 20)
    assert abs(phasor) == pytest.approx(3e-3, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(-0.4, abs=1e-4)


def test_tone_phasor_outside_the_record_or_of_bad_samples_fails():
    time = np.arange(2000) * 1e-12
    signal = np.cos(2 * np.pi * 2.02e9 * time)
    with pytest.raises(model.ModelError, match="outside the record"):
        model_bench.tone_phasor(time, signal, 2.02e9, 1e-9, 10)
    signal[500] = float("nan")
    with pytest.raises(model.ModelError, match="finite"):
        model_bench.tone_phasor(time, signal, 2.02e9, 0.0, 2)


# Noise


def simple_blocks(lna_added, quad_added, source=1e-22):
    points = 4
    frequency = np.array([2.02e9, 6.02e9, 10.02e9, 14.02e9])
    lna = model.Lna(
        frequency=frequency,
        y_cb=np.full(points, -0.02 + 0j),
        y_ce=np.full(points, 0.02 + 0j),
        z_cb=np.full(points, 1e15 + 0j),
        z_ce=np.full(points, 1e15 + 0j),
        noise_total=np.full(points, source + lna_added),
        noise_source=np.full(points, source),
    )
    quad = model.Quad(
        frequency=frequency,
        alpha=np.ones(points, dtype=complex),
        z_in=np.full(points, 100 + 0j),
        rf_noise_total=np.full(points, quad_added),
        rf_noise_switch=np.zeros(points),
        if_noise_total=0.0,
        if_noise_switch=0.0,
        z_if=500 + 0j,
        pair_vt=0.03,
    )
    return lna, quad


def test_dsb_noise_of_known_terms():
    lna, quad = simple_blocks(lna_added=0.5e-22, quad_added=0.25e-22)
    coefficients = [4 / math.pi, 0.0]
    factor, terms = model.dsb_noise(lna, quad, coefficients, 0.0)
    assert factor == pytest.approx(1.75, rel=1e-9)
    assert terms["lna"] == pytest.approx(0.5)
    assert terms["quad_tails_bias"] == pytest.approx(0.25)


def test_unequal_noise_contributions_in_either_order_give_the_same_total():
    assert model.noise_total([3e-22, 1e-22]) == model.noise_total([1e-22, 3e-22])
    first = model.dsb_noise(*simple_blocks(0.8e-22, 0.1e-22), [4 / math.pi, 4 / (3 * math.pi)], 0.0)[0]
    second = model.dsb_noise(*simple_blocks(0.1e-22, 0.8e-22), [4 / math.pi, 4 / (3 * math.pi)], 0.0)[0]
    assert first == pytest.approx(second, rel=1e-12)
    assert first > 1.9


def test_negative_noise_contribution_fails():
    with pytest.raises(model.ModelError):
        model.noise_total([1e-22, -1e-23])


# Gain


def test_conversion_gain_of_ideal_blocks():
    lna, quad = simple_blocks(0, 0)
    # 40 mS differential, full current into the quad, 2/pi, 500 ohm
    gain = model.conversion_gain_db(lna, quad, 4 / math.pi)
    assert gain == pytest.approx(20 * math.log10(0.04 * 2 / math.pi * 500), abs=1e-6)


# Simulation output


LNA_OUTPUT = "\n".join(
    [f"lna_y {index} 2.02e9 -0.0175 0 0.0176 0" for index in range(4)]
    + [f"lna_z {index} 630 -188 320 -286" for index in range(4)]
    + [f"lna_noise {index} 5.4e-22 3.0e-22" for index in range(4)]
)


def test_lna_output_reads():
    lna = model_bench.lna_parameters(LNA_OUTPUT)
    assert lna.y_cb[0] == pytest.approx(-0.0175)
    assert lna.z_ce[3] == pytest.approx(320 - 286j)


def test_missing_simulation_output_fails_with_its_name():
    with pytest.raises(model.ModelError, match="no 'lna_y' line"):
        model_bench.lna_parameters("")
    short = "\n".join(line for line in LNA_OUTPUT.splitlines() if not line.startswith("lna_noise 3"))
    with pytest.raises(model.ModelError, match="lna_noise"):
        model_bench.lna_parameters(short)


def test_garbled_simulation_output_fails():
    garbled = LNA_OUTPUT.replace("lna_z 2 630 -188 320 -286", "lna_z 2 630 -188 nan -286")
    with pytest.raises(model.ModelError, match="not finite"):
        model_bench.lna_parameters(garbled)
    cut = LNA_OUTPUT.replace("lna_z 2 630 -188 320 -286", "lna_z 2 630 -188")
    with pytest.raises(model.ModelError, match="garbled"):
        model_bench.lna_parameters(cut)


def test_a_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# Mismatch


def test_matched_quad_has_no_offset_and_no_lo_feedthrough():
    lo = square_lo(0.25)[1]
    assert model.if_offset(300e-6, 300e-6, 0.0, 0.0, 0.03, lo, 600.0, 0.0, 300e-6) == pytest.approx(0, abs=1e-15)
    assert model.lo_feedthrough(300e-6, 300e-6, 4 / math.pi, 20.0) == 0


def test_tail_mismatch_feeds_the_lo_through_but_gives_no_offset():
    lo = square_lo(0.25)[1]
    assert model.if_offset(303e-6, 297e-6, 0.0, 0.0, 0.03, lo, 600.0, 0.0, 300e-6) == pytest.approx(0, abs=1e-12)
    # 6 uA commutated with c1 = 4/pi into 20 ohm: 0.153 mV, in either order
    expected = 6e-6 * 4 / math.pi * 20.0
    assert model.lo_feedthrough(303e-6, 297e-6, 4 / math.pi, 20.0) == pytest.approx(expected)
    assert model.lo_feedthrough(297e-6, 303e-6, 4 / math.pi, 20.0) == pytest.approx(expected)


def test_load_mismatch_offset_is_the_common_current_times_the_step():
    lo = square_lo(0.25)[1]
    assert model.if_offset(300e-6, 300e-6, 0.0, 0.0, 0.03, lo, 600.0, 6.0, 300e-6) == pytest.approx(1.8e-3)


def test_pair_offset_against_a_soft_lo_moves_the_output():
    time = np.arange(8000) / (2000 * F_LO)
    lo = 0.1 * np.cos(2 * np.pi * F_LO * time)
    shifted = model.if_offset(300e-6, 300e-6, 2e-3, 0.0, 0.03, lo, 600.0, 0.0, 300e-6)
    # the first pair steers less of its tail to if_p, so the offset is negative
    assert shifted < -1e-4

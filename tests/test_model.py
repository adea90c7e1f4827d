import importlib.util
import math
import os

import numpy as np
import pytest

from prasubharmonic import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

TT = model.Switch(k=3.5e-3, vt=0.72, n=1.5, width=0.09, alpha=0.4, temp_c=27.0)


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def flat_network(z_dd, z_od, h_ed=1.0, h_er=1.0, z_rd=0.0):
    frequency = np.array([1e6, 1e10])
    full = lambda value: np.full(2, complex(value))  # noqa: E731
    return model.Network(frequency, full(h_ed), full(h_er), full(z_dd), full(z_rd), full(z_od))


def driven_network(if_load):
    """An ideal RF source on the drain (pin and drain alike), and a resistive IF load read at the drain."""
    frequency = np.array([1e6, 1e8, 1e9, 1e10])
    ones = np.ones(4, dtype=complex)
    load = np.array([if_load, if_load, 0, 0], dtype=complex)
    return model.Network(frequency, ones, ones, load, np.zeros(4, dtype=complex), load)


# pumped conductance

def test_abs_cosine_converts_at_minus_9_54_db_open_circuit():
    theta = 2 * math.pi * np.arange(1024) / 1024
    g0, g2 = model.harmonics(np.abs(np.cos(theta)))
    assert g0 == pytest.approx(2 / math.pi, rel=1e-4)
    assert 20 * math.log10(model.open_circuit_conversion(g0, g2)) == pytest.approx(-9.542, abs=1e-3)


def test_constant_conductance_does_not_convert():
    g0, g2 = model.harmonics(np.full(256, 5e-3))
    assert g0 == pytest.approx(5e-3)
    assert model.open_circuit_conversion(g0, g2) == pytest.approx(0.0, abs=1e-15)


def test_second_harmonic_amplitude_is_not_halved():
    theta = 2 * math.pi * np.arange(256) / 256
    g0, g2 = model.harmonics(1.0 + 0.4 * np.cos(2 * theta + 0.3))
    assert abs(g2) == pytest.approx(0.4, rel=1e-9)
    assert np.angle(g2) == pytest.approx(0.3, abs=1e-9)


def test_antiphase_sine_gates_pump_at_twice_the_lo():
    _, waves = model.gate_waveforms(0.72, [[0.3], [-0.3]], points=512)
    g0, g2 = model.conductance_harmonics(waves, TT)
    assert g0 > 0
    # one gate alone pumps at the LO itself; the pair cancels it and keeps 2 f_LO
    profile = sum(model.SWITCH_FINGERS * model.finger_conductance(wave, TT) for wave in waves)
    first = np.fft.fft(profile)[1] / len(profile)
    assert abs(first) < 1e-9 * g0
    assert abs(g2) > 0.2 * g0


# switch channel

def test_strong_inversion_is_the_triode_expansion():
    v_gs, v_ds = 1.6, 0.05
    overdrive = v_gs - TT.vt
    expected = TT.k * (overdrive - v_ds / 2) * v_ds / (1 + TT.alpha * (overdrive - v_ds / 2))
    assert model.finger_current(v_gs, v_ds, TT) == pytest.approx(expected, rel=1e-4)


def test_drain_and_source_swap_reverses_the_current():
    forward = model.finger_current(0.8, 0.03, TT)
    backward = model.finger_current(0.8 - 0.03, -0.03, TT, v_source=0.0)
    assert forward > 0
    # with the source at 0.03 V and the drain at 0 V the same device carries the same current back
    assert model.finger_current(0.8, 0.0, TT, v_source=0.03) == pytest.approx(-forward, rel=1e-12)
    assert backward < 0


def test_conductance_is_the_slope_at_zero_drain_voltage():
    for v_gate in (0.5, 0.72, 1.0):
        step = 1e-7
        slope = (model.finger_current(v_gate, step, TT) - model.finger_current(v_gate, -step, TT)) / (2 * step)
        assert model.finger_conductance(v_gate, TT) == pytest.approx(slope, rel=1e-5)


def test_knee_of_2_n_phi_t_is_the_ekv_form():
    phi = model.thermal_voltage(TT.temp_c)
    ekv = model.Switch(k=TT.k, vt=TT.vt, n=TT.n, width=2 * TT.n * phi, alpha=TT.alpha, temp_c=TT.temp_c)
    knee = 2 * TT.n * phi
    for v_gate, v_drain in ((0.5, 0.02), (0.72, 0.005), (1.1, 0.05)):
        forward = knee * np.log1p(np.exp((v_gate - TT.vt) / knee))
        reverse = knee * np.log1p(np.exp((v_gate - v_drain - TT.vt) / knee))
        expected = 0.5 * TT.k * (forward**2 - reverse**2) / (1 + TT.alpha * (forward + reverse) / 2)
        assert model.finger_current(v_gate, v_drain, ekv) == pytest.approx(expected, rel=1e-9)


def test_knee_width_leaves_the_subthreshold_slope_alone():
    phi = model.thermal_voltage(TT.temp_c)
    for width in (0.05, 0.09, 0.12):
        switch = model.Switch(k=TT.k, vt=TT.vt, n=TT.n, width=width, alpha=TT.alpha, temp_c=TT.temp_c)
        ratio = model.finger_conductance(0.1, switch) / model.finger_conductance(0.1 - TT.n * phi, switch)
        assert ratio == pytest.approx(math.e, rel=0.01)


def test_subthreshold_current_falls_by_e_per_n_phi_t():
    phi = model.thermal_voltage(TT.temp_c)
    low = model.finger_current(0.30, 0.05, TT)
    lower = model.finger_current(0.30 - TT.n * phi, 0.05, TT)
    assert low / lower == pytest.approx(math.e, rel=0.02)


# fit

def sweep(switch):
    gates = np.tile(np.arange(0.2, 1.5, 0.01), 4)
    drains = np.repeat([0.005, 0.01, 0.02, 0.05], len(gates) // 4)
    return gates, drains, model.finger_current(gates, drains, switch)


def test_fit_recovers_known_parameters():
    fitted, rms = model.fit_switch(*sweep(TT), TT.temp_c)
    assert rms < 1e-6
    assert fitted.k == pytest.approx(TT.k, rel=1e-3)
    assert fitted.vt == pytest.approx(TT.vt, abs=1e-4)
    assert fitted.n == pytest.approx(TT.n, rel=1e-3)
    assert fitted.width == pytest.approx(TT.width, rel=1e-3)
    assert fitted.alpha == pytest.approx(TT.alpha, rel=1e-2)


def test_fit_refuses_a_short_sweep():
    gates, drains, currents = sweep(TT)
    with pytest.raises(model.ModelError, match="points above"):
        model.fit_switch(gates[:5], drains[:5], currents[:5], 27.0)


def test_fit_refuses_nan():
    gates, drains, currents = sweep(TT)
    currents[10] = np.nan
    with pytest.raises(model.ModelError, match="nan"):
        model.fit_switch(gates, drains, currents, 27.0)


def test_fit_refuses_columns_of_unequal_length():
    gates, drains, currents = sweep(TT)
    with pytest.raises(model.ModelError, match="differ in length"):
        model.fit_switch(gates, drains[:-1], currents, 27.0)


def test_bench_refuses_missing_short_and_garbled_sweeps(tmp_path):
    bench = load_bench()
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_table(tmp_path / "model_finger_0.005", ["id"])
    with pytest.raises(bench.BenchError, match="short"):
        bench.read_table(bench.Path(CASES) / "sweep_short.txt", ["id"])
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.read_table(bench.Path(CASES) / "sweep_garbled.txt", ["id"])
    with pytest.raises(bench.BenchError, match="no column"):
        bench.read_table(bench.Path(CASES) / "sweep_garbled.txt", ["i(vfd)"])


# calibration

def test_search_ends_on_the_last_code_where_the_replica_is_weak():
    dac = 0.45 + 0.01 * np.arange(64)
    target = 0.015
    v_cal = model.calibrated_bias(TT, target)
    code = model.search_code(dac, TT, target)
    assert dac[code] < v_cal <= dac[code + 1]


def test_search_follows_the_replica_strength():
    dac = 0.45 + 0.01 * np.arange(64)
    strong = model.search_code(dac, TT, 0.015, fingers=26)
    weak = model.search_code(dac, TT, 0.015, fingers=6.5)
    assert strong < model.search_code(dac, TT, 0.015) < weak


def test_search_refuses_a_short_dac_table():
    with pytest.raises(model.ModelError, match="64"):
        model.search_code(np.linspace(0.45, 1.0, 32), TT, 0.015)


def test_gain_step_takes_the_larger_side_in_either_order():
    assert model.gain_step_db([1.0, 1.5, 3.0], 1) == pytest.approx(1.5)
    assert model.gain_step_db([3.0, 1.5, 1.0], 1) == pytest.approx(1.5)
    assert model.gain_step_db([3.0, 1.5], 0) == pytest.approx(1.5)


# networks and figures

def test_voltage_mode_division_reaches_open_circuit_into_a_high_load():
    theta = 2 * math.pi * np.arange(1024) / 1024
    g0, g2 = model.harmonics(0.01 * np.abs(np.cos(theta)))
    load = 1e9
    gain = model.conversion_gain_db(g0, g2, driven_network(load), 2.425e9, 25e6)
    assert gain == pytest.approx(-9.542, abs=1e-3)


def test_voltage_mode_division_into_a_matched_load_loses_6_db():
    theta = 2 * math.pi * np.arange(1024) / 1024
    g0, g2 = model.harmonics(0.01 * np.abs(np.cos(theta)))
    load = 1 / g0
    gain = model.conversion_gain_db(g0, g2, driven_network(load), 2.425e9, 25e6)
    assert gain == pytest.approx(-9.542 - 6.021, abs=1e-3)


def sourced_network(resistance, if_load):
    """RF and image see R at the drain, the IF sees R_if, and the higher sidebands are shorted."""
    frequency = np.array([1e6, 1e8, 1e9, 3e9, 4e9, 2e10])
    drain = np.array([if_load, if_load, resistance, resistance, 0, 0], dtype=complex)
    ones = np.ones(6, dtype=complex)
    return model.Network(frequency, ones, ones, drain, np.zeros(6, dtype=complex), drain)


def test_image_termination_lowers_the_if_source_conductance():
    resistance, if_load = 40.0, 500.0
    network = sourced_network(resistance, if_load)
    theta = 2 * math.pi * np.arange(1024) / 1024
    g0, g2 = model.harmonics(0.01 * np.abs(np.cos(theta)))

    # one sideband either side of the IF, each taking |g2|^2 / 4 / (g0 + 1 / R) off g0
    shunt = 1 + resistance * g0
    effective = g0 - abs(g2) ** 2 / 2 * resistance / shunt
    expected = abs(g2) / 2 / shunt * if_load / (1 + if_load * effective)
    gain = model.conversion_gain_db(g0, g2, network, 2.425e9, 25e6)
    assert gain == pytest.approx(20 * math.log10(expected), abs=1e-6)
    assert gain > 20 * math.log10(abs(g2) / 2 / shunt * if_load / (1 + if_load * g0)) + 0.2


def test_sidebands_of_the_full_spectrum_agree_with_g0_and_g2_alone_on_a_shorted_drain():
    _, waves = model.gate_waveforms(0.72, [[0.3, 0.02j], [-0.3, 0.02j]])
    spectrum = model.conductance_spectrum(waves, TT)
    network = driven_network(400.0)
    whole = model.sideband_gain_db(spectrum, network, 1.2e9, 25e6)
    alone = model.conversion_gain_db(spectrum[0].real, 2 * spectrum[2], network, 2.425e9, 25e6)
    assert whole == pytest.approx(alone, abs=1e-9)


def test_sidebands_refuse_a_short_spectrum():
    with pytest.raises(model.ModelError, match="too short"):
        model.sideband_gain_db(np.ones(16, dtype=complex), driven_network(400.0), 1.2e9, 25e6)


def test_network_refuses_a_frequency_outside_its_run():
    with pytest.raises(model.ModelError, match="outside"):
        flat_network(100, 100).at(2e10)


def test_available_power_of_the_rf_source():
    assert model.available_dbm(0.02) == pytest.approx(-30.0, abs=1e-9)
    assert model.available_dbm(model.emf_for_dbm(-7.5)) == pytest.approx(-7.5, abs=1e-9)


def test_intercept_takes_the_larger_product_in_either_order():
    assert model.intercept_dbm(-30.0, 1.0, [1e-4, 1e-3]) == pytest.approx(0.0)
    assert model.intercept_dbm(-30.0, 1.0, [1e-3, 1e-4]) == pytest.approx(0.0)
    assert model.intercept_dbm(-30.0, 1.0, [1e-4, 1e-4]) == pytest.approx(10.0)


def test_noise_figure_of_a_noiseless_and_of_a_matched_noisy_circuit():
    gain = 2.0
    source_rf = 2 * 4 * model.BOLTZMANN * 300.0 * 50 * gain**2
    assert model.noise_figure_dsb_db(1e-18, 1e-18, gain, 300.0 - 273.15) == pytest.approx(0.0, abs=1e-9)
    own = 1e-18 + source_rf
    assert model.noise_figure_dsb_db(1e-18 + own, 1e-18, gain, 300.0 - 273.15) == pytest.approx(3.0103, abs=1e-3)


def test_noise_figure_refuses_a_source_larger_than_the_total():
    with pytest.raises(model.ModelError):
        model.noise_figure_dsb_db(1e-18, 2e-18, 2.0, 27.0)


def test_balanced_gates_leak_no_lo_and_imbalance_leaks_20_db_per_decade():
    network = flat_network(50.0, 0.0, z_rd=50.0)
    assert model.lo_leakage_dbm(0.2, -0.2, 100e-15, network, 0.01, 1.2e9) == -math.inf
    one = model.lo_leakage_dbm(0.2, -0.2, 100e-15, network, 0.01, 1.2e9, mismatch=0.01)
    ten = model.lo_leakage_dbm(0.2, -0.2, 100e-15, network, 0.01, 1.2e9, mismatch=0.1)
    assert ten - one == pytest.approx(20.0, abs=1e-6)


def two_tone(emf, network):
    phasors = [[0.2], [-0.2]]
    _, waves = model.gate_waveforms(0.72, phasors)
    g0, _ = model.conductance_harmonics(waves, TT)
    return model.if_tones(phasors, 0.72, TT, network, g0, 1.0, emf, [25e6, 30e6], 1.2e9, [25e6, 30e6, 20e6, 35e6])


def test_small_signal_tone_agrees_with_the_conversion_gain():
    network = driven_network(1e9)
    _, waves = model.gate_waveforms(0.72, [[0.2], [-0.2]])
    g0, g2 = model.conductance_harmonics(waves, TT)
    emf = 1e-4
    out = two_tone(emf, network)
    gain = model.conversion_gain_db(g0, g2, network, 2.425e9, 25e6)
    assert 20 * math.log10(abs(out[25e6]) / emf) == pytest.approx(gain, abs=0.01)


def test_small_signal_tone_agrees_with_the_sideband_gain_behind_a_source():
    network = sourced_network(40.0, 500.0)
    phasors = [[0.3, 0.02j], [-0.3, 0.02j]]
    _, waves = model.gate_waveforms(0.72, phasors)
    spectrum = model.conductance_spectrum(waves, TT)
    emf = 1e-5
    out = model.if_tones(phasors, 0.72, TT, network, spectrum[0].real, 1.0, emf, [25e6], 1.2e9, [25e6])
    gain = model.sideband_gain_db(spectrum, network, 1.2e9, 25e6)
    assert 20 * math.log10(abs(out[25e6]) / emf) == pytest.approx(gain, abs=0.001)


def test_large_rf_still_settles_and_compresses():
    network = sourced_network(40.0, 500.0)
    phasors = [[0.3], [-0.3]]
    _, waves = model.gate_waveforms(0.72, phasors)
    g0, _ = model.conductance_harmonics(waves, TT)
    small = model.if_tones(phasors, 0.72, TT, network, g0, 1.0, 1e-4, [25e6], 1.2e9, [25e6])[25e6]
    large = model.if_tones(phasors, 0.72, TT, network, g0, 1.0, 1.0, [25e6], 1.2e9, [25e6])[25e6]
    assert abs(large) / 1.0 < 0.8 * abs(small) / 1e-4


def test_third_order_products_grow_with_the_cube_of_the_input():
    network = driven_network(1e9)
    small, large = two_tone(1e-3, network), two_tone(2e-3, network)
    assert abs(large[25e6]) / abs(small[25e6]) == pytest.approx(2.0, rel=0.01)
    assert abs(large[20e6]) / abs(small[20e6]) == pytest.approx(8.0, rel=0.05)
    assert abs(large[35e6]) / abs(small[35e6]) == pytest.approx(8.0, rel=0.05)


# gate drive for the operating-point records

def test_sine_drive_is_antiphase_with_common_mode_second_harmonic():
    theta, (gate_1, gate_2) = model.gate_waveforms(0.7, model.sine_drive(0.45, h2=0.05, phase2=math.pi / 2))
    assert np.allclose(gate_1 + gate_2, 1.4 + 2 * 0.05 * 0.45 * np.cos(2 * theta + math.pi / 2))
    assert np.allclose(gate_1 - gate_2, 2 * 0.45 * np.cos(theta))


def test_sine_drive_third_harmonic_follows_the_fundamental():
    theta, (gate_1, gate_2) = model.gate_waveforms(0.0, model.sine_drive(0.4, h3=0.04))
    assert np.allclose(gate_1, 0.4 * np.cos(theta) + 0.016 * np.cos(3 * theta))
    assert np.allclose(gate_2, -gate_1)

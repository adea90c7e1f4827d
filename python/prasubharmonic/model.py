"""Behavioural model of the sub-harmonically pumped resistive mixer."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# design values the model holds, as the circuit is meant to be built
SWITCH_FINGERS = 12
REPLICA_FINGERS = 13
TARGET_OHM = 2000.0
I_REF = 10e-6
SOURCE_OHM = 50.0

# sidebands f_IF + m f_LO kept at the drain, |m| up to this
SIDEBANDS = 8


class ModelError(ValueError):
    """Data the model cannot be fitted to or evaluated on."""


@dataclass
class Switch:
    """Channel parameters of one switch finger (2 um x 0.15 um nfet_01v8).

    k       transconductance factor K (A/V^2)
    vt      threshold V_t (V)
    n       subthreshold slope factor
    width   width w of the knee between weak and strong inversion (V)
    alpha   mobility degradation (1/V)
    temp_c  temperature of the fit (C)
    """

    k: float
    vt: float
    n: float
    width: float
    alpha: float
    temp_c: float

    @property
    def exponent(self):
        """p = w / (n phi_t) - 2, which keeps the subthreshold slope at n phi_t for any knee width."""
        return self.width / (self.n * thermal_voltage(self.temp_c)) - 2


def thermal_voltage(temp_c):
    """phi_t = k T / q."""
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


def overdrive(v_gate, switch):
    """Effective overdrive with a smooth knee: v_eff = w ln(1 + exp((v - V_t) / w)).

    v_eff is v - V_t well above threshold and falls off as exp((v - V_t) / w) below it.
    """
    return switch.width * np.logaddexp(0.0, (np.asarray(v_gate, dtype=float) - switch.vt) / switch.width)


def _knee_slope(v_gate, switch):
    """s = 1 / (1 + exp(-(v - V_t) / w)), the slope d v_eff / d v."""
    return 0.5 * (1 + np.tanh((np.asarray(v_gate, dtype=float) - switch.vt) / (2 * switch.width)))


def _charge_term(v_gate, switch):
    """F(v) = v_eff^2 s^p: (v - V_t)^2 above threshold, w^2 exp((v - V_t) / (n phi_t)) below it."""
    return overdrive(v_gate, switch) ** 2 * _knee_slope(v_gate, switch) ** switch.exponent


def finger_current(v_gate, v_drain, switch, v_source=0.0):
    """Drain current of one finger.

    i_d = (K / 2) (F(v_gs) - F(v_gd)) / (1 + alpha (v_eff(v_gs) + v_eff(v_gd)) / 2)

    Well above threshold this is the triode expansion with mobility degradation,
    K (v_gs - V_t - v_ds / 2) v_ds / (1 + alpha (v_gs - V_t - v_ds / 2)). The smooth knee
    is there because the calibration holds the switches near threshold, where the plain
    triode form has no current at all for half the LO period. Written in v_gs and v_gd,
    it stays the same device with drain and source swapped, as the switches see the RF
    swing both ways about 0 V.

    With w = 2 n phi_t (p = 0) this is the EKV form. We fit w on its own because the
    kit's device keeps a knee 80 to 105 mV wide at every corner while its subthreshold
    slope follows n phi_t. EKV's knee is 2 n phi_t, about 65 mV at -40 C, and fitted
    there it put the pumped conductance's 2 LO harmonic 0.5 dB under that of the
    finger's own conductance at ss_cold.
    """
    forward = np.asarray(v_gate) - v_source
    reverse = np.asarray(v_gate) - v_drain
    mobility = 1 + switch.alpha * (overdrive(forward, switch) + overdrive(reverse, switch)) / 2
    return 0.5 * switch.k * (_charge_term(forward, switch) - _charge_term(reverse, switch)) / mobility


def finger_conductance(v_gate, switch):
    """Channel conductance at v_ds = 0: g = (K / 2) F'(v) / (1 + alpha v_eff).

    F' = s^p v_eff (2 s + p v_eff (1 - s) / w)
    """
    effective = overdrive(v_gate, switch)
    slope = _knee_slope(v_gate, switch)
    exponent = switch.exponent
    derivative = slope**exponent * effective * (2 * slope + exponent * effective * (1 - slope) / switch.width)
    return 0.5 * switch.k * derivative / (1 + switch.alpha * effective)


# ---------------------------------------------------------------- fit

def fit_switch(v_gate, v_drain, current, temp_c, floor=1e-9):
    """K, V_t, n, w and alpha from a DC sweep of one finger (source and bulk at 0 V).

    Minimises the error in ln(i_d) over every point above the floor, so the knee and the
    strong-inversion end weigh alike.
    """
    v_gate = np.asarray(v_gate, dtype=float)
    v_drain = np.asarray(v_drain, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (v_gate.shape == v_drain.shape == current.shape) or v_gate.ndim != 1:
        raise ModelError("finger sweep: gate, drain and current columns differ in length")
    if not np.all(np.isfinite(current)):
        raise ModelError("finger sweep: current holds nan or inf")
    use = current > floor
    if np.count_nonzero(use) < 20:
        raise ModelError(f"finger sweep: only {np.count_nonzero(use)} points above {floor:g} A")
    if np.ptp(v_gate[use]) < 0.3 or len(np.unique(v_drain[use])) < 2:
        raise ModelError("finger sweep: too narrow a range of gate or drain voltage to fit")

    def residual(x):
        switch = Switch(*x, temp_c)
        model = finger_current(v_gate[use], v_drain[use], switch)
        return np.log(np.maximum(model, 1e-30)) - np.log(current[use])

    # starts from the EKV knee, w = 2 n phi_t
    ekv = 2 * 1.4 * thermal_voltage(temp_c)
    start = [3e-4, 0.6, 1.4, ekv, 0.5]
    result = optimize.least_squares(residual, start, bounds=([1e-6, 0.0, 1.0, 0.01, 0.0], [1e-2, 1.5, 3.0, 0.3, 5.0]))
    if not result.success:
        raise ModelError(f"finger sweep: fit did not converge ({result.message})")
    switch = Switch(*result.x, temp_c)
    rms = float(np.sqrt(np.mean(result.fun**2)))
    return switch, rms


# ---------------------------------------------------------------- calibration

def replica_shortfall(v_bias, switch, v_target, fingers=REPLICA_FINGERS, feed=I_REF):
    """Current the replica lacks to hold its drain at tgt: I_REF - N_rep i_d(v_bias, v_tgt).

    Positive means the replica is too weak, so rep rises above tgt and the comparator
    keeps the trial bit.
    """
    return feed - fingers * finger_current(v_bias, v_target, switch)


def calibrated_bias(switch, v_target, fingers=REPLICA_FINGERS, feed=I_REF):
    """Gate bias V_cal at which N_rep i_d(V_cal, v_tgt) = I_REF, the point the search holds."""
    low, high = -0.5, 2.5
    if replica_shortfall(low, switch, v_target, fingers, feed) <= 0 or replica_shortfall(high, switch, v_target, fingers, feed) >= 0:
        raise ModelError("calibration: the replica never balances the target between -0.5 and 2.5 V")
    return optimize.brentq(replica_shortfall, low, high, args=(switch, v_target, fingers, feed), xtol=1e-7)


def search_code(dac, switch, v_target, fingers=REPLICA_FINGERS, feed=I_REF, bits=6):
    """Code that the six-step search ends on, MSB first, for a DAC table vbias(code).

    A trial bit stays when the replica is still too weak at the trial code.
    """
    dac = np.asarray(dac, dtype=float)
    if len(dac) != 2**bits:
        raise ModelError(f"DAC table has {len(dac)} codes, expected {2**bits}")
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if replica_shortfall(dac[trial], switch, v_target, fingers, feed) > 0:
            code = trial
    return code


# ---------------------------------------------------------------- pumped conductance

def gate_waveforms(bias, phasors, points=512):
    """Gate voltages over one LO period.

    v_1,2(theta) = V_bias + Re(sum_k a_k,1,2 exp(j k theta)), theta = 2 pi f_LO t,
    with a_k the complex amplitudes (peak, phase) of the k-th LO harmonic at each gate.
    """
    theta = 2 * math.pi * np.arange(points) / points
    return theta, [gate_voltage(bias, gate, theta) for gate in phasors]


def sine_drive(amplitude, h2=0.0, phase2=0.0, h3=0.0, phase3=0.0):
    """Harmonic phasors of an antiphase gate pair of peak amplitude A.

    The fundamental and the third harmonic change sign from gate 1 to gate 2; the second
    harmonic of a symmetric splitter is common mode, so both gates carry the same
    h2 A exp(j phase2).
    """
    second = h2 * amplitude * np.exp(1j * phase2)
    third = h3 * amplitude * np.exp(1j * phase3)
    return [[amplitude, second, third], [-amplitude, second, -third]]


def gate_voltage(bias, phasors, theta):
    """V_bias + Re(sum_k a_k exp(j k theta)) at the LO phases theta."""
    wave = np.full(len(theta), float(bias))
    for order, amplitude in enumerate(phasors, start=1):
        wave += np.real(amplitude * np.exp(1j * order * theta))
    return wave


def harmonics(profile):
    """g0 and g2 of a conductance sampled evenly over one LO period.

    g(t) = g0 + Re(g2 exp(j 2 theta)) + ..., so g2 is twice the Fourier coefficient c_2.
    """
    profile = np.asarray(profile, dtype=float)
    if profile.ndim != 1 or len(profile) < 8:
        raise ModelError("conductance profile needs at least 8 samples of one LO period")
    return spectrum_harmonics(np.fft.fft(profile) / len(profile))


def spectrum_harmonics(spectrum):
    """g0 and g2 from a conductance's Fourier coefficients c_k (g2 = 2 c_2)."""
    return float(spectrum[0].real), complex(2 * spectrum[2])


def pair_conductance(waves, switch, fingers=SWITCH_FINGERS):
    """The pair's conductance over the period, g(t) = N (g(v_1(t)) + g(v_2(t)))."""
    return sum(fingers * finger_conductance(wave, switch) for wave in waves)


def conductance_harmonics(waves, switch, fingers=SWITCH_FINGERS):
    """g0 and g2 of the pair."""
    return harmonics(pair_conductance(waves, switch, fingers))


def conductance_spectrum(waves, switch, fingers=SWITCH_FINGERS):
    """Fourier coefficients c_k of the pair's conductance, g(t) = sum_k c_k exp(j k theta).

    c_0 is g0 and c_2 is g2 / 2; the odd k are left by any imbalance between the gates.
    """
    profile = pair_conductance(waves, switch, fingers)
    return np.fft.fft(profile) / len(profile)


def gain_step_db(gains, code):
    """Largest gain change for one code either side of the held code."""
    steps = [abs(gains[neighbour] - gains[code]) for neighbour in (code - 1, code + 1) if 0 <= neighbour < len(gains)]
    if not steps:
        raise ModelError("no neighbouring code")
    return max(steps)


def equivalent_bias(g0, switch, fingers=SWITCH_FINGERS):
    """Static gate voltage at which both switches together conduct g0: 2 N g(V_eq) = g0."""
    def excess(v_gate):
        return 2 * fingers * finger_conductance(v_gate, switch) - g0

    if excess(-0.5) >= 0 or excess(2.5) <= 0:
        raise ModelError("no static gate voltage gives the pumped mean conductance")
    return optimize.brentq(excess, -0.5, 2.5, xtol=1e-7)


def open_circuit_conversion(g0, g2):
    """IF over drain RF amplitude with the IF port open: |g2| / (2 g0).

    The IF current is |g2| / 2 times the drain RF amplitude, and 1/g0 is the source
    resistance it sees. A |cos| conductance gives 1/3 (-9.54 dB).
    """
    if g0 <= 0:
        raise ModelError("pumped conductance has no mean")
    return abs(g2) / (2 * g0)


# ---------------------------------------------------------------- the IF and RF networks

@dataclass
class Network:
    """The linear network around the switch pair, from an AC run with the switches off.

    At each frequency f (Hz), with the RF source's EMF E and a current I into the
    drain node d:
      h_ed  v(d) / E        h_er  v(rf) / E        (I = 0)
      z_dd  v(d) / I        z_rd  v(rf) / I        z_od  v(if_out) / I   (E = 0)
    """

    frequency: np.ndarray
    h_ed: np.ndarray
    h_er: np.ndarray
    z_dd: np.ndarray
    z_rd: np.ndarray
    z_od: np.ndarray

    def at(self, frequency):
        """Every transfer at one frequency, interpolated in log frequency."""
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise ModelError(f"network: {frequency:g} Hz outside the AC run")
        where = np.log(frequency)
        axis = np.log(self.frequency)
        values = {}
        for name in ("h_ed", "h_er", "z_dd", "z_rd", "z_od"):
            data = getattr(self, name)
            values[name] = complex(np.interp(where, axis, data.real) + 1j * np.interp(where, axis, data.imag))
        return values


def drain_over_pin(network, g0, frequency):
    """v(d) / v(rf) at RF with the switches as their mean conductance.

    v_d = h_ed E / (1 + g0 z_dd),  v_rf = h_er E - g0 z_rd v_d
    """
    at = network.at(frequency)
    drain = at["h_ed"] / (1 + g0 * at["z_dd"])
    pin = at["h_er"] - g0 * at["z_rd"] * drain
    return drain / pin, pin


def if_transimpedance(network, g0, frequency):
    """v(if_out) per unit IF current from the switches: z_od / (1 + g0 z_dd).

    The switches' own mean conductance g0 shunts the drain node, so this is the
    voltage-mode division of the open-circuit IF voltage into R_lp and the amplifier.
    """
    at = network.at(frequency)
    return at["z_od"] / (1 + g0 * at["z_dd"])


def conversion_gain_db(g0, g2, network, f_rf, f_if):
    """IF output over RF pin amplitude for a conductance of g0 and a 2 LO harmonic g2 alone.

    The sideband solution with c_0 = g0 and c_(+-2) = g2 / 2, g2* / 2. With the RF and its
    image shorted at the drain it is (|g2| / 2) |v_d / v_rf| |z_od / (1 + g0 z_dd)|.
    """
    spectrum = np.zeros(8 * SIDEBANDS, dtype=complex)
    spectrum[0], spectrum[2], spectrum[-2] = g0, g2 / 2, np.conj(g2) / 2
    return sideband_gain_db(spectrum, network, (f_rf - f_if) / 2, f_if)


def sideband_response(spectrum, network, f_lo, f_if, sidebands=SIDEBANDS):
    """Drain, pin and IF output per unit RF EMF, with every sideband at the drain terminated.

    The pumped switches couple the drain voltages V_m at f_IF + m f_LO (m = -M .. M) through
    their conductance, I_m = sum_n c_(m-n) V_n, while the network holds
    V_m = h_ed E - z_dd I_m, with E only at the RF (m = 2) and the network's values at a
    negative frequency the conjugates of those at the positive one. The image at
    2 f_LO - f_IF is m = -2.

    The drain sees about the RF source's 50 ohm at the image and at 4 f_LO as well as at
    the RF, not a short, so those sidebands carry voltage that g2 mixes back into the IF.
    With the RF and image alone this takes about |g2|^2 / 4 / (g0 + 1 / z_dd) off the IF
    source conductance for each. The first-order gain, which kept only the RF and the IF,
    read 0.25 to 1.0 dB low over the corners (about two thirds of it from the image, most
    of the rest from 4 f_LO), and |m| beyond 8 moves it by under 0.01 dB.
    """
    spectrum = np.asarray(spectrum, dtype=complex)
    if len(spectrum) <= 4 * sidebands:
        raise ModelError(f"conductance spectrum of {len(spectrum)} points is too short for {sidebands} sidebands")
    orders = list(range(-sidebands, sidebands + 1))
    rf, base = orders.index(2), orders.index(0)

    def at(order):
        frequency = f_if + order * f_lo
        values = network.at(abs(frequency))
        return values if frequency > 0 else {name: np.conj(value) for name, value in values.items()}

    terms = [at(order) for order in orders]
    coupling = np.array([[spectrum[(row - column) % len(spectrum)] for column in orders] for row in orders])
    impedance = np.diag([term["z_dd"] for term in terms])
    source = np.zeros(len(orders), dtype=complex)
    source[rf] = terms[rf]["h_ed"]
    drain = np.linalg.solve(np.eye(len(orders)) + impedance @ coupling, source)
    current = coupling @ drain
    return {
        "drain": dict(zip(orders, drain)),
        "pin": terms[rf]["h_er"] - terms[rf]["z_rd"] * current[rf],
        "out": -terms[base]["z_od"] * current[base],
    }


def sideband_gain_db(spectrum, network, f_lo, f_if, sidebands=SIDEBANDS):
    """IF output over RF pin amplitude from the sideband solution."""
    return response_gain_db(sideband_response(spectrum, network, f_lo, f_if, sidebands))


def response_gain_db(response):
    """IF output over RF pin amplitude of a sideband_response."""
    if abs(response["pin"]) == 0 or abs(response["out"]) == 0:
        raise ModelError("sideband solution: no RF at the pin or no IF at the output")
    return 20 * math.log10(abs(response["out"]) / abs(response["pin"]))


# ---------------------------------------------------------------- LO leakage

def lo_leakage_dbm(gate_1, gate_2, c_gd, network, g0, f_lo, mismatch=0.0):
    """LO fundamental at the rf pin from imbalance, in dBm into 50 ohm.

    The gates' LO phasors v_1, v_2 couple into d through C_gd of each switch,
    i = j w C_gd ((1 + m / 2) v_1 + (1 - m / 2) v_2), with m the relative C_gd mismatch;
    the antiphase drive cancels all but the imbalance. The pin then sees
    v_rf = z_rd i / (1 + g0 z_dd).
    """
    at = network.at(f_lo)
    omega = 2 * math.pi * f_lo
    current = 1j * omega * c_gd * ((1 + mismatch / 2) * gate_1 + (1 - mismatch / 2) * gate_2)
    pin = at["z_rd"] * current / (1 + g0 * at["z_dd"])
    if abs(pin) == 0:
        return -math.inf
    return 10 * math.log10(abs(pin) ** 2 / (2 * SOURCE_OHM) / 1e-3)


# ---------------------------------------------------------------- noise

def noise_figure_dsb_db(total_out, source_if_out, conversion_from_emf, temp_c, resistance=SOURCE_OHM):
    """Double-sideband noise figure, estimated (ngspice has no periodic noise analysis).

    total_out       output noise density at the IF (V^2/Hz) from .noise with the switches
                    held at their mean conductance g0, which stands for the pumped
                    switches' own noise 4 k T g0
    source_if_out   the part of it from the 50 ohm source at the IF itself
    conversion_from_emf  |v(if_out) / E| for an RF tone of source EMF E

    The source's noise in both sidebands at 2 f_LO +- f_IF arrives as
    S_rf = 2 (4 k T R_s) |G_E|^2, so F = (S_total + S_rf) / (S_source_if + S_rf).
    """
    source_rf = 2 * 4 * BOLTZMANN * (temp_c + ZERO_CELSIUS) * resistance * conversion_from_emf**2
    if total_out < source_if_out or source_rf <= 0:
        raise ModelError("noise: the source's share exceeds the total")
    return 10 * math.log10((total_out + source_rf) / (source_if_out + source_rf))


# ---------------------------------------------------------------- linearity

def if_tones(gate_phasors, bias, switch, network, g0, drain_over_emf, emf, rf_offsets, f_lo, f_if_set,
             fingers=SWITCH_FINGERS, samples_per_lo=64, sidebands=SIDEBANDS, tolerance=1e-9, rounds=400):
    """IF output tones for RF tones of equal EMF at 2 f_LO + each offset.

    The drain voltage is solved over the common period of all tones, with the switches'
    whole current N (i_d(v_1, v_d) + i_d(v_2, v_d)) in place of sideband_response's
    conductance. At every frequency f of that period up to (M + 1/2) f_LO the network holds
    V(f) = (h_ed E(f) - z_dd I_rest(f)) / (1 + G z_dd), with I_rest the switch current less
    G v_d for a conductance G of at least g0, and the drain is held at 0 V at DC and above that band, as in sideband_response.
    The iteration starts from the RF at drain_over_emf E on the drain. Each IF tone in
    f_if_set leaves through -z_od I(f).
    Returns {f_if: complex amplitude at if_out}.
    """
    offsets = np.asarray(rf_offsets, dtype=float)
    base = math.gcd(*[int(round(value)) for value in list(offsets) + list(f_if_set) + [f_lo]])
    if base <= 0:
        raise ModelError("linearity: tones share no common period")
    sample_rate = f_lo * samples_per_lo
    count = int(round(sample_rate / base))
    time = np.arange(count) / sample_rate
    theta = 2 * math.pi * f_lo * time
    gates = [gate_voltage(bias, phasors, theta) for phasors in gate_phasors]

    def switch_current(drain):
        return sum(fingers * finger_current(gate, drain, switch) for gate in gates)

    # phasors (peak) on the period's frequency grid
    def phasors(wave):
        return 2 * np.fft.rfft(wave) / count

    def waveform(amplitudes):
        return np.fft.irfft(amplitudes * count / 2, n=count)

    grid = np.arange(count // 2 + 1) * base
    band = (grid >= network.frequency[0]) & (grid <= min((sidebands + 0.5) * f_lo, network.frequency[-1]))
    where = np.log(np.where(band, grid, network.frequency[0]))
    axis = np.log(network.frequency)

    def along(name):
        data = getattr(network, name)
        return np.where(band, np.interp(where, axis, data.real) + 1j * np.interp(where, axis, data.imag), 0)

    z_dd, h_ed, z_od = along("z_dd"), along("h_ed"), along("z_od")
    source = np.zeros(len(grid), dtype=complex)
    start = np.zeros(len(grid), dtype=complex)
    for offset in offsets:
        index = int(round((2 * f_lo + offset) / base))
        if not band[index]:
            raise ModelError(f"linearity: RF tone at {grid[index]:g} Hz outside the network's band")
        source[index] = h_ed[index] * emf
        start[index] = drain_over_emf * emf

    # The conductance split off each round sits midway in the range the switches sweep over
    # the period. With g0 alone a large RF drives them past twice g0 and the rounds diverge.
    drain = start
    for _ in range(rounds):
        wave = waveform(drain)
        step = 1e-4
        slope = (switch_current(wave + step) - switch_current(wave - step)) / (2 * step)
        split = max(g0, (np.max(slope) + np.min(slope)) / 2)
        rest = phasors(switch_current(wave)) - split * drain
        update = np.where(band, (source - z_dd * rest) / (1 + split * z_dd), 0)
        change = np.max(np.abs(update - drain))
        drain = update
        if change <= tolerance * np.max(np.abs(drain)):
            break
    else:
        raise ModelError(f"linearity: the drain voltage did not settle in {rounds} rounds")

    current = phasors(switch_current(waveform(drain)))
    out = {}
    for frequency in f_if_set:
        index = int(round(frequency / base))
        if not band[index]:
            raise ModelError(f"linearity: IF tone at {frequency:g} Hz outside the network's band")
        out[frequency] = complex(-z_od[index] * current[index])
    return out


def intercept_dbm(power_dbm, fundamental, products):
    """Input third-order intercept from one two-tone point, with the larger of the two IM3 tones.

    IIP3 = P_in + (P_fund - P_IM3) / 2
    """
    third = max(abs(product) for product in products)
    if third == 0 or fundamental == 0:
        raise ModelError("linearity: a tone of zero amplitude")
    return power_dbm + 10 * math.log10(abs(fundamental) / third)


def available_dbm(emf):
    """Available power of a 50 ohm source of peak EMF E: E^2 / (8 R_s)."""
    return 10 * math.log10(emf**2 / (8 * SOURCE_OHM) / 1e-3)


def emf_for_dbm(power_dbm):
    """Peak EMF of a 50 ohm source that makes the given available power."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (power_dbm / 10))

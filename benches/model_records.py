#!/usr/bin/env python3
"""Model records too long for CI: gain against LO power, RF power, IF frequency and code."""

import importlib.util
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from prasubharmonic import model, tones  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LO_POWERS_DBM = [-18.0, -12.0, -9.0, -6.0, -3.0, 0.0, 3.0, 6.0]
RF_POWERS_DBM = [float(power) for power in np.arange(-40.0, 7.5, 2.5)]
IF_FREQUENCIES = [float(frequency) for frequency in np.geomspace(1e6, 200e6, 25)]
JOBS = 2

# operating point: pure antiphase sine at the gates unless a harmonic is named
SWINGS_V = [round(0.1 + 0.05 * step, 2) for step in range(15)]
FINGER_COUNTS = [8, 10, 12, 14, 16, 24]
BIAS_OFFSETS_V = [round(-0.06 + 0.01 * step, 2) for step in range(13)]
WINDOW_V = [0.35, 0.45, 0.55]
NOMINAL_SWING_V = 0.45
NOMINAL_FINGERS = 12
HARMONIC_SHARES = {"h2": [0.015, 0.05], "h3": [0.016, 0.04]}
PHASES_DEG = [0, 90, 180, 270]
REPLICA_COUNTS = [6, 8, 10, 13, 16, 20]
TARGET_OHMS = [1000.0, 1500.0, 2000.0]


def sine_gain(bias, amplitude, switch, network, fingers, **harmonic):
    """Whole-path gain, open-circuit conversion and 1/g0 with an antiphase sine at the gates."""
    _, waves = model.gate_waveforms(bias, model.sine_drive(amplitude, **harmonic))
    spectrum = model.conductance_spectrum(waves, switch, fingers)
    g0, g2 = model.spectrum_harmonics(spectrum)
    whole = model.sideband_gain_db(spectrum, network, bench.F_LO, bench.F_IF)
    return whole, 20 * math.log10(model.open_circuit_conversion(g0, g2)), 1 / g0


def operating_point(circuit, switch, network, v_target):
    """Conversion against swing, fingers, bias offset, gate harmonics and code, at this corner's calibrated bias."""
    v_cal = model.calibrated_bias(switch, v_target)
    swing = []
    for amplitude in SWINGS_V:
        for fingers in FINGER_COUNTS:
            whole, open_circuit, source = sine_gain(v_cal, amplitude, switch, network, fingers)
            swing.append({"swing_v": amplitude, "fingers": fingers, "whole_db": whole, "oc_db": open_circuit,
                          "inv_g0_ohm": source})

    offset = [{"offset_v": step, "whole_db": sine_gain(v_cal + step, NOMINAL_SWING_V, switch, network, NOMINAL_FINGERS)[0]}
              for step in BIAS_OFFSETS_V]

    harmonic = []
    for name, shares in HARMONIC_SHARES.items():
        for share in shares:
            for degrees in PHASES_DEG:
                drive = {name: share, f"phase{name[1]}": math.radians(degrees)}
                harmonic.append({"harmonic": name, "share": share, "phase_deg": degrees,
                                 "whole_db": sine_gain(v_cal, NOMINAL_SWING_V, switch, network, NOMINAL_FINGERS,
                                                       **drive)[0]})

    # the calibration point: the code each replica and R_t holds, and the gain about it over the window
    per_ohm = v_target / model.TARGET_OHM
    points = []
    for replica in REPLICA_COUNTS:
        for ohms in TARGET_OHMS:
            code = model.search_code(circuit["dac"], switch, per_ohm * ohms, fingers=replica)
            near = [neighbour for neighbour in (code - 1, code, code + 1) if 0 <= neighbour < 64]
            points.append({"replica": replica, "target_ohm": ohms, "code": code,
                           "gains_db": [sine_gain(circuit["dac"][neighbour], amplitude, switch, network, NOMINAL_FINGERS)[0]
                                        for neighbour in near for amplitude in WINDOW_V]})

    codes = [{"code": code, "whole_db": sine_gain(level, NOMINAL_SWING_V, switch, network, NOMINAL_FINGERS)[0]}
             for code, level in enumerate(circuit["dac"])]
    return {"v_cal": v_cal, "swing": swing, "offset": offset, "harmonic": harmonic, "calibration": points,
            "codes": codes}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    circuit = bench.dc_run(folder)
    switch, fit_rms, v_target, code_model = bench.calibrate(circuit, temp_c)
    bias = circuit["dac"][code_model]

    # whole-path transients at each LO power, a folder each
    def lo_run(power):
        sub = folder / f"lo_{power:+.0f}dbm"
        sub.mkdir(exist_ok=True)
        return bench.tran_run(sub, circuit["code"], lo_amp=model.emf_for_dbm(power))

    with ThreadPoolExecutor(JOBS) as pool:
        runs = dict(zip(LO_POWERS_DBM, pool.map(lo_run, LO_POWERS_DBM)))
    nominal = runs[0.0]

    _, waves = model.gate_waveforms(bias, nominal["gates"])
    g0, g2 = model.conductance_harmonics(waves, switch)
    network, _, _ = bench.network_run(folder, netlist, model.equivalent_bias(g0, switch))

    lo_power = []
    for power, run in runs.items():
        lo_power.append({
            "lo_dbm": power,
            "gate_amp_v": bench.gate_amplitude(run["gates"]),
            "cg_model_db": bench.gain_db(bias, run["gates"], switch, network),
            "cg_transistor_db": tones.amplitude_db(run["out"], run["pin"]),
        })

    ratio, pin_per_emf = model.drain_over_pin(network, g0, bench.F_RF)
    drain_per_emf = ratio * pin_per_emf
    small_signal = bench.gain_db(bias, nominal["gates"], switch, network)
    rf_power = []
    for power in RF_POWERS_DBM:
        emf = model.emf_for_dbm(power)
        pin = emf * abs(pin_per_emf)
        single = model.if_tones(nominal["gates"], bias, switch, network, g0, drain_per_emf, emf, [bench.F_IF],
                                bench.F_LO, [bench.F_IF])
        fundamental, products = bench.two_tone(nominal["gates"], bias, switch, network, g0, drain_per_emf, power)
        rf_power.append({
            "rf_dbm": power,
            "gain_db": 20 * math.log10(abs(single[bench.F_IF]) / pin),
            "fundamental_dbv": 20 * math.log10(abs(fundamental)),
            "im3_dbv": 20 * math.log10(max(abs(product) for product in products)),
            "iip3_dbm": model.intercept_dbm(power, fundamental, products),
        })
    compressed = [point["rf_dbm"] for point in rf_power if point["gain_db"] < small_signal - 1]

    if_frequency = [{"if_hz": frequency, "cg_model_db": bench.gain_db(bias, nominal["gates"], switch, network, frequency)}
                    for frequency in IF_FREQUENCIES]
    codes = [{"code": code, "vbias_v": float(circuit["dac"][code]),
              "cg_model_db": bench.gain_db(circuit["dac"][code], nominal["gates"], switch, network)}
             for code in range(64)]

    records = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "switch": {"k": switch.k, "vt": switch.vt, "n": switch.n, "alpha": switch.alpha, "fit_rms": fit_rms},
        "code": circuit["code"],
        "code_model": code_model,
        "small_signal_db": small_signal,
        "cg_transistor_db": tones.amplitude_db(nominal["out"], nominal["pin"]),
        "p1db_dbm": compressed[0] if compressed else None,
        "iip3_dbm": next(point["iip3_dbm"] for point in rf_power if point["rf_dbm"] == -30.0),
        "lo_power": lo_power,
        "rf_power": rf_power,
        "if_frequency": if_frequency,
        "codes": codes,
        "operating_point": operating_point(circuit, switch, network, v_target),
    }
    (folder / "model_records.json").write_text(json.dumps(records, indent=1))

    print(f"cg_model_db = {small_signal:.6g}")
    print(f"cg_transistor_db = {records['cg_transistor_db']:.6g}")
    print(f"iip3_dbm = {records['iip3_dbm']:.6g}")
    if compressed:
        print(f"p1db_dbm = {compressed[0]:.6g}")
    else:
        print(f"note: no 1 dB compression up to {RF_POWERS_DBM[-1]:g} dBm")
    for point in lo_power:
        print(f"note: LO {point['lo_dbm']:+g} dBm: gate {point['gate_amp_v']:.3f} V, "
              f"model {point['cg_model_db']:.2f} dB, transistors {point['cg_transistor_db']:.2f} dB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, model.ModelError, tones.WaveformError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)

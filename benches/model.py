#!/usr/bin/env python3
"""Model bench: fits the switch model to this corner's DC sweeps and compares its gain with the transistors."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from prasubharmonic import model, tones  # noqa: E402

F_LO = 1.2e9
F_RF = 2.425e9
F_IF = 25e6
# the window opens once the swing loop has settled from its parked start, and is refused otherwise
SETTLE = 850e-9
WINDOW = (SETTLE, SETTLE + 80e-9)
HARMONICS = 5
LO_AMP = 0.632
RF_AMP = 0.02
FINGER_DRAINS = ("0.005", "0.01", "0.02", "0.05")
TWO_TONE_SPACING = 5e6

VALUE = re.compile(r"^\s*(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
DAC_LINE = re.compile(r"^dac (\d+) (\S+) (\S+) (\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|too many iterations without convergence|"
                     r"timestep too small|no such vector|unable to open|^undefined parameter|failed", re.I)


class BenchError(RuntimeError):
    """A simulation or its output that the bench cannot use."""


def probed_core(netlist):
    """mixer_core as mixer_core_d, with its drain node d brought out as a last port."""
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(r"(?ims)^\.subckt\s+mixer_core\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", text)
    if not match:
        raise BenchError("no subcircuit mixer_core in the netlist")
    body = match[2]
    if not re.search(r"(?m)(^|\s)d(\s|$)", body):
        raise BenchError("mixer_core has no node d")
    return f".subckt mixer_core_d {match[1].strip()} d\n{body}.ends mixer_core_d\n"


def run_deck(folder, name, params, extra=""):
    """Write benches/NAME.sp with this corner's header, netlist and params, run it, return its output."""
    body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    lines = [
        body[0],
        f"* {name} at {os.environ.get('SIGNOFF_CORNER', '')}",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        extra,
        ".param " + " ".join(f"{key}={value:.9g}" for key, value in params.items()) if params else "",
        body[1].replace(".control", ".control\nset num_threads=1", 1),
    ]
    deck = folder / f"{name}_run.sp"
    deck.write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}_run.log").write_text(output)
    failures = [line for line in output.split("\n") if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        raise BenchError(f"ngspice failed on {name}: " + "; ".join(failures[:3]))
    return done.stdout


def echoed(output, name):
    """The last 'name = value' line of an ngspice run."""
    found = [match for match in map(VALUE.match, output.split("\n")) if match and match[1] == name]
    if not found:
        raise BenchError(f"no {name} in the ngspice output")
    return float(found[-1][2])


def read_table(path, columns):
    """A wrdata file written with wr_singlescale and wr_vecnames: (scale, {column: values})."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise BenchError(f"{path.name}: cannot read ({error.strerror})") from error
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise BenchError(f"{path.name}: no column {', '.join(missing)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 3 or any(len(row) != len(header) for row in rows):
        raise BenchError(f"{path.name}: short or ragged table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise BenchError(f"{path.name}: unparsed number ({error})") from error
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: nan or inf")
    return data[:, 0], {name: data[:, header.index(name)] for name in columns}


def dc_run(folder):
    """Finger sweeps, C_gd, the replica and DAC at every code, and the search's code."""
    output = run_deck(folder, "model", {})

    gates, drains, currents = [], [], []
    for drain in FINGER_DRAINS:
        sweep, data = read_table(folder / f"model_finger_{drain}", ["id"])
        gates.append(sweep)
        drains.append(np.full(len(sweep), float(drain)))
        currents.append(data["id"])

    dac = {}
    for line in output.split("\n"):
        match = DAC_LINE.match(line)
        if match:
            dac[int(float(match[1]))] = [float(value) for value in match.groups()[1:]]
    if sorted(dac) != list(range(64)):
        raise BenchError(f"DAC table has {len(dac)} of 64 codes")
    table = np.array([dac[code] for code in range(64)])
    return {
        "finger": (np.concatenate(gates), np.concatenate(drains), np.concatenate(currents)),
        "cgd": echoed(output, "finger_cgd"),
        "dac": table[:, 0],
        "rep": table[:, 1],
        "tgt": table[:, 2],
        "code": int(round(echoed(output, "code"))),
    }


def tran_run(folder, code, lo_amp=LO_AMP, rf_amp=RF_AMP):
    """Gate drive, rf pin and IF output of the whole path at one code, over one coherent window."""
    bits = {f"bit{bit}": (code >> bit) & 1 for bit in range(6)}
    start, stop = WINDOW
    run_deck(folder, "model_tran", {"lo_amp": lo_amp, "rf_amp": rf_amp, "tstart": start, "tstop": stop, **bits})
    columns = ["v(xmixer.g1)", "v(xmixer.g2)", "v(rf)", "v(if_out)", "i(vsplit)", "v(xlosplit.vbp)"]
    time, wave = tones.read_wrdata(folder / "model_wave", columns)
    changes = tones.window_changes(time, wave["i(vsplit)"], wave["v(xlosplit.vbp)"], start, stop,
                                   wave["v(if_out)"], F_IF)
    print("note: transient window, second half against the first: "
          + ", ".join(f"{label} {change:+.4g}" for label, change, _ in changes))
    tones.check_settled(changes)
    gates = ("v(xmixer.g1)", "v(xmixer.g2)")
    return {
        "gates": [[tones.tone(time, wave[node], order * F_LO, start, stop) for order in range(1, HARMONICS + 1)]
                  for node in gates],
        "pin": tones.tone(time, wave["v(rf)"], F_RF, start, stop),
        "pin_lo": tones.tone(time, wave["v(rf)"], F_LO, start, stop),
        "out": tones.tone(time, wave["v(if_out)"], F_IF, start, stop),
    }


def network_run(folder, netlist, v_eq):
    """The network around the switches in AC, and the IF noise with the switches at v_eq."""
    output = run_deck(folder, "model_net", {"veq": v_eq}, probed_core(netlist))
    frequency, by_emf = read_table(folder / "model_net_e", ["ed_re", "ed_im", "er_re", "er_im", "eo_re", "eo_im"])
    frequency_i, by_current = read_table(folder / "model_net_i", ["dd_re", "dd_im", "rd_re", "rd_im", "od_re", "od_im"])
    if len(frequency) != len(frequency_i) or np.any(frequency != frequency_i):
        raise BenchError("the two AC runs differ in frequency")

    def pair(data, stem):
        return data[f"{stem}_re"] + 1j * data[f"{stem}_im"]

    network = model.Network(frequency, pair(by_emf, "ed"), pair(by_emf, "er"),
                            pair(by_current, "dd"), pair(by_current, "rd"), pair(by_current, "od"))
    return network, echoed(output, "noise_total"), echoed(output, "noise_source")


def calibrate(circuit, temp_c):
    """The finger fit, and the model's own calibration from it on the DAC as simulated."""
    switch, fit_rms = model.fit_switch(*circuit["finger"], temp_c)
    v_target = float(np.mean(circuit["tgt"]))
    return switch, fit_rms, v_target, model.search_code(circuit["dac"], switch, v_target)


def gain_db(bias, gates, switch, network, f_if=F_IF):
    """The model's conversion gain at one gate bias, with the gate harmonics of a transient."""
    _, waves = model.gate_waveforms(bias, gates)
    return model.sideband_gain_db(model.conductance_spectrum(waves, switch), network, F_LO, f_if)


def gate_amplitude(gates):
    """Mean LO amplitude of the two gates."""
    return (abs(gates[0][0]) + abs(gates[1][0])) / 2


def two_tone(gates, bias, switch, network, g0, drain_per_emf, power_dbm):
    """IF tone and the two third-order products at if_out for two RF tones of equal power."""
    offsets = [F_IF, F_IF + TWO_TONE_SPACING]
    products = [2 * offsets[0] - offsets[1], 2 * offsets[1] - offsets[0]]
    out = model.if_tones(gates, bias, switch, network, g0, drain_per_emf, model.emf_for_dbm(power_dbm), offsets,
                         F_LO, offsets + products)
    return out[offsets[0]], [out[product] for product in products]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    circuit = dc_run(folder)
    circuit.update(tran_run(folder, circuit["code"]))
    switch, fit_rms, v_target, code_model = calibrate(circuit, temp_c)
    bias = circuit["dac"][code_model]

    _, waves = model.gate_waveforms(bias, circuit["gates"])
    spectrum = model.conductance_spectrum(waves, switch)
    g0, g2 = model.spectrum_harmonics(spectrum)
    v_eq = model.equivalent_bias(g0, switch)
    network, noise_total, noise_source = network_run(folder, netlist, v_eq)

    response = model.sideband_response(spectrum, network, F_LO, F_IF)
    cg_model = model.response_gain_db(response)
    cg_transistor = tones.amplitude_db(circuit["out"], circuit["pin"])

    # gain step per code, for the quantisation
    gains = [gain_db(level, circuit["gates"], switch, network) for level in circuit["dac"]]

    ratio, pin_per_emf = model.drain_over_pin(network, g0, F_RF)
    nf_dsb = model.noise_figure_dsb_db(noise_total, noise_source, abs(response["out"]), temp_c)

    drain_per_emf = ratio * pin_per_emf
    fundamental, products = two_tone(circuit["gates"], bias, switch, network, g0, drain_per_emf, -30.0)
    iip3 = model.intercept_dbm(-30.0, fundamental, products)

    lo_model = model.lo_leakage_dbm(circuit["gates"][0][0], circuit["gates"][1][0], model.SWITCH_FINGERS * circuit["cgd"],
                                    network, g0, F_LO)

    figures = {
        "k_ma_v2": switch.k * 1e3,
        "vt_v": switch.vt,
        "n_slope": switch.n,
        "knee_v": switch.width,
        "alpha_per_v": switch.alpha,
        "fit_rms": fit_rms,
        "code": circuit["code"],
        "code_model": code_model,
        "vbias_v": bias,
        "vcal_v": model.calibrated_bias(switch, v_target),
        "gate_amp_v": gate_amplitude(circuit["gates"]),
        "g0_ms": g0 * 1e3,
        "conv_oc_db": 20 * np.log10(model.open_circuit_conversion(g0, g2)),
        "cg_transistor_db": cg_transistor,
        "cg_model_db": cg_model,
        "cg_err_db": abs(cg_model - cg_transistor),
        "cg_step_db": model.gain_step_db(gains, code_model),
        "lo_rf_dbm": tones.dbm(circuit["pin_lo"]),
        "lo_model_dbm": lo_model,
        "nf_dsb_db": nf_dsb,
        "iip3_dbm": iip3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: nf_dsb_db is an estimate from .noise with the switches held at their mean conductance g0, "
          "because ngspice has no periodic noise analysis")
    print("note: iip3_dbm is the switches' own, with the network linear; the IF amplifier's distortion is left out")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, tones.WaveformError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

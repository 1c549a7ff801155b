# ---------------------------------------------------------------------------
# model.py: the behavioural model's command bench
# ---------------------------------------------------------------------------
# At one corner, on the netlist that signoff gives ($SIGNOFF_NETLIST: the drawn
# blocks' extractions and the schematic of the quad):
#   1. characterise the circuit: AC over the band with the static LO (S11, the
#      gain to c2, the power into the quad, the Norton currents at the outputs,
#      the cross admittances between them, and from 1 to 100 GHz each output's
#      impedance), .noise, and a 30 GHz single-tone compression run at seven
#      levels;
#   2. fit the model's parameters (measure.model_fit) and write its card;
#   3. compile model/enakora.va with OpenVAF into this run's folder and run the
#      model: its small-signal figures into the quad, its two-tone intercept with
#      tones at 29.5 and 30.5 GHz into 100 ohm a side, and, in one transient
#      beside the extracted circuit, its 30 GHz gain with the switching LO at
#      -40 dBm, a level and a run that no fit uses.
# Every ngspice run and every fit must succeed, or the bench exits non-zero.
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from measure import MeasureError
from measure.data import read_raw, read_table, show
from measure.model_fit import (BALUN_ORDER, CROSS_ORDER, LNA_ORDER, NAMES, allpass_pair, balun_imbalance,
                               compression_point, cubic_residual, emf_to_u, fit_lag_gain, fit_output_network,
                               fit_series_rlc, input_noise, lag_gain, model_card, output_network, series_rlc,
                               third_order)
from measure.netlist import defined_cells, expand, without_cells
from measure.noise import BOLTZMANN, T0, block_shares, device_totals, noise_figure_db, prefix_owner
from measure.tones import (available_dbm, cubic_iip3_amplitude, fit_cubic, iip3_dbm, phasor,
                           two_tone_levels)

DECKS = ROOT / "benches" / "model"
NOISE_DECK = ROOT / "benches" / "noise.sp"     # the noise bench's deck, run as it is
MODEL = ROOT / "model" / "enakora.va"
BAND = (27.5e9, 32.5e9)
F0 = 30e9                     # the model's centre: its k3 and all-pass are set here
FP = 30e9                     # the pole of the lag basis of both gains
RS = 50.0

# the compression run: available dBm of each level, as circuit_compression.sp runs them
LEVELS = [-40, -36, -32, -29, -25, -21, -16]
CUBIC = 4                     # the cubic is fitted on the lowest four, below the onset near -28 dBm
RESIDUAL_DB, RESIDUAL_DEG = 0.1, 1.0
BAND_ERROR = 0.05             # output impedance: greatest relative error in the band
WIDE_ERROR = 0.25             # and weighted rms over 1 to 100 GHz
WINDOW = (1e-9, 2e-9)         # 30 whole periods of 30 GHz

# the switching run, as the function bench: two beats of 30 GHz against the 29 GHz LO
SWITCH_WINDOW = (1e-9, 3e-9)
# the model's two-tone run
LOW, HIGH = 29.5e9, 30.5e9
TWO_TONE_WINDOW = (0.5e-9, 2.5e-9)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"model bench: {', '.join(missing)} not set; run it through signoff")
    run, header, netlist = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"model bench: {path} is missing")
    return run, header, netlist


def simulate(run, header, netlist, deck, extra=()):
    """Run the deck DECK in RUN on the corner's header and the cells that signoff gives.

    The deck is expanded with its includes, and every cell that signoff's
    netlist defines (the drawn core's extraction, the schematics it lists) is
    taken out of it, so that the core runs as its extraction, as in the deck
    benches; EXTRA files follow the netlist.
    """
    text = expand(deck)
    given = set(defined_cells(netlist.read_text())) & set(defined_cells(text))
    body = without_cells(text, given).splitlines()[1:]
    lines = [f"* {deck.name}, with the cells of {netlist.name}", f".include {header}", f".include {netlist}"]
    lines += [f".include {name}" for name in extra]
    path = run / deck.name
    path.write_text("\n".join(lines + body) + "\n")
    log = run / (path.stem + ".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=run, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith("error") or "simulation interrupted" in line.lower()
           or "no simulations run" in line.lower() or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise MeasureError(f"model bench: {deck.name} failed (exit {done.returncode}): {' / '.join(bad[:3])}")


def at(freq, values, where):
    index = int(np.argmin(np.abs(freq - where)))
    if abs(freq[index] - where) > 1e6:
        raise MeasureError(f"no point at {where:g} Hz")
    return values[index]


def characterise(run, header, netlist):
    """The circuit's figures from circuit_ac.sp, the noise bench's own deck and circuit_compression.sp."""
    for deck in (DECKS / "circuit_ac.sp", NOISE_DECK, DECKS / "circuit_compression.sp"):
        simulate(run, header, netlist, deck)
    band = read_table(run / "circuit_band.dat", ["rfin_a*", "c2_a*", "outp_a*", "outn_a*",
                                                  "rfin_b*", "c2_b*", "ip_b*", "in_b*"])
    wide = read_table(run / "circuit_zout.dat", ["zp*", "zn*"])
    cross = read_table(run / "circuit_cross.dat", ["vp*", "in*", "vn*", "ip*"])
    noise = read_table(run / "noise_band.dat", ["inoise", "onoise"])
    spot = read_raw(run / "noise_spot.raw")
    drive, output = [], []
    for number, _ in enumerate(LEVELS, 1):
        waves = read_table(run / f"compression_{number}.dat", ["source", "outp", "outn"])
        emf = phasor(waves["x"], waves["source"], F0, *WINDOW)
        out = phasor(waves["x"], waves["outp"] - waves["outn"], F0, *WINDOW)
        drive.append(abs(emf))
        output.append(out * abs(emf) / emf)       # the drive's own phase taken out
    drive = np.array(drive)
    if np.max(np.abs(available_dbm(drive) - np.array(LEVELS))) > 0.01:
        raise MeasureError(f"the compression run's levels {np.round(available_dbm(drive), 2)} are not {LEVELS} dBm")
    return band, wide, cross, noise, spot, drive, np.array(output)


def fit(band, wide, cross, noise, spot, drive, output):
    """The model's parameters, and the figures that say how well each part fits."""
    freq = band["x"]
    figures = {}

    # input impedance from the port voltage with the quad's static load
    zin = RS * band["rfin_a"] / (1 - band["rfin_a"])
    params = fit_series_rlc(freq, zin)
    s11 = lambda z: 20 * np.log10(np.abs((z - RS) / (z + RS)))
    figures["s11_fit_err_db"] = float(np.max(np.abs(s11(series_rlc(freq, params)) - s11(zin))))

    # the LNA to c2 and the balun's Norton currents, both with the outputs shorted,
    # so that their product is the circuit's short-circuit transfer
    lna = band["c2_b"] / band["rfin_b"]
    gains = {"g": fit_lag_gain(freq, lna, FP, LNA_ORDER)}
    error = lag_gain(freq, gains["g"], FP) / lna
    figures["lna_fit_err_db"] = float(np.max(np.abs(20 * np.log10(np.abs(error)))))
    figures["lna_fit_err_deg"] = float(np.max(np.abs(np.angle(error, deg=True))))
    norton_p, norton_n = band["ip_b"] / band["c2_b"], band["in_b"] / band["c2_b"]
    imbalance_db, phase_deg = balun_imbalance(at(freq, norton_p, F0), at(freq, norton_n, F0))
    lag_p, _ = allpass_pair(freq, phase_deg, F0)
    gains["b"] = fit_lag_gain(freq, norton_p / lag_p, FP, BALUN_ORDER)
    balun = lag_gain(freq, gains["b"], FP) * lag_p
    figures["balun_fit_err_db"] = float(np.max(np.abs(20 * np.log10(np.abs(balun / norton_p)))))
    figures["balun_fit_err_deg"] = float(np.max(np.abs(np.angle(balun / norton_p, deg=True))))
    params.update({f"g{k}": float(v) for k, v in enumerate(gains["g"])})
    params.update({f"b{k}": float(v) for k, v in enumerate(gains["b"])})
    params.update(imb_db=float(imbalance_db), phase_deg=float(phase_deg), fp=FP, f0=F0)

    # each output's impedance, 1 to 100 GHz, the band weighted ten times. Five
    # elements can't follow the collector's feedback through Cf over the whole
    # range: the fit is held to 5% over the band, and its error over the range
    # (the LO's images reach 28 and 86 to 88 GHz) is printed.
    weight = np.where((wide["x"] >= BAND[0]) & (wide["x"] <= BAND[1]), 10.0, 1.0)
    inside = weight > 1
    errors, wide_errors = [], []
    for side, name in (("p", "zp"), ("n", "zn")):
        network = fit_output_network(wide["x"], wide[name], weight=weight, max_error=WIDE_ERROR)
        params.update({f"{key}_{side}": float(value) for key, value in network.items()})
        error = np.abs(output_network(wide["x"], network) / wide[name] - 1)
        errors.append(np.max(error[inside]))
        wide_errors.append(np.max(error))
    figures["zout_fit_err_pct"] = float(100 * max(errors))

    # the cross admittances over the band: the current into the shorted output
    # per volt driven on the other, against that output's own admittance
    if not np.allclose(cross["x"], freq, rtol=1e-9):
        raise MeasureError("the cross admittances and the band differ in frequency")
    for name, current, volts, own in (("y21", "in", "vp", "zp"), ("y12", "ip", "vn", "zn")):
        admittance = -cross[current] / cross[volts]
        terms = fit_lag_gain(freq, admittance, FP, CROSS_ORDER)
        params.update({f"{name}_{k}": float(v) for k, v in enumerate(terms)})
        self_admittance = np.abs(1 / np.interp(freq, wide["x"], wide[own].real + 1j * wide[own].imag))
        figures[f"{name}_pct"] = float(100 * np.max(np.abs(admittance) / self_admittance))
        figures[f"{name}_fit_err_pct"] = float(100 * np.max(np.abs(lag_gain(freq, terms, FP) - admittance)
                                                            / self_admittance))
    figures["zout_fit_err_wide_pct"] = float(100 * max(wide_errors))
    if max(errors) > BAND_ERROR:
        raise MeasureError(f"output impedance fit is {100 * max(errors):.1f}% off in the band, past {100 * BAND_ERROR:g}%")

    # input-referred noise at 30 GHz, the quad's own share taken out
    source = float(np.sqrt(4 * BOLTZMANN * T0 * RS) * spot["onoise_spectrum"][0] / spot["inoise_spectrum"][0])
    shares = block_shares(device_totals(spot), prefix_owner({"ip": ["xdut.", "xref.", "xen."],
                                                              "quad": ["xquad.", "rlo_p", "rlo_n"]}),
                          ["ip", "quad"], source)
    own = at(noise["x"], noise["inoise"], F0) * np.sqrt(shares["ip"] / (shares["ip"] + shares["quad"]))
    params["en"] = float(input_noise(own, at(freq, zin, F0), RS))
    figures["nf_circuit_30g_db"] = float(noise_figure_db(at(noise["x"], noise["inoise"], F0)))
    figures["noise_quad_pct"] = float(shares["quad"])

    # the third-order term, from the levels where the cubic holds
    a1, a3 = fit_cubic(drive[:CUBIC], output[:CUBIC])
    error_db, error_deg = cubic_residual(drive[:CUBIC], output[:CUBIC], a1, a3)
    figures["cubic_residual_db"] = float(np.max(np.abs(error_db)))
    figures["cubic_residual_deg"] = float(np.max(np.abs(error_deg)))
    if figures["cubic_residual_db"] > RESIDUAL_DB or figures["cubic_residual_deg"] > RESIDUAL_DEG:
        raise MeasureError(f"cubic fit residual {figures['cubic_residual_db']:.3g} dB, "
                           f"{figures['cubic_residual_deg']:.3g} deg: past {RESIDUAL_DB} dB or {RESIDUAL_DEG} deg")
    k3 = third_order(a1, a3, emf_to_u(F0, params, RS))
    params.update(k3r=float(k3.real), k3i=float(k3.imag))
    figures["iip3_cubic_dbm"] = float(available_dbm(cubic_iip3_amplitude(a1, a3)))
    gain_db = 20 * np.log10(np.abs(output) / (drive / 2))
    figures["p1db_dbm"] = float(compression_point(available_dbm(drive), gain_db,
                                                  float(20 * np.log10(abs(a1) * 2))))
    return params, figures


def band_figures(freq, vin, outp, outn):
    """Gain at 30 GHz, S11, imbalance and phase error over the band, as the ac bench takes them."""
    gain = 20 * np.log10(np.abs((outp - outn) / 0.5))
    s11 = 20 * np.log10(np.abs(2 * vin - 1))
    return {"gain_30g_db": float(at(freq, gain, F0)), "s11_db": float(np.max(s11)),
            "imbalance_db": float(np.max(np.abs(20 * np.log10(np.abs(outp / outn))))),
            "phase_err_deg": float(np.max(180 - np.abs(np.angle(outp / outn, deg=True))))}


def main():
    run, header, netlist = environment()
    band, wide, cross, noise, spot, drive, output = characterise(run, header, netlist)
    params, figures = fit(band, wide, cross, noise, spot, drive, output)
    (run / "model.card").write_text(model_card("enakora_fit", params) + "\n")

    built = subprocess.run(["openvaf", str(MODEL), "-o", str(run / "enakora.osdi")],
                           cwd=run, capture_output=True, text=True)
    if built.returncode != 0 or not (run / "enakora.osdi").is_file():
        raise MeasureError(f"OpenVAF failed on {MODEL.name}: {built.stdout[-300:]} {built.stderr[-300:]}")
    # each model deck loads enakora.osdi with pre_osdi, before its netlist is read
    for deck in ("model_small.sp", "model_twotone.sp", "switching.sp"):
        simulate(run, header, netlist, DECKS / deck, extra=["model.card"])

    # small-signal: the circuit's static-LO figures against the model's
    circuit = band_figures(band["x"], band["rfin_a"], band["outp_a"], band["outn_a"])
    # the transducer power gain into the quad: its power over the 1 V source's
    # available 1 / (8 Rs)
    load = read_table(run / "circuit_load.dat", ["ip*", "in*"])
    if not np.allclose(load["x"], band["x"], rtol=1e-9):
        raise MeasureError("the quad's currents and the band differ in frequency")
    power = 0.5 * np.real(band["outp_a"] * np.conj(load["ip"]) + band["outn_a"] * np.conj(load["in"]))
    if np.any(power <= 0):
        raise MeasureError("the quad takes no power at some frequency of the band")
    transducer = 10 * np.log10(power * 8 * RS)
    show("transducer_gain_db", float(np.min(transducer)))
    show("transducer_gain_30g_db", float(at(band["x"], transducer, F0)))
    small = read_table(run / "model_band.dat", ["rfin*", "outp*", "outn*"])
    fitted = band_figures(small["x"], small["rfin"], small["outp"], small["outn"])
    model_noise = read_table(run / "model_noise.dat", ["inoise", "onoise"])
    for name in circuit:
        show(f"{name.replace('_db', '').replace('_deg', '')}_circuit_{name.rsplit('_', 1)[1]}", circuit[name])
        show(f"{name.replace('_db', '').replace('_deg', '')}_model_{name.rsplit('_', 1)[1]}", fitted[name])
    show("nf_circuit_30g_db", figures.pop("nf_circuit_30g_db"))
    show("nf_model_30g_db", float(noise_figure_db(at(model_noise["x"], model_noise["inoise"], F0))))

    # the model's intercept
    waves = read_table(run / "model_twotone.dat", ["source", "outp", "outn"])
    tone = float(available_dbm(phasor(waves["x"], waves["source"], LOW, *TWO_TONE_WINDOW)))
    levels = two_tone_levels(waves["x"], waves["outp"] - waves["outn"], LOW, HIGH, *TWO_TONE_WINDOW)
    lower = iip3_dbm(tone, levels["f1"], levels["lower"])
    upper = iip3_dbm(tone, levels["f2"], levels["upper"])
    show("iip3_lower_dbm", lower)
    show("iip3_upper_dbm", upper)

    # the switching LO, circuit and model in one run
    waves = read_table(run / "switching.dat", ["source", "outp_c", "outn_c", "outp_m", "outn_m"])
    source = abs(phasor(waves["x"], waves["source"], F0, *SWITCH_WINDOW))
    gains = {copy: float(20 * np.log10(abs(phasor(waves["x"], waves[f"outp_{copy}"] - waves[f"outn_{copy}"],
                                                    F0, *SWITCH_WINDOW)) / (source / 2)))
             for copy in ("c", "m")}
    show("gain_circuit_db", gains["c"])
    show("gain_model_db", gains["m"])

    for name, value in figures.items():
        show(name, value)
    # every parameter of the card, for the datasheet's table
    for name in NAMES:
        show(f"param_{name}", params[name])
    # the rows
    show("iip3_dbm", float(min(lower, upper)))
    show("gain_err_db", abs(gains["m"] - gains["c"]))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

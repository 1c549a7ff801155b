# ---------------------------------------------------------------------------
# cm_noise_post.py: mode 3 chain noise figure from .noise and conversion
# ---------------------------------------------------------------------------
# Every density is put at the IF pair (1 GHz) and divided by the 290 K
# source's own share in the signal band:
#   F = F_rf(30 GHz)                           front end and mixer at its RF port
#     + F_rf(28 GHz) |A(image) / A(signal)|^2  the image band, folded
#     + sum N_rf(h) M(h)^2 / (e_s^2 A^2)       LO harmonic bands, 57 to 88 GHz
#     + N_if / (e_s^2 A^2)                     the mixer's own noise at the IF
# F_rf and N_rf come from .noise at the RF port (xdut.outp to xdut.outn), N_if
# from .noise at the IF pair, each averaged over the held LO points. A is the
# conversion from the source EMF to the IF and M from the RF port to the IF,
# both from the transient with the LO running. e_s^2 = 4 k 290 K 50 ohm.
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from measure import MeasureError
from measure.data import read_raw, read_table, show
from measure.netlist import read_deck
from measure.noise import BOLTZMANN, T0, device_totals, noise_factor, prefix_owner
from measure.tones import phasor

LO = 29e9
WINDOW = (1e-9, 5e-9)
EMF = np.sqrt(0.4 * 10 ** (-40 / 10))
SIGNAL, IMAGE = 30e9, 27.75e9
PROBES = {"h2_low": 56e9, "h2_high": 60.25e9, "h3_low": 85.25e9, "h3_high": 88.5e9}
# noise at IF = 1 GHz: signal 30 GHz, image 28 GHz, harmonic bands n LO +- 1 GHz
NOISE_AT = {"signal": 30e9, "image": 28e9, "h2_low": 57e9, "h2_high": 59e9, "h3_low": 86e9, "h3_high": 88e9}
IF = 1e9
# held LO points, cos(phase) 0, 0.7071 and 1: a uniform average over the
# cycle, by the mixer's symmetry in the LO's sign, with trapezoid weights
WEIGHTS = np.array([0.25, 0.5, 0.25])
SOURCE = 4 * BOLTZMANN * T0 * 50

run = Path(os.environ["SIGNOFF_DIR"])


def if_of(freq):
    """The IF that FREQ converts to about the LO or one of its harmonics."""
    harmonic = max(1, round(freq / LO))
    return abs(freq - harmonic * LO)


# conversion with the LO running
waves = read_raw(run / "cm_noise_tran.raw")
time = waves["time"]
port = waves["v(xdut.outp)"] - waves["v(xdut.outn)"]
output = waves["v(ifp)"] - waves["v(ifn)"]
emf = {freq: abs(phasor(time, waves["v(source)"], freq, *WINDOW)) for freq in (SIGNAL, IMAGE)}
for freq, value in emf.items():
    if abs(value / EMF - 1) > 0.01:
        raise MeasureError(f"source EMF at {freq:g} Hz is {value:g} V, not the deck's {EMF:g} V")
at_port = {freq: abs(phasor(time, port, freq, *WINDOW)) for freq in [SIGNAL, IMAGE, *PROBES.values()]}
at_if = {freq: abs(phasor(time, output, if_of(freq), *WINDOW)) for freq in at_port}
if len({if_of(freq) for freq in at_port}) != len(at_port):
    raise MeasureError("two tones share an IF")
for freq in at_port:
    if at_port[freq] <= 0 or at_if[freq] <= 0:
        raise MeasureError(f"no conversion read at {freq:g} Hz")
mixer = {freq: at_if[freq] / at_port[freq] for freq in at_port}
chain = {freq: at_if[freq] / emf[freq] for freq in (SIGNAL, IMAGE)}
show("conv_gain_db", 20 * np.log10(2 * chain[SIGNAL]))
show("mixer_conv_db", 20 * np.log10(mixer[SIGNAL]))
show("image_ratio_db", 20 * np.log10(chain[IMAGE] / chain[SIGNAL]))
for name, freq in PROBES.items():
    show(f"mixer_conv_{name}_db", 20 * np.log10(mixer[freq]))


# .noise at each held point
def density(table, freq):
    """(input-referred, output) densities of TABLE's row at FREQ."""
    rows = np.nonzero(np.isclose(table["x"], freq, rtol=1e-9))[0]
    if rows.size != 1:
        raise MeasureError(f"no single row at {freq:g} Hz in a noise table")
    return float(table["inoise"][rows[0]]), float(table["onoise"][rows[0]])


def held(index):
    """Noise factor at the RF port in each RF band, the port's density in each
    harmonic band (the source's included), the IF density and the front end's
    gain at 30 GHz, at held point INDEX."""
    tables = {kind: read_table(run / f"cm_noise_{kind}_{index}.dat", ["inoise", "onoise"])
              for kind in ("rf", "h2", "h3", "if")}
    factor, port_density = {}, {}
    for name, freq in NOISE_AT.items():
        inoise, onoise = density(tables["rf" if freq < 40e9 else name[:2]], freq)
        factor[name] = float(noise_factor(inoise))
        port_density[name] = onoise**2 * factor[name] / (factor[name] - 1)
    inoise, onoise = density(tables["if"], IF)
    gain_if = onoise / inoise
    if_density = onoise**2 + SOURCE * gain_if**2
    gain = np.sqrt(port_density["signal"] / factor["signal"] / SOURCE)
    return factor, port_density, if_density, gain


def chain_factor(factor, port_density, if_density):
    """The parts of the chain's single-sideband noise factor."""
    signal = SOURCE * chain[SIGNAL] ** 2
    return {
        "front": factor["signal"],
        "image": factor["image"] * (chain[IMAGE] / chain[SIGNAL]) ** 2,
        "lo_harmonics": sum(port_density[name] * mixer[freq] ** 2 for name, freq in PROBES.items()) / signal,
        "mixer_if": if_density / signal,
    }


points = [held(index) for index in range(len(WEIGHTS))]
parts_each = [chain_factor(*point[:3]) for point in points]
parts = {name: float(sum(weight * each[name] for weight, each in zip(WEIGHTS, parts_each))) for name in parts_each[0]}
total = sum(parts.values())
ratio = (chain[IMAGE] / chain[SIGNAL]) ** 2

show("nf_db", 10 * np.log10(total))
show("nf_dsb_db", 10 * np.log10(total / (1 + ratio)))
for name, value in parts.items():
    show(f"f_{name}", value)
each = [10 * np.log10(sum(item.values())) for item in parts_each]
show("nf_held_min_db", min(each))
show("nf_held_max_db", max(each))
show("nf_rf_db", 10 * np.log10(parts["front"]))

# densities behind the figure, and the front end's gain held and running
port_noise = float(sum(weight * point[1]["signal"] for weight, point in zip(WEIGHTS, points)))
if_noise = float(sum(weight * point[2] for weight, point in zip(WEIGHTS, points)))
show("port_noise_nv", 1e9 * np.sqrt(port_noise))
show("if_noise_nv", 1e9 * np.sqrt(if_noise))
show("mixer_input_noise_nv", 1e9 * np.sqrt(if_noise) / mixer[SIGNAL])
running = at_port[SIGNAL] / emf[SIGNAL]
show("fe_gain_shift_db", 20 * np.log10(running / points[0][3]))

# the mixer's share at the RF port and at the IF, LO at its bias
netlist = read_deck(run / "run.sp")
block_of = prefix_owner({"mixer": ["xdut.xmix.", "rlo_p", "rlo_n"], "front": ["xdut.xbody.", "xref.", "xen."]})
for where, freq in (("rf", SIGNAL), ("if", IF)):
    vectors = read_raw(run / f"cm_noise_{where}.raw")
    row = np.nonzero(np.isclose(vectors["frequency"], freq, rtol=1e-9))[0]
    if row.size != 1:
        raise MeasureError(f"no single row at {freq:g} Hz in cm_noise_{where}.raw")
    power = {"mixer": 0.0, "front": 0.0}
    for name, value in device_totals(vectors).items():
        rest = name[len("onoise_"):]
        path = rest.split(".", 1)[1] if "." in rest else rest
        power[block_of(path)] += float(value[row[0]]) ** 2
    if min(power.values()) <= 0:
        raise MeasureError(f"a block has no noise at the {where} port")
    show(f"{where}_mixer_pct", 100 * power["mixer"] / sum(power.values()))

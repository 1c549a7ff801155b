# ---------------------------------------------------------------------------
# twotone_plot.py: the two-tone record's output spectrum, extracted circuit against model
# ---------------------------------------------------------------------------
# Usage: PLOT_PY records/twotone_plot.py FOLDER PNG (make twotone-plot), where
# FOLDER holds what make twotone-record left: spectrum_circuit.csv,
# spectrum_model.csv and run.json (date and command of the runs). Both spectra
# are needed; a missing or garbled one is an error.
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LOW, HIGH = 29.5, 30.5                          # GHz
MARKS = {LOW: "f1", HIGH: "f2", 2 * LOW - HIGH: "2f1-f2", 2 * HIGH - LOW: "2f2-f1"}
SPAN = (27.0, 33.0)


def fail(message):
    print(f"twotone_plot: {message}", file=sys.stderr)
    sys.exit(1)


def read_spectrum(path):
    """Frequency (GHz) and the two levels' columns of a spectrum CSV, with the levels' names."""
    if not path.is_file():
        fail(f"{path}: no such spectrum (run make twotone-record; the model's side needs the model bench)")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    header = lines[0].split(",") if lines else []
    if len(header) != 3 or header[0] != "freq_ghz":
        fail(f"{path}: expected the columns freq_ghz and two levels")
    try:
        table = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    except ValueError:
        fail(f"{path}: unparsed line")
    if table.ndim != 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        fail(f"{path}: garbled table")
    if table[0, 0] > SPAN[0] or table[-1, 0] < SPAN[1]:
        fail(f"{path}: does not span {SPAN[0]:g} to {SPAN[1]:g} GHz")
    return table[:, 0], table[:, 1], table[:, 2], header[1:]


def main():
    if len(sys.argv) != 3:
        fail("usage: twotone_plot.py FOLDER PNG")
    folder, png = Path(sys.argv[1]), Path(sys.argv[2])
    run = folder / "run.json"
    if not run.is_file():
        fail(f"{run}: no such file")
    facts = json.loads(run.read_text())
    circuit = read_spectrum(folder / "spectrum_circuit.csv")
    model = read_spectrum(folder / "spectrum_model.csv")
    if circuit[3] != model[3] or not np.array_equal(circuit[0], model[0]):
        fail("the two spectra differ in levels or frequencies")

    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    for (freq, low, high, names), label, color in ((circuit, "extracted circuit", "tab:blue"), (model, "model", "tab:red")):
        inside = (freq >= SPAN[0]) & (freq <= SPAN[1])
        level = names[1].split("_")[1]
        ax.plot(freq[inside], high[inside], "-o", color=color, markersize=3, lw=1.2,
                label=f"{label}, {level} dBm tones")
        ax.plot(freq[inside], low[inside], "--", color=color, lw=0.8, alpha=0.6,
                label=f"{label}, {names[0].split('_')[1]} dBm tones")
    top = max(circuit[2].max(), model[2].max())
    for freq, name in MARKS.items():
        ax.axvline(freq, color="0.6", lw=0.6, ls=":")
        ax.annotate(name, (freq, top + 4), ha="center", fontsize=8)
    ax.set_xlim(*SPAN)
    # the window's nulls and the solver's floor lie far under IM3: show 130 dB under the tones
    ax.set_ylim(top - 130, top + 10)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("differential output at the quad's input (dBm, 50 ohm)")
    # the command that made the runs is in records/twotone_record.md, beside the date
    ax.set_title(f"Two-tone output spectrum at tt, static LO: extracted circuit versus model\n"
                 f"make twotone-record of {facts['date']}; Hann window over 2 to 6 ns", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7.5, loc="upper right")
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    print(f"twotone_plot: wrote {png}")


if __name__ == "__main__":
    main()

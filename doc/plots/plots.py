# ---------------------------------------------------------------------------
# plots.py: generates the datasheet's plots in doc/plots/ and doc/plots/runs.txt
# ---------------------------------------------------------------------------
# Run by `make datasheet-plots` with the plot venv's Python, after one
# `signoff sim ... ac noise stability --corner CORNER --out PREFIX.CORNER` a corner.
#
#   usage: plots.py PREFIX        (PREFIX.CORNER are the run folders, e.g. build/signoff/datasheet)
#
# Each PNG and its source, all on the extracted core:
#   gain.png       differential gain, (v(outp) - v(outn)) / (Vs/2), static LO: the ac bench's ac_band.dat
#   nf.png         noise figure from .noise, static LO: the noise bench's noise_band.dat
#   s11.png        input reflection, 2 v(rfin) / Vs - 1: the ac bench's ac_band.dat
#   balun.png      phase error and amplitude imbalance at tt, nominal and the 30 mismatch samples:
#                  the ac bench's ac_band.dat of the tt run and of tt_sample_1 to tt_sample_30
#   stability.png  Rollett k and mu of the differential two-port, 1 to 60 GHz: the stability
#                  bench's sparameters.dat through measure.mixedmode
# runs.txt names the command, date and commit of each run behind them.
#
# Every curve is checked against the figure that the bench printed in the same run
# (least gain, worst S11, phase error, imbalance, worst NF, least k and mu), so a
# plot can't drift from the bench's own measure. Anything missing or off fails.
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import MeasureError
from measure.data import extreme, read_table, run_record
from measure.mixedmode import differential, mu, rollett_k
from measure.netlist import expand, extracted
from measure.noise import noise_figure_db

OUT = ROOT / "doc" / "plots"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red",
           "fast_cold": "tab:cyan", "fast_hot": "tab:orange"}
SAMPLES = 30
BAND = (27.5e9, 32.5e9)
PORTS = [f"s{row}{column}*" for row in (1, 2, 3) for column in (1, 2, 3)]
SIZE, DPI = (8, 5), 100          # 800 x 500 px
MAX_BYTES = 100_000


def printed(log, name):
    """The value that a bench printed as 'name = number' in LOG; missing or repeated is an error."""
    if not log.is_file():
        raise MeasureError(f"{log}: no such log")
    values = [line.split("=", 1)[1] for line in log.read_text().splitlines()
              if line.split("=", 1)[0].strip() == name]
    if len(values) != 1:
        raise MeasureError(f"{log}: {len(values)} lines print {name}")
    return float(values[0])


def agree(curve_value, log, name, tolerance):
    bench_value = printed(log, name)
    if abs(curve_value - bench_value) > tolerance:
        raise MeasureError(f"{log}: {name} printed {bench_value:.6g}, the curve gives {curve_value:.6g}")


def bench_dir(folder, bench, run):
    path = folder / "spec" / bench / run
    if not (path / "run.sp").is_file():
        raise MeasureError(f"{path}: no run of {bench}")
    deck = expand(path / "run.sp")
    for cell in ("fe_core", "bias_base_loop", "bias_cascode_loop"):
        if not extracted(deck, cell):
            raise MeasureError(f"{path}: {cell} ran as its schematic, not as the extraction")
    return path


def ac_curves(path):
    """The ac bench's curves over the band, with its own definitions (benches/ac.sp)."""
    table = read_table(path / "ac_band.dat", ["outp*", "outn*", "rfin*"])
    outp, outn = table["outp"], table["outn"]
    return {
        "freq": table["x"],
        "gain": 20 * np.log10(np.abs((outp - outn) / 0.5)),
        "s11": 20 * np.log10(np.abs(2 * table["rfin"] - 1)),
        "phase": 180 - np.abs(np.degrees(np.angle(outp / outn))),
        "imbalance": np.abs(20 * np.log10(np.abs(outp / outn))),
    }


def checked_ac(path):
    curves = ac_curves(path)
    log = path / "run.log"
    freq = curves["freq"]
    agree(extreme(freq, curves["gain"], *BAND, min, "gain"), log, "gain_db", 1e-3)
    agree(extreme(freq, curves["s11"], *BAND, max, "S11"), log, "s11_db", 1e-3)
    agree(extreme(freq, curves["phase"], *BAND, max, "phase error"), log, "phase_err_deg", 1e-3)
    agree(extreme(freq, curves["imbalance"], *BAND, max, "imbalance"), log, "imbalance_db", 1e-4)
    return curves


def checked_noise(path):
    table = read_table(path / "noise_band.dat", ["inoise", "onoise"])
    nf = noise_figure_db(table["inoise"])
    agree(extreme(table["x"], nf, *BAND, max, "noise figure"), path / "post.log", "nf_db", 1e-3)
    return {"freq": table["x"], "nf": nf}


def checked_stability(path):
    table = read_table(path / "sparameters.dat", PORTS)
    matrix = np.stack([table[name[:-1]] for name in PORTS], axis=1).reshape(-1, 3, 3)
    two_port = differential(matrix)
    curves = {"freq": table["x"], "k": rollett_k(two_port), "mu": mu(two_port)}
    for name, figure in (("k", "k_min"), ("mu", "mu_min")):
        least = extreme(curves["freq"], curves[name], 1e9, 60e9, min, name)
        agree(least, path / "post.log", figure, 1e-4 * max(1.0, abs(least)))
    return curves


def dates_of(infos):
    dates = sorted({info["date"].split()[0] for info in infos})
    return dates[0] if len(dates) == 1 else f"{dates[0]} to {dates[-1]}"


def save(figure, name):
    path = OUT / name
    figure.savefig(path, dpi=DPI, metadata={"Software": "matplotlib",
                                            "Description": "generated by doc/plots/plots.py (make datasheet-plots)"})
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise MeasureError(f"{path}: {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path.relative_to(ROOT)} ({size} bytes)")


def band_plot(data, key, ylabel, title, name, date, limit=None):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axis.plot(data[corner]["freq"] / 1e9, data[corner][key], color=COLOURS[corner], label=corner)
    if limit is not None:
        axis.axhline(limit[0], color="grey", linestyle="--", linewidth=1, label=limit[1])
    axis.set_xlim(27.5, 32.5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel(ylabel)
    axis.set_title(f"{title}\nextracted core, signoff sim of {date}", fontsize=11)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=9)
    figure.tight_layout()
    save(figure, name)


def main(prefix):
    folders = {corner: Path(f"{prefix}.{corner}") for corner in CORNERS}
    infos = {corner: run_record(folder) for corner, folder in folders.items()}
    ac = {corner: checked_ac(bench_dir(folder, "ac", corner)) for corner, folder in folders.items()}
    noise = {corner: checked_noise(bench_dir(folder, "noise", corner)) for corner, folder in folders.items()}
    stability = {corner: checked_stability(bench_dir(folder, "stability", corner))
                 for corner, folder in folders.items()}
    sample_dirs = sorted((folders["tt"] / "spec" / "ac").glob("tt_sample_*"))
    if len(sample_dirs) != SAMPLES:
        raise MeasureError(f"{folders['tt']}: {len(sample_dirs)} mismatch samples of ac at tt, not {SAMPLES}")
    samples = [checked_ac(bench_dir(folders["tt"], "ac", path.name)) for path in sample_dirs]
    date = dates_of(infos.values())

    band_plot(ac, "gain", "differential gain (dB)", "Differential gain, (v(outp) - v(outn)) / (Vs/2), static LO",
              "gain.png", date, (15, "limit 15 dB"))
    band_plot(noise, "nf", "noise figure (dB)", "Noise figure from .noise, static LO",
              "nf.png", date, (5.0, "limit 5 dB"))
    band_plot(ac, "s11", "S11 (dB)", "Input reflection S11", "s11.png", date, (-8, "limit -8 dB"))

    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    freq = ac["tt"]["freq"] / 1e9
    for axis, key, ylabel, limit in ((axes[0], "phase", "phase error (deg)", 5),
                                     (axes[1], "imbalance", "amplitude imbalance (dB)", 0.5)):
        stack = np.array([sample[key] for sample in samples])
        for row in stack:
            axis.plot(freq, row, color="tab:blue", linewidth=0.4, alpha=0.5)
        axis.fill_between(freq, stack.min(axis=0), stack.max(axis=0), color="tab:blue", alpha=0.12,
                          label=f"{SAMPLES} mismatch samples, least to greatest")
        axis.plot(freq, ac["tt"][key], color="black", linewidth=2, label="tt, nominal")
        axis.axhline(limit, color="grey", linestyle="--", linewidth=1, label=f"limit {limit:g}")
        axis.set_xlim(27.5, 32.5)
        axis.set_ylim(bottom=0)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(ylabel)
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=8, loc="upper left")
    figure.suptitle(f"Balun phase error and amplitude imbalance at tt, fixed-seed mismatch samples\n"
                    f"extracted core, signoff sim of {date}", fontsize=11)
    figure.tight_layout()
    save(figure, "balun.png")

    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        axes[0].semilogy(stability[corner]["freq"] / 1e9, stability[corner]["k"], color=COLOURS[corner], label=corner)
        axes[1].plot(stability[corner]["freq"] / 1e9, stability[corner]["mu"], color=COLOURS[corner], label=corner)
    for axis, ylabel in ((axes[0], "Rollett k"), (axes[1], "mu")):
        axis.axhline(1, color="grey", linestyle="--", linewidth=1, label="limit 1")
        axis.set_xlim(0, 60)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(ylabel)
        axis.grid(True, which="both", alpha=0.3)
    axes[1].set_ylim(bottom=0)
    axes[1].legend(fontsize=8)
    figure.suptitle("Rollett k and mu, rfin to the differential output, quad attached\n"
                    f"extracted core, signoff sim of {date}", fontsize=11)
    figure.tight_layout()
    save(figure, "stability.png")

    lines = ["# runs.txt: generated by doc/plots/plots.py (make datasheet-plots); do not edit.",
             "# The runs behind gain.png, nf.png, s11.png, balun.png and stability.png in doc/plots/.",
             "# Every run simulates fe_core, bias_base_loop and bias_cascode_loop as Magic's",
             "# extractions of their layouts; the coils and quad are schematics.", ""]
    for corner in CORNERS:
        info = infos[corner]
        lines += [f"{corner}: {info['command']}", f"  date {info['date']}, commit {info['commit']}"]
    (OUT / "runs.txt").write_text("\n".join(lines) + "\n")
    print(f"wrote {(OUT / 'runs.txt').relative_to(ROOT)}")

    for corner in CORNERS:
        print(f"{corner}: gain {extreme(ac[corner]['freq'], ac[corner]['gain'], *BAND, min, 'gain'):.2f} dB, "
              f"NF {extreme(noise[corner]['freq'], noise[corner]['nf'], *BAND, max, 'NF'):.2f} dB, "
              f"S11 {extreme(ac[corner]['freq'], ac[corner]['s11'], *BAND, max, 'S11'):.2f} dB, "
              f"k {extreme(stability[corner]['freq'], stability[corner]['k'], 1e9, 60e9, min, 'k'):.4g}, "
              f"mu {extreme(stability[corner]['freq'], stability[corner]['mu'], 1e9, 60e9, min, 'mu'):.4g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: plots.py PREFIX   (run folders PREFIX.tt, PREFIX.slow_cold, ...)")
    try:
        main(sys.argv[1])
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"plots.py: {error}")

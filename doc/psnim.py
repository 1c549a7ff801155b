# ---------------------------------------------------------------------------
# psnim.py: generates doc/psnim.csv and doc/plots/psnim.png, the effect of Cex
# ---------------------------------------------------------------------------
# Run by `make psnim` with the plot venv's Python, after
# `signoff sim -j 2 signoff/enakora.toml ac noise power --corner tt --samples 0 --out RUN`.
#
#   usage: psnim.py RUN WORK      (RUN the signoff run folder, WORK a folder under build/)
#
# Cex is the cap_cmim from Q1's base (b1) to its emitter (e1) that sets the
# power-constrained simultaneous noise and input match. The ac, noise and power
# decks that ran at tt are copied twice into WORK with their cells.spice, the
# extraction of fe_core as signoff gave it; from one copy's fe_core the one
# cap_cmim between b1 and e1 is removed (no such device, or more than one, is an
# error). The wiring capacitance that Magic found between b1 and e1 stays. ngspice
# reruns all six decks, one thread each, two at a time, and the figures come from
# the project's own measures: the noise figure from measure.noise, S11 from the ac
# bench's definition, Ic(Q1) and the supply current from benches/power_post.py.
# The copy with Cex must give back the figures that the signoff run printed.
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from measure import MeasureError
from measure.data import extreme, read_table, run_record
from measure.netlist import expand, extracted, flatten, parse
from measure.noise import noise_figure_db, worst_nf_db

CORE = "xdut.xbody.xcore"
BENCHES = ["ac", "noise", "power"]
VARIANTS = ["with_cex", "without_cex"]
BAND = (27.5e9, 32.5e9)
CENTRE = 30e9
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
CSV = ROOT / "doc" / "psnim.csv"
PNG = ROOT / "doc" / "plots" / "psnim.png"


def printed(text, name, where):
    values = [line.split("=", 1)[1] for line in text.splitlines() if line.split("=", 1)[0].strip() == name]
    if len(values) != 1:
        raise MeasureError(f"{where}: {len(values)} lines print {name}")
    return float(values[0])


def find_cex(cells_text):
    """The fe_core line of the one cap_cmim between b1 and e1, and the wiring between them (F)."""
    cells = parse(cells_text)
    if "fe_core" not in cells:
        raise MeasureError("cells.spice: no fe_core")
    ports, lines = cells["fe_core"]
    if "b1" not in ports or "e1" not in ports:
        raise MeasureError("cells.spice: fe_core has no port b1 or e1")
    found = [words for words in lines if words[0].startswith("x")
             and [word for word in words if "=" not in word][-1] == "cap_cmim"
             and {words[1], words[2]} == {"b1", "e1"}]
    if len(found) != 1:
        raise MeasureError(f"cells.spice: {len(found)} cap_cmim devices between b1 and e1 in fe_core, not one")
    wiring = sum(float(words[3]) for words in lines
                 if words[0].startswith("c") and {words[1], words[2]} == {"b1", "e1"})
    return found[0], wiring


def without_device(cells_text, words):
    """CELLS_TEXT with the element line WORDS of fe_core commented out, exactly once."""
    out, inside, removed = [], False, 0
    for line in cells_text.splitlines():
        head = line.split()[:2]
        lower = [word.lower() for word in head]
        if lower[:1] == [".subckt"]:
            inside = lower[1:] == ["fe_core"]
        elif lower[:1] == [".ends"]:
            inside = False
        if inside and lower[:1] == [words[0]]:
            out.append(f"* removed for the PSNIM comparison: {line.strip()}")
            removed += 1
            continue
        if inside and removed and line.startswith("+") and out[-1].startswith("* removed"):
            raise MeasureError("cells.spice: the removed device continues on the next line")
        out.append(line)
    if removed != 1:
        raise MeasureError(f"cells.spice: removed {removed} lines of {words[0]}, not one")
    return "\n".join(out) + "\n"


def spiceinit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = folder / f"{name}.osdi"
        if not path.is_file():
            raise MeasureError(f"{path}: no such model")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def prepare(run, work):
    """Copies of each bench's deck and cells in WORK/VARIANT/BENCH; the Cex device and wiring removed and found."""
    if work.exists():
        shutil.rmtree(work)
    init = spiceinit()
    removed = None
    for bench in BENCHES:
        source = run / "spec" / bench / "tt"
        for name in ("run.sp", "cells.spice"):
            if not (source / name).is_file():
                raise MeasureError(f"{source / name}: no such file")
        deck = expand(source / "run.sp")
        for cell in ("fe_core", "bias_base_loop", "bias_cascode_loop"):
            if not extracted(deck, cell):
                raise MeasureError(f"{source}: {cell} ran as its schematic, not as the extraction")
        cells = (source / "cells.spice").read_text()
        words, wiring = find_cex(cells)
        if removed not in (None, (words, wiring)):
            raise MeasureError(f"{source}: another Cex than in the other benches")
        removed = (words, wiring)
        for variant in VARIANTS:
            target = work / variant / bench
            target.mkdir(parents=True)
            shutil.copy(source / "run.sp", target / "run.sp")
            (target / "cells.spice").write_text(cells if variant == "with_cex" else without_device(cells, words))
            (target / ".spiceinit").write_text(init)
    # the copy without Cex holds no device between b1 and e1 in the core but wiring
    netlist = flatten(expand(work / "without_cex" / "noise" / "run.sp"))
    left = [device.path for device in netlist.devices if device.path.startswith(CORE + ".")
            and device.kind != "c" and {netlist.local(CORE, net) for net in device.nets} == {"b1", "e1"}]
    if left:
        raise MeasureError(f"without Cex, devices still join b1 and e1: {', '.join(left)}")
    return removed


def simulate(folder):
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if code != 0 or errors:
        raise MeasureError(f"{folder}: ngspice exit {code}, {errors[:1]}")
    return folder


def power_figures(folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "power_post.py")], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{folder}: power_post.py failed: {result.stderr.strip()[-200:]}")
    return {name: printed(result.stdout, name, folder / "post.log") for name in ("ic_q1_ma", "i_supply_ma", "p_mw")}


def figures(work, variant):
    folder = work / variant
    noise = read_table(folder / "noise" / "noise_band.dat", ["inoise", "onoise"])
    ac = read_table(folder / "ac" / "ac_band.dat", ["outp*", "outn*", "rfin*"])
    s11 = 20 * np.log10(np.abs(2 * ac["rfin"] - 1))
    nf = noise_figure_db(noise["inoise"])
    found = {
        "nf_band_db": worst_nf_db(noise["x"], noise["inoise"], *BAND),
        "nf_30g_db": float(noise_figure_db(np.interp(CENTRE, noise["x"], noise["inoise"]))),
        "s11_band_db": extreme(ac["x"], s11, *BAND, max, "S11"),
        "s11_30g_db": float(np.interp(CENTRE, ac["x"], s11)),
    }
    found.update(power_figures(folder / "power"))
    curves = {"nf_freq": noise["x"], "nf": nf, "s11_freq": ac["x"], "s11": s11}
    return found, curves


def check_reproduced(run, found):
    """The copy with Cex gives what signoff printed in its own run."""
    pairs = [("ac", "run.log", "s11_db", "s11_band_db", 1e-3),
             ("noise", "post.log", "nf_db", "nf_band_db", 1e-3),
             ("noise", "post.log", "nf_30g_db", "nf_30g_db", 1e-3),
             ("power", "post.log", "ic_q1_ma", "ic_q1_ma", 1e-3)]
    for bench, log, name, key, tolerance in pairs:
        path = run / "spec" / bench / "tt" / log
        if not path.is_file():
            raise MeasureError(f"{path}: no such log")
        signoff_value = printed(path.read_text(), name, path)
        if abs(signoff_value - found[key]) > tolerance:
            raise MeasureError(f"rerun with Cex gives {key} {found[key]:.6g}, the signoff run {signoff_value:.6g}")


# the labels hold no comma, so that each row of the table is five fields
ROWS = [("nf_band_db", "noise figure worst over 27.5 to 32.5 GHz", "dB"),
        ("nf_30g_db", "noise figure at 30 GHz", "dB"),
        ("s11_band_db", "S11 worst over 27.5 to 32.5 GHz", "dB"),
        ("s11_30g_db", "S11 at 30 GHz", "dB"),
        ("ic_q1_ma", "Ic(Q1) settled (power bench)", "mA"),
        ("i_supply_ma", "supply current settled (power bench)", "mA"),
        ("p_mw", "supply power settled (power bench)", "mW")]


def main(run, work):
    info = run_record(run)
    date = info["date"].split()[0]
    words, wiring = prepare(run, work)
    folders = [work / variant / bench for variant in VARIANTS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(simulate, folders))
    results = {variant: figures(work, variant) for variant in VARIANTS}
    check_reproduced(run, results["with_cex"][0])
    with_cex, without_cex = results["with_cex"][0], results["without_cex"][0]
    if abs(with_cex["ic_q1_ma"] / without_cex["ic_q1_ma"] - 1) > 1e-3:
        raise MeasureError(f"Ic(Q1) moved without Cex: {with_cex['ic_q1_ma']:.4g} and {without_cex['ic_q1_ma']:.4g} mA")

    device = " ".join(words)
    lines = [
        "# psnim.csv: generated by doc/psnim.py (make psnim); do not edit.",
        f"# Run: {info['command']}, {info['date']}, commit {info['commit']};",
        "# then ngspice on copies of its ac, noise and power decks at tt, with Cex and without it.",
        "# Extracted: fe_core, bias_base_loop and bias_cascode_loop as Magic's extractions of their layouts; coils and quad as schematics.",
        f"# Removed without Cex: '{device}' of the extracted fe_core, the one cap_cmim from b1 to e1;",
        f"# the {1e15 * wiring:.2f} fF of extracted wiring between b1 and e1 stays, and Lb, Le and the bias",
        "# stay as designed, matched with Cex. Static LO; NF from .noise, S11 from .ac, currents from the power bench.",
        "figure,unit,with_cex,without_cex,difference",
    ]
    for key, text, unit in ROWS:
        if "," in text or "," in unit:
            raise MeasureError(f"table label {text!r} holds a comma")
        lines.append(f"{text},{unit},{with_cex[key]:.3f},{without_cex[key]:.3f},"
                     f"{without_cex[key] - with_cex[key]:+.3f}")
    CSV.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    # matplotlib only here, so tests/test_psnim.py runs without it
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 5))
    for variant, colour, label in (("with_cex", "black", "with Cex (as designed)"),
                                   ("without_cex", "tab:red", "without Cex, same current")):
        curves = results[variant][1]
        axes[0].plot(curves["nf_freq"] / 1e9, curves["nf"], color=colour, label=label)
        axes[1].plot(curves["s11_freq"] / 1e9, curves["s11"], color=colour, label=label)
    for axis, ylabel in ((axes[0], "noise figure (dB)"), (axes[1], "S11 (dB)")):
        axis.set_xlim(27.5, 32.5)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(ylabel)
        axis.grid(True, alpha=0.3)
    axes[1].legend(fontsize=8)
    figure.suptitle(f"Effect of the PSNIM capacitor Cex at tt, Ic(Q1) {with_cex['ic_q1_ma']:.2f} mA in both\n"
                    f"extracted core, signoff sim of {date} and reruns of its decks", fontsize=11)
    figure.tight_layout()
    figure.savefig(PNG, dpi=100, metadata={"Software": "matplotlib",
                                           "Description": "generated by doc/psnim.py (make psnim)"})
    plt.close(figure)
    if PNG.stat().st_size > 100_000:
        raise MeasureError(f"{PNG}: {PNG.stat().st_size} bytes, over 100000")
    print(f"wrote {CSV.relative_to(ROOT)} and {PNG.relative_to(ROOT)} ({PNG.stat().st_size} bytes)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: psnim.py RUN WORK")
    run, work = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    if ROOT / "build" not in work.parents:
        sys.exit(f"psnim.py: {work} is not under build/")
    try:
        main(run, work)
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"psnim.py: {error}")

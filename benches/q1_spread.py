# ---------------------------------------------------------------------------
# q1_spread.py: each device group's share of Ic(Q1)'s mismatch spread
# ---------------------------------------------------------------------------
# Usage: q1_spread.py RUN OUT [--jobs N]
# RUN is a signoff sim folder of the power bench with mismatch samples. Each
# sample's deck is run again once for every group below, with the kit's mm_ok=0
# on every device outside the group, so that only the group draws. The seeds
# are the samples' own.
import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT_DEVICES = {"npn13g2", "rppd", "rhigh", "cap_cmim", "sg13_lv_nmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# group: (subcircuit, test on an instance's (name, master, nets)). A drawn
# block's extraction keeps no unit names, so its devices are told by their nets
# (collector, base, emitter; drain, gate, source).
GROUPS = {
    "Q1":                      ("fe_core", lambda name, kind, nets: name in ("xlna_xq1", "xq1")
                                and kind == "npn13g2"),
    "Qref":                    ("bias_base_loop", lambda name, kind, nets: kind == "npn13g2" and nets[1] == "bref"),
    "base-current mirror":     ("bias_base_loop", lambda name, kind, nets: kind == "sg13_hv_pmos"
                                and nets[1] == "w1g"),
    "reference diodes xma":    ("bias_base_loop", lambda name, kind, nets: kind == "sg13_lv_nmos"
                                and nets[1] == "iref" and "iref" in (nets[0], nets[2])),
    "reference copies xmb":    ("bias_base_loop", lambda name, kind, nets: kind == "sg13_lv_nmos"
                                and nets[1] == "iref" and "cb" in (nets[0], nets[2])),
    "tail and iaux copies":    ("bias_base_loop", lambda name, kind, nets: kind == "sg13_lv_nmos"
                                and nets[1] == "iref" and {"tm", "nx"} & {nets[0], nets[2]}),
    "bias_base resistors":     ("bias_base_loop", lambda name, kind, nets: kind in ("rppd", "rhigh")),
    "other bias_base MOS":     ("bias_base_loop", lambda name, kind, nets: kind.startswith("sg13_")
                                and nets[1] not in ("w1g", "iref")),
    "Rfeed":                   ("fe_core", lambda name, kind, nets: kind == "rppd" and set(nets[:2]) == {"b1", "vb1"}),
    "rest of the core":        ("fe_core", lambda name, kind, nets: True),
    "bias_cascode":            ("bias_cascode_loop", lambda name, kind, nets: True),
    "quad":                    ("mixer_quad", lambda name, kind, nets: True),
}


def instances(text):
    """(line number, subcircuit, name, master, nets) of every kit-device instance line."""
    found, current = [], None
    for number, line in enumerate(text.splitlines()):
        words = line.split("$")[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
        elif head == ".ends":
            current = None
        elif head.startswith("x") and current is not None:
            plain = [word.lower() for word in words[1:] if "=" not in word]
            if plain and plain[-1] in KIT_DEVICES:
                found.append((number, current, head, plain[-1], tuple(plain[:-1])))
    return found


def members(everything, group):
    """Line numbers of the group's devices."""
    subcircuit, test = GROUPS[group]
    return [number for number, where, name, kind, nets in everything if where == subcircuit and test(name, kind, nets)]


def isolate(text, group, everything):
    """The cells with mm_ok=0 on every kit device outside GROUP."""
    keep = set(members(everything, group))
    if group == "rest of the core":
        keep -= set(members(everything, "Q1")) | set(members(everything, "Rfeed"))
    if not keep:
        raise SystemExit(f"q1_spread: group {group!r} matches no device")
    lines = text.splitlines()
    for number, _, _, _, _ in everything:
        if number not in keep:
            lines[number] = lines[number].split("$")[0].rstrip() + " mm_ok=0"
    return "\n".join(lines) + "\n"


def run_sample(sample, folder, cells, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(sample / "run.sp", folder / "run.sp")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "cells.spice").write_text(cells)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise SystemExit(f"q1_spread: ngspice failed in {folder}")
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "power_post.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    found = re.search(r"^ic_q1_ma = (\S+)$", post.stdout, re.M)
    if post.returncode or not found:
        raise SystemExit(f"q1_spread: no ic_q1_ma from {folder}: {post.stderr.strip()[-300:]}")
    return float(found.group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args()

    samples = sorted((arguments.run / "spec" / "power").glob("tt_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    spiceinit = arguments.run / "spice" / ".spiceinit"
    if len(samples) < 2 or not spiceinit.is_file():
        raise SystemExit(f"q1_spread: {arguments.run} holds no power samples at tt")

    full = []
    for sample in samples:
        found = re.search(r"^ic_q1_ma = (\S+)$", (sample / "post.log").read_text(), re.M)
        if not found:
            raise SystemExit(f"q1_spread: no ic_q1_ma in {sample / 'post.log'}")
        full.append(float(found.group(1)))

    text = (samples[0] / "cells.spice").read_text()
    everything = instances(text)
    jobs = []
    for group in GROUPS:
        cells = isolate(text, group, everything)
        for sample in samples:
            jobs.append((group, sample, arguments.out / re.sub(r"\W+", "_", group) / sample.name, cells))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        currents = list(pool.map(lambda job: run_sample(job[1], job[2], job[3], spiceinit), jobs))

    spread = {}
    for index, group in enumerate(GROUPS):
        values = np.array(currents[index * len(samples):(index + 1) * len(samples)])
        spread[group] = values.std(ddof=1) / values.mean()
    total = np.std(full, ddof=1) / np.mean(full)
    print(f"{len(samples)} samples at tt: sigma/mean of Ic(Q1) with every device drawn {100 * total:.2f} %")
    print(f"{'drawn alone':<26} {'sigma/mean (%)':>15} {'share of variance (%)':>22}")
    for group, value in spread.items():
        print(f"{group:<26} {100 * value:>15.2f} {100 * value ** 2 / total ** 2:>22.1f}")
    rss = np.sqrt(sum(value ** 2 for value in spread.values()))
    print(f"{'root sum of squares':<26} {100 * rss:>15.2f}")


if __name__ == "__main__":
    main()

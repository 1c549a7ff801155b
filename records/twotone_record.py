# ---------------------------------------------------------------------------
# twotone_record.py: one extracted two-tone transient at tt against the model
# ---------------------------------------------------------------------------
# Run by make twotone-record, never by CI. It
#   1. runs the whole circuit (extracted fe_core) at tt with -41 and -35 dBm
#      tones: signoff sim on records/record.toml, bench twotone_record;
#   2. gets the model's IIP3 at tt: runs the model bench of
#      signoff/enakora.toml, or reads the tt run folder given as --model-run;
#   3. runs the model at the same levels into the model bench's linear load (bench
#      twotone_record_model) with that run's model.card and enakora.osdi;
#   4. writes records/twotone_record.md, and the two spectra and the run's
#      date to build/records/ for records/twotone_plot.py.
# Whatever fails is recorded as FAILED with its reason, and the script then
# exits non-zero, after writing the record.
import argparse
import csv
import json
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError

BUILD = ROOT / "build" / "records"
RECORD = ROOT / "records" / "twotone_record.md"
CONFIG = "records/record.toml"
MODEL_BENCH_RUN = Path("build/signoff/enakora.sim.model/spec/model/tt")
MODEL_FILES = ("model.card", "enakora.osdi")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def shown(path):
    """PATH as the record names it: from the project's root where it lies inside."""
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def simulate(command, log):
    """Run COMMAND from the root; its exit code, its output, and its children's CPU and wall seconds."""
    before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(done.stdout)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return done.returncode, done.stdout, cpu, time.monotonic() - start


def reason_of(output, returncode, command):
    """The line of signoff's output that says why a run failed, or its last line."""
    lines = [line.strip() for line in output.splitlines() if line.strip() and not line.startswith("Not a sign-off")]
    said = [line for line in lines if "exited with" in line or "error" in line.lower()]
    return f"`{' '.join(command)}` exited with {returncode}: " + (said or lines or ["no output"])[-1]


def bench_run(out, bench):
    """Run a bench of the record's configuration at tt; its figures, spectrum and what went wrong."""
    command = ["signoff", "sim", "-j", "2", CONFIG, bench, "--corner", "tt", "--out", shown(out)]
    returncode, output, cpu, wall = simulate(command, BUILD / f"{bench}.log")
    folder = out / "spec" / bench / "tt"
    result = {"command": " ".join(command), "cpu_s": cpu, "wall_s": wall, "folder": folder, "failure": None}
    figures = folder / "figures.json"
    result["figures"] = json.loads(figures.read_text()) if figures.is_file() else None
    if returncode != 0:
        result["failure"] = reason_of(output, returncode, command)
    elif result["figures"] is None:
        result["failure"] = f"{shown(figures)}: no such file"
    elif not (folder / "spectrum.csv").is_file():
        result["failure"] = f"{shown(folder / 'spectrum.csv')}: no such file"
    return result


def model_iip3(folder):
    """model.iip3_dbm of the model bench's tt run: the spec folder's values.csv, else the bench's printout."""
    values = folder.parents[1] / "values.csv"
    if values.is_file():
        with open(values) as table:
            for row in csv.DictReader(table):
                if row.get("row") == "iip3" and row.get("where") == "tt":
                    try:
                        return float(row["value"]), f"{shown(values)}, row iip3 at tt"
                    except (TypeError, ValueError):
                        raise MeasureError(f"{shown(values)}: unparsed iip3 value {row['value']!r}")
    for log in sorted(folder.glob("*.log")):
        found = re.findall(rf"^\s*(?:model\.)?iip3_dbm\s*=\s*({NUMBER})\s*$", log.read_text(errors="replace"), re.M)
        if found:
            return float(found[-1]), f"{shown(log)}, printed iip3_dbm"
    raise MeasureError(f"{shown(folder)}: neither ../../values.csv nor a log holds model.iip3_dbm")


def model_side(given):
    """The model's tt run folder and IIP3, by running its bench or reading GIVEN; a failure is raised."""
    if given:
        folder, how = ROOT / given, f"read from the existing run {given} (make variable MODEL_RUN)"
        if not folder.is_dir():
            raise MeasureError(f"the model's run folder {given} does not exist")
    else:
        command = ["signoff", "sim", "-j", "2", "signoff/enakora.toml", "model", "--corner", "tt"]
        returncode, output, _, _ = simulate(command, BUILD / "model.log")
        if returncode != 0:
            raise MeasureError(reason_of(output, returncode, command))
        folder, how = ROOT / MODEL_BENCH_RUN, f"`{' '.join(command)}`"
        if not folder.is_dir():
            raise MeasureError(f"the model bench ran but its run folder {MODEL_BENCH_RUN} does not exist")
    missing = [name for name in MODEL_FILES if not (folder / name).is_file()]
    if missing:
        raise MeasureError(f"the model's run folder {shown(folder)} holds no {' or '.join(missing)}")
    card = (folder / "model.card").read_text()
    if not re.search(r"^\s*\.model\s+enakora_fit\s+enakora_model\b", card, re.M | re.I):
        raise MeasureError(f"{shown(folder)}/model.card holds no '.model enakora_fit enakora_model' line")
    value, source = model_iip3(folder)
    if given:
        stamp = time.strftime("%a %b %d %H:%M:%S UTC %Y", time.gmtime((folder / "model.card").stat().st_mtime))
        how += f", its model.card written {stamp}"
    # stage the card and the compiled model where twotone_record_model.sp reads them
    staged = BUILD / "model"
    staged.mkdir(parents=True, exist_ok=True)
    for name in MODEL_FILES:
        shutil.copyfile(folder / name, staged / name)
    return {"folder": folder, "how": how, "iip3_dbm": value, "source": source}


def level_table(figures):
    rows = ["| tone, each (dBm) | 29.5 GHz out (dBm) | 30.5 GHz out (dBm) | 28.5 GHz IM3 (dBm) | 31.5 GHz IM3 (dBm) "
            "| gain (dB) | IIP3 from 28.5 GHz (dBm) | IIP3 from 31.5 GHz (dBm) |",
            "|---|---|---|---|---|---|---|---|"]
    for name in ("low", "high"):
        level = figures["levels"][name]
        rows.append(f"| {level['tone_dbm']:.2f} | {level['f1_dbm']:.2f} | {level['f2_dbm']:.2f} | "
                    f"{level['lower_dbm']:.2f} | {level['upper_dbm']:.2f} | {level['gain_db']:.2f} | "
                    f"{level['iip3_lower_dbm']:.2f} | {level['iip3_upper_dbm']:.2f} |")
    slopes, setting = figures["slopes"], figures["setting_product"]
    other = "upper" if setting == "lower" else "lower"
    names = {"lower": "28.5 GHz (2 f1 - f2)", "upper": "31.5 GHz (2 f2 - f1)"}
    rows += ["", f"IM3 slope from {figures['levels']['low']['tone_dbm']:.2f} to "
             f"{figures['levels']['high']['tone_dbm']:.2f} dBm: {slopes[setting]:.3f} at {names[setting]}, "
             f"the product that sets the intercept, checked against 3 +- 0.2; {slopes[other]:.3f} at "
             f"{names[other]}, printed only."]
    return rows


def write_record(facts):
    circuit, model, twin = facts["circuit"], facts["model"], facts["model_twotone"]
    failures = [f"{side}: {reason}" for side, reason in facts["failures"]]
    setting = (circuit["figures"] or {}).get("corner", {})
    corner = "tt" + (f" ({setting['vdd']} V, {setting['temp']} C, quad and LO supply {setting['vlo']} V)"
                     if setting else "")
    core = (circuit["figures"] or {}).get("core_extracted")
    extraction = " (the netlist that ran says so)" if core else " asked for; not confirmed, the run failed"
    lines = [
        "<!-- Generated by records/twotone_record.py (make twotone-record); do not edit: run it again. -->",
        "# Two-tone record at typical",
        "",
        "Generated by records/twotone_record.py, run by `make twotone-record` (not by CI). "
        "It records one two-tone transient of the whole circuit, its drawn blocks extracted, at tt "
        "against the behavioural model's IIP3.",
        "",
        f"Status: {'FAILED' if failures else 'PASSED'}",
        *[f"- {failure}" for failure in failures],
        "",
        "| item | value |",
        "|---|---|",
        f"| date (`date -u`) | {facts['date']} |",
        f"| command | `{facts['command']}` |",
        f"| circuit's run | `{circuit['command']}` |",
        f"| corner | {corner} |",
        f"| circuit | fe_core, bias_base_loop and bias_cascode_loop as Magic's extractions of their layouts in "
        f"build/layout/{extraction}; coils and quad as schematics |",
        f"| load | the quad (mixer_quad) with a static LO, lo_p at vlo ({setting.get('vlo', '?')} V) and lo_n at "
        "0 V, so the intercept is the RF path's into the quad's input |",
        "| tones | 29.5 and 30.5 GHz from a 50 ohm source, -41 and -35 dBm available each |",
        "| transient | 6 ns, 0.1 ps step, reltol 1e-6, vntol 1e-9, abstol 1e-14, one ngspice thread; read over 2 to "
        "6 ns (four whole 1 GHz beats) |",
        "| output | differential, outp - outn at the quad's input, levels in dBm referred to 50 ohm "
        "(measure.tones.two_tone_levels) |",
        f"| CPU time of the circuit's run | {circuit['cpu_s']:.0f} s (signoff, ngspice and post; "
        f"{circuit['wall_s']:.0f} s wall) |",
        "",
        "## Extracted circuit",
        "",
    ]
    figures = circuit["figures"]
    if figures and "slopes" in figures:
        lines += level_table(figures)
        lines += ["", f"Transistors' intercept: {figures['iip3_dbm']:.2f} dBm, the lower of the two products' "
                  f"at {figures['levels']['high']['tone_dbm']:.2f} dBm tones."]
    else:
        lines += ["No figures: the run failed before its levels were read."]
    lines += ["", "## Model", ""]
    if model is None:
        lines += ["Not yet run: " + dict(facts["failures"]).get("model", "no reason recorded") + "."]
    else:
        lines += [f"model.iip3_dbm at tt: {model['iip3_dbm']:.2f} dBm ({model['how']}; {model['source']})."]
        if figures and "iip3_dbm" in figures:
            lines += [f"Transistors' intercept {figures['iip3_dbm']:.2f} dBm; transistors minus model: "
                      f"{figures['iip3_dbm'] - model['iip3_dbm']:+.2f} dB."]
        if twin:
            lines += ["", f"The model at the record's levels, into the model bench's linear load (100 ohm a side): `{twin['command']}` "
                      f"({twin['cpu_s']:.1f} s CPU)."]
        if twin and twin["figures"] and "slopes" in twin["figures"]:
            lines += [""] + level_table(twin["figures"])
            lines += ["", f"Model's two-tone intercept at these levels: {twin['figures']['iip3_dbm']:.2f} dBm."]
    kept = [name for name in ("spectrum_circuit.csv", "spectrum_model.csv") if (BUILD / name).is_file()]
    lines += ["", f"Spectra kept in build/records/ for records/twotone_plot.py (`make twotone-plot`): "
              f"{', '.join(kept) if kept else 'none'}."]
    RECORD.write_text("\n".join(line for line in lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--command", required=True, help="the command that ran this, for the record")
    parser.add_argument("--model-run", default="", help="an existing tt run folder of the model bench")
    args = parser.parse_args()

    BUILD.mkdir(parents=True, exist_ok=True)
    for stale in ("spectrum_circuit.csv", "spectrum_model.csv", "run.json", "model", "signoff.model",
                  "model.log", "twotone_record_model.log"):
        path = BUILD / stale
        shutil.rmtree(path) if path.is_dir() else path.unlink(missing_ok=True)
    date = subprocess.run(["date", "-u"], stdout=subprocess.PIPE, text=True, check=True).stdout.strip()
    facts = {"date": date, "command": args.command, "failures": [], "model": None, "model_twotone": None}

    circuit = bench_run(BUILD / "signoff.circuit", "twotone_record")
    facts["circuit"] = circuit
    if circuit["failure"]:
        facts["failures"].append(("circuit", circuit["failure"]))
    elif not circuit["figures"].get("core_extracted"):
        facts["failures"].append(("circuit", "fe_core did not run as its extraction"))
    if (circuit["folder"] / "spectrum.csv").is_file() and not circuit["failure"]:
        shutil.copyfile(circuit["folder"] / "spectrum.csv", BUILD / "spectrum_circuit.csv")

    try:
        facts["model"] = model_side(args.model_run)
    except MeasureError as error:
        facts["failures"].append(("model", str(error)))
    if facts["model"]:
        twin = bench_run(BUILD / "signoff.model", "twotone_record_model")
        facts["model_twotone"] = twin
        if twin["failure"]:
            facts["failures"].append(("model at the record's levels", twin["failure"]))
        else:
            shutil.copyfile(twin["folder"] / "spectrum.csv", BUILD / "spectrum_model.csv")

    (BUILD / "run.json").write_text(json.dumps({"date": date, "command": args.command,
                                                "failures": [list(failure) for failure in facts["failures"]]}) + "\n")
    write_record(facts)
    for side, reason in facts["failures"]:
        print(f"twotone-record: FAILED, {side}: {reason}", file=sys.stderr)
    print(f"twotone-record: {'FAILED' if facts['failures'] else 'PASSED'}; wrote {RECORD.relative_to(ROOT)}")
    return 1 if facts["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# tables.py: generates doc/characteristics.csv and doc/model_parameters.csv,
# and the datasheet's three generated tables, from one run of every bench
# ---------------------------------------------------------------------------
# Run by make datasheet-tables, never by CI: it reads the figures that each
# bench printed (name = value, once) in the run folder that make wrote, at the
# five corners, and writes
#   doc/characteristics.csv   least, typical (tt) and greatest of each figure
#   doc/model_parameters.csv  every parameter of the model's card at each corner
# and puts the same two tables and a third, the model against the circuit at
# each corner, as reStructuredText, between the marks
# '.. generated: NAME' and '.. end generated: NAME' of doc/datasheet.rst.
import csv
import io
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError
from measure.data import run_record
from measure.model_fit import PARAMETERS

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
DATASHEET = ROOT / "doc" / "datasheet.rst"

# label, unit, bench, figure, where the figure comes from
FIGURES = [
    ("voltage gain at 30 GHz, switching LO (function)", "dB", "function", "gain_db", "extracted"),
    ("voltage gain, least over the band, static LO", "dB", "ac", "gain_db", "extracted"),
    ("voltage gain at 30 GHz, static LO", "dB", "ac", "gain_30g_db", "extracted"),
    ("transducer power gain into the quad, least over the band", "dB", "model", "transducer_gain_db", "extracted"),
    ("transducer power gain into the quad at 30 GHz", "dB", "model", "transducer_gain_30g_db", "extracted"),
    ("noise figure, greatest over the band (.noise, static LO)", "dB", "noise", "nf_db", "extracted"),
    ("noise figure at 30 GHz (.noise, static LO)", "dB", "noise", "nf_30g_db", "extracted"),
    ("S11, greatest over the band", "dB", "ac", "s11_db", "extracted"),
    ("balun phase error, greatest over the band", "deg", "ac", "phase_err_deg", "extracted"),
    ("balun amplitude imbalance, greatest over the band", "dB", "ac", "imbalance_db", "extracted"),
    ("IIP3, tones at 29.5 and 30.5 GHz", "dBm", "model", "iip3_dbm", "model"),
    ("IIP3 of the transistors, -41 dBm tones, static LO", "dBm", "twotone", "iip3_dbm", "extracted"),
    ("input 1 dB compression point at 30 GHz, static LO", "dBm", "model", "p1db_dbm", "extracted"),
    ("model's gain at 30 GHz against the circuit's, switching LO", "dB", "model", "gain_err_db", "model"),
    ("Rollett k, least from 1 to 60 GHz", "1", "stability", "k_min", "extracted"),
    ("mu, least from 1 to 60 GHz", "1", "stability", "mu_min", "extracted"),
    ("supply power, settled", "mW", "power", "p_mw", "extracted"),
    ("Q1 collector current", "mA", "power", "ic_q1_ma", "extracted"),
    ("greatest Vce at the operating point", "V", "power", "vce_max_v", "extracted"),
    ("greatest Vce in the -25 dBm two-tone run", "V", "twotone", "vce_max_v", "extracted"),
    ("start-up, 1 us supply ramp to 1% of the settled current", "us", "power", "settle_us", "extracted"),
    ("phase margin of the bias_base loop", "deg", "loops", "loop_base_pm_deg", "extracted"),
    ("phase margin of the bias_cascode loop", "deg", "loops", "loop_cascode_pm_deg", "extracted"),
    ("greatest sg13_lv |Vgs|, |Vgd| or |Vds| at the operating point", "V", "power", "lv_max_v", "extracted"),
    ("supply current with en low (mode 2)", "uA", "standby", "i_off_ua", "extracted"),
    ("iref pin with en low, reference flowing", "V", "standby", "v_iref_off_v", "extracted"),
    ("on time from en's rising edge", "us", "standby", "on_time_us", "extracted"),
    ("greatest Ic(Q1) through turn-on", "mA", "standby", "ic_q1_peak_ma", "extracted"),
    ("off time from en's falling edge", "us", "standby", "off_time_us", "extracted"),
    ("greatest Vce from en's falling edge on", "V", "standby", "vce_max_v", "extracted"),
    ("greatest sg13_lv |Vgs|, |Vgd| or |Vds| from en's falling edge on", "V", "standby", "lv_max_v", "extracted"),
]


# the model against the extracted circuit, each corner: label, unit, bench, figure
CHECKS = [
    ("gain at 30 GHz, switching LO: circuit", "dB", "model", "gain_circuit_db"),
    ("gain at 30 GHz, switching LO: model", "dB", "model", "gain_model_db"),
    ("gain at 30 GHz, static LO: circuit", "dB", "model", "gain_30g_circuit_db"),
    ("gain at 30 GHz, static LO: model", "dB", "model", "gain_30g_model_db"),
    ("noise figure at 30 GHz: circuit", "dB", "model", "nf_circuit_30g_db"),
    ("noise figure at 30 GHz: model", "dB", "model", "nf_model_30g_db"),
    ("S11 over the band: circuit", "dB", "model", "s11_circuit_db"),
    ("S11 over the band: model", "dB", "model", "s11_model_db"),
    ("imbalance over the band: circuit", "dB", "model", "imbalance_circuit_db"),
    ("imbalance over the band: model", "dB", "model", "imbalance_model_db"),
    ("phase error over the band: circuit", "deg", "model", "phase_err_circuit_deg"),
    ("phase error over the band: model", "deg", "model", "phase_err_model_deg"),
    ("IIP3: model, two tones", "dBm", "model", "iip3_dbm"),
    ("IIP3: circuit, cubic of the compression run", "dBm", "model", "iip3_cubic_dbm"),
    ("IIP3: circuit, -41 dBm two tones", "dBm", "twotone", "iip3_dbm"),
    ("cubic fit residual, greatest", "dB", "model", "cubic_residual_db"),
    ("cubic fit residual, greatest", "deg", "model", "cubic_residual_deg"),
    ("LNA gain fit error over the band", "dB", "model", "lna_fit_err_db"),
    ("Zin fit: S11 error over the band", "dB", "model", "s11_fit_err_db"),
    ("Zout fit error over the band", "%", "model", "zout_fit_err_pct"),
    ("Zout fit error, 1 to 100 GHz", "%", "model", "zout_fit_err_wide_pct"),
    ("cross admittance outp to outn, of Y11", "%", "model", "y21_pct"),
]


def printed(folder, name):
    """The one value that the bench's logs in FOLDER print as 'NAME = value'."""
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    values = []
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            head, _, tail = line.partition("=")
            if _ and head.strip() == name:
                try:
                    values.append(float(tail.split()[0]))
                except (ValueError, IndexError):
                    raise MeasureError(f"{log}: unparsed value in {line!r}") from None
    if len(values) != 1:
        raise MeasureError(f"{folder}: {len(values)} lines print {name}")
    return values[0]


def figure(run, bench, name, corner):
    return printed(run / "spec" / bench / corner, name)


def characteristics(run):
    rows = []
    for label, unit, bench, name, source in FIGURES:
        values = {corner: figure(run, bench, name, corner) for corner in CORNERS}
        least = min(values, key=values.get)
        greatest = max(values, key=values.get)
        rows.append([label, unit, f"{values[least]:.4g}", f"{values['tt']:.4g}", f"{values[greatest]:.4g}",
                     least, greatest, source, f"{bench}.{name}"])
    return ["figure", "unit", "min", "typ", "max", "corner of min", "corner of max", "from", "bench figure"], rows


def parameters(run):
    rows = []
    for name, unit, meaning in PARAMETERS:
        values = [figure(run, "model", f"param_{name}", corner) for corner in CORNERS]
        rows.append([name, unit, meaning] + [f"{value:.5g}" for value in values])
    return ["parameter", "unit", "meaning"] + CORNERS, rows


def checks(run):
    rows = [[label, unit] + [f"{figure(run, bench, name, corner):.4g}" for corner in CORNERS]
            for label, unit, bench, name in CHECKS]
    return ["figure", "unit"] + CORNERS, rows


def csv_text(header, rows):
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(header)
    writer.writerows(rows)
    return out.getvalue()


def rst_table(header, rows, widths):
    lines = [".. csv-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    lines += ["   " + line for line in csv_text(header, rows).splitlines()]
    return "\n".join(lines)


def put(text, name, block):
    begin, end = f".. generated: {name}", f".. end generated: {name}"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise MeasureError(f"{DATASHEET}: the marks of {name} are not there once each, in order")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n\n{block}\n\n{end}{tail}"


def main(run):
    run = Path(run)
    info = run_record(run)
    note = [f"# generated by doc/tables.py (make datasheet-tables); do not edit.",
            f"# Run: {info['command']}, {info['date']}, commit {info['commit']}.",
            "# fe_core, bias_base_loop and bias_cascode_loop are Magic's extractions of their layouts; coils and quad are schematics.",
            "# 'from' says whether a figure is the extracted circuit's or the behavioural model's."]
    char_header, char_rows = characteristics(run)
    (ROOT / "doc" / "characteristics.csv").write_text("\n".join(note) + "\n" + csv_text(char_header, char_rows))
    par_header, par_rows = parameters(run)
    (ROOT / "doc" / "model_parameters.csv").write_text("\n".join(note[:3]) + "\n" + csv_text(par_header, par_rows))

    check_header, check_rows = checks(run)
    text = DATASHEET.read_text()
    stamp = f"Generated by doc/tables.py from ``{info['command']}`` of {info['date']} (commit {info['commit']})."
    if info.get("exit status", "0") != "0":
        stamp += (f" signoff sim exited {info['exit status']}: it judges every row at every corner it runs,"
                  " including supply_power, which binds at tt only.")
    text = put(text, "characteristics",
               stamp + "\n\n" + rst_table(char_header[:8], [row[:8] for row in char_rows], [34, 6, 7, 7, 7, 10, 10, 9]))
    text = put(text, "model parameters",
               stamp + "\n\n" + rst_table(par_header, par_rows, [8, 8, 30, 9, 9, 9, 9, 9]))
    text = put(text, "model check",
               stamp + "\n\n" + rst_table(check_header, check_rows, [40, 6, 9, 9, 9, 9, 9]))
    DATASHEET.write_text(text)
    print(f"tables: wrote doc/characteristics.csv, doc/model_parameters.csv and the tables of {DATASHEET.name}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: tables.py RUN_FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except (MeasureError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        sys.exit(1)

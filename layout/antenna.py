# ---------------------------------------------------------------------------
# antenna.py: the kit's antenna deck on each drawn block
# ---------------------------------------------------------------------------
# Usage: antenna.py OUT GDS:CELL [GDS:CELL ...]
# Runs the kit's KLayout antenna deck on one thread for each block, reads its
# report, and prints each rule category with its count of violations. A block
# with a violation, a missing or unreadable report, or a deck that exits
# non-zero fails the run.
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc"


def violations(report):
    """{category: count} of a KLayout marker database; an unreadable one is an error."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise SystemExit(f"antenna: cannot read {report}: {error}")
    names = [category.findtext("name") for category in root.findall("./categories/category")]
    if not names:
        raise SystemExit(f"antenna: {report} lists no rule category")
    counts = dict.fromkeys(names, 0)
    for item in root.findall("./items/item"):
        category = (item.findtext("category") or "").strip("'")
        counts[category] = counts.get(category, 0) + 1
    return counts


def main():
    out = Path(sys.argv[1]).resolve()
    blocks = sys.argv[2:]
    if not DECK.is_file():
        raise SystemExit(f"antenna: no deck at {DECK}")
    if not blocks:
        raise SystemExit("antenna: no block given")
    out.mkdir(parents=True, exist_ok=True)
    failed = []
    for block in blocks:
        gds, cell = block.split(":")
        gds = str(Path(gds).resolve())
        if not Path(gds).is_file():
            raise SystemExit(f"antenna: no layout {gds}")
        report, log = out / f"{cell}.lyrdb", out / f"{cell}.log"
        report.unlink(missing_ok=True)
        done = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"topcell={cell}",
                               "-rd", f"report={report}", "-rd", f"log={log}", "-rd", "threads=1"],
                              capture_output=True, text=True)
        if done.returncode or not log.is_file():
            raise SystemExit(f"antenna: the deck failed on {cell} (exit {done.returncode}): {done.stderr.strip()[-300:]}")
        counts = violations(report)
        total = sum(counts.values())
        print(f"{cell}: {total} violations in {len(counts)} rule categories")
        for category, count in counts.items():
            if count:
                print(f"  {category}: {count}")
        if total:
            failed.append(cell)
    if failed:
        raise SystemExit(f"antenna: violations in {', '.join(failed)}")


if __name__ == "__main__":
    main()

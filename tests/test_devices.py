import re
import sys

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
from npn13g2 import DEVICES  # noqa: E402


def subcircuits():
    """Each subcircuit of cells/ with the masters of its instances."""
    found, current = {}, None
    for path in sorted((ROOT / "cells").glob("*.spice")):
        text = re.sub(r"\n\+", " ", path.read_text())
        for line in text.splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = found.setdefault(words[1].lower(), [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0].lower() == "x":
                current.append([word for word in words[1:] if "=" not in word][-1].lower())
    return found


def count(cells, name, kind):
    return sum(1 if master == kind else count(cells, master, kind) for master in cells.get(name, []))


def test_every_npn13g2_of_the_ip_is_measured():
    cells = subcircuits()
    assert "enakora" in cells
    assert count(cells, "enakora", "npn13g2") == len(DEVICES)


def test_the_count_sees_nested_and_repeated_instances():
    cells = {"top": ["mid", "mid", "npn13g2"], "mid": ["npn13g2", "cap_cmim", "npn13g2"]}
    assert count(cells, "top", "npn13g2") == 5

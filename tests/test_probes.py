import re
from pathlib import Path

import pytest

from saurel import levels, pattern

ROOT = Path(__file__).resolve().parent.parent
COLUMN = ROOT / "cells" / "saurel_column.spice"
PROBE = re.compile(r"\bxcol\d*\.([\w.]+)", re.I)


def column_nets(path=COLUMN):
    """Nets of the column subcircuit itself: its ports and every node of its own lines."""
    nets, inside = set(), False
    for line in path.read_text().lower().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and words[1] == "saurel_column":
            nets.update(words[2:])
            inside = True
        elif inside and words[0] == "+":
            nets.update(words[1:])
        elif inside and words[0] == ".ends":
            inside = False
        elif inside and words[0][0] in "xcrm":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            nets.update(nodes)
    return nets


def extracted(net):
    """The name of a column net in the flat extracted netlist, where x1/n becomes x1_n."""
    return net.replace(".", "_")


def probes_in(text):
    return {match[1].lower() for match in PROBE.finditer(text)}


def project_probes():
    found = set()
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        found |= probes_in(deck.read_text())
    cycles, _ = levels.margin_sequence()
    found |= probes_in(" ".join(levels.saved(levels.HELD_ROWS + levels.MARGIN_ROWS)))
    found |= probes_in(pattern.deck(cycles, save=levels.saved()))
    return found


def test_probes_are_found():
    found = project_probes()
    assert {"rbl", "refl", "sn0", "sn15"} <= found


@pytest.mark.parametrize("net", sorted(project_probes()))
def test_probe_has_both_spellings(net):
    assert net in column_nets(), f"{net} is no net of the column itself"
    assert extracted(net) == net


def test_nested_probe_differs():
    assert extracted("xsa.dr") == "xsa_dr"
    assert probes_in("v(xmacro.xcol3.xsa.dr)") == {"xsa.dr"}
    assert "xsa.dr" not in column_nets()


def test_column_nets_known():
    nets = column_nets()
    assert {"rbl", "refl", "wbl", "vref", "sae", "q"} <= nets
    assert {f"sn{row}" for row in range(16)} <= nets
    assert "mid" not in nets

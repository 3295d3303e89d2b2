"""Every instance name within a subcircuit of circuits/ is unique: ngspice
stops on a repeated name ('device already exists'), and two blocks' edits
to one file can each add the same name."""
import re
from pathlib import Path

import pytest

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"


def repeated_names(text):
    """Instance names given twice within one .subckt (or at the top), case-insensitively."""
    repeated, seen, scope = [], set(), "top"
    for line in text.splitlines():
        words = line.split()
        if not words or line[0] in "*+":
            continue
        head = words[0].lower()
        if head == ".subckt":
            scope, seen = words[1].lower(), set()
        elif head == ".ends":
            scope, seen = "top", set()
        elif not head.startswith("."):
            if head in seen:
                repeated.append(f"{scope}: {words[0]}")
            seen.add(head)
    return repeated


@pytest.mark.parametrize("netlist", sorted(CIRCUITS.glob("*.spice")), ids=lambda path: path.name)
def test_no_instance_name_repeats(netlist):
    assert repeated_names(netlist.read_text()) == []


def test_a_repeat_is_found_in_either_case():
    text = ".subckt a p n\nXRf p n vss rppd\nC1 p n 1f\nxrf n p vss rppd\n.ends a\n"
    assert repeated_names(text) == ["a: xrf"]


def test_the_same_name_in_two_subcircuits_is_allowed():
    text = ".subckt a p n\nXRf p n vss rppd\n.ends a\n.subckt b p n\nXRf p n vss rppd\n.ends b\n"
    assert repeated_names(text) == []

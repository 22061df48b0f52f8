# ----------------------------------------------------------------------------
# test_circuits.py : blocks are kit transistors and passives only
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = sorted((ROOT / "circuits").glob("*.spice"))
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos",
               "rppd", "cap_cmim", "cparasitic"}
KIT_CELLS = re.compile(r"^sg13g2_\w+$")


def statements(path):
    """Logical lines with continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def own_subcircuits():
    names = set()
    for path in CIRCUITS:
        for line in statements(path):
            if line.lower().startswith(".subckt"):
                names.add(line.split()[1])
    return names


def instances(path):
    for line in statements(path):
        if not line.startswith("."):
            yield line


def master(line):
    words = [word for word in line.split() if "=" not in word]
    return words[-1]


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda path: path.name)
def test_only_subcircuit_instances(path):
    for line in instances(path):
        assert line[0] in "Xx", f"{path.name}: ideal element '{line}'"


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda path: path.name)
def test_instances_are_kit_devices_or_own_blocks(path):
    own = own_subcircuits()
    for line in instances(path):
        name = master(line)
        assert name in KIT_DEVICES or name in own or KIT_CELLS.match(name), \
            f"{path.name}: unknown master '{name}' in '{line}'"


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda path: path.name)
def test_no_multiplier_on_own_blocks(path):
    own = own_subcircuits()
    for line in instances(path):
        if master(line) in own:
            assert not re.search(r"\bm\s*=", line), f"{path.name}: m= on '{line}'"


def subcircuit_bodies():
    bodies = {}
    body = None
    for path in CIRCUITS:
        for line in statements(path):
            words = line.lower().split()
            if words[0] == ".subckt":
                body = bodies.setdefault(line.split()[1], [])
            elif words[0] == ".ends":
                body = None
            elif body is not None:
                body.append(line)
    return bodies


def transistors(bodies, name):
    count = 0
    for line in bodies[name]:
        if master(line) in bodies:
            count += transistors(bodies, master(line))
        elif "sg13_" in master(line):
            count += 1
    return count


def test_transistor_counts():
    """Each block holds transistors, not a behavioural stand-in."""
    bodies = subcircuit_bodies()
    for path in CIRCUITS:
        if path.stem in ("frost_top", "frost_core", "frost_ladder"):
            continue
        count = transistors(bodies, path.stem)
        assert count >= 6, f"{path.name}: only {count} transistors"


def test_detects_an_ideal_element(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt bad a b\nR1 a b 1k\n.ends bad\n")
    with pytest.raises(AssertionError):
        test_only_subcircuit_instances(bad)

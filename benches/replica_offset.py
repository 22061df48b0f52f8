# ----------------------------------------------------------------------------
# replica_offset.py : replica input offset forced in a copy of the netlist
# ----------------------------------------------------------------------------
"""Moves both replica inputs up by a fixed offset: the two Vd resistors are
taken off cmr and returned to it through a voltage source, as make
forced-offset does on the schematic. A positive offset is the side on which
the master stops (design notes, section 4.2)."""

# the Vd resistors' node names in the drawn core (flat) and in frost_igen
PREFIXES = {"frost_core": "xgen_", "frost_igen": ""}


class OffsetError(Exception):
    pass


def force(text, volts):
    """TEXT with VOLTS between the Vd string and cmr, in the one subcircuit
    (frost_core as extracted, or frost_igen) that holds both Vd resistors."""
    if not isinstance(volts, float) or volts != volts:
        raise OffsetError(f"offset {volts!r} is not a number of volts")
    lines = text.splitlines()
    subckt = None
    found = []
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1:
            subckt = fields[1].lower()
        elif keyword == ".ends":
            subckt = None
        elif subckt in PREFIXES and keyword.startswith("x") and "rppd" in fields:
            prefix = PREFIXES[subckt]
            for side in ("rhi", "rlo"):
                if set(fields[1:3]) == {prefix + "cmr", prefix + side}:
                    found.append((subckt, side, index))
    # one resistor on each side of cmr, both in the same subcircuit
    if len(found) != 2 or {side for _, side, _ in found} != {"rhi", "rlo"} or found[0][0] != found[1][0]:
        raise OffsetError("the netlist does not hold exactly one pair of Vd resistors on cmr "
                          f"(found {len(found)})")
    prefix = PREFIXES[found[0][0]]
    cmr, moved = prefix + "cmr", prefix + "cmr_forced"
    rows = [index for _, _, index in found]
    for index in rows:
        fields = lines[index].split()
        fields[1:3] = [moved if node == cmr else node for node in fields[1:3]]
        lines[index] = " ".join(fields)
    # the source goes in after the second resistor, inside the same subcircuit
    at = max(rows) + 1
    lines.insert(at, f"VFORCED {moved} {cmr} dc {volts:.6g}")
    return "\n".join(lines) + "\n"

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# frost_core.py : layout of the FROST core
# ----------------------------------------------------------------------------
# Run with the kit's klayout Python ($PYTHON_EXE). Writes build/gds/frost_core.gds
# and the unit cell alone, build/gds/frost_gm.gds.

import os
import sys
from pathlib import Path

KLAYOUT_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db    # noqa: E402
import sg13g2_pycell_lib   # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/gds"

# ============================================================================
# Devices
# ============================================================================

def inverter_sizes(path):
    """(w, l, ng) in um of each device type in the unit inverter subcircuits."""
    types = {"sg13_hv_nmos": "nh", "sg13_hv_pmos": "ph"}
    sizes = {}
    cell = None
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            cell = words[1]
        elif words[0] == ".ends":
            cell = None
        elif cell and cell.startswith("frost_inv"):
            values = dict(word.split("=") for word in words if "=" in word)
            kind = types[next(word for word in words if word in types)]
            sizes[(cell, kind)] = (float(values["w"].rstrip("u")), float(values["l"].rstrip("u")),
                                   int(values["ng"]))
    return sizes


# unit inverters, read from the schematic so that layout and schematic keep one size
INVERTERS = inverter_sizes(ROOT / "circuits/frost_gm.spice")
MAIN_N = INVERTERS[("frost_inv", "nh")]
MAIN_P = INVERTERS[("frost_inv", "ph")]
Q_N    = INVERTERS[("frost_inv_q", "nh")]
Q_P    = INVERTERS[("frost_inv_q", "ph")]

# MOS: name, type, w, l, ng, drain, gate, source, bulk (um)
# types: nh, ph thick oxide; nl, pl thin oxide
PCELLS = {"nh": "nmosHV", "ph": "pmosHV", "nl": "nmos", "pl": "pmos"}

# unit transconductor, nets named as in frost_gm
GM = [
    ("MN1", "nh", *MAIN_N,        "outn", "inp",  "vss", "vss"),
    ("MN2", "nh", *MAIN_N,        "outp", "inn",  "vss", "vss"),
    ("MN4", "nh", *MAIN_N,        "outp", "outp", "vss", "vss"),
    ("MN5", "nh", *MAIN_N,        "outn", "outn", "vss", "vss"),
    ("MN3", "nh", *Q_N,           "outn", "outp", "vss", "vss"),
    ("MN6", "nh", *Q_N,           "outp", "outn", "vss", "vss"),
    ("MP1", "ph", *MAIN_P,        "outn", "inp",  "vf",  "vf"),
    ("MP2", "ph", *MAIN_P,        "outp", "inn",  "vf",  "vf"),
    ("MP4", "ph", *MAIN_P,        "outp", "outp", "vf",  "vf"),
    ("MP5", "ph", *MAIN_P,        "outn", "outn", "vf",  "vf"),
    ("MP3", "ph", *Q_P,           "outn", "outp", "vq",  "vq"),
    ("MP6", "ph", *Q_P,           "outp", "outn", "vq",  "vq"),
]

# the three unit cells: prefix, inp, inn, outp, outn, vq
GM_CELLS = [
    ("A", "xp",   "xn",   "yp",    "yn",    "vqm"),
    ("S", "sinp", "sinn", "soutp", "soutn", "vq"),
    ("B", "yp",   "yn",   "xn",    "xp",    "vqm"),
]

# VCO kick, range switches and slicer
VCO_MOS = [
    ("XMK",   "nh", 0.5,  2.0,  1, "xp",      "kick",  "vss",  "vss"),
    ("XMXP",  "nh", 24.0, 0.45, 4, "bxp",     "seg",   "vss",  "vss"),
    ("XMXN",  "nh", 24.0, 0.45, 4, "bxn",     "seg",   "vss",  "vss"),
    ("XMYP",  "nh", 24.0, 0.45, 4, "byp",     "seg",   "vss",  "vss"),
    ("XMYN",  "nh", 24.0, 0.45, 4, "byn",     "seg",   "vss",  "vss"),
    ("XBXP",  "ph", 0.45, 20.0, 1, "bxp",     "seg",   "vf",   "vf"),
    ("XBXN",  "ph", 0.45, 20.0, 1, "bxn",     "seg",   "vf",   "vf"),
    ("XBYP",  "ph", 0.45, 20.0, 1, "byp",     "seg",   "vf",   "vf"),
    ("XBYN",  "ph", 0.45, 20.0, 1, "byn",     "seg",   "vf",   "vf"),
    ("XMS1N", "nl", 1.0,  0.13, 1, "smid",    "sin",   "vss",  "vss"),
    ("XMS1P", "pl", 2.0,  0.13, 1, "smid",    "sin",   "vddl", "vddl"),
    ("XMS2N", "nl", 1.0,  0.13, 1, "sgain",   "smid",  "vss",  "vss"),
    ("XMS2P", "pl", 2.0,  0.13, 1, "sgain",   "smid",  "vddl", "vddl"),
    ("XMS3N", "nl", 2.0,  0.13, 1, "sout",    "sgain", "vss",  "vss"),
    ("XMS3P", "pl", 0.5,  0.13, 1, "sout",    "sgain", "vddl", "vddl"),
    ("XMS4N", "nl", 1.0,  0.13, 1, "vco_clk", "sout",  "vss",  "vss"),
    ("XMS4P", "pl", 2.0,  0.13, 1, "vco_clk", "sout",  "vddl", "vddl"),
    ("XMD1N", "nl", 1.0,  0.13, 1, "dmid",    "dn",    "vss",  "vss"),
    ("XMD1P", "pl", 2.0,  0.13, 1, "dmid",    "dn",    "vddl", "vddl"),
]

# current generator
GEN_MOS = [
    ("XMCN1",  "nh", *MAIN_N,       "cmr",    "cmr",    "vss",   "vss"),
    ("XMCP1",  "ph", *MAIN_P,       "cmr",    "cmr",    "vf",    "vf"),
    ("XMCN2",  "nh", *MAIN_N,       "cmr",    "cmr",    "vss",   "vss"),
    ("XMCP2",  "ph", *MAIN_P,       "cmr",    "cmr",    "vf",    "vf"),
    ("XMCN3",  "nh", *Q_N,          "cmr",    "cmr",    "vss",   "vss"),
    ("XMCP3",  "ph", *Q_P,          "cmr",    "cmr",    "vq",    "vq"),
    ("XMCN4",  "nh", *MAIN_N,       "cmr",    "cmr",    "vss",   "vss"),
    ("XMCP4",  "ph", *MAIN_P,       "cmr",    "cmr",    "vf",    "vf"),
    ("XMCN5",  "nh", *MAIN_N,       "cmr",    "cmr",    "vss",   "vss"),
    ("XMCP5",  "ph", *MAIN_P,       "cmr",    "cmr",    "vf",    "vf"),
    ("XMCN6",  "nh", *Q_N,          "cmr",    "cmr",    "vss",   "vss"),
    ("XMCP6",  "ph", *Q_P,          "cmr",    "cmr",    "vq",    "vq"),
    ("XMCN7",  "nh", *MAIN_N,       "cmr",    "cmr",    "vss",   "vss"),
    ("XMCP7",  "ph", *MAIN_P,       "cmr",    "cmr",    "vf",    "vf"),
    ("XMCN8",  "nh", *MAIN_N,       "cmr",    "cmr",    "vss",   "vss"),
    ("XMCP8",  "ph", *MAIN_P,       "cmr",    "cmr",    "vf",    "vf"),
    ("XMCN9",  "nh", *Q_N,          "cmr",    "cmr",    "vss",   "vss"),
    ("XMCP9",  "ph", *Q_P,          "cmr",    "cmr",    "vq",    "vq"),
    ("XMCN10", "nh", *MAIN_N,       "cmr",    "cmr",    "vss",   "vss"),
    ("XMCP10", "ph", *MAIN_P,       "cmr",    "cmr",    "vf",    "vf"),
    ("XMCN11", "nh", *MAIN_N,       "cmr",    "cmr",    "vss",   "vss"),
    ("XMCP11", "ph", *MAIN_P,       "cmr",    "cmr",    "vf",    "vf"),
    ("XMCN12", "nh", *Q_N,          "cmr",    "cmr",    "vss",   "vss"),
    ("XMCP12", "ph", *Q_P,          "cmr",    "cmr",    "vq",    "vq"),
    ("XMB",    "nh", 2.0,   2.0,  1, "bias",   "bias",   "vss",   "vss"),
    ("XMVT",   "nh", 1.0,   2.0,  1, "vtail",  "bias",   "vss",   "vss"),
    ("XMV1",   "nh", 4.0,   2.0,  1, "vdio",   "vb",     "vtail", "vss"),
    ("XMV2",   "nh", 4.0,   2.0,  1, "vg",     "vr",     "vtail", "vss"),
    ("XMV3",   "ph", 2.0,   2.0,  1, "vdio",   "vdio",   "vdda",  "vdda"),
    ("XMV4",   "ph", 2.0,   2.0,  1, "vg",     "vdio",   "vdda",  "vdda"),
    ("XMVF",   "nh", 4.0,   1.0,  1, "pd",     "vg",     "vr",    "vss"),
    ("XMIR",   "ph", 8.0,   8.0,  2, "pd",     "pd",     "vdda",  "vdda"),
    ("XMIH",   "ph", 8.0,   8.0,  2, "rhi",    "pd",     "vdda",  "vdda"),
    ("XMIS",   "ph", 8.0,   8.0,  2, "nd",     "pd",     "vdda",  "vdda"),
    ("XMND",   "nh", 4.0,   16.0, 1, "nd",     "nd",     "vss",   "vss"),
    ("XMIL",   "nh", 4.0,   16.0, 1, "rlo",    "nd",     "vss",   "vss"),
    ("XMRNH1", "nh", 2.24,  0.45, 1, "rout",   "rhi",    "vss",   "vss"),
    ("XMRPH1", "ph", 6.72,  0.45, 2, "rout",   "rhi",    "rsup",  "rsup"),
    ("XMRNL1", "nh", 2.24,  0.45, 1, "rout",   "rlo",    "vss",   "vss"),
    ("XMRPL1", "ph", 6.72,  0.45, 2, "rout",   "rlo",    "rsup",  "rsup"),
    ("XMRNH2", "nh", 2.24,  0.45, 1, "rout",   "rhi",    "vss",   "vss"),
    ("XMRPH2", "ph", 6.72,  0.45, 2, "rout",   "rhi",    "rsup",  "rsup"),
    ("XMRNL2", "nh", 2.24,  0.45, 1, "rout",   "rlo",    "vss",   "vss"),
    ("XMRPL2", "ph", 6.72,  0.45, 2, "rout",   "rlo",    "rsup",  "rsup"),
    ("XMRNH3", "nh", 2.24,  0.45, 1, "rout",   "rhi",    "vss",   "vss"),
    ("XMRPH3", "ph", 6.72,  0.45, 2, "rout",   "rhi",    "rsup",  "rsup"),
    ("XMRNL3", "nh", 2.24,  0.45, 1, "rout",   "rlo",    "vss",   "vss"),
    ("XMRPL3", "ph", 6.72,  0.45, 2, "rout",   "rlo",    "rsup",  "rsup"),
    ("XMRNH4", "nh", 2.24,  0.45, 1, "rout",   "rhi",    "vss",   "vss"),
    ("XMRPH4", "ph", 6.72,  0.45, 2, "rout",   "rhi",    "rsup",  "rsup"),
    ("XMRNL4", "nh", 2.24,  0.45, 1, "rout",   "rlo",    "vss",   "vss"),
    ("XMRPL4", "ph", 6.72,  0.45, 2, "rout",   "rlo",    "rsup",  "rsup"),
    ("XMHN1",  "nh", *MAIN_N,       "rout",   "rout",   "vss",   "vss"),
    ("XMHP1",  "ph", *MAIN_P,       "rout",   "rout",   "vf",    "vf"),
    ("XMHN2",  "nh", *MAIN_N,       "rout",   "rout",   "vss",   "vss"),
    ("XMHP2",  "ph", *MAIN_P,       "rout",   "rout",   "vf",    "vf"),
    ("XMHN3",  "nh", *Q_N,          "rout",   "rout",   "vss",   "vss"),
    ("XMHP3",  "ph", *Q_P,          "rout",   "rout",   "vq",    "vq"),
    ("XMHN4",  "nh", *MAIN_N,       "rout",   "rout",   "vss",   "vss"),
    ("XMHP4",  "ph", *MAIN_P,       "rout",   "rout",   "vf",    "vf"),
    ("XMHN5",  "nh", *MAIN_N,       "rout",   "rout",   "vss",   "vss"),
    ("XMHP5",  "ph", *MAIN_P,       "rout",   "rout",   "vf",    "vf"),
    ("XMHN6",  "nh", *Q_N,          "rout",   "rout",   "vss",   "vss"),
    ("XMHP6",  "ph", *Q_P,          "rout",   "rout",   "vq",    "vq"),
    ("XMHN7",  "nh", *MAIN_N,       "rout",   "rout",   "vss",   "vss"),
    ("XMHP7",  "ph", *MAIN_P,       "rout",   "rout",   "vf",    "vf"),
    ("XMHN8",  "nh", *MAIN_N,       "rout",   "rout",   "vss",   "vss"),
    ("XMHP8",  "ph", *MAIN_P,       "rout",   "rout",   "vf",    "vf"),
    ("XMHN9",  "nh", *Q_N,          "rout",   "rout",   "vss",   "vss"),
    ("XMHP9",  "ph", *Q_P,          "rout",   "rout",   "vq",    "vq"),
    ("XMHN10", "nh", *MAIN_N,       "rout",   "rout",   "vss",   "vss"),
    ("XMHP10", "ph", *MAIN_P,       "rout",   "rout",   "vf",    "vf"),
    ("XMHN11", "nh", *MAIN_N,       "rout",   "rout",   "vss",   "vss"),
    ("XMHP11", "ph", *MAIN_P,       "rout",   "rout",   "vf",    "vf"),
    ("XMHN12", "nh", *Q_N,          "rout",   "rout",   "vss",   "vss"),
    ("XMHP12", "ph", *Q_P,          "rout",   "rout",   "vq",    "vq"),
    ("XMP0A",  "ph", 80.0,  1.0,  8, "rsup",   "rgate",  "vdda",  "vdda"),
    ("XMP0B",  "ph", 80.0,  1.0,  8, "rsup",   "rgate",  "vdda",  "vdda"),
    ("XMP0C",  "ph", 80.0,  1.0,  8, "rsup",   "rgate",  "vdda",  "vdda"),
    ("XMP0D",  "ph", 80.0,  1.0,  8, "rsup",   "rgate",  "vdda",  "vdda"),
    ("XMP1",   "ph", 80.0,  1.0,  8, "vqm",    "rgate",  "vdda",  "vdda"),
    ("XMP2",   "ph", 80.0,  1.0,  8, "vqm",    "rgate",  "vdda",  "vdda"),
    ("XMP3",   "ph", 80.0,  1.0,  8, "vqm",    "rgate",  "vdda",  "vdda"),
    ("XMP4",   "ph", 80.0,  1.0,  8, "vqm",    "rgate",  "vdda",  "vdda"),
    ("XMA1",   "nh", 128.0, 4.0, 16, "da",     "rsense", "tail",  "vss"),
    ("XMA2",   "nh", 128.0, 4.0, 16, "rdrive", "vqm",    "tail",  "vss"),
    ("XMA3",   "ph", 64.0,  4.0,  8, "da",     "da",     "vdda",  "vdda"),
    ("XMA4",   "ph", 64.0,  4.0,  8, "rdrive", "da",     "vdda",  "vdda"),
    ("XMAT",   "nh", 40.0,  2.0,  8, "tail",   "bias",   "vss",   "vss"),
    ("XMKN",   "nh", 1.0,   0.45, 1, "kickhv", "kick",   "vss",   "vss"),
    ("XMKS",   "ph", 10.0,  0.45, 2, "vqm",    "kickhv", "vf",    "vdda"),
]

# row-end dummies, every terminal on the well or substrate net
DUMMIES = [
    ("DN1", "nh", *MAIN_N,        "vss", "vss", "vss", "vss"),
    ("DN2", "nh", *MAIN_N,        "vss", "vss", "vss", "vss"),
    ("DP1", "ph", *MAIN_P,        "vf",  "vf",  "vf",  "vf"),
    ("DP2", "ph", *MAIN_P,        "vf",  "vf",  "vf",  "vf"),
]

# rppd: name, w, l, bends, plus, minus
RESISTORS = [
    ("XRQ",   1.0, 14.0, 0,  "qdamp", "vf"),
    ("XRS",   0.5, 97.0, 15, "sin",   "smid"),
    ("XRD",   0.5, 97.0, 15, "dn",    "dmid"),
    ("XRB",   0.5, 60.0, 10, "vdda",  "bias"),
    ("XRREF", 1.0, 40.0, 10, "vr",    "vss"),
    ("XRDH",  1.0, 40.0, 0,  "rhi",   "cmr"),
    ("XRDL",  1.0, 40.0, 0,  "cmr",   "rlo"),
    ("XRKU",  0.5, 60.0, 10, "vdda",  "kickhv"),
    ("XRSU",  0.5, 97.0, 15, "vdda",  "vqm"),
    ("XRSR",  0.5, 97.0, 15, "vdda",  "rsup"),
    ("XRZ",   1.0, 10.3, 0,  "rdrive", "zi"),
]

# cmim: name, side, top plate, bottom plate
CAPACITORS = [
    ("XCXP", 17.57, "xp",   "vss"),
    ("XCXN", 17.64, "xn",   "vss"),
    ("XCYP", 18.64, "yp",   "vss"),
    ("XCYN", 18.67, "yn",   "vss"),
    ("XSXP", 9.79,  "xp",   "bxp"),
    ("XSXN", 9.79,  "xn",   "bxn"),
    ("XSYP", 9.79,  "yp",   "byp"),
    ("XSYN", 9.79,  "yn",   "byn"),
    ("XCQ",  40.0,  "vqm",  "qdamp"),
    ("XCR",  35.36, "rsup", "vss"),
    ("XCI",  57.7,  "zi",   "vdda"),
    ("XCV",  10.0,  "vg",   "vss"),
    ("XCS",  6.0,   "xp",   "sin"),
    ("XCD",  6.0,   "xn",   "dn"),
    ("XCF1", 17.9,  "vf",   "vss"),
    ("XCF2", 17.9,  "vf",   "vss"),
    ("XCF3", 17.9,  "vf",   "vss"),
]

# ============================================================================
# Floorplan
# ============================================================================
# Rows from the bottom, each (mirrored, devices). A row's sources face down,
# or up when it is mirrored. The three unit cells share one row pair, the
# slave between the masters, with the replica beside master B's Q inverters.
# The integrating capacitors and their segments sit right above, mirrored so
# that their top plates join the cells' outputs in the channel between, and
# the segment switches sit above them. The pass devices and the mirror form
# one common-centroid group.
GM_N = ["MN3", "MN6", "MN1", "MN2", "MN4", "MN5"]
GM_P = ["MP3", "MP6", "MP1", "MP2", "MP4", "MP5"]
REPLICA_N = [f"XMRN{half}{k}" for k in range(1, 5) for half in "HL"]
REPLICA_P = [f"XMRP{half}{k}" for k in range(1, 5) for half in "HL"]
ROWS = [
    (False, ["XMK", "DN1"] + ["A" + d for d in GM_N] + ["S" + d for d in reversed(GM_N)]
            + ["B" + d for d in reversed(GM_N)] + REPLICA_N + ["DN2"]),
    (True,  ["DP1"] + ["A" + d for d in GM_P] + ["S" + d for d in reversed(GM_P)]
            + ["B" + d for d in reversed(GM_P)] + REPLICA_P + ["DP2"]),
    (True,  ["XCS", "XSXP", "XCXP", "XSYP", "XCYP", "XSYN", "XCYN", "XSXN", "XCXN", "XCD",
             "XCF1", "XCF2", "XCF3"]),
    (False, ["XMXP"] + [f"XMCN{i}" for i in range(1, 13)]
            + ["XMYP"] + [f"XMHN{i}" for i in range(1, 13)] + [
             "XMYN", "XMB", "XMVT", "XMV1", "XMV2", "XMVF", "XMAT",
             "XMXN", "XMA1", "XMA2", "XMND", "XMIL", "XMKN"]),
    (True,  ["XBXP", "XMCP1", "XBYP", "XMCP2", "XBYN", "XMCP4", "XBXN", "XMCP5"]
            + [f"XMCP{i}" for i in (7, 8, 10, 11)] + [f"XMHP{i}" for i in (1, 2, 4, 5, 7, 8, 10, 11)]
            + [f"XMCP{i}" for i in (3, 6, 9, 12)] + [f"XMHP{i}" for i in (3, 6, 9, 12)]),
    (False, ["XMKS", "XMA3", "XMA4", "XMV3", "XMV4", "XMIR", "XMIH", "XMIS",
             "XMP0A", "XMP1", "XMP2", "XMP0B", "XMP0C", "XMP3", "XMP4", "XMP0D"]),
    (False, ["XMS1N", "XMS2N", "XMS3N", "XMS4N", "XMD1N"]),
    (True,  ["XMS1P", "XMS2P", "XMS3P", "XMS4P", "XMD1P"]),
    (False, [r[0] for r in RESISTORS] + ["XCQ", "XCR", "XCV", "XCI"]),
]

# the unit cell alone, for the ladder
GM_ROWS = [(False, GM_N), (True, GM_P)]
GM_PORTS = ["inp", "inn", "outp", "outn", "vf", "vq", "vss"]

# The master's nodes are drawn in one piece on each master cell and joined in
# the channel under the capacitor row, so none of them runs beside the slave
# cell's nets. Those are the filter's output nodes and lie between two vss
# tracks. Each unit cell's two rows start at one x.
MASTER_NODES = ["xp", "xn", "yp", "yn"]
SHIELDED     = ["sinp", "sinn", "soutp", "soutn"]

PORTS = ["vf", "vqm", "vq", "kick", "vco_clk", "rsup", "rsense", "rdrive", "rgate", "sinp", "sinn",
         "soutp", "soutn", "seg", "vb", "vdda", "vddl", "vss"]

# ============================================================================
# Rules
# ============================================================================
DEVICE_GAP = 1.0      # between devices in a row
WELL_GAP   = 2.5      # between wells of different nets
TAP_PITCH  = 18.0     # latch-up: every active within 20 um of a tie
PART_WIDTH = 2 * TAP_PITCH   # a wider device is drawn in parts, with a tie before each
ROW_MARGIN = 0.6
TRACK      = 1.0      # channel track pitch
WIRE       = 0.3
PAD        = 0.4
VIA        = 0.19
SPINE      = 0.8
PIECE_GAP  = 20.0     # pins further apart start a new piece of a master node
SHIELD_END = 1.5      # shield overhang beyond the shielded tracks

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.label": (30, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS   = ["Via1", "Via2", "Via3", "Via4"]

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, bottom, top):
    """Vias and pads from one metal to another at one point."""
    low, high = sorted((METALS.index(bottom), METALS.index(top)))
    for level in range(low, high + 1):
        square(cell, METALS[level], x, y, PAD)
    for level in range(low, high):
        square(cell, VIAS[level], x, y, VIA)


def um(value):
    return f"{value:g}u"


# ============================================================================
# Device cells
# ============================================================================
# Each device cell holds the kit's PCell and its straps, and lists its pins as
# (x, y, metal, net, side): side "source" faces the row's source channel.

def shapes_of(cell, name):
    boxes = {(s.dbox.left, s.dbox.bottom, s.dbox.right, s.dbox.top) for s in cell.each_shape(layer[name])}
    return [db.DBox(*b) for b in sorted(boxes)]


def mos_cell(name, kind, w, l, ng, drain, gate, source, bulk):
    pcell = PCELLS[kind]
    device = layout.create_cell(pcell, "SG13_dev", {"w": um(w), "l": um(l), "ng": str(ng)})
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    stripes = shapes_of(device, "Metal1")
    height = max(b.top for b in stripes)
    gates = shapes_of(device, "GatPoly")

    # source bar below, drain bar above
    pins = []
    for parity, net, y0, y1, side in ((0, source, -0.7, -0.3, "source"),
                                      (1, drain, height + 0.3, height + 0.7, "drain")):
        group = stripes[parity::2]
        for stripe in group:
            box(cell, "Metal1", stripe.left, min(y0, stripe.bottom), stripe.right, max(y1, stripe.top))
        left, right = group[0].left, group[-1].right
        centre = (left + right) / 2
        left, right = min(left, centre - PAD / 2), max(right, centre + PAD / 2)
        box(cell, "Metal1", left, y0, right, y1)
        pins.append((centre, (y0 + y1) / 2, "Metal1", net, side))

    # gate strap above the active, contacted beyond the first source stripe
    box(cell, "GatPoly", -0.65, height + 0.1, gates[-1].right, height + 0.5)
    box(cell, "Cont", -0.50, height + 0.22, -0.34, height + 0.38)
    box(cell, "Metal1", -0.62, height + 0.1, -0.22, height + 0.5)
    pins.append((-0.42, height + 0.3, "Metal1", gate, "drain"))
    return cell, pins, bulk


def tap_cell(name, kind, net):
    pcell = "ntap1" if kind == "n" else "ptap1"
    params = {"w": "1u", "l": "1u"} if kind == "n" else {}
    device = layout.create_cell(pcell, "SG13_dev", params)
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    metal = device.dbbox_per_layer(layer["Metal1"])
    x, y = metal.center().x, metal.center().y
    square(cell, "Metal1", x, y, PAD)
    return cell, [(x, y, "Metal1", net, "source")]


def resistor_cell(name, w, l, bends, plus, minus):
    device = layout.create_cell("rppd", "SG13_dev", {"w": um(w), "l": um(l), "b": str(bends)})
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    ends = shapes_of(device, "Metal1")
    middle = device.dbbox().center().y
    pins = []
    for end, net in zip(ends, (plus, minus)):
        x, y = end.center().x, end.center().y
        square(cell, "Metal1", x, y, PAD)
        pins.append((x, y, "Metal1", net, "source" if y < middle else "drain"))
    return cell, pins


def capacitor_cell(name, side, top, bottom):
    device = layout.create_cell("cmim", "SG13_dev", {"w": um(side), "l": um(side)})
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    centre = side / 2

    # bottom plate tab down to Metal4
    box(cell, "Metal5", centre - 0.5, -2.0, centre + 0.5, 0.0)
    stack(cell, centre, -1.6, "Metal5", "Metal4")

    # top plate strap up through TopVia1 to a Metal5 island
    box(cell, "TopMetal1", centre - 0.82, side - 1.64, centre + 0.82, side + 3.6)
    box(cell, "Metal5", centre - 0.5, side + 1.8, centre + 0.5, side + 3.4)
    square(cell, "TopVia1", centre, side + 2.4, 0.42)
    square(cell, "Via4", centre, side + 3.05, VIA)
    square(cell, "Metal4", centre, side + 3.05, PAD)
    return cell, [(centre, -1.6, "Metal4", bottom, "source"),
                  (centre, side + 3.05, "Metal4", top, "drain")]


# ============================================================================
# Placement
# ============================================================================
mos_table = {d[0]: d for d in VCO_MOS + GEN_MOS + DUMMIES}
for prefix, inp, inn, outp, outn, vq in GM_CELLS:
    nets = {"inp": inp, "inn": inn, "outp": outp, "outn": outn, "vq": vq, "vf": "vf", "vss": "vss"}
    for name, kind, w, l, ng, drain, gate, source, bulk in GM:
        mos_table[prefix + name] = (prefix + name, kind, w, l, ng, nets[drain], nets[gate],
                                    nets[source], nets[bulk])
resistor_table = {r[0]: r for r in RESISTORS}
capacitor_table = {c[0]: c for c in CAPACITORS}

for name, kind, w, l, ng, drain, gate, source, bulk in GM:
    mos_table[name] = (name, kind, w, l, ng, drain, gate, source, bulk)
top = None


def device_cell(name):
    """Device cell, pins and well net of one named device."""
    if name in mos_table:
        return mos_cell(*mos_table[name])
    if name in resistor_table:
        return resistor_cell(*resistor_table[name]) + (None,)
    return capacitor_cell(*capacitor_table[name]) + (None,)


def parts(name):
    """Names of the parts that a device is drawn in.

    A MOS device wider than PART_WIDTH is drawn as the fewest equal parts, each
    a whole share of its fingers, that are no wider, so that place_row puts a
    tie before each part: a tie at each end of a wide device would leave the
    middle of its active out of the 20 um reach."""
    if name not in mos_table:
        return [name]
    _, kind, w, l, ng, drain, gate, source, bulk = mos_table[name]
    pcell = PCELLS[kind]
    for count in [k for k in range(1, ng + 1) if ng % k == 0]:
        params = {"w": um(w / count), "l": um(l), "ng": str(ng // count)}
        if layout.create_cell(pcell, "SG13_dev", params).dbbox().width() <= PART_WIDTH:
            break
    else:
        sys.exit(f"frost_core.py: one finger of {name} is wider than {PART_WIDTH} um")
    if count == 1:
        return [name]
    names = [f"{name}_{index}" for index in range(1, count + 1)]
    for part in names:
        mos_table[part] = (part, kind, w / count, l, ng // count, drain, gate, source, bulk)
    return names


cells = {}


def build_row(names):
    for name in names:
        if name not in cells:
            cells[name] = device_cell(name)
    return [cells[name] for name in names]


ties = {}


def tie(kind, net):
    if (kind, net) not in ties:
        ties[(kind, net)] = tap_cell(f"TIE_{kind}_{net}", kind, net)
    return ties[(kind, net)]


def unit_cell_of(name):
    """Prefix of the unit cell that a device belongs to, or None."""
    if name[:1] in {c[0] for c in GM_CELLS} and name[1:] in {d[0] for d in GM}:
        return name[:1]
    return None


def place_row(flip, names, y_base, starts, found):
    """Places one row with its bottom at y_base.

    A unit cell starts no further left than starts gives, and found gets
    where it starts. Returns the row's pins in the top cell, its height, its
    width and the free spaces between its devices."""
    entries = build_row(names)
    types = {mos_table[n][1] if n in mos_table else "" for n in names}
    well = {t[:1] for t in types} if "" not in types else set()
    tie_kind = {"n": "p", "p": "n"}.get(well.pop()) if len(well) == 1 else None
    x = 0.0
    placed = []
    previous_bulk = None
    since_tap = TAP_PITCH
    previous_unit = None
    for name, (cell, pins, bulk) in zip(names, entries):
        width = cell.dbbox().width()
        unit = unit_cell_of(name)
        if unit and unit != previous_unit:
            shift = max(0.0, starts.get(unit, 0.0) - x)
            x += shift
            since_tap += shift
            found[unit] = max(found.get(unit, 0.0), x)
        previous_unit = unit
        if tie_kind and (bulk != previous_bulk or since_tap + width > TAP_PITCH):
            if previous_bulk is not None and bulk != previous_bulk:
                x += WELL_GAP
            tap, tap_pins = tie(tie_kind, bulk)
            placed.append((tap, tap_pins, bulk, x))
            x += tap.dbbox().width() + DEVICE_GAP
            since_tap = 0.0
        placed.append((cell, pins, bulk, x))
        x += width + DEVICE_GAP
        since_tap += width + DEVICE_GAP
        previous_bulk = bulk

    height = max(c.dbbox().height() for c, _, _, _ in placed)
    row_pins = []
    extents = []
    for cell, pins, bulk, left in placed:
        bbox = cell.dbbox()
        if flip:
            trans = db.DTrans(db.DTrans.M0, db.DVector(left - bbox.left, y_base + ROW_MARGIN + bbox.top))
        else:
            trans = db.DTrans(db.DVector(left - bbox.left, y_base + ROW_MARGIN - bbox.bottom))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        extents.append((trans * bbox, bulk))
        for px, py, metal, net, side in pins:
            point = trans * db.DPoint(px, py)
            down = (side == "source") != flip
            row_pins.append((point.x, point.y, metal, net, "down" if down else "up"))

    # wells over whole groups of one net, thick oxide over the whole row
    if tie_kind == "n":
        groups = []
        for extent, bulk in extents:
            if groups and groups[-1][0] == bulk:
                groups[-1][1] += extent
            else:
                groups.append([bulk, extent.dup()])
        for bulk, extent in groups:
            box(top, "NWell", extent.left - 0.4, extent.bottom - 0.4, extent.right + 0.4, extent.top + 0.4)
    if types and all(t.endswith("h") for t in types):
        span = db.DBox()
        for extent, _ in extents:
            span += extent
        box(top, "ThickGateOx", span.left - 0.5, span.bottom - 0.5, span.right + 0.5, span.top + 0.5)

    gaps = [(a.right, b.left) for (a, _), (b, _) in zip(extents, extents[1:])]
    return row_pins, height + 2 * ROW_MARGIN, x, gaps


# ============================================================================
# Channels
# ============================================================================
def channel_nets(pins_below, pins_above):
    nets = []
    for _, _, _, net, direction in pins_below:
        if direction == "up" and net not in nets:
            nets.append(net)
    for _, _, _, net, direction in pins_above:
        if direction == "down" and net not in nets:
            nets.append(net)

    # shielded nets on the tracks nearest the row above, vss below them and a
    # shield track above
    shielded = [net for net in nets if net in SHIELDED]
    if shielded:
        if "vss" not in nets:
            sys.exit(f"frost_core.py: no vss track to shield {', '.join(shielded)}")
        nets = [net for net in nets if net not in shielded and net != "vss"] + ["vss"] + shielded + ["shield"]
    return nets


def pieces(xs, split):
    """Spans of the pins, split where neighbouring pins leave a gap wider than PIECE_GAP."""
    xs = sorted(xs)
    spans = [[xs[0], xs[0]]]
    for x in xs[1:]:
        if split and x - spans[-1][1] > PIECE_GAP:
            spans.append([x, x])
        else:
            spans[-1][1] = x
    return spans


def free_x(candidates, taken, clearance=0.7):
    """First candidate at least clearance from every taken x."""
    return next((x for x in candidates if all(abs(x - other) >= clearance for other in taken)), None)


def draw(name, plan, ports):
    """Draws one top cell from its rows and writes it to build/gds/NAME.gds."""
    global top
    top = layout.create_cell(name)
    plan = [(flip, [part for device in names for part in parts(device)]) for flip, names in plan]

    # rows are placed with empty channels to find each channel's nets, then
    # again with the channels sized and each unit cell's two rows starting
    # at one x, until nothing moves
    heights = [0.0] * (len(plan) + 1)
    starts = {}
    while True:
        found = {}
        for instance in list(top.each_inst()):
            instance.delete()
        for layer_index in layer.values():
            top.shapes(layer_index).clear()
        rows = []
        y = 0.0
        right = 0.0
        for index, (flip, names) in enumerate(plan):
            y += heights[index]
            pins, height, width, gaps = place_row(flip, names, y, starts, found)
            rows.append((pins, y, height, gaps))
            y += height
            right = max(right, width)
        needed = []
        for index in range(len(plan) + 1):
            below = rows[index - 1][0] if index > 0 else []
            above = rows[index][0] if index < len(plan) else []
            needed.append(channel_nets(below, above))
        sized = [len(n) * TRACK + 1.6 for n in needed]
        if sized == heights and found == starts:
            break
        heights, starts = sized, found
    y_top = y + heights[-1]

    # track heights
    track_y = {}
    for index, nets in enumerate(needed):
        base = rows[index][1] - heights[index] if index < len(plan) else y_top - heights[-1]
        for position, net in enumerate(nets):
            track_y[(index, net)] = base + 0.8 + position * TRACK + PAD / 2

    # risers: up on Metal2 into the channel above, down on Metal4 into the one below
    pins_x = {}
    metal4 = {}        # channel: x of the Metal4 risers in it
    for index, (pins, y_base, height, gaps) in enumerate(rows):
        for x, y, metal, net, direction in pins:
            channel = index + 1 if direction == "up" else index
            ty = track_y[(channel, net)]
            riser = "Metal2" if direction == "up" else "Metal4"
            stack(top, x, y, metal, riser)
            box(top, riser, x - WIRE / 2, y, x + WIRE / 2, ty)
            stack(top, x, ty, riser, "Metal3")
            pins_x.setdefault((channel, net), []).append(x)
            if riser == "Metal4":
                metal4.setdefault(channel, []).append(x)
    spans = {key: pieces(xs, key[1] in MASTER_NODES) for key, xs in pins_x.items()}
    channels_of = {}
    for (channel, net) in sorted(spans):
        channels_of.setdefault(net, []).append(channel)

    # a net in two neighbouring channels crosses the row between them on
    # Metal4, in the free space nearest its pins. A piece of a master node
    # crosses over its own cell's devices instead.
    bridges = {}
    for net, channels in channels_of.items():
        if len(channels) != 2 or channels[1] != channels[0] + 1:
            if any(len(spans[(c, net)]) > 1 for c in channels):
                sys.exit(f"frost_core.py: {net} is in pieces but not in two neighbouring channels")
            continue
        lower, upper = channels
        split = max(channels, key=lambda c: len(spans[(c, net)]))
        if len(spans[(lower, net)]) > 1 and len(spans[(upper, net)]) > 1:
            sys.exit(f"frost_core.py: {net} is in pieces in both channels")
        if len(spans[(split, net)]) > 1:
            targets = [(piece, (piece[0] + piece[1]) / 2) for piece in spans[(split, net)]]
        else:
            ends = spans[(lower, net)][0] + spans[(upper, net)][0]
            targets = [(None, (min(ends) + max(ends)) / 2)]
        for piece, centre in targets:
            taken = metal4.get(lower, []) + metal4.get(upper, [])
            candidates = []
            for left, right_edge in [piece] if piece else rows[lower][3]:
                x = left + 0.5
                while x <= right_edge - 0.5:
                    candidates.append(x)
                    x += 0.1
            best = free_x(sorted(candidates, key=lambda x: abs(x - centre)), taken)
            if best is None:
                if piece:
                    sys.exit(f"frost_core.py: no room to bridge a piece of {net}")
                break
            bridges.setdefault(net, []).append(best)
            metal4.setdefault(lower, []).append(best)
            metal4.setdefault(upper, []).append(best)
            low_y, high_y = track_y[(lower, net)], track_y[(upper, net)]
            box(top, "Metal4", best - WIRE / 2, low_y, best + WIRE / 2, high_y)
            for channel in channels:
                stack(top, best, track_y[(channel, net)], "Metal3", "Metal4")
                span = piece if channel == split and piece else spans[(channel, net)][0]
                span[0], span[1] = min(span[0], best), max(span[1], best)

    # spines join the other nets in several channels, on Metal4 beside the
    # rows, left of them for a net whose pins lie mostly in the left third
    spine_x = {}
    x_right = right + 2.0
    x_left = -2.0
    for net in sorted(channels_of):
        if len(channels_of[net]) > 1 and net not in bridges:
            ends = [x for c in channels_of[net] for x in spans[(c, net)][0]]
            if sum(ends) / len(ends) < right / 3:
                spine_x[net] = x_left
                x_left -= SPINE
            else:
                spine_x[net] = x_right
                x_right += SPINE

    # shield over the shielded tracks and their risers, tied down to the vss
    # track at both ends clear of the Metal4 risers
    for channel, nets in enumerate(needed):
        if "shield" not in nets:
            continue
        ends = [x for net in SHIELDED if (channel, net) in spans for x in spans[(channel, net)][0]]
        low, high = min(ends) - SHIELD_END, max(ends) + SHIELD_END
        shield_y, ground_y = track_y[(channel, "shield")], track_y[(channel, "vss")]
        for end, outward in ((low, -1), (high, 1)):
            x = free_x([end + outward * 0.1 * step for step in range(100)], metal4.get(channel, []))
            if x is None:
                sys.exit(f"frost_core.py: no room to tie the shield in channel {channel}")
            metal4.setdefault(channel, []).append(x)
            low, high = min(low, x), max(high, x)
            box(top, "Metal4", x - WIRE / 2, ground_y, x + WIRE / 2, shield_y)
            stack(top, x, shield_y, "Metal3", "Metal4")
            stack(top, x, ground_y, "Metal3", "Metal4")
        box(top, "Metal3", low - PAD / 2, shield_y - PAD / 2, high + PAD / 2, shield_y + PAD / 2)
        ground = spans[(channel, "vss")][0]
        ground[0], ground[1] = min(ground[0], low), max(ground[1], high)

    for (channel, net), net_pieces in spans.items():
        ty = track_y[(channel, net)]
        for low, high in net_pieces:
            end = spine_x.get(net, high)
            box(top, "Metal3", min(low, end) - PAD / 2, ty - PAD / 2, max(high, end) + PAD / 2, ty + PAD / 2)
        if net in spine_x:
            stack(top, spine_x[net], ty, "Metal3", "Metal4")
    for net, sx in spine_x.items():
        ys = [track_y[(c, net)] for c in channels_of[net]]
        box(top, "Metal4", sx - WIRE / 2, min(ys), sx + WIRE / 2, max(ys))

    # ports: a labelled Metal3 pin at the right end of the net's lowest track,
    # and a short labelled stub above the top channel for ports with no devices yet
    stub_x = 0.0
    for net in ports:
        if net in channels_of:
            channel = channels_of[net][0]
            ty = track_y[(channel, net)]
            px = spine_x.get(net, spans[(channel, net)][-1][1])
        else:
            ty = y_top + 1.0
            px = stub_x
            box(top, "Metal3", px - 1.0, ty - PAD / 2, px + 1.0, ty + PAD / 2)
            stub_x += 4.0
        box(top, "Metal3.pin", px - WIRE / 2, ty - WIRE / 2, px + WIRE / 2, ty + WIRE / 2)
        top.shapes(layer["Metal3.label"]).insert(db.DText(net, db.DTrans(db.DVector(px, ty))))

    OUTPUT.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    path = OUTPUT / f"{name}.gds"
    layout.write(str(path), options)
    bbox = top.dbbox()
    print(f"{name}: {bbox.width():.1f} x {bbox.height():.1f} um -> {path}")


draw("frost_core", ROWS, PORTS)
draw("frost_gm", GM_ROWS, GM_PORTS)

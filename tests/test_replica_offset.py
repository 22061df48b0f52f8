# ----------------------------------------------------------------------------
# test_replica_offset.py : replica offset forced in a copy of the netlist
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import replica_offset  # noqa: E402
import spice_run  # noqa: E402

CASE = ROOT / "tests" / "cases" / "replica_offset.spice"


def divider_deck(volts):
    return replica_offset.force(CASE.read_text(), volts) + """
VTOP top 0 2
XG top 0 frost_core
.control
op
echo "cmr_v = $&v(xg.xgen_cmr)"
echo "forced_v = $&v(xg.xgen_cmr_forced)"
.endc
.end
"""


def test_force_moves_both_vd_resistors_off_cmr():
    text = replica_offset.force(CASE.read_text(), 5.5e-3)
    lines = text.splitlines()
    assert "X17 xgen_cmr_forced xgen_rhi vss rppd l=40u w=1u b=0" in lines
    assert "X36 xgen_rlo xgen_cmr_forced vss rppd l=40u w=1u b=0" in lines
    assert "VFORCED xgen_cmr_forced xgen_cmr dc 0.0055" in lines
    # the source sits inside frost_core, and every other line is as it was
    assert lines.index(".subckt frost_core top vss") < lines.index("VFORCED xgen_cmr_forced xgen_cmr dc 0.0055") \
        < lines.index(".ends frost_core")
    assert "R9 xgen_cmr vss 1k" in lines
    assert "XR other_cmr other_rhi vss rppd l=40u w=1u b=0" in lines


@pytest.mark.parametrize("volts", [5.5e-3, -2e-3])
def test_forced_string_sits_the_offset_above_cmr(tmp_path, volts):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    log = spice_run.run(tmp_path, "forced", divider_deck(volts))
    assert spice_run.echoed(log, "cmr_v") > 0.01
    assert spice_run.echoed(log, "forced_v") - spice_run.echoed(log, "cmr_v") == pytest.approx(volts, rel=1e-4)


def test_force_works_on_the_schematic_current_generator():
    text = """.subckt frost_igen cmr vss
XRDH  rhi cmr vss rppd w=1u l=40u b=0
XRDL  cmr rlo vss rppd w=1u l=40u b=0
.ends frost_igen
"""
    lines = replica_offset.force(text, 1e-3).splitlines()
    assert lines[1:4] == ["XRDH rhi cmr_forced vss rppd w=1u l=40u b=0",
                          "XRDL cmr_forced rlo vss rppd w=1u l=40u b=0",
                          "VFORCED cmr_forced cmr dc 0.001"]


@pytest.mark.parametrize("text", [
    "",
    ".subckt frost_core a b\nX1 a b vss sg13_hv_nmos w=1u l=1u\n.ends frost_core\n",
    ".subckt frost_core a b\nX17 xgen_cmr xgen_rhi vss rppd l=40u w=1u b=0\n.ends frost_core\n",
    ".subckt other a b\nX17 xgen_cmr xgen_rhi vss rppd\nX36 xgen_rlo xgen_cmr vss rppd\n.ends other\n",
    ".subckt frost_core a b\nX17 xgen_cmr xgen_rhi vss rppd\nX36 xgen_rlo xgen_cmr vss rppd\n"
    "X37 xgen_rlo xgen_cmr vss rppd\n.ends frost_core\n",
    ".subckt frost_core a b\nX17 xgen_cmr xgen_rhi vss rppd\nX36 xgen_rhi xgen_cmr vss rppd\n.ends frost_core\n",
])
def test_force_fails_on_a_netlist_without_exactly_one_pair(text):
    with pytest.raises(replica_offset.OffsetError):
        replica_offset.force(text, 1e-3)


@pytest.mark.parametrize("volts", ["5.5m", float("nan"), None])
def test_force_fails_on_a_garbled_offset(volts):
    with pytest.raises(replica_offset.OffsetError):
        replica_offset.force(CASE.read_text(), volts)

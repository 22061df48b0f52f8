# =============================================================================
# test_merge_fingers.py  Parallel fingers of the extracted core as one device
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def merged(tmp_path, text):
    source = tmp_path / "in.spice"
    source.write_text(text)
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(out)],
                            capture_output=True, text=True)
    return result, (out.read_text().splitlines() if out.exists() else [])


def devices(lines):
    found = {}
    for line in lines:
        if line[:1] in "XxCc":
            words = line.split()
            found[words[0]] = words
    return found


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def test_parallel_fingers_in_either_order_become_one_device(tmp_path):
    result, lines = merged(tmp_path, CASE.read_text())
    assert result.returncode == 0, result.stderr
    found = devices(lines)
    # X0, X1 (drain and source swapped) and X6 are one device of three fingers
    assert set(found) == {"X0", "X2", "X3", "X4", "X5", "Cw0"}
    x0 = params(found["X0"])
    assert x0["ng"] == "3"
    assert float(x0["w"]) == pytest.approx(6e-6)
    assert float(x0["l"].rstrip("u")) == pytest.approx(0.45)
    # X1's source is X0's drain, so its as and ps add to the drain side
    assert float(x0["ad"]) == pytest.approx((0.5 + 0.5 + 0.5) * 1e-12)
    assert float(x0["as"]) == pytest.approx((0.3 + 0.7 + 0.3) * 1e-12)
    assert float(x0["pd"]) == pytest.approx((3 + 3 + 3) * 1e-6)
    assert float(x0["ps"]) == pytest.approx((2 + 4 + 2) * 1e-6)
    assert found["X0"][1:6] == ["a", "g", "vss", "vss", "sg13_hv_nmos"]


def test_other_width_length_or_nets_stay_apart(tmp_path):
    result, lines = merged(tmp_path, CASE.read_text())
    found = devices(lines)
    for name in ("X2", "X3", "X4"):
        assert "ng" not in params(found[name]), name
    assert found["X5"] == "X5 a b vss rppd l=10u w=1u b=0".split()
    assert found["Cw0"] == "Cw0 a b 1.5e-16".split()


def test_total_width_is_kept(tmp_path):
    _, lines = merged(tmp_path, CASE.read_text())
    width = {"in": 0.0, "out": 0.0}
    scale = {"u": 1e-6, "": 1.0}
    for key, text in (("in", CASE.read_text().splitlines()), ("out", lines)):
        for line in text:
            if "sg13_hv_nmos" in line:
                w = params(line.split())["w"]
                width[key] += float(w.rstrip("u")) * scale["u" if w.endswith("u") else ""]
    assert width["out"] == pytest.approx(width["in"])


@pytest.mark.parametrize("text", [
    "X0 a g vss vss sg13_hv_nmos ad=0.5p pd=3u as=0.3p w=2u l=0.45u oops\n",
    "X0 a g vss vss sg13_hv_nmos ad=0.5p pd=3u w=2q l=0.45u\n",
    "X0 a g vss vss sg13_hv_nmos ad=0.5p\n+ w=2u l=0.45u\n",
    "X0 a g vss vss sg13_hv_nmos ad=0.5p pd=3u\n",
])
def test_garbled_input_fails(tmp_path, text):
    result, _ = merged(tmp_path, text * 2)
    assert result.returncode != 0


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "o")],
                            capture_output=True, text=True)
    assert result.returncode != 0

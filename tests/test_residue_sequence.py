import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "residue_sequence.py"


def generate(tmp_path):
    (tmp_path / "benches").mkdir()
    subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, check=True, capture_output=True)
    return (tmp_path / "benches" / "residue.inc").read_text()


def edges(text, name):
    """(clock, level) of every step of one source up to the repeat, as written."""
    body = re.search(rf"^V{name} .*?\n\n", text, re.M | re.S).group(0)
    return [(float(k), level) for k, level in re.findall(r"\{at\(([\d.]+)\)\+tr\} (\{hi\}|0)", body)]


def test_committed_sequence_is_current(tmp_path):
    assert generate(tmp_path) == (ROOT / "benches" / "residue.inc").read_text()


def test_phase_changes_at_one_edge(tmp_path):
    text = generate(tmp_path)
    # phase 1 of the first case starts at clock 40: the tap and C4 reset open as the transfer closes
    assert (40.0, "0") in edges(text, "tap0")
    assert (40.0, "0") in edges(text, "c4rst")
    assert (40.0, "{hi}") in edges(text, "xfer")
    # phase 2 at clock 48: the transfer opens as tracking closes
    assert (48.0, "0") in edges(text, "xfer")
    assert (48.0, "{hi}") in edges(text, "tap0")
    assert (48.0, "{hi}") in edges(text, "trk")


def test_output_short_ends_at_the_amplify_edge(tmp_path):
    text = generate(tmp_path)
    steps = edges(text, "osh1")
    assert (39.5, "{hi}") in steps and (40.0, "0") in steps
    assert not any(k in (41.0, 49.0) for k, _ in steps)

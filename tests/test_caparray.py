"""The committed capacitor array is what its generator writes."""

from pathlib import Path

import write_caparray

ARRAY = Path(__file__).resolve().parents[1] / "spice/sar10_caparray.spice"


def test_committed_array_matches_generator():
    assert write_caparray.main([str(ARRAY), "--check"]) == 0


def test_changed_array_is_caught(tmp_path):
    copy = tmp_path / "sar10_caparray.spice"
    text = write_caparray.netlist()
    copy.write_text(text.replace("T6_31", "T6_3l", 1))
    assert write_caparray.main([str(copy), "--check"]) == 1

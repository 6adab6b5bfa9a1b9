"""Row decoder deck on an ideal decoder"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import benches  # noqa: E402

IDEAL = (Path(__file__).parent / "cases" / "rowdec_ideal.spice").read_text()
FIGURE = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)", re.M)

# The ideal decoder's 1 kOhm into its own 1 pF and the deck's load, to half swing
WWL_NS = 0.693 * 1e3 * (1e-12 + 90e-15) * 1e9
RWL_NS = 0.693 * 1e3 * (1e-12 + 50.2e-15) * 1e9


def simulate(tmp_path, decoder):
    """Figures of the deck run on decoder, with the access gates of its loads as their charge."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    deck = benches.rowdec()
    for model, farad in (("nfet_01v8_lvt w=1.2", "58f"), ("nfet_01v8 w=0.84", "15f")):
        line = next(line for line in deck.splitlines() if line.startswith("xgate") and model in line)
        deck = deck.replace(line, f"cgate line 0 {farad}")
    title, body = deck.split("\n", 1)
    (tmp_path / "decoder.spice").write_text(decoder)
    (tmp_path / "run.sp").write_text(f"{title}\n.include decoder.spice\n{body}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running the row decoder deck in {tmp_path}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    assert "errors" in figures, result.stdout[-2000:] + result.stderr[-2000:]
    return figures


def test_ideal_decoder_passes_with_known_delays(tmp_path):
    figures = simulate(tmp_path, IDEAL)
    assert figures["errors"] == 0
    assert figures["wwl_ns"] == pytest.approx(WWL_NS, rel=0.05)
    assert figures["rwl_ns"] == pytest.approx(RWL_NS, rel=0.05)


def test_slow_wordline_sets_the_worst_delay(tmp_path):
    slow = IDEAL.replace("rrwl10 rwl10_src rwl10 1k", "rrwl10 rwl10_src rwl10 2k")
    figures = simulate(tmp_path, slow)
    assert figures["rwl_ns"] == pytest.approx(0.693 * 2e3 * (1e-12 + 50.2e-15) * 1e9, rel=0.05)
    assert figures["rwl5_delay"] * 1e9 == pytest.approx(RWL_NS, rel=0.05)


def test_decoder_without_latch_fails(tmp_path):
    transparent = IDEAL.replace("lat_open vss latch", "vdd vss latch")
    assert simulate(tmp_path, transparent)["errors"] > 0


def test_wrong_row_fails(tmp_path):
    swapped = IDEAL.replace("bwwl5 wwl5_src", "bwwl5 wwl5_spare").replace("bwwl6 wwl6_src", "bwwl6 wwl5_src")
    swapped = swapped.replace("bwwl5 wwl5_spare", "bwwl5 wwl6_src")
    assert simulate(tmp_path, swapped)["errors"] > 0


def test_weak_wordline_fails(tmp_path):
    weak = IDEAL.replace("bwwl15 wwl15_src vss v=v(vdd)", "bwwl15 wwl15_src vss v=0.85*v(vdd)")
    assert simulate(tmp_path, weak)["errors"] > 0


def test_wordline_on_the_wrong_enable_fails(tmp_path):
    crossed = IDEAL.replace("bwwl0 wwl0_src vss v=v(vdd)*u(v(wwl_en)-0.6)", "bwwl0 wwl0_src vss v=v(vdd)*u(v(rwl_en)-0.6)")
    assert simulate(tmp_path, crossed)["errors"] > 0

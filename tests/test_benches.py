import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def top_body(text):
    body = text[text.index(".subckt ammvec"):text.index(".ends ammvec")]
    return [line for line in body.splitlines() if line.strip() and not line.startswith("*")]


def test_bias_bench_keeps_the_top_level_but_for_its_sense_sources():
    bench = top_body((ROOT / "benches" / "bias_point.spice").read_text())
    sensed = [line for line in bench if line.startswith("vsense_")]
    assert len(sensed) == 2
    bench = [re.sub(r"\bref_([iq])\b", r"ibias_\1", line) for line in bench if line not in sensed]
    assert bench == top_body((ROOT / "spice" / "ammvec.spice").read_text())

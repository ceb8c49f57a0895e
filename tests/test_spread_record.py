import re
from pathlib import Path

import pytest

RECORD = Path(__file__).resolve().parent.parent / "doc" / "records" / "spread.txt"


def line(pattern):
    text = RECORD.read_text()
    found = re.search(pattern, text)
    assert found, f"{RECORD.name} has no line matching {pattern!r}"
    return found


@pytest.mark.xfail(reason="listed miss: make spread exits 1 on the two misses below", strict=False)
def test_spread_record_ran_to_the_end():
    assert line(r"(?m)^exit status (\d+)$").group(1) == "0"


# Listed misses on the four-unit follower with R_F (signoff/pending, spread_model_agreement and
# spread_code_margin): they stay in and are reported, without failing the run.
@pytest.mark.xfail(reason="listed miss: spread_model_agreement in signoff/pending", strict=False)
def test_model_sigma_matches_the_transistor_samples():
    error = float(line(r"against the transistor samples: ([-+]?\d+\.\d+) %").group(1))
    assert abs(error) <= 15


@pytest.mark.xfail(reason="listed miss: spread_code_margin in signoff/pending", strict=False)
def test_trimmed_code_keeps_two_codes_at_four_sigma():
    margin = float(line(r"at four sigma (-?\d+\.\d+) codes from the nearer end").group(1))
    assert margin >= 2
